#!/usr/bin/env python3
"""timing: setup, hold and clock-to-output delay of the MSB's flip-flop and driver in the whole
macro, by bisection of D5's edge against the clock's."""
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import command_deck  # noqa: E402

DECK = ROOT / "benches" / "timing.sp"
COLUMNS = ["time", "clk", "d", "bp", "bn"]
DELAY_MARGIN = 0.10
HOLD_SHARE = 0.10
RESOLUTION = 1e-12
# clock edge at its buffer input, and the ranges of D's input edge searched: the lead
# before the clock for setup, the lag after it for hold
CLOCK_EDGE = 1.2e-9
SETUP_RANGE = (-0.4e-9, 1.0e-9)
HOLD_RANGE = (-1.0e-9, 0.4e-9)
DIRECTIONS = {"rise": (0, 1), "fall": (1, 0)}
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class TimingError(Exception):
    pass


# waveforms

def read_wave(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != COLUMNS:
        raise TimingError(f"{path}: header is not {' '.join(COLUMNS)}")
    if not all(len(fields) == len(COLUMNS) and all(NUMBER.fullmatch(field) for field in fields)
               for fields in lines[1:]):
        raise TimingError(f"{path}: a line that is not {len(COLUMNS)} numbers")
    table = np.array(lines[1:], dtype=float).reshape(-1, len(COLUMNS))
    if len(table) < 2 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise TimingError(f"{path}: no waveform of finite numbers in time order")
    return dict(zip(COLUMNS, table.T))


def crossings(time, value, level, direction=0):
    """Times at which value passes level, interpolated; direction 1 for rising only, -1 for falling only."""
    above = value >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def clock_time(wave, vddd):
    rising = crossings(wave["time"], wave["clk"], vddd / 2, 1)
    if len(rising) != 1:
        raise TimingError(f"{len(rising)} rising clock edges where one is expected")
    return rising[0]


def data_time(wave, vddd):
    """D's 50 % point, or None for a run in which D does not move."""
    edges = crossings(wave["time"], wave["d"], vddd / 2)
    if len(edges) > 1:
        raise TimingError(f"D crosses its midpoint {len(edges)} times")
    return edges[0] if len(edges) else None


def measure(wave, vddd):
    """Clock and data times, and the driver output (v(bp) - v(bn)) at the start, at the end and
    its last crossing after the clock."""
    clock = clock_time(wave, vddd)
    data = data_time(wave, vddd)
    output = wave["bp"] - wave["bn"]
    after = crossings(wave["time"], output, 0.0)
    after = after[after > clock]
    return {"clock": clock, "data": data,
            "lead": None if data is None else clock - data,
            "delay": after[-1] - clock if len(after) else None,
            "start": output[0], "end": output[-1],
            "excursion": np.max(np.abs(output - output[0]))}


def captured(found, reference_delay, new_level):
    """The new value reached the output at this edge within the delay margin."""
    if found["delay"] is None:
        return False
    moved = (found["end"] - found["start"]) / (new_level - found["start"])
    return moved >= 0.5 and found["delay"] <= (1 + DELAY_MARGIN) * reference_delay


def kept(found, swing):
    return found["excursion"] <= HOLD_SHARE * swing


# search

def least_passing(passes, low, high, resolution=RESOLUTION):
    """Least x in [low, high] at which passes(x) holds, where it holds for every larger x,
    to within resolution; the x returned is one that passed."""
    if not passes(high):
        raise TimingError(f"fails at {high * 1e12:.0f} ps, the end of the range")
    if passes(low):
        raise TimingError(f"passes at {low * 1e12:.0f} ps, the start of the range")
    while high - low > resolution:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def worst(values):
    if not values or any(value is None or not np.isfinite(value) for value in values):
        raise TimingError(f"no worst of {values}")
    return max(values)


# runs

def deck_text(header, netlist, name, state, d_start, d_end, d_edge):
    body = []
    for line in command_deck.compose(DECK.name, header, netlist).splitlines():
        if line.startswith(".param state="):
            line = (f".param state={state} d_start={d_start} d_end={d_end} "
                    f"d_edge={d_edge:.6e} clk_edge={CLOCK_EDGE:.6e}")
        body.append(line.replace("wrdata timing.dat", f"wrdata {name}.dat"))
    return "\n".join(body) + "\n"


class Bench:
    def __init__(self, folder, header, netlist, vddd):
        self.folder, self.header, self.netlist, self.vddd = folder, header, netlist, vddd
        self.rows = []
        self.cache = {}

    def run(self, direction, d_edge):
        """One clock edge with D moving in direction at d_edge, or held at its new level for None."""
        key = (direction, None if d_edge is None else round(d_edge * 1e15))
        if key in self.cache:
            return self.cache[key]
        old, new = DIRECTIONS[direction]
        name = f"{direction}_{len(self.rows):02d}"
        start = new if d_edge is None else old
        text = deck_text(self.header, self.netlist, name, old, start, new, 0.1e-9 if d_edge is None else d_edge)
        command_deck.run(self.folder, name, text)
        found = measure(read_wave(self.folder / f"{name}.dat"), self.vddd)
        self.cache[key] = found
        self.rows.append({"run": name, "direction": direction,
                          "d_edge_ps": "" if d_edge is None else f"{d_edge * 1e12:.2f}", **found})
        return found


def search(bench):
    references = {direction: bench.run(direction, None) for direction in DIRECTIONS}
    levels = {old: references[direction]["start"] for direction, (old, _) in DIRECTIONS.items()}
    swing = abs(levels[1] - levels[0])
    figures = {}
    for direction, (_, new) in DIRECTIONS.items():
        delay = references[direction]["delay"]
        if delay is None or not captured(references[direction], delay, levels[new]):
            raise TimingError(f"D {direction} held from the start did not reach the output")
        figures[f"delay_{direction}_ps"] = delay * 1e12

        def setup_passes(lead, direction=direction, delay=delay, new=new):
            return captured(bench.run(direction, CLOCK_EDGE - lead), delay, levels[new])

        def hold_passes(lag, direction=direction):
            return kept(bench.run(direction, CLOCK_EDGE + lag), swing)

        lead = least_passing(setup_passes, *SETUP_RANGE)
        figures[f"setup_{direction}_ps"] = bench.run(direction, CLOCK_EDGE - lead)["lead"] * 1e12
        lag = least_passing(hold_passes, *HOLD_RANGE)
        figures[f"hold_{direction}_ps"] = -bench.run(direction, CLOCK_EDGE + lag)["lead"] * 1e12
    for figure in ("delay", "setup", "hold"):
        figures[f"{figure}_ps"] = worst([figures[f"{figure}_{direction}_ps"] for direction in DIRECTIONS])
    figures["swing_mv"] = swing * 1e3
    return figures


def write_runs(bench, path):
    fields = ["run", "direction", "d_edge_ps", "lead_ps", "delay_ps", "excursion_mv", "end_mv"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        for row in bench.rows:
            writer.writerow([row["run"], row["direction"], row["d_edge_ps"],
                             "" if row["lead"] is None else f"{row['lead'] * 1e12:.2f}",
                             "" if row["delay"] is None else f"{row['delay'] * 1e12:.2f}",
                             f"{row['excursion'] * 1e3:.2f}", f"{row['end'] * 1e3:.2f}"])


# command line

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vddd = float(os.environ["SIGNOFF_VDDD"])
        bench = Bench(folder, header, netlist, vddd)
        try:
            figures = search(bench)
        finally:
            write_runs(bench, folder / "runs.csv")
    except KeyError as error:
        print(f"timing: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (TimingError, command_deck.DeckError, OSError, ValueError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    figures["runs"] = len(bench.rows)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
