#!/usr/bin/env python3
"""Elapsed ngspice time of every bench run of a sign-off, from the rusage line of each run.log."""
import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = +([0-9.]+(?:[eE][-+]?\d+)?) *$", re.M)


def corner_of(run):
    """tt_sample_3 -> tt, slow_cold_temp_-40_vdd_1.71 -> slow_cold at -40 C 1.71 V."""
    corner = re.sub(r"_sample_\d+$", "", run)
    match = re.fullmatch(r"(.+?)_temp_(-?[\d.]+)_vdd_([\d.]+)", corner)
    return f"{match[1]} {match[2]} C {match[3]} V" if match else corner


def collect(folder):
    """{(bench, corner): [seconds or None per run]}."""
    found = defaultdict(list)
    for log in sorted(Path(folder).glob("*/*/run.log")):
        times = ELAPSED.findall(log.read_text(errors="replace"))
        found[(log.parent.parent.name, corner_of(log.parent.name))].append(float(times[-1]) if times else None)
    return found


def table(found):
    lines = ["| bench | corner | runs | seconds |", "|---|---|---|---|"]
    total = 0.0
    for (bench, corner), times in sorted(found.items()):
        known = [time for time in times if time is not None]
        missing = len(times) - len(known)
        total += sum(known)
        note = f" ({missing} without a time)" if missing else ""
        lines.append(f"| {bench} | {corner} | {len(times)} | {sum(known):.0f}{note} |")
    lines.append(f"| total | | {sum(len(times) for times in found.values())} | {total:.0f} |")
    return "\n".join(lines)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/signoff/dac/spec")
    found = collect(folder)
    if not found:
        sys.exit(f"runtimes: no run.log under {folder}")
    print(table(found))


if __name__ == "__main__":
    main(sys.argv)
