#!/usr/bin/env python3
"""Reference-manual section on the input timing and the input pins, from the timing and pins
runs of make timing."""
import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import long_records  # noqa: E402
import timing  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*$")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = +([0-9.]+(?:[eE][-+]?\d+)?) *$", re.M)
CLOCK_WIRE = re.compile(r"^cwclk\s+clk\s+vss\s+(\d+\.?\d*)f\s*$", re.M | re.I)
FLIP_FLOPS = re.compile(r"^xlat\d\s+\w+\s+clk\s", re.M | re.I)
TIMING_FIGURES = [f"{figure}_{edge}_ps" for figure in ("delay", "setup", "hold") for edge in ("rise", "fall")]
TIMING_FIGURES += ["delay_ps", "setup_ps", "hold_ps", "swing_mv", "runs"]
PINS_FIGURES = ["d_threshold_v", "clk_threshold_v", "pd_threshold_v", "iref_v", "iref_cap_ff"]
PINS_FIGURES += [f"{pin}_cap_{level}_ff" for pin in ("d", "clk") for level in ("low", "high")]
# PD is read at its low level only: with PD high the testbench's ideal source lifts IREF above VDDA
PINS_FIGURES += ["pd_cap_low_ff", "pd_cap_low_100k_ff"]


class RecordError(Exception):
    pass


# inputs

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None


def read_figures(path, names):
    """The named figures printed as NAME = NUMBER in a log, each exactly once."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise RecordError(f"{path}: {match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return found


def elapsed(path):
    times = ELAPSED.findall(read_text(path))
    if len(times) != 1:
        raise RecordError(f"{path}: {len(times)} elapsed times where one is expected")
    return float(times[0])


def timing_runs(folder):
    """Number of ngspice runs of a timing folder and their elapsed seconds, from runs.csv."""
    try:
        with open(Path(folder) / "runs.csv", newline="") as handle:
            names = [row["run"] for row in csv.DictReader(handle)]
    except OSError as error:
        raise RecordError(f"cannot read {Path(folder) / 'runs.csv'}: {error.strerror}") from None
    except KeyError:
        raise RecordError(f"{Path(folder) / 'runs.csv'}: no run column") from None
    if not names:
        raise RecordError(f"{Path(folder) / 'runs.csv'}: no run")
    return len(names), sum(elapsed(Path(folder) / f"{name}.log") for name in names)


def clock_line(path=ROOT / "spice" / "dac6.spice"):
    """Flip-flops on the macro's clock line and its wire estimate in fF."""
    text = read_text(path)
    wire = CLOCK_WIRE.findall(text)
    if len(wire) != 1:
        raise RecordError(f"{path}: no single cwclk capacitor in fF")
    count = len(FLIP_FLOPS.findall(text))
    if not count:
        raise RecordError(f"{path}: no flip-flop on CLK")
    return count, float(wire[0])


def wall_times(record):
    found = {}
    for entry in record.get("wall", []):
        fields = entry.split()
        if len(fields) != 3 or not fields[2].isdigit():
            raise RecordError(f"wall = {entry!r} is not BENCH CORNER SECONDS")
        found[fields[0], fields[1]] = int(fields[2])
    return found


# document

def number(value, digits=1):
    return f"{value:.{digits}f}"


def corner_table(header, rows, corners):
    return long_records.list_table([header] + corners, rows)


