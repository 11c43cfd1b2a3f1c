"""Decks of the command benches: a bench deck with the run's models and cells in place of its own."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"\.include\s+(\S+)", re.I)


class DeckError(Exception):
    pass


def inline(path, seen):
    """Lines of a deck with the project's subcircuit files written out, the cells left to
    signoff's netlist and the stimulus files kept as includes."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        if target in seen or target.parent == ROOT / "build" / "netlist" or target.name == "dac_array.spice":
            continue
        if target.parent == ROOT / "build" / "stim":
            lines.append(f".include {target}")
            continue
        seen.add(target)
        lines += inline(target, seen)
    return lines


def compose(deck, header, netlist):
    lines = inline(ROOT / "benches" / deck, set())
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def run(folder, name, text):
    """Writes NAME.sp in the run folder and runs it, logging to NAME.log."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise DeckError(f"ngspice exited with {result.returncode} on {name}.sp, see {folder / (name + '.log')}")


def bench_main(name, argv, decks, measure, errors=()):
    """A command bench's command line: runs each (run name, deck) of decks with the run's
    models and cells, or with a folder as its one argument only reads that folder again,
    then prints the figures that measure(folder) returns."""
    try:
        if len(argv) == 2:
            folder = Path(argv[1])
        else:
            folder = Path(os.environ["SIGNOFF_DIR"])
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            for run_name, deck in decks:
                run(folder, run_name, compose(deck, header, netlist))
        found = measure(folder)
    except KeyError as error:
        print(f"{name}: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (DeckError, ValueError) + tuple(errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    return 0
