#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

BITS = 6
TOP_CODE = 2**BITS - 1
SAMPLE_LEAD = 20e-12
WAKE_REFERENCE = 4e-9
# the wake record must reach the specification's 250 ns past every release, so that a
# run that stopped early or a pulse that came too soon cannot hide a late exit from the band
WAKE_SPAN = 250e-9
# the wake deck's power-down pulses, in order
WAKE_PULSES = (3e-9, 5e-9, 10e-9, 14e-9, 20e-9)
WAKE_PULSE_TOLERANCE = 0.2e-9
MIDSCALE_UP = (31, 32)
MIDSCALE_DOWN = (32, 31)
MAJOR_CARRY = 31

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NUMERIC_LINE = re.compile(r"[0-9eE.+\-\s]*")


class MeasureError(Exception):
    pass


class Table(dict):
    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path


# data files

def parse_number(text):
    if not NUMBER.fullmatch(text):
        raise ValueError(text)
    return float(text)


def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None

    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")
    names = rows[0][1].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated name in the header")

    # the character check keeps float() from taking nan, inf or digit separators
    values = []
    for number, line in rows[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            if not NUMERIC_LINE.fullmatch(line):
                raise ValueError
            values.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(values) < 2:
        raise MeasureError(f"{path}: {len(values)} data rows, at least 2 are needed")

    data = np.array(values)
    overflow = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if len(overflow):
        raise MeasureError(f"{path}:{rows[overflow[0] + 1][0]}: value out of range")
    return Table(path, {name: data[:, index] for index, name in enumerate(names)})


def column(table, name):
    if name not in table:
        raise MeasureError(f"{table.path}: no column {name}")
    return table[name]


def time_column(table):
    time = column(table, "time")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{table.path}: time goes backwards")
    return time


def differential(table):
    if "outp" in table or "outn" in table:
        return column(table, "outp") - column(table, "outn")
    if "vdiff" in table:
        return table["vdiff"]
    raise MeasureError(f"{table.path}: no column outp/outn or vdiff")


def read_scalars(path, names):
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    scalars = {}
    for name in names:
        pattern = re.compile(rf"\s*{re.escape(name)}\s*=\s*(\S*)\s*")
        found = [match.group(1) for match in map(pattern.fullmatch, lines) if match]
        if not found:
            raise MeasureError(f"{path}: no scalar {name}")
        try:
            scalars[name] = parse_number(found[-1])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {found[-1]} is not a number") from None
    return scalars


# waveform primitives

def midpoint(values):
    return 0.5 * (np.min(values) + np.max(values))


def crossings(time, values, level, direction):
    high = values > level
    if direction == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif direction == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        index = np.flatnonzero(high[:-1] != high[1:])
    before, after = values[index], values[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, values, at):
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("sample time outside the record")
    return np.interp(at, time, values)


def window(time, values, start, stop):
    inside = (time > start) & (time < stop)
    ends = value_at(time, values, [start, stop])
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def last_exit(time, values, center, band):
    # the final point only closes the interpolation, it is not itself tested
    outside = np.abs(values[:-1] - center) > band
    if not outside.any():
        return None
    last = np.flatnonzero(outside)[-1]
    if abs(values[last + 1] - center) > band:
        return time[last + 1]
    edge = center + band if values[last] > center else center - band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return time[last] + fraction * (time[last + 1] - time[last])


def time_mean(time, values, start, stop):
    t, v = window(time, values, start, stop)
    return np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start)


# clocked records

def latched_codes(table):
    time = time_column(table)
    clock = column(table, "clk")
    level = midpoint(clock)
    edges = crossings(time, clock, level, "rise")
    if len(edges) < 2:
        raise MeasureError(f"{table.path}: {len(edges)} rising clock edges, at least 2 are needed")

    codes = np.zeros(len(edges), dtype=int)
    for bit in range(BITS):
        codes += (value_at(time, column(table, f"d{bit}"), edges) > level).astype(int) << bit
    return edges, codes


def settled_samples(table, edges):
    at = edges[1:] - SAMPLE_LEAD
    if np.any(at <= edges[:-1]):
        raise MeasureError(f"{table.path}: clock period shorter than the sample lead")
    return value_at(time_column(table), differential(table), at)


def endpoints(codes, samples):
    ends = []
    for code in (0, TOP_CODE):
        chosen = samples[codes == code]
        if len(chosen) == 0:
            raise MeasureError(f"code {code} never sampled, so the endpoints are unknown")
        ends.append(np.mean(chosen))
    lsb = (ends[1] - ends[0]) / TOP_CODE
    if lsb == 0:
        raise MeasureError("codes 0 and 63 give the same output")
    return ends[0], ends[1], lsb


# benches