def timing_text(figures, pins, runs, walls, record, corners, clock):
    flip_flops, wire_ff = clock
    first = figures[corners[0]]
    text = [".. written by benches/timing_record.py (make timing) from the timing and pins runs listed",
            "   under Runs", "",
            "Input timing and input pins", "===========================", "",
            "Each code bit is sampled by its static master-slave flip-flop (dac_latch) on the rising",
            "edge of CLK. The flip-flop drives the bit's current-mode driver (dac_driver), whose base",
            "lines BP and BN steer the bit's switches. The figures below are those of the MSB, bit 5,",
            "whose driver carries the heaviest base-line load, the bases of 32 unit cells. Every time",
            "is taken from the 50 % points of CLK and D5 at the flip-flop's pins, and the output event",
            "is the crossing of BP5 and BN5 at the driver's output.", "",
            "Timing", "------", "",
            "The clock-to-output delay is read from CLK to the base crossing with D at its new level",
            "from the start. The setup time is the least lead of D before CLK at which the new value",
            f"reaches the base lines at that edge with a delay at most {timing.DELAY_MARGIN * 100:.0f} % longer than",
            "this one. The hold time is the least time that D must stay after CLK for the old value",
            f"to be kept, with v(BP5) - v(BN5) moving by at most {timing.HOLD_SHARE * 100:.0f} % of its swing",
            f"({number(first['swing_mv'], 0)} mV at tt). A negative setup or hold time means that D may change after or",
            "before the clock edge by that much. Each table gives D rising, D falling and the worse",
            "of the two.", "",
            "Each of the setup and hold times was found with D held steady on the other side of the",
            "edge: the setup time with D kept long after it, the hold time with D set long before it.",
            "The two do not hold together. In a check outside these runs, on this testbench's circuit,",
            "a low level on D5 between two highs, valid only from the setup time before to the hold",
            "time after the rising edge of CLK, was not captured at tt, slow_cold or fast_hot. D that",
            "changes at the falling edge of CLK, as in every other testbench, is taken at every corner.", ""]
    for figure, title in (("setup", "Setup time"), ("hold", "Hold time"), ("delay", "Clock-to-output delay")):
        rows = [[label] + [number(figures[corner][f"{figure}{suffix}_ps"]) for corner in corners]
                for label, suffix in (("D rising", "_rise"), ("D falling", "_fall"), ("worst", ""))]
        text += [title, "~" * len(title), ""]
        text += corner_table(f"{title.lower()} (ps)", rows, corners)

    text += ["Method", "~~~~~~", "",
             "The testbench (benches/timing.sp, run by benches/timing.py) is the whole macro in the",
             "bench frame of the sign-off benches: the six flip-flops with the clock line's",
             f"{wire_ff:g} fF wire estimate, the bias fed by the host's PMOS mirror, the six drivers, the",
             "array extracted from its layout and the loads, with 0.2 pF on each output. CLK and D",
             "come from the kit's sg13g2_buf_4 and sg13g2_buf_1 on VDDD with 50 ps edges at their",
             "inputs. Only D5 moves, and bits 0 to 4 hold code 0. The flip-flops, drivers, bias and",
             "loads are schematics.", "",
             "Each run is one clock edge from the operating point, with the flip-flop holding the old",
             "value, so the bias and base lines start settled. D's edge is moved against CLK's edge,",
             f"and each boundary is bisected to {timing.RESOLUTION * 1e12:g} ps of edge time, for setup and for hold and",
             "for each direction of D. The step limit is 20 ps. Two scratch checks at tt, outside",
             "these runs and on an earlier form of this testbench (one flip-flop and the MSB's driver",
             "into bit 5's units cut from the extracted array, with the other units' current drawn by",
             "a source), bound the method. Against a 5 ps step limit the delays, setup leads and",
             "hold lags moved by at most 0.6 ps. In a run where the flip-flop had switched 3.5 ns",
             "before the measured edge, VCG was still 14 mV under its settled level and the delay was",
             "22 ps shorter, so the delay depends on the data history by about that much.", ""]

    text += ["Input pins", "----------", "",
             "The switching threshold is the input voltage at which the first stage's output crosses",
             "half its supply in a DC sweep (DN for D, CKB for CLK and PDB for PD, which is on VDDA).",
             "The capacitance is the imaginary part of the pin current at 10 MHz divided by",
             "2 pi f, with the pin at its low level and at its high level, PD at its low level only.",
             "D and CLK are one flip-flop's inputs. The macro's CLK pin is computed as",
             f"{flip_flops} times one flip-flop's CLK and the {wire_ff:g} fF wire estimate.",
             "PD and IREF are read on the core at code 32 with the bias running. PD also reaches the",
             "release window's rhigh resistor and MIM capacitor, which follow the pin only at low",
             "frequencies, so PD is given at 100 kHz as well. IREF is read at its operating level",
             "with an ideal current source in place of the host's mirror, so that only the pin's own",
             "capacitance is counted. PD's capacitance at its high level is not given: with PD high",
             "the pass device opens IREF, and the ideal source then lifts the pin above VDDA (2.67 V",
             "against 1.8 V at tt, in an operating point of this testbench outside these runs), a level",
             "that no host's mirror can give, so a reading there would not hold for a host.", ""]
    thresholds = [[label] + [number(pins[corner][f"{pin}_threshold_v"], 3) for corner in corners]
                  for label, pin in (("CLK", "clk"), ("D", "d"), ("PD (VDDA domain)", "pd"))]
    text += ["Switching threshold", "~~~~~~~~~~~~~~~~~~~", ""]
    text += corner_table("pin, threshold (V)", thresholds, corners)
    capacitance = []
    for label, pin, digits, levels in (("CLK, one flip-flop", "clk", 2, ("low", "high")),
                                       ("D", "d", 2, ("low", "high")), ("PD", "pd", 1, ("low",))):
        for level in levels:
            capacitance.append([f"{label}, {level}"] + [number(pins[corner][f"{pin}_cap_{level}_ff"], digits)
                                                        for corner in corners])
    for level in ("low", "high"):
        capacitance.append([f"CLK pin of the macro, {level}"] +
                           [number(flip_flops * pins[corner][f"clk_cap_{level}_ff"] + wire_ff, 1) for corner in corners])
    capacitance.append(["PD at 100 kHz, low"] + [number(pins[corner]["pd_cap_low_100k_ff"], 1) for corner in corners])
    capacitance.append(["IREF in operation"] + [number(pins[corner]["iref_cap_ff"], 1) for corner in corners])
    text += ["Capacitance", "~~~~~~~~~~~", ""]
    text += corner_table("pin, level (fF)", capacitance, corners)
    text += ["IREF sat at " + ", ".join(f"{pins[corner]['iref_v']:.3f} V at {corner}" for corner in corners)
             + " during its reading.", ""]

    text += ["Runs", "----", "",
             f"The runs were made at commit {', '.join(record['commit'])} on {', '.join(record['date'])} with these",
             "commands, each on the schematics of the flip-flop, driver and bias and on the extracted",
             "array:", ""]
    text += [f"- ``{command}``" for command in record["command"]]
    if "changed" in record:
        text += ["", "The tree differed from that commit in these files:", ""]
        text += [f"- ``{change}``" for change in record["changed"]]
    text += ["", "The calls ran one after another, each with one ngspice process at a time, on a machine",
             "that other work shared. The ngspice time is the sum of the elapsed times in the runs'",
             "logs, and the wall time is that of the whole signoff sim call.", ""]
    rows = []
    for corner in corners:
        count, seconds = runs[corner]["timing"]
        rows.append(["timing", corner, str(count), number(seconds, 0), str(walls[("timing", corner)])])
        rows.append(["pins", corner, "1", number(runs[corner]["pins"], 0), str(walls[("pins", corner)])])
    text += long_records.list_table(["bench", "corner", "ngspice runs", "ngspice (s)", "wall (s)"], rows)
    return text


