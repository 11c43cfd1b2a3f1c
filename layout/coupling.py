#!/usr/bin/env python3
"""Coupling of OUTP and of OUTN to the emitter nodes and bias lines in the array's
extracted netlist, summed over every capacitor between the two nets, and the difference
between the two sides against the 1 % target.

usage: coupling.py EXTRACTED_NETLIST
"""
import re
import sys
from pathlib import Path

OUTPUTS = ("OUTP", "OUTN")
BIAS = ("VCAS", "VBN")
EMITTER = re.compile(r"^xb\d+_\d+_e$", re.IGNORECASE)
TARGET = 1.0  # % of the mean of the two sides
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


class NetlistError(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"cannot read the capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def group(net):
    if EMITTER.match(net):
        return "emitter nodes"
    for name in BIAS:
        if net.upper() == name:
            return name
    return None


def couplings(text):
    """Sum of capacitance from each output to each group of nets, in fF."""
    sums = {out: {} for out in OUTPUTS}
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise NetlistError(f"line {number}: a capacitor needs two nodes and a value: {line!r}")
        a, b, value = words[1], words[2], farads(words[3])
        seen.update((a.upper(), b.upper()))
        for out, other in ((a, b), (b, a)):
            if out.upper() in OUTPUTS and group(other):
                key = group(other)
                sums[out.upper()][key] = sums[out.upper()].get(key, 0.0) + value * 1e15
    missing = [out for out in OUTPUTS if out not in seen]
    if missing:
        raise NetlistError(f"no capacitor on {', '.join(missing)}")
    return sums


def difference(p, n):
    """OUTN against OUTP in % of their mean; None where both are zero."""
    mean = (p + n) / 2
    return None if mean == 0 else 100 * (n - p) / mean


def report(sums):
    lines = [f"{'coupling to':<16}{'OUTP fF':>10}{'OUTN fF':>10}{'OUTN-OUTP':>11}"]
    keys = ["emitter nodes", *BIAS]
    for key in keys:
        p, n = sums["OUTP"].get(key, 0.0), sums["OUTN"].get(key, 0.0)
        diff = difference(p, n)
        shown = "-" if diff is None else f"{diff:+.2f} %"
        lines.append(f"{key:<16}{p:>10.3f}{n:>10.3f}{shown:>11}")
    p = sum(sums["OUTP"].get(key, 0.0) for key in keys)
    n = sum(sums["OUTN"].get(key, 0.0) for key in keys)
    total = difference(p, n)
    if total is None:
        raise NetlistError("no coupling from either output to the emitter nodes or bias lines")
    verdict = "met" if abs(total) <= TARGET else "missed"
    lines.append(f"{'all of these':<16}{p:>10.3f}{n:>10.3f}{total:>+9.2f} %")
    lines.append(f"OUTP and OUTN differ by {abs(total):.2f} % against a target of {TARGET:g} %: {verdict}")
    return lines, total


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        lines, _ = report(couplings(Path(argv[1]).read_text()))
    except (OSError, UnicodeDecodeError) as error:
        print(f"coupling.py: cannot read {argv[1]}: {error}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"coupling.py: {argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
