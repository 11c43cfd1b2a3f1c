#!/usr/bin/env python3
"""Electrical characteristics of the macro over the corners, from the runs of a sign-off and of
the datasheet's own benches, as an rst table with minimum, typical and maximum."""
import argparse
import csv
import statistics
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "post"))
import dacmeas  # noqa: E402
import sfdr  # noqa: E402
from dacmeas import MeasureError  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
TYPICAL = "tt"
TOP_CODE = dacmeas.TOP_CODE
FULL_SCALE = (0, TOP_CODE)
CARRY = (31, 32)


# static levels

def offset_and_span(level):
    """Offset of the differential transfer in LSB (its midpoint between codes 0 and 63) and its
    full-scale span in volts, from the 64 levels of a lin run."""
    level = np.asarray(level, dtype=float)
    if level.shape != (TOP_CODE + 1,) or not np.all(np.isfinite(level)):
        raise MeasureError(f"levels of shape {level.shape}, 64 finite levels are needed")
    span = level[TOP_CODE] - level[0]
    if span == 0:
        raise MeasureError("codes 0 and 63 give the same output")
    return (level[0] + level[TOP_CODE]) / 2 / (span / TOP_CODE), span


def output_levels(table):
    """Settled single-ended levels of a func record at codes 0 and 63: the output common mode
    and the swing of each output, in volts."""
    edges, codes = dacmeas.latched_codes(table)
    codes = codes[:-1]
    at = edges[1:] - dacmeas.SAMPLE_LEAD
    time = dacmeas.time_column(table)
    found = {}
    for name in ("outp", "outn"):
        samples = dacmeas.value_at(time, dacmeas.column(table, name), at)
        for code in FULL_SCALE:
            chosen = samples[codes == code]
            if len(chosen) == 0:
                raise MeasureError(f"{table.path}: code {code} never sampled")
            found[name, code] = float(np.mean(chosen))
    common = [(found["outp", code] + found["outn", code]) / 2 for code in FULL_SCALE]
    # code 0 steers every unit into OUTP and code 63 every unit into OUTN
    swing_p = found["outp", TOP_CODE] - found["outp", 0]
    swing_n = found["outn", 0] - found["outn", TOP_CODE]
    return {"common_mode_v": common, "swing_v": [swing_p, swing_n]}


# timing

def steps_between(table, pair):
    """Each step between the codes of pair in a clocked record: its clock edge, the next
    edge less the sample lead, and the settled levels before and after it."""
    time = dacmeas.time_column(table)
    vdiff = dacmeas.differential(table)
    edges, codes = dacmeas.latched_codes(table)
    found = []
    for n in range(1, len(edges) - 1):
        if (int(codes[n - 1]), int(codes[n])) in (pair, pair[::-1]):
            stop = edges[n + 1] - dacmeas.SAMPLE_LEAD
            before = dacmeas.value_at(time, vdiff, edges[n] - dacmeas.SAMPLE_LEAD)
            found.append((edges[n], stop, before, dacmeas.value_at(time, vdiff, stop)))
    if not found:
        raise MeasureError(f"{table.path}: no step between codes {pair[0]} and {pair[1]}")
    return time, vdiff, found


def midpoint_crossing(table, time, vdiff, start, stop, before, after):
    found = dacmeas.crossings(*dacmeas.window(time, vdiff, start, stop), (before + after) / 2, "any")
    if len(found) == 0:
        raise MeasureError(f"{table.path}: the step at {start:.4e} s does not cross its midpoint")
    return found[0]


def step_delays(table, pair):
    """Clock-to-output delay of every step between the codes of pair in a clocked record: from
    the clock's rising crossing of its midpoint to the output's first crossing of the midpoint
    between the two settled levels."""
    time, vdiff, steps = steps_between(table, pair)
    return [midpoint_crossing(table, time, vdiff, *step) - step[0] for step in steps]


def glitch(table, pair=CARRY):
    """Glitch of each step between the codes of pair: the area between the output and an ideal
    step at the output's first crossing of its midpoint, from the clock edge to the next,
    signed in the direction of the step and absolute, in V s, and the largest excursion beyond
    the two levels in volts."""
    time, vdiff, steps = steps_between(table, pair)
    found = []
    for start, stop, before, after in steps:
        cross = midpoint_crossing(table, time, vdiff, start, stop, before, after)
        net = absolute = 0.0
        for begin, end, level in ((start, cross, before), (cross, stop, after)):
            part_t, part_v = dacmeas.window(time, vdiff, begin, end)
            error = part_v - level
            net += np.sum(0.5 * (error[1:] + error[:-1]) * np.diff(part_t))
            absolute += np.sum(0.5 * (np.abs(error[1:]) + np.abs(error[:-1])) * np.diff(part_t))
        _, values = dacmeas.window(time, vdiff, start, stop)
        low, high = min(before, after), max(before, after)
        excursion = max(0.0, low - float(np.min(values)), float(np.max(values)) - high)
        found.append({"net_vs": net * np.sign(after - before), "area_vs": absolute, "excursion_v": excursion})
    return found


# run folders