def func_figures(table, rload, iref):
    if rload <= 0 or iref <= 0:
        raise MeasureError(f"rload = {rload} and iref = {iref} must both be positive")
    edges, codes = latched_codes(table)
    codes = codes[:-1]
    samples = settled_samples(table, edges)
    v0, v63, lsb = endpoints(codes, samples)
    error = np.abs(samples - (v0 + codes * lsb)) / abs(lsb)
    return {
        "err_max_lsb": np.max(error),
        "lsb_mv": lsb * 1e3,
        "fs_ratio": (v63 - v0) / (2 * rload * 31.5 * iref),
        "codes_seen": len(set(codes.tolist())),
    }


def lin_levels(table):
    """The 64 differential levels of a lin record, by code, after checking that every code was
    read once and with the inputs carrying it."""
    code = column(table, "code")
    vdiff = differential(table)
    rounded = np.rint(code)
    if np.any(np.abs(code - rounded) > 1e-3):
        raise MeasureError(f"{table.path}: code that is not a whole number")
    rounded = rounded.astype(int)
    counts = np.bincount(rounded[(rounded >= 0) & (rounded <= TOP_CODE)], minlength=TOP_CODE + 1)
    missing = np.flatnonzero(counts == 0).tolist()
    repeated = np.flatnonzero(counts > 1).tolist()
    strays = sorted(set(rounded.tolist()) - set(range(TOP_CODE + 1)))
    if missing or repeated or strays:
        raise MeasureError(f"{table.path}: codes missing {missing}, repeated {repeated}, out of range {strays}")

    # the code found on the driver inputs at the reading; a run that stopped early
    # reads codes other than the ones it names
    applied = column(table, "applied")
    wrong = np.flatnonzero(np.abs(applied - rounded) > 1e-3)
    if len(wrong):
        first = wrong[np.argmin(rounded[wrong])]
        raise MeasureError(f"{table.path}: code {rounded[first]} read while the inputs carry {applied[first]:g}")

    level = np.empty(TOP_CODE + 1)
    level[rounded] = vdiff
    return level


def lin_figures(table):
    level = lin_levels(table)
    lsb = (level[TOP_CODE] - level[0]) / TOP_CODE
    if lsb == 0:
        raise MeasureError(f"{table.path}: codes 0 and 63 give the same output")
    inl = (level - level[0]) / lsb - np.arange(TOP_CODE + 1)
    dnl = np.diff(level) / lsb - 1
    figures = {
        "dnl_max_lsb": np.max(np.abs(dnl)),
        "inl_max_lsb": np.max(np.abs(inl)),
        "dnl_carry_lsb": dnl[MAJOR_CARRY],
        "lsb_mv": lsb * 1e3,
    }
    for bit, error in enumerate(bit_errors(level)):
        figures[f"bit{bit}_err_pct"] = error * 100
    return figures


def bit_errors(level):
    """Each bit's weight, fitted over all codes, against its share of full scale."""
    codes = np.arange(TOP_CODE + 1)
    weights = 2 ** np.arange(BITS)
    design = np.column_stack([np.ones(len(codes))] + [(codes >> bit) & 1 for bit in range(BITS)])
    fitted = np.linalg.lstsq(design, level, rcond=None)[0][1:]
    unit = np.sum(fitted) / TOP_CODE
    return fitted / (weights * unit) - 1


def settle_figures(table):
    time = time_column(table)
    vdiff = differential(table)
    edges, codes = latched_codes(table)
    _, _, lsb = endpoints(codes[:-1], settled_samples(table, edges))
    band = 0.5 * abs(lsb)
    period = np.median(np.diff(edges))
    steps = [n for n in range(1, len(edges)) if codes[n] != codes[n - 1]]
    bases = [column(table, f"bp{bit}") - column(table, f"bn{bit}") for bit in range(BITS)]

    times = {MIDSCALE_UP: [], MIDSCALE_DOWN: []}
    skews = []
    for position, n in enumerate(steps):
        pair = (int(codes[n - 1]), int(codes[n]))
        if pair not in times:
            continue
        start = edges[n]
        stop = edges[steps[position + 1]] if position + 1 < len(steps) else edges[-1]

        # holds are whole clock periods, so 1.5 keeps the check clear of edge jitter
        if stop - start < 1.5 * period:
            raise MeasureError(f"step {pair[0]} to {pair[1]} at {start:.4e} s is held for less than 2 clock periods")

        final = value_at(time, vdiff, stop - SAMPLE_LEAD)
        exit_time = last_exit(*window(time, vdiff, start, stop), final, band)
        times[pair].append(0.0 if exit_time is None else exit_time - start)

        switched = []
        for bit, base in enumerate(bases):
            found = crossings(*window(time, base, start, stop), 0.0, "any")
            if len(found) == 0:
                raise MeasureError(f"bp{bit} - bn{bit} does not cross zero after the step at {start:.4e} s")
            switched.append(found[0])
        skews.append(max(switched) - min(switched))

    for pair, found in times.items():
        if not found:
            raise MeasureError(f"{table.path}: no step from {pair[0]} to {pair[1]}")
    up = max(times[MIDSCALE_UP])
    down = max(times[MIDSCALE_DOWN])
    return {
        "t_settle_ns": max(up, down) * 1e9,
        "t_up_ns": up * 1e9,
        "t_down_ns": down * 1e9,
        "skew_ps": max(skews) * 1e12,
    }


