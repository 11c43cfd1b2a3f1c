import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "long_records.py"

spec = importlib.util.spec_from_file_location("long_records", SCRIPT)
long_records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(long_records)

VALUES = """row,where,value,unit,netlist
unit_sigma,tt sample 1,1.2,%,schematic
unit_sigma,tt sample 2,1.4,%,schematic
dnl,tt sample 1,0.2,LSB,schematic
unit_sigma,slow_cold sample 1,1.6,%,schematic
"""


def test_sigmas_are_read_in_percent_and_averaged(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    found = long_records.unit_sigmas([tmp_path / "values.csv"])
    assert found == {"tt": pytest.approx(0.013), "slow_cold": pytest.approx(0.016)}


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\ndnl,tt,0.2,LSB,schematic\n", "no unit_sigma"),
    ("row,where,value,unit,netlist\nunit_sigma,tt,x,%,schematic\n", "not a figure"),
])
def test_bad_values_fail(tmp_path, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(long_records.RecordError, match=message):
        long_records.unit_sigmas([tmp_path / "values.csv"])


def test_no_mismatch_gives_an_ideal_converter():
    dnl, inl = long_records.draw_linearity(0.0, 5, seed=1)
    assert np.max(dnl) < 1e-9 and np.max(inl) < 1e-9


def test_errors_scale_with_sigma():
    # the levels are linear in the unit errors, so the same draws at twice the sigma give
    # twice the error, to first order
    small, _ = long_records.draw_linearity(0.001, 200, seed=3)
    large, _ = long_records.draw_linearity(0.002, 200, seed=3)
    assert np.median(large) / np.median(small) == pytest.approx(2.0, rel=0.02)


def test_carry_dnl_spread_follows_the_unit_count():
    # at the major carry 32 units leave and 31 arrive with the new unit's current, so the
    # carry DNL has a sigma near sqrt(63) unit sigmas; the largest |DNL| is at least that
    sigma = 0.01
    dnl, _ = long_records.draw_linearity(sigma, 2000, seed=5)
    assert np.median(dnl) > 0.6745 * sigma * np.sqrt(63)
    assert np.median(dnl) < 3 * sigma * np.sqrt(63)


def test_yield_falls_as_sigma_grows():
    rows = long_records.yield_rows({"tight": 0.005, "loose": 0.1}, 1000, seed=7)
    both = {row[0]: float(row[5]) for row in rows}
    assert both["tight"] == 100.0
    assert both["loose"] < 50.0


def test_cli_writes_a_yield_table(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    result = subprocess.run([sys.executable, str(SCRIPT), "yield", str(tmp_path / "values.csv"), "--draws", "1000",
                             "-o", str(tmp_path / "yield.rst")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "yield.rst").read_text()
    assert text.startswith(".. written by model/long_records.py yield")
    assert "   * - slow_cold\n     - 1.6\n     - 1000\n" in text


def test_cli_refuses_too_few_draws_and_missing_runs(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    few = subprocess.run([sys.executable, str(SCRIPT), "yield", str(tmp_path / "values.csv"), "--draws", "10",
                          "-o", str(tmp_path / "yield.rst")], capture_output=True, text=True)
    assert few.returncode != 0 and "at least 1000" in few.stderr
    missing = subprocess.run([sys.executable, str(SCRIPT), "spectrum", f"tt={tmp_path / 'none'}",
                              "-o", str(tmp_path / "spectrum.rst")], capture_output=True, text=True)
    assert missing.returncode != 0 and "cannot read" in missing.stderr
    assert not (tmp_path / "spectrum.rst").exists()


# unit sigma from lin's bit errors

def bit_errors_of(units):
    # what lin reads: each bit's summed units against its share of the total
    owner = np.repeat(np.arange(6), 2 ** np.arange(6))
    bits = np.bincount(owner, weights=units, minlength=6)
    return bits / (2 ** np.arange(6) * np.sum(units) / 63) - 1


def write_lin_run(folder, corner, errors, extra=None):
    for sample, row in enumerate(errors, 1):
        run = folder / "spec" / "lin" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        lines = ["dnl_max_lsb = 0.1"] + [f"bit{bit}_err_pct = {100 * float(value)!r}" for bit, value in enumerate(row)]
        if extra and sample in extra:
            lines = extra[sample](lines)
        (run / "post.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("sigma", [0.004, 0.01])
def test_pooled_sigma_recovers_the_unit_sigma(sigma):
    rng = np.random.default_rng(11)
    errors = np.array([bit_errors_of(1 + sigma * rng.standard_normal(63)) for _ in range(600)])
    found, error, freedom = long_records.pooled_sigma(errors)
    assert freedom == 5 * 599
    assert found == pytest.approx(sigma, rel=0.04)
    assert error == pytest.approx(sigma / np.sqrt(2 * freedom), rel=0.05)


def test_pooled_sigma_ignores_a_systematic_bit_error():
    rng = np.random.default_rng(12)
    errors = np.array([bit_errors_of(1 + 0.01 * rng.standard_normal(63)) for _ in range(600)])
    shifted = errors + bit_errors_of(np.r_[np.full(31, 1.0), np.full(32, 1.02)])
    assert long_records.pooled_sigma(shifted)[0] == pytest.approx(long_records.pooled_sigma(errors)[0], rel=1e-6)


def test_pooled_sigma_refuses_one_sample():
    with pytest.raises(long_records.RecordError, match="at least 2 samples"):
        long_records.pooled_sigma(np.zeros((1, 6)))


def test_bit_errors_are_read_in_percent_per_sample(tmp_path):
    errors = [[0.001, -0.002, 0.003, 0, 0, -0.0005], [-0.003, 0.002, 0, 0, 0.001, 0.0002]]
    write_lin_run(tmp_path, "tt", errors)
    found = long_records.read_bit_errors(tmp_path, "tt", samples=2)
    assert found == pytest.approx(np.array(errors))


@pytest.mark.parametrize("corner, samples, extra, message", [
    ("tt", 3, None, "2 lin samples where 3"),
    ("slow_cold", 2, None, "not a sample of corner slow_cold"),
    ("tt", 2, {2: lambda lines: lines[:-1]}, "no figure bit5_err_pct"),
    ("tt", 2, {1: lambda lines: lines + ["bit2_err_pct = 0.1x"]}, "not a number"),
    ("tt", 2, {1: lambda lines: lines + ["bit2_err_pct = nan"]}, "not finite"),
])
def test_bad_lin_runs_fail(tmp_path, corner, samples, extra, message):
    write_lin_run(tmp_path, "tt", np.zeros((2, 6)), extra)
    with pytest.raises(long_records.RecordError, match=message):
        long_records.read_bit_errors(tmp_path, corner, samples=samples)


def test_no_lin_run_fails(tmp_path):
    with pytest.raises(long_records.RecordError, match="no lin sample"):
        long_records.read_bit_errors(tmp_path / "none", "tt")


def test_cli_draws_the_in_array_sigma(tmp_path):
    # the in-array sigma (1 %) is drawn and the separate units' (1.2 and 1.6 %) only shown
    (tmp_path / "values.csv").write_text(VALUES)
    rng = np.random.default_rng(13)
    write_lin_run(tmp_path / "lin_tt", "tt", [bit_errors_of(1 + 0.01 * rng.standard_normal(63)) for _ in range(30)])
    (tmp_path / "record.txt").write_text("date = today\ncommit = abc1234\n"
                                         "command = signoff sim signoff/dac.toml lin --corner tt\n")
    arguments = [sys.executable, str(SCRIPT), "yield", str(tmp_path / "values.csv"), "--draws", "1000",
                 "--in-array", f"tt={tmp_path / 'lin_tt'}", "-o", str(tmp_path / "yield.rst")]
    result = subprocess.run(arguments + ["--record", str(tmp_path / "record.txt")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "yield.rst").read_text()
    sigma = float(text.split("   * - tt\n     - 30\n     - ")[1].split("\n")[0])
    assert sigma == pytest.approx(1.0, rel=0.15)
    assert "     - 1.300\n" in text
    assert f"   * - tt\n     - {sigma:.3g}\n     - 1000\n" in text
    assert "abc1234" in text and "``signoff sim signoff/dac.toml lin --corner tt``" in text

    (tmp_path / "yield.rst").unlink()
    (tmp_path / "record.txt").write_text("date = today\ncommand = signoff sim\n")
    for extra in ([], ["--record", str(tmp_path / "record.txt")]):
        result = subprocess.run(arguments + extra, capture_output=True, text=True)
        assert result.returncode != 0 and "long_records:" in result.stderr
    assert not (tmp_path / "yield.rst").exists()
