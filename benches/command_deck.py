"""Decks of the command benches: a bench deck with the run's models and cells in place of its own."""
import re
import subprocess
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
