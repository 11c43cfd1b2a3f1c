#!/usr/bin/env python3
"""Elapsed ngspice time of every bench run of one or more sign-offs, from the rusage line of each deck's log."""
import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = +([0-9.]+(?:[eE][-+]?\d+)?) *$", re.M)


def corner_of(run):
    """tt_sample_3 -> tt, slow_cold_temp_-40_vdd_1.71 -> slow_cold -40 C 1.71 V, tt_temp_85 -> tt 85 C."""
    corner = re.sub(r"_sample_\d+$", "", run)
    match = re.fullmatch(r"(.+?)(?:_temp_(-?[\d.]+))?(?:_vdd_([\d.]+))?", corner)
    words = [match[1]] + ([f"{match[2]} C"] if match[2] else []) + ([f"{match[3]} V"] if match[3] else [])
    return " ".join(words)


def collect(folder):
    """{(run group, bench, corner): [seconds or None per run]} for every ngspice run (a
    folder with run.sp and run.log) below a sign-off folder; the group is the folder's
    name, and a fault's runs carry its path."""
    folder = Path(folder)
    found = defaultdict(list)
    for log in sorted(folder.rglob("run.log")):
        parts = log.relative_to(folder).parts
        if len(parts) < 3 or not (log.parent / "run.sp").exists():
            continue
        where = [part for part in parts[:-3] if part != "spec"]
        group = f"{folder.name} {'/'.join(where)}" if where else folder.name
        # a command bench may run more decks beside run.sp, each logging to its own NAME.log
        logs = [log] + [deck.with_suffix(".log") for deck in sorted(log.parent.glob("*.sp")) if deck.stem != "run"]
        last = [ELAPSED.findall(path.read_text(errors="replace"))[-1:] if path.exists() else [] for path in logs]
        total = sum(float(times[0]) for times in last) if all(last) else None
        found[(group, parts[-3], corner_of(parts[-2]))].append(total)
    return found


def table(found):
    lines = ["| runs of | bench | corner | runs | seconds |", "|---|---|---|---|---|"]
    total = 0.0
    for (group, bench, corner), times in sorted(found.items()):
        known = [time for time in times if time is not None]
        missing = len(times) - len(known)
        total += sum(known)
        note = f" ({missing} without a time)" if missing else ""
        lines.append(f"| {group} | {bench} | {corner} | {len(times)} | {sum(known):.0f}{note} |")
    lines.append(f"| total | | | {sum(len(times) for times in found.values())} | {total:.0f} |")
    return "\n".join(lines)


def main(argv):
    folders = argv[1:] or ["build/signoff/dac"]
    found = {}
    for folder in folders:
        runs = collect(folder)
        if not runs:
            sys.exit(f"runtimes: no run.log under {folder}")
        found.update(runs)
    print(table(found))


if __name__ == "__main__":
    main(sys.argv)
