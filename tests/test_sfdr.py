import dataclasses
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sfdr.py"

spec = importlib.util.spec_from_file_location("sfdr", SCRIPT)
sfdr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sfdr)
dac_model = sfdr.dac_model

PERIOD = 4e-9
R_P, R_N = 401.0, 398.0
CURRENT = 15.87e-6 * 2.0 ** np.arange(6) * (1 + np.array([0.01, -0.02, 0.005, 0.0, 0.003, -0.004]))
DELAY = np.array([600, 620, 640, 660, 680, 700]) * 1e-12
TAU = 100e-12
# falling edges come later than rising ones, so swapped curves show
FALL_LATE = 40e-12


def response(t, bit, extra=0.0):
    """Step of one bit: nothing until its delay, then a single pole."""
    late = np.clip(t - DELAY[bit] - extra, 0, None)
    return np.where(t > DELAY[bit] + extra, 1 - np.exp(-late / TAU), 0.0)


def record(late_bit=None, late=0.0):
    """Load drops of the sfdr sequence as a run would write them, each bit stepping along its
    own response after the clock edge that takes it."""
    codes = sfdr.CODES
    time = np.arange(0, len(codes) * PERIOD + 1e-12, 5e-12)
    drop_p = np.zeros_like(time)
    drop_n = np.zeros_like(time)
    for period, code in enumerate(codes):
        bits = (code >> np.arange(6)) & 1
        before = (codes[period - 1] >> np.arange(6)) & 1 if period else bits
        inside = (time >= period * PERIOD) & (time < (period + 1) * PERIOD)
        local = time[inside] - period * PERIOD
        share = np.array([before[bit] + (bits[bit] - before[bit]) *
                          response(local, bit, (late if bit == late_bit else 0.0)
                                   + (FALL_LATE if bits[bit] < before[bit] else 0.0)) for bit in range(6)])
        test = sfdr.stimulus.SFDR_TESTS.get(period)
        drop_n[inside] = R_N * (CURRENT @ share + (50e-6 if test == "n" else 0.0))
        drop_p[inside] = R_P * (CURRENT @ (1 - share) + (50e-6 if test == "p" else 0.0))
    return time, drop_p, drop_n


NOISE = np.array([[1e3, 1e-9], [1e9, 1e-9]])


def write_run(folder, time, drop_p, drop_n, noise=NOISE):
    lines = ["time drop_p drop_n"] + [f"{t:.12e} {p:.12e} {n:.12e}" for t, p, n in zip(time, drop_p, drop_n)]
    (folder / "sfdr.dat").write_text("\n".join(lines) + "\n")
    (folder / "noise.dat").write_text("\n".join(f"{f:e} {d:e}" for f, d in noise) + "\n")


def run_cli(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_static_parameters_recovered():
    parameters = sfdr.parameters_from(*record(), NOISE)
    assert parameters.r_p == pytest.approx(R_P, rel=1e-4)
    assert parameters.r_n == pytest.approx(R_N, rel=1e-4)
    assert parameters.current == pytest.approx(CURRENT, rel=1e-4)


@pytest.mark.parametrize("bit", [0, 5])
def test_each_bit_keeps_its_own_delay(bit):
    parameters = sfdr.parameters_from(*record(), NOISE)
    half_rise = parameters.step_time[np.argmax(parameters.rise[bit] >= 0.5)]
    half_fall = parameters.step_time[np.argmax(parameters.fall[bit] >= 0.5)]
    expected = DELAY[bit] + TAU * np.log(2)
    assert half_rise == pytest.approx(expected, abs=15e-12)
    assert half_fall == pytest.approx(expected + FALL_LATE, abs=15e-12)


def test_a_late_msb_lowers_the_sfdr_as_the_model_says():
    parameters = sfdr.parameters_from(*record(late_bit=5, late=300e-12), NOISE)
    quiet = dataclasses.replace(parameters, noise_density=np.zeros(2))
    found = sfdr.figures(quiet, seed=1)

    # the same model with the late edge written in directly
    direct = dataclasses.replace(quiet, step_time=parameters.step_time, rise=parameters.rise.copy(),
                                 fall=parameters.fall.copy())
    expected, _ = dac_model.worst_sfdr(direct, sfdr.TONES_60, sfdr.RECORD, 1,
                                       points_per_period=sfdr.POINTS_PER_PERIOD)
    assert found["sfdr_60_dbc"] == pytest.approx(expected, abs=1e-9)

    on_time = sfdr.figures(dataclasses.replace(sfdr.parameters_from(*record(), NOISE), noise_density=np.zeros(2)), 1)
    assert found["sfdr_60_dbc"] < on_time["sfdr_60_dbc"] - 3
    assert found["sfdr_nyq_dbc"] <= found["sfdr_60_dbc"]


def test_cli_prints_both_figures(tmp_path):
    write_run(tmp_path, *record())
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["sfdr_60_dbc", "sfdr_60_at_mhz", "sfdr_nyq_dbc", "sfdr_nyq_at_mhz"]


def test_run_that_ended_early_fails(tmp_path):
    time, drop_p, drop_n = record()
    keep = time < 60e-9
    write_run(tmp_path, time[keep], drop_p[keep], drop_n[keep])
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "before the last period is read" in result.stderr


def test_test_current_on_the_wrong_output_fails(tmp_path):
    time, drop_p, drop_n = record()
    # the current drawn from OUTN while full scale is held lowers nothing on OUTP
    tested = (time >= 14 * PERIOD) & (time < 15 * PERIOD)
    drop_p[tested] -= R_P * 50e-6
    write_run(tmp_path, time, drop_p, drop_n)
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "did not lower its output" in result.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "noise.dat").unlink(), "cannot read"),
    (lambda folder: (folder / "noise.dat").write_text("1e3 1e-9\n1e9 -1e-9\n"), "positive density"),
    (lambda folder: (folder / "sfdr.dat").write_text("time vp vn\n0 1 2\n1 1 2\n"), "header"),
    (lambda folder: (folder / "sfdr.dat").write_text("time drop_p drop_n\n0 1 x\n1 1 2\n"), "not numbers"),
])
def test_damaged_run_fails(tmp_path, damage, message):
    write_run(tmp_path, *record())
    damage(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_each_test_current_follows_a_hold_of_the_same_code():
    # the load resistance is the step between a test period and the one before it, so both
    # must hold the code that leaves that output without bits
    codes = sfdr.CODES
    tests = {side: period for period, side in sfdr.stimulus.SFDR_TESTS.items()}
    assert codes[tests["p"]] == codes[tests["p"] - 1] == 63
    assert codes[tests["n"]] == codes[tests["n"] - 1] == 0
    assert [codes.index(1 << bit) for bit in range(6)] == [1, 3, 5, 7, 9, 11]
    assert all(codes[2 + 2 * bit] == 0 for bit in range(6))