def sample_folders(spec, bench, corner):
    """Run folders of one bench at one corner: the corner's own, or its samples, or its
    temperature and supply points."""
    folders = sorted(path for path in (Path(spec) / bench).glob(f"{corner}*")
                     if path.name == corner or path.name.startswith(corner + "_"))
    if not folders:
        raise MeasureError(f"{spec}: no {bench} run at {corner}")
    return folders


def read_values(path):
    """Figures of a sign-off's values.csv by row and corner."""
    found = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                found.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except (KeyError, ValueError, IndexError, AttributeError, TypeError):
        raise MeasureError(f"{path}: a line that is not row, where and value") from None
    if not found:
        raise MeasureError(f"{path}: no figures")
    return found


def log_scalars(folder, names):
    return dacmeas.read_scalars(Path(folder) / "run.log", names)


# table

def spread(per_corner, typical=statistics.median):
    """Minimum and maximum over every corner's values and the typical corner's median."""
    missing = [corner for corner in CORNERS if not per_corner.get(corner)]
    if missing:
        raise MeasureError(f"no value at {', '.join(missing)}")
    every = [value for corner in CORNERS for value in per_corner[corner]]
    return min(every), typical(per_corner[TYPICAL]), max(every)


def corner_supplies(config):
    """VDDA and VDDD of each corner of a configuration."""
    try:
        corners = {corner["name"]: corner for corner in tomllib.loads(Path(config).read_text())["corner"]}
        return {name: {"vdda_v": float(corners[name]["vdd"]), "vddd_v": float(corners[name]["params"]["vddd"])}
                for name in CORNERS}
    except OSError as error:
        raise MeasureError(f"cannot read {config}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError):
        raise MeasureError(f"{config}: no vdd and vddd for every corner of {', '.join(CORNERS)}") from None


def collect(spec, datasheet, config):
    """Rows of (parameter, conditions, (min, typ, max), unit, source), from the sign-off run's
    spec folder and the datasheet runs' spec folder."""
    values = read_values(Path(spec) / "values.csv")
    rows = []

    def value_row(name, row, conditions, unit, source, scale=1.0, typical=statistics.median):
        if row not in values:
            raise MeasureError(f"{spec}: no row {row} in values.csv")
        per_corner = {corner: [value * scale for value in values[row].get(corner, [])] for corner in CORNERS}
        rows.append((name, conditions, spread(per_corner, typical), unit, source))

    def per_corner_of(measure):
        return {corner: measure(corner) for corner in CORNERS}

    # static
    value_row("DNL, largest over the codes", "dnl", "30 mismatch samples a corner", "LSB", "lin")
    value_row("INL, largest over the codes", "inl", "30 mismatch samples a corner", "LSB", "lin")
    offsets, spans = {}, {}
    for corner in CORNERS:
        offsets[corner], spans[corner] = [], []
        for folder in sample_folders(Path(spec), "lin", corner):
            offset, span = offset_and_span(dacmeas.lin_levels(dacmeas.read_table(folder / "lin.dat")))
            offsets[corner].append(offset)
            spans[corner].append(span)
    rows.append(("Offset, midpoint of codes 0 and 63", "30 mismatch samples a corner", spread(offsets), "LSB", "lin"))
    value_row("Full-scale current over 31.5 x IREF", "full_scale", "no mismatch", "", "func")
    rows.append(("Differential full-scale span, v(63) - v(0)", "30 mismatch samples a corner, follows rppd",
                 spread(spans), "V", "lin"))

    levels = per_corner_of(lambda corner: output_levels(dacmeas.read_table(
        sample_folders(spec, "func", corner)[0] / "func.dat")))
    rows.append(("Output common mode", "codes 0 and 63, no mismatch",
                 spread({corner: found["common_mode_v"] for corner, found in levels.items()}), "V", "func"))
    rows.append(("Swing of each output", "codes 0 and 63, no mismatch",
                 spread({corner: found["swing_v"] for corner, found in levels.items()}), "V", "func"))

    resistance = {}
    for corner in CORNERS:
        resistance[corner] = []
        for folder in sample_folders(spec, "sfdr", corner):
            try:
                parameters = sfdr.parameters_from(*sfdr.read_run(folder))
            except sfdr.SfdrError as error:
                raise MeasureError(str(error)) from None
            resistance[corner] += [parameters.r_p, parameters.r_n]
    rows.append(("Output resistance, each output", "50 uA test current, 5 mismatch samples a corner",
                 spread(resistance), "ohm", "sfdr"))

    # dynamic
    delays = per_corner_of(lambda corner: [delay * 1e9 for delay in step_delays(
        dacmeas.read_table(sample_folders(spec, "func", corner)[0] / "func.dat"), FULL_SCALE)])
    rows.append(("Clock to output, CLK rising to the midpoint of the output", "full-scale steps 0 to 63 and back",
                 spread(delays), "ns", "func"))
    value_row("Settling of the major carry to 0.5 LSB", "settle", "31 to 32 and back, from CLK rising", "ns", "settle")
    glitches = per_corner_of(lambda corner: glitch(dacmeas.read_table(
        sample_folders(spec, "settle", corner)[0] / "settle.dat")))
    rows.append(("Glitch area at the major carry, absolute", "31 to 32 and back",
                 spread({corner: [found["area_vs"] * 1e12 for found in items] for corner, items in glitches.items()}),
                 "pV s", "settle"))
    rows.append(("Glitch area at the major carry, net", "31 to 32 and back",
                 spread({corner: [found["net_vs"] * 1e12 for found in items] for corner, items in glitches.items()}),
                 "pV s", "settle"))
    rows.append(("Glitch excursion at the major carry", "beyond the two levels, 31 to 32 and back",
                 spread({corner: [found["excursion_v"] * 1e3 for found in items]
                         for corner, items in glitches.items()}), "mV", "settle"))
    value_row("Base skew between the bits", "base_skew", "at the major carry", "ps", "settle")
    value_row("Wake-up to 0.5 LSB of full scale", "wake", "from PD falling, -40 and 85 C", "ns", "wake", typical=max)
    value_row("Overshoot after wake-up", "wake_overshoot", "-40 and 85 C", "LSB", "wake", typical=max)

    # supplies
    power = per_corner_of(lambda corner: log_scalars(sample_folders(datasheet, "power", corner)[0],
                                                     ["p_active_mw", "ia_ma", "id_ma"]))
    supplies = corner_supplies(config)
    rows.append(("Active power, both supplies", "250 MS/s, D toggling 0 and 63",
                 spread({corner: [found["p_active_mw"]] for corner, found in power.items()}), "mW", "power"))
    rows.append(("Active power from VDDA", "250 MS/s, D toggling 0 and 63",
                 spread({corner: [power[corner]["ia_ma"] * supplies[corner]["vdda_v"]] for corner in CORNERS}),
                 "mW", "power"))
    rows.append(("Active power from VDDD", "250 MS/s, D toggling 0 and 63",
                 spread({corner: [power[corner]["id_ma"] * supplies[corner]["vddd_v"]] for corner in CORNERS}),
                 "mW", "power"))
    down = per_corner_of(lambda corner: log_scalars(sample_folders(datasheet, "pdcur", corner)[0],
                                                    ["i_pd_ua", "i_pd_vddd_off_ua", "i_iref_na"]))
    rows.append(("Power-down current, VDDA and VDDD", "PD high, clock held high or low, codes 0 and 63",
                 spread({corner: [found["i_pd_ua"]] for corner, found in down.items()}), "uA", "pdcur"))
    rows.append(("Power-down current from VDDA, VDDD absent", "PD high",
                 spread({corner: [found["i_pd_vddd_off_ua"]] for corner, found in down.items()}), "uA", "pdcur"))
    rows.append(("Host current into IREF in power-down", "host mirror running",
                 spread({corner: [found["i_iref_na"]] for corner, found in down.items()}), "nA", "pdcur"))

    # noise and spectrum
    value_row("Output noise, 0 to 125 MHz, estimate from .noise", "noise", "midscale", "LSB rms", "noise")
    value_row("SFDR up to 60 MHz, model", "sfdr_60", "5 mismatch samples a corner", "dBc", "sfdr",
              typical=min)
    value_row("SFDR up to 125 MHz, model", "sfdr_nyquist", "5 mismatch samples a corner", "dBc", "sfdr",
              typical=min)
    return rows


# figures that are a worst case over the codes or a quantity held under a limit have no
# meaningful minimum, and the SFDR none of interest above its typical
UPPER_ONLY = ("DNL", "INL", "Settling", "Glitch area at the major carry, absolute", "Glitch excursion",
              "Base skew", "Wake-up", "Overshoot", "Active power", "Power-down", "Host current", "Output noise")
LOWER_ONLY = ("SFDR",)


def number(value):
    return f"{value:.4g}"


def shown(name, triple):
    low, typical, high = (number(value) for value in triple)
    if name.startswith(UPPER_ONLY):
        low = ""
    if name.startswith(LOWER_ONLY):
        high = ""
    return [low, typical, high]


def table_text(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ["parameter", "conditions", "min", "typ", "max", "unit", "bench"]
    for row in [header] + [[name, conditions] + shown(name, triple) + [unit, bench]
                           for name, conditions, triple, unit, bench in rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a sign-off run of signoff/dac.toml")
    parser.add_argument("datasheet", help="spec folder of the power and pdcur runs of corners/datasheet.toml")
    parser.add_argument("--config", default=str(ROOT / "corners" / "datasheet.toml"),
                        help="configuration of the datasheet runs, for the corners' supplies")
    parser.add_argument("--run", required=True, help="what made the sign-off run, for the record")
    parser.add_argument("--datasheet-run", required=True, help="what made the datasheet runs, for the record")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv[1:])
    try:
        rows = collect(Path(args.spec), Path(args.datasheet), args.config)
    except MeasureError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    text = [f".. written by benches/characterise.py from {args.spec} ({args.run})",
            f"   and {args.datasheet} ({args.datasheet_run})", ""]
    Path(args.output).write_text("\n".join(text + table_text(rows)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
