#!/usr/bin/env python3
"""Every sg13_lv device under one instance of a bench frame, as the node pairs that
hdrm reads, written as two ngspice control includes: the save lines and the pair lines.

usage: lvnodes.py FRAME INSTANCE SAVES PAIRS [--cell NETLIST ...]
"""
import argparse
import sys
from pathlib import Path

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# kit devices that are not lv and are passed over; any other name must be a subcircuit
# of the netlists read, or the hierarchy is not the one simulated
OTHER_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "npn13g2", "rppd", "rhigh", "rsil", "cap_cmim")

# the kit's port order of both lv devices
TERMINALS = ("d", "g", "s", "b")
GROUND = "0"

# names that ngspice reads as constants where no vector of that name exists
CONSTANTS = ("boltz", "c", "e", "echarge", "false", "i", "kelvin", "no", "pi", "planck", "true", "yes")


class NetlistError(Exception):
    pass


def statements(path):
    """Statements of a netlist and of the files it includes, as (file, line, words)."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with no statement")
            joined[-1][2].extend(line[1:].split())
            continue
        joined.append((path, number, line.split()))
    for source, number, words in joined:
        if words[0].lower() == ".include":
            if len(words) != 2:
                raise NetlistError(f"{source}:{number}: cannot read the .include line")
            name = words[1].strip("'\"")
            yield from statements(Path(source).parent / name)
        else:
            yield source, number, words


def read(paths):
    """Subcircuits and top-level instances of netlists; a later file's subcircuit of the
    same name replaces the earlier one, as the extracted array replaces its schematic."""
    subcircuits, top = {}, []
    for path in paths:
        current, body, found = None, None, {}
        for source, number, words in statements(path):
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{source}:{number}: .subckt inside {current}")
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current, body = words[1].lower(), []
                found[current] = (ports, body)
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{source}:{number}: .ends with no .subckt")
                current = None
            elif keyword[0] == "x":
                (top if current is None else body).append((source, number, words))
        if current is not None:
            raise NetlistError(f"{path}: {current} has no .ends")
        subcircuits.update(found)
    return subcircuits, top


def instance(source, number, words):
    """Name, nodes and model of an instance line, parameters dropped."""
    names = [word for word in words if "=" not in word and word.lower() != "params:"]
    if any(word.startswith("=") or word.endswith("=") for word in words) or len(names) < 3:
        raise NetlistError(f"{source}:{number}: cannot read instance line: {' '.join(words)}")
    return names[0].lower(), [node.lower() for node in names[1:-1]], names[-1].lower()


def lv_devices(subcircuits, top, name):
    """Each lv device under the named top-level instance as (path, model, terminals),
    terminals mapping d, g, s and b to ngspice node names."""
    lines = [line for line in top if line[2][0].lower() == name.lower()]
    if len(lines) != 1:
        raise NetlistError(f"no single top-level instance {name}")
    devices, others = [], {}

    def walk(line, prefix, nets):
        path, nodes, model = instance(*line)
        full = f"{prefix}{path}"
        if model in LV_MODELS:
            if len(nodes) != len(TERMINALS):
                raise NetlistError(f"{line[0]}:{line[1]}: {path} has {len(nodes)} nodes, not 4")
            devices.append((full, model, dict(zip(TERMINALS, (nets(node) for node in nodes)))))
            return
        if model in OTHER_MODELS:
            others[model] = others.get(model, 0) + 1
            return
        if model not in subcircuits:
            raise NetlistError(f"{line[0]}:{line[1]}: {path} calls {model}, which no netlist defines")
        ports, body = subcircuits[model]
        if len(ports) != len(nodes):
            raise NetlistError(f"{line[0]}:{line[1]}: {path} gives {len(nodes)} nodes to {model}, "
                               f"which has {len(ports)} ports")
        outer = dict(zip(ports, (nets(node) for node in nodes)))

        def inner(node):
            if node in (GROUND, "gnd"):
                return GROUND
            return outer.get(node, f"{full}.{node}")

        for child in body:
            walk(child, f"{full}.", inner)

    walk(lines[0], "", lambda node: GROUND if node in (GROUND, "gnd") else node)
    for path, _, terminals in devices:
        for node in terminals.values():
            if node in CONSTANTS:
                raise NetlistError(f"{path} has node {node}, which ngspice would read as a constant")
    return devices, others


def pairs(devices):
    """Distinct node pairs across every terminal pair of every device, in first-seen order,
    and the devices whose terminals are all on one node."""
    found, merged = {}, []
    for path, _, terminals in devices:
        nodes = set(terminals.values())
        if len(nodes) == 1:
            merged.append(path)
            continue
        for first in range(len(TERMINALS)):
            for second in range(first + 1, len(TERMINALS)):
                a, b = terminals[TERMINALS[first]], terminals[TERMINALS[second]]
                if a == b:
                    continue
                key = tuple(sorted((a, b), key=lambda node: (node == GROUND, node)))
                found.setdefault(key, path)
    return list(found), merged


def voltage(a, b):
    return f"v({a})" if b == GROUND else f"v({a}) - v({b})"


def save_lines(node_pairs):
    nodes = sorted({node for pair in node_pairs for node in pair if node != GROUND})
    return [f"save {' '.join(nodes[index:index + 8])}" for index in range(0, len(nodes), 8)]


def pair_lines(node_pairs):
    # the deck sets the vectors window and release (1 where a sample counts, else 0) and
    # the running maxima lv_window and lv_release, and reads the pairs lv_window_at and
    # lv_release_at. A missing vector fails its let and leaves across at -1, so the count
    # at the end stops the run rather than reading the pair before it
    lines = ["let lv_pairs_read = 0"]
    for a, b in node_pairs:
        lines += ["let across = -1",
                  f"let across = abs({voltage(a, b)})",
                  "let lv_pairs_read = lv_pairs_read + (vecmin(across) ge 0)",
                  "let peak = vecmax(across * window)",
                  "if peak > lv_window",
                  "  let lv_window = peak",
                  f"  set lv_window_at = \"{a} {b}\"",
                  "end",
                  "let peak = vecmax(across * release)",
                  "if peak > lv_release",
                  "  let lv_release = peak",
                  f"  set lv_release_at = \"{a} {b}\"",
                  "end"]
    lines += [f"if lv_pairs_read < {len(node_pairs)}",
              f"  echo \"lv pairs: $&lv_pairs_read of {len(node_pairs)} read\"",
              "  quit 1",
              "end"]
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("frame")
    parser.add_argument("instance")
    parser.add_argument("saves")
    parser.add_argument("pairs")
    parser.add_argument("--cell", action="append", default=[],
                        help="a netlist whose subcircuits replace those of the same name")
    args = parser.parse_args(argv[1:])
    try:
        subcircuits, top = read([args.frame] + args.cell)
        devices, others = lv_devices(subcircuits, top, args.instance)
        if not devices:
            raise NetlistError(f"no lv device under {args.instance}")
        node_pairs, merged = pairs(devices)
        if not node_pairs:
            raise NetlistError(f"no node pair under {args.instance}")
    except NetlistError as error:
        print(f"lvnodes.py: {error}", file=sys.stderr)
        return 1

    saves = save_lines(node_pairs)
    header = f"* written by benches/lvnodes.py from {args.frame}, instance {args.instance}"
    Path(args.saves).parent.mkdir(parents=True, exist_ok=True)
    Path(args.saves).write_text("\n".join([header] + saves) + "\n")
    Path(args.pairs).write_text("\n".join([header] + pair_lines(node_pairs)) + "\n")
    models = ", ".join(f"{count} {model}" for model, count in sorted(others.items()))
    print(f"{args.pairs}: {len(devices)} lv devices, {len(merged)} with every terminal on one node "
          f"left out, {len(node_pairs)} node pairs over {sum(len(line.split()) - 1 for line in saves)} "
          f"nodes; passed over {models}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
