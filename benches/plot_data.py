#!/usr/bin/env python3
"""Curves and caption figures for the datasheet plots, read from the records of a sign-off run."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "model"))
import dacmeas  # noqa: E402
import long_records  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
TEMPERATURES = (-40, 85)
LIN_SAMPLES = 30
EXTRACTED = "* dac_array, extracted by the project"
# post.log prints six significant digits
PRINTED_TOLERANCE = 2e-5


class PlotDataError(Exception):
    pass


# run records

def run_record(run):
    try:
        record = long_records.read_record(Path(run) / "record.txt")
    except long_records.RecordError as error:
        raise PlotDataError(str(error)) from None
    return {key: record[key][-1] for key in long_records.RECORD_KEYS}


def array_source(folder):
    """Whether a bench run simulated the array extracted from the layout or its schematic."""
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise PlotDataError(f"cannot read {path}: {error.strerror}") from None
    if EXTRACTED in lines:
        return "extracted array"
    if any(line.lower().startswith(".subckt dac_array ") for line in lines):
        return "schematic array"
    raise PlotDataError(f"{path}: no dac_array")


def common_source(folders):
    sources = {array_source(folder) for folder in folders}
    if len(sources) != 1:
        raise PlotDataError(f"runs of one figure mix the {' and the '.join(sorted(sources))}")
    return sources.pop()


def check_printed(folder, found, names):
    """The figures measured again from the data files must be the ones the run printed."""
    path = Path(folder) / "post.log"
    try:
        printed = dacmeas.read_scalars(path, names)
    except dacmeas.MeasureError as error:
        raise PlotDataError(str(error)) from None
    for name in names:
        if not np.isclose(found[name], printed[name], rtol=PRINTED_TOLERANCE, atol=1e-9):
            raise PlotDataError(f"{path}: {name} = {printed[name]:g}, the data files give {found[name]:g}")


def read(path):
    try:
        return dacmeas.read_table(path)
    except dacmeas.MeasureError as error:
        raise PlotDataError(str(error)) from None


def measured(function, *tables):
    try:
        return function(*tables)
    except dacmeas.MeasureError as error:
        raise PlotDataError(f"{tables[-1].path}: {error}") from None


def worst(values):
    """Index and value of the largest magnitude; the first of equal ones."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise PlotDataError("no values to take the worst of")
    index = np.unravel_index(np.argmax(np.abs(values)), values.shape)
    return tuple(int(i) for i in index), float(values[index])


# transfer, DNL and INL

def lin_curves(table):
    figures = measured(dacmeas.lin_figures, table)
    level = dacmeas.lin_levels(table)
    lsb = (level[-1] - level[0]) / dacmeas.TOP_CODE
    dnl = np.diff(level) / lsb - 1
    inl = (level - level[0]) / lsb - np.arange(dacmeas.TOP_CODE + 1)
    return level, dnl, inl, figures


def sample_number(folder):
    match = re.fullmatch(r".*_sample_(\d+)", folder.name)
    if not match:
        raise PlotDataError(f"{folder}: not a sample folder")
    return int(match.group(1))


def transfer(run, corner, samples=LIN_SAMPLES):
    folders = sorted((Path(run) / "dac" / "spec" / "lin").glob(f"{corner}_sample_*"), key=sample_number)
    if len(folders) != samples:
        raise PlotDataError(f"{run}: {len(folders)} lin samples at {corner} where {samples} are expected")

    levels, dnls, inls = [], [], []
    for folder in folders:
        level, dnl, inl, figures = lin_curves(read(folder / "lin.dat"))
        check_printed(folder, figures, ["dnl_max_lsb", "inl_max_lsb", "dnl_carry_lsb"])
        levels.append(level)
        dnls.append(dnl)
        inls.append(inl)
    dnls, inls = np.array(dnls), np.array(inls)

    (dnl_row, dnl_step), dnl_worst = worst(dnls)
    (inl_row, inl_code), inl_worst = worst(inls)
    carry = dnls[:, dacmeas.MAJOR_CARRY]
    return {
        "corner": corner,
        "samples": [sample_number(folder) for folder in folders],
        "source": common_source(folders),
        "level": np.array(levels),
        "dnl": dnls,
        "inl": inls,
        # DNL at code c is the step from c - 1 to c
        "dnl_worst": {"lsb": dnl_worst, "sample": sample_number(folders[dnl_row]), "code": dnl_step + 1},
        "inl_worst": {"lsb": inl_worst, "sample": sample_number(folders[inl_row]), "code": inl_code},
        "carry_mean": float(np.mean(carry)),
        "carry_sigma": float(np.std(carry, ddof=1)) if len(carry) > 1 else 0.0,
        "lsb_mv": 1e3 * np.array([(level[-1] - level[0]) / dacmeas.TOP_CODE for level in levels]),
    }


# major-carry steps