def build(folder, record_path, corners):
    try:
        record = long_records.read_record(record_path)
    except long_records.RecordError as error:
        raise RecordError(str(error)) from None
    walls = wall_times(record)
    figures, pins, runs = {}, {}, {}
    for corner in corners:
        for bench in ("timing", "pins"):
            if (bench, corner) not in walls:
                raise RecordError(f"{record_path}: no wall time of {bench} at {corner}")
        timing_folder = Path(folder) / f"timing_{corner}" / "spec" / "timing" / corner
        pins_log = Path(folder) / f"pins_{corner}" / "spec" / "pins" / corner / "run.log"
        figures[corner] = read_figures(timing_folder / "command.log", TIMING_FIGURES)
        pins[corner] = read_figures(pins_log, PINS_FIGURES)
        count, seconds = timing_runs(timing_folder)
        if count != figures[corner]["runs"]:
            raise RecordError(f"{timing_folder}: {count} runs listed where the bench counted "
                              f"{figures[corner]['runs']:.0f}")
        runs[corner] = {"timing": (count, seconds), "pins": elapsed(pins_log)}
    return timing_text(figures, pins, runs, walls, record, corners, clock_line())


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the folder holding timing_CORNER and pins_CORNER")
    parser.add_argument("--record", required=True, help="KEY = VALUE lines of the runs' commands, commit, date and wall times")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv[1:])
    try:
        text = build(args.folder, args.record, args.corners)
    except RecordError as error:
        print(f"timing_record: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