def wake_case(time, vdiff, start, stop, full, name):
    """Wake-up time and overshoot of one release at start, read up to stop, against the
    level full and its 0.5 LSB band."""
    lsb = 2 * full / TOP_CODE
    band = 0.5 * lsb
    if stop - start < WAKE_SPAN:
        raise MeasureError(f"{(stop - start) * 1e9:.1f} ns of record after the {name} release, "
                           f"short of {WAKE_SPAN * 1e9:g} ns")
    case_time, case = window(time, vdiff, start, stop)
    if abs(case[-1] - full) > band:
        raise MeasureError(f"output not within 0.5 LSB at the end of the {name} case")
    exit_time = last_exit(case_time, case, full, band)

    # overshoot is counted in the direction of the level, so an output that only
    # approaches from zero has none
    overshoot = max(0.0, float(np.max(case) - full)) / lsb
    return 0.0 if exit_time is None else exit_time - start, overshoot


def wake_figures(before, table):
    """Wake-up time and overshoot after the long power-down at the start of the wake record
    and after each of the short pulses that follow it, against the mean output over the
    last WAKE_REFERENCE of the record before power-down. The row figures are the worst
    over all cases."""
    time_before = time_column(before)
    if time_before[-1] - time_before[0] < WAKE_REFERENCE:
        raise MeasureError(f"{before.path}: less than 4 ns of record before power-down")
    full = time_mean(time_before, differential(before), time_before[-1] - WAKE_REFERENCE, time_before[-1])
    if full <= 0:
        raise MeasureError(f"{before.path}: output before power-down is {full:.4e} V, it must be positive")

    time = time_column(table)
    vdiff = differential(table)
    pd = column(table, "pd")
    level = 0.5 * np.max(pd)
    if np.max(column(before, "pd")) > level:
        raise MeasureError(f"{before.path}: pd is high in the record before power-down")
    if pd[0] <= level:
        raise MeasureError(f"{table.path}: pd is not asserted at the start of the record")

    # pd starts high, so its crossings alternate from a release, and a record with every
    # pulse released holds one release more than assertions
    released = crossings(time, pd, level, "fall")
    asserted = crossings(time, pd, level, "rise")
    if len(released) == 0:
        raise MeasureError(f"{table.path}: pd is never released")
    if len(released) != len(WAKE_PULSES) + 1 or len(asserted) != len(WAKE_PULSES):
        raise MeasureError(f"{table.path}: pd released {len(released)} times and asserted {len(asserted)} "
                           f"times after the start, where {len(WAKE_PULSES) + 1} and {len(WAKE_PULSES)} are expected")
    for width, expected in zip(released[1:] - asserted, WAKE_PULSES):
        if abs(width - expected) > WAKE_PULSE_TOLERANCE:
            raise MeasureError(f"{table.path}: pd pulse of {width * 1e9:.3f} ns where "
                               f"{expected * 1e9:g} ns is expected")

    names = ["long"] + [f"pulse{width * 1e9:g}" for width in WAKE_PULSES]
    stops = np.append(asserted, time[-1])
    figures = {"t_wake_ns": 0.0, "overshoot_lsb": 0.0, "level_v": full}
    for name, start, stop in zip(names, released, stops):
        try:
            wake, overshoot = wake_case(time, vdiff, start, stop, full, name)
        except MeasureError as error:
            raise MeasureError(f"{table.path}: {error}") from None
        figures[f"t_wake_{name}_ns"] = wake * 1e9
        figures[f"overshoot_{name}_lsb"] = overshoot
        figures["t_wake_ns"] = max(figures["t_wake_ns"], wake * 1e9)
        figures["overshoot_lsb"] = max(figures["overshoot_lsb"], overshoot)
    return figures


# command line

def measure(bench, folder):
    table = read_table(os.path.join(folder, f"{bench}.dat"))
    if bench == "func":
        scalars = read_scalars(os.path.join(folder, "run.log"), ["rload", "iref"])
        return func_figures(table, scalars["rload"], scalars["iref"])
    if bench == "wake":
        return wake_figures(read_table(os.path.join(folder, "wake_before.dat")), table)
    return {"lin": lin_figures, "settle": settle_figures}[bench](table)


def format_value(value):
    return repr(float(f"{float(value):.6g}"))


def main(argv):
    benches = ("func", "lin", "settle", "wake")
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: dacmeas.py {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR") or "."

    try:
        figures = measure(bench, folder)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except MeasureError as error:
        print(f"dacmeas {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