def carry_steps(table):
    """Every 31 to 32 and 32 to 31 step of a settle record, in LSB from the code it settles to."""
    figures = measured(dacmeas.settle_figures, table)
    time = dacmeas.time_column(table)
    vdiff = dacmeas.differential(table)
    edges, codes = dacmeas.latched_codes(table)
    _, _, lsb = dacmeas.endpoints(codes[:-1], dacmeas.settled_samples(table, edges))
    changes = [n for n in range(1, len(edges)) if codes[n] != codes[n - 1]]

    steps = []
    for position, n in enumerate(changes):
        pair = (int(codes[n - 1]), int(codes[n]))
        if pair not in (dacmeas.MIDSCALE_UP, dacmeas.MIDSCALE_DOWN):
            continue
        start = edges[n]
        stop = edges[changes[position + 1]] if position + 1 < len(changes) else edges[-1]
        final = dacmeas.value_at(time, vdiff, stop - dacmeas.SAMPLE_LEAD)
        step_time, step_vdiff = dacmeas.window(time, vdiff, start, stop)
        exit_time = dacmeas.last_exit(step_time, step_vdiff, final, 0.5 * abs(lsb))
        deviation = (step_vdiff - final) / lsb
        steps.append({
            "pair": pair,
            "edge": start,
            "time": step_time - start,
            "lsb": deviation,
            "settle": 0.0 if exit_time is None else exit_time - start,
            "peak": worst(deviation)[1],
        })

    for pair, name in ((dacmeas.MIDSCALE_UP, "t_up_ns"), (dacmeas.MIDSCALE_DOWN, "t_down_ns")):
        longest = max(step["settle"] for step in steps if step["pair"] == pair)
        if not np.isclose(longest * 1e9, figures[name], rtol=1e-9, atol=1e-9):
            raise PlotDataError(f"{table.path}: {name} is {figures[name]:g} ns, the steps give {longest * 1e9:g} ns")
    return steps, lsb, figures


def slowest(steps, pair):
    """The step of one direction that settles last; the first of equal ones."""
    chosen = [step for step in steps if step["pair"] == pair]
    if not chosen:
        raise PlotDataError(f"no step from {pair[0]} to {pair[1]}")
    return max(chosen, key=lambda step: step["settle"])


def settle_runs(run, corners=CORNERS, configuration="dac_array"):
    found = {}
    folders = []
    for corner in corners:
        folder = Path(run) / configuration / "spec" / "settle" / corner
        steps, lsb, figures = carry_steps(read(folder / "settle.dat"))
        check_printed(folder, figures, ["t_settle_ns", "t_up_ns", "t_down_ns"])
        found[corner] = {
            "up": slowest(steps, dacmeas.MIDSCALE_UP),
            "down": slowest(steps, dacmeas.MIDSCALE_DOWN),
            "peak": worst([step["peak"] for step in steps])[1],
            "lsb_mv": lsb * 1e3,
            "t_settle_ns": figures["t_settle_ns"],
        }
        folders.append(folder)
    return found, common_source(folders)


# wake-up

def wake_curve(before, table):
    """The output after the release of PD from a long power-down, in LSB from its level
    before power-down, with that case's own figures; the short pulses follow later."""
    figures = measured(dacmeas.wake_figures, before, table)
    time = dacmeas.time_column(table)
    pd = dacmeas.column(table, "pd")
    released = dacmeas.crossings(time, pd, 0.5 * np.max(pd), "fall")[0]
    lsb = 2 * figures["level_v"] / dacmeas.TOP_CODE
    return {
        "time": time - released,
        "lsb": (dacmeas.differential(table) - figures["level_v"]) / lsb,
        "wake": figures["t_wake_long_ns"] * 1e-9,
        "overshoot": figures["overshoot_long_lsb"],
        "level_v": figures["level_v"],
    }


def wake_runs(run, corners=CORNERS, temperatures=TEMPERATURES):
    found = {}
    folders = []
    for corner in corners:
        for temperature in temperatures:
            folder = Path(run) / "dac" / "spec" / "wake" / f"{corner}_temp_{temperature}"
            curve = wake_curve(read(folder / "wake_before.dat"), read(folder / "wake.dat"))
            check_printed(folder, {"t_wake_long_ns": curve["wake"] * 1e9, "overshoot_long_lsb": curve["overshoot"]},
                          ["t_wake_long_ns", "overshoot_long_lsb"])
            found[corner, temperature] = curve
            folders.append(folder)
    slowest_key = max(found, key=lambda key: found[key]["wake"])
    return found, slowest_key, common_source(folders)


# model SFDR against frequency

def spectrum_curves(rows, corners):
    """SFDR against frequency at each corner from spectrum rows of corner, MHz and dBc."""
    curves = {corner: ([], []) for corner in corners}
    for row in rows:
        try:
            corner, mhz, dbc = row
            frequency, sfdr = float(mhz), float(dbc)
        except (TypeError, ValueError):
            raise PlotDataError(f"spectrum row {row!r} is not a corner, a frequency and an SFDR") from None
        if corner not in curves:
            raise PlotDataError(f"spectrum row of corner {corner}, which was not asked for")
        if not (np.isfinite(frequency) and np.isfinite(sfdr)):
            raise PlotDataError(f"spectrum row {row!r} is not finite")
        curves[corner][0].append(frequency)
        curves[corner][1].append(sfdr)
    for corner, (frequencies, _) in curves.items():
        if not frequencies:
            raise PlotDataError(f"no spectrum at {corner}")
    return {corner: (np.array(frequency), np.array(sfdr)) for corner, (frequency, sfdr) in curves.items()}


def lowest_sfdr(frequency, sfdr, top_mhz):
    """Lowest SFDR and its frequency among the tones at or below top_mhz; the first of equal ones."""
    inside = np.flatnonzero(np.asarray(frequency) <= top_mhz)
    if len(inside) == 0:
        raise PlotDataError(f"no tone at or below {top_mhz:g} MHz")
    index = inside[np.argmin(np.asarray(sfdr)[inside])]
    return float(sfdr[index]), float(frequency[index])


def spectrum(runs):
    """SFDR against frequency from make spectrum's run folder at each corner."""
    folders = {corner: Path(run) / "spec" / "sfdr" / corner for corner, run in runs.items()}
    source = common_source(folders.values())
    try:
        rows = long_records.spectrum_rows({corner: str(folder) for corner, folder in folders.items()})
    except long_records.RecordError as error:
        raise PlotDataError(str(error)) from None
    return spectrum_curves(rows, list(folders)), source
