import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "agree.py"

spec = importlib.util.spec_from_file_location("agree", SCRIPT)
agree = importlib.util.module_from_spec(spec)
spec.loader.exec_module(agree)

VDDA = 1.8
WEIGHT = 2.0 ** np.arange(6)
CURRENT = 15.87e-6 * WEIGHT * (1 + np.array([0.01, -0.02, 0.005, 0.0, 0.003, -0.004]))
CONDUCTANCE = 2e-9 * WEIGHT
LEAKAGE = 0.3e-9 * WEIGHT
V_REF = 1.6
PHASES = [(63, "p"), (63, "n"), (0, "n"), (0, "p")]


def output_drop(resistance, on, off, test):
    """Load drop of one output, solved as the two-line system of its node and its current."""
    # unknowns: node voltage v and the load current i
    # v + resistance * i = VDDA
    # i - (on @ CONDUCTANCE) * v = on @ (CURRENT - CONDUCTANCE * V_REF) + off @ LEAKAGE + test
    matrix = np.array([[1.0, resistance], [-(on @ CONDUCTANCE), 1.0]])
    source = np.array([VDDA, on @ (CURRENT - CONDUCTANCE * V_REF) + off @ LEAKAGE + test])
    voltage, _ = np.linalg.solve(matrix, source)
    return VDDA - voltage


def readings(r_p=401.0, r_n=398.0, error_at=None, error_v=0.0):
    codes = list(range(64)) + [code for code, _ in PHASES]
    sides = [None] * 64 + [side for _, side in PHASES]
    drop_p, drop_n = [], []
    for code, side in zip(codes, sides):
        bits = (code >> np.arange(6)) & 1
        drop_p.append(output_drop(r_p, 1 - bits, bits, 50e-6 if side == "p" else 0.0))
        drop_n.append(output_drop(r_n, bits, 1 - bits, 50e-6 if side == "n" else 0.0))
    drop_p, drop_n = np.array(drop_p), np.array(drop_n)
    if error_at is not None:
        drop_n[error_at] += error_v
    return drop_p, drop_n, np.full(len(codes), VDDA), codes


def write_dat(folder, drop_p, drop_n, vdda, codes):
    lines = ["hold applied drop_p_mv drop_n_mv vdda"]
    lines += [f"{hold} {code} {p * 1e3:.9g} {n * 1e3:.9g} {v:g}"
              for hold, (code, p, n, v) in enumerate(zip(codes, drop_p, drop_n, vdda))]
    (folder / "agree.dat").write_text("\n".join(lines) + "\n")


def run_cli(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_parameters_recovered_from_known_circuit():
    drop_p, drop_n, vdda, _ = readings()
    parameters = agree.parameters_from(drop_p, drop_n, vdda)
    assert parameters.r_p == pytest.approx(401.0, rel=1e-9)
    assert parameters.r_n == pytest.approx(398.0, rel=1e-9)
    # the two outputs see the same total conductance, shared by unit count
    assert parameters.conductance.sum() == pytest.approx(CONDUCTANCE.sum(), rel=1e-6)
    assert parameters.leakage.sum() == pytest.approx(LEAKAGE.sum(), rel=1e-6)
    expected = CURRENT + CONDUCTANCE * (parameters.v_ref - V_REF)
    assert parameters.current == pytest.approx(expected, rel=1e-7)


def test_model_agrees_with_a_superposing_circuit():
    found = agree.figures(*readings()[:3])
    assert found["err_max_lsb"] < 1e-6
    assert found["dnl_max_lsb"] == pytest.approx(found["dnl_transistor_lsb"], abs=1e-6)


@pytest.mark.parametrize("code, error_lsb", [(45, 0.3), (45, -0.3), (22, 0.15)])
def test_error_at_a_combined_code_is_read(code, error_lsb):
    lsb = agree.figures(*readings()[:3])["lsb_mv"] * 1e-3
    # a higher drop on OUTN lowers vdiff at that code alone
    found = agree.figures(*readings(error_at=code, error_v=-error_lsb * lsb)[:3])
    assert found["err_max_lsb"] == pytest.approx(abs(error_lsb), rel=1e-3)


def test_cli_reads_a_written_run(tmp_path):
    write_dat(tmp_path, *readings())
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "r_p_ohm = 401" in result.stdout
    assert "r_n_ohm = 398" in result.stdout


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines.pop(30), "holds"),
    (lambda lines: lines.__setitem__(10, "9 8 1.0 2.0 1.8"), "hold 9 carries code 8"),
    (lambda lines: lines.__setitem__(66, "65 0 1.0 2.0 1.8"), "hold 65 carries code 0"),
    (lambda lines: lines.__setitem__(12, "11 11 nan 2.0 1.8"), "not five numbers"),
    (lambda lines: lines.__setitem__(0, "hold applied vp vn vdda"), "no header"),
])
def test_cli_refuses_a_damaged_run(tmp_path, damage, message):
    write_dat(tmp_path, *readings())
    lines = (tmp_path / "agree.dat").read_text().splitlines()
    damage(lines)
    (tmp_path / "agree.dat").write_text("\n".join(lines) + "\n")
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_test_currents_on_swapped_outputs_fail(tmp_path):
    drop_p, drop_n, vdda, codes = readings()
    tests = slice(64, 68)
    drop_p[tests], drop_n[tests] = drop_p[[63, 63, 0, 0]], drop_n[[63, 63, 0, 0]]
    drop_n[64] += 0.02
    drop_p[65] += 0.02
    write_dat(tmp_path, drop_p, drop_n, vdda, codes)
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "did not lower its output" in result.stderr


def test_missing_run_fails(tmp_path):
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
