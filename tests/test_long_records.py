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
