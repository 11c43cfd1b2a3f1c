#!/usr/bin/env python3
"""sfdr: the error model built from one transistor run of the macro, through coherent tones."""
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import command_deck  # noqa: E402
import dac_model  # noqa: E402
import stimulus  # noqa: E402

BITS = 6
UNITS = 2**BITS - 1
PERIOD = stimulus.PERIOD
CODES = stimulus.SEQUENCES["sfdr"]
# each period is read this long before the next clock edge
READ_BEFORE = 0.1e-9
STEP_GRID = 10e-12
TONES_60 = [5e6, 15e6, 30e6, 45e6, 60e6]
TONES_NYQUIST = [80e6, 100e6, 120e6]
RECORD = 1024
POINTS_PER_PERIOD = 64


class SfdrError(Exception):
    pass


# transistor readings

def read_table(path, columns):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SfdrError(f"cannot read {path}: {error.strerror}") from None
    if columns:
        if not lines or lines[0] != columns:
            raise SfdrError(f"{path}: header is not {' '.join(columns)}")
        lines = lines[1:]
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise SfdrError(f"{path}: a line that is not numbers") from None
    if table.ndim != 2 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise SfdrError(f"{path}: no table of finite numbers")
    return table


def period_levels(time, drop_p, drop_n):
    """Load drops at the end of every period of the sequence."""
    ends = (np.arange(len(CODES)) + 1) * PERIOD - READ_BEFORE
    if time[-1] < ends[-1]:
        raise SfdrError(f"the run ends at {time[-1] * 1e9:.3g} ns, before the last period is read")
    return np.interp(ends, time, drop_p), np.interp(ends, time, drop_n)


def step_curve(time, vdiff, period):
    """vdiff after the clock edge that starts a period, from the level before it (0) to the
    level at its end (1)."""
    start = period * PERIOD
    grid = np.arange(0.0, PERIOD - READ_BEFORE + STEP_GRID / 2, STEP_GRID)
    before = np.interp(start - READ_BEFORE, time, vdiff)
    after = np.interp(start + grid[-1], time, vdiff)
    if abs(after - before) < 1e-6:
        raise SfdrError(f"the period from {start * 1e9:g} ns does not move the output")
    return grid, (np.interp(start + grid, time, vdiff) - before) / (after - before)


def parameters_from(time, drop_p, drop_n, noise):
    test = stimulus.TEST_CURRENT
    level_p, level_n = period_levels(time, drop_p, drop_n)
    tests = {side: period for period, side in stimulus.SFDR_TESTS.items()}

    # the period before each test holds the same code without the current
    r_p = (level_p[tests["p"]] - level_p[tests["p"] - 1]) / test
    r_n = (level_n[tests["n"]] - level_n[tests["n"] - 1]) / test
    if min(r_p, r_n) <= 0:
        raise SfdrError("a test current did not lower its output")

    weight = 2.0 ** np.arange(BITS) / UNITS
    zero = tests["n"] - 1
    full = tests["p"] - 1
    leakage = (level_n[zero] / r_n + level_p[full] / r_p) / 2 * weight
    alone = [CODES.index(1 << bit) for bit in range(BITS)]
    current = level_n[alone] / r_n - (leakage.sum() - leakage)

    vdiff = drop_n - drop_p
    rise, fall = [], []
    for bit in range(BITS):
        grid, curve = step_curve(time, vdiff, alone[bit])
        rise.append(curve)
        fall.append(step_curve(time, vdiff, alone[bit] + 1)[1])

    # without conductance vdiff does not depend on VDDA or v_ref
    return dataclasses.replace(
        dac_model.ideal_parameters(), vdda=1.8, r_p=r_p, r_n=r_n, v_ref=1.8,
        current=current, conductance=np.zeros(BITS), leakage=leakage,
        step_time=grid, rise=np.array(rise), fall=np.array(fall),
        noise_frequency=noise[:, 0], noise_density=noise[:, 1])


def figures(parameters, seed):
    sfdr_60, at_60 = dac_model.worst_sfdr(parameters, TONES_60, RECORD, seed, points_per_period=POINTS_PER_PERIOD)
    nyquist, at_nyquist = dac_model.worst_sfdr(parameters, TONES_60 + TONES_NYQUIST, RECORD, seed,
                                               points_per_period=POINTS_PER_PERIOD)
    return {"sfdr_60_dbc": sfdr_60, "sfdr_60_at_mhz": at_60 / 1e6,
            "sfdr_nyq_dbc": nyquist, "sfdr_nyq_at_mhz": at_nyquist / 1e6}


def read_run(folder):
    wave = read_table(folder / "sfdr.dat", ["time", "drop_p", "drop_n"])
    noise = read_table(folder / "noise.dat", None)
    if noise.shape[1] != 2 or np.any(noise[:, 1] <= 0):
        raise SfdrError(f"{folder / 'noise.dat'}: not a table of frequency and a positive density")
    return wave[:, 0], wave[:, 1], wave[:, 2], noise


# command line

def main(argv):
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    return command_deck.bench_main("sfdr", argv, [("run", "sfdr.sp"), ("noise", "noise.sp")],
                                   lambda folder: figures(parameters_from(*read_run(folder)), seed), (SfdrError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
