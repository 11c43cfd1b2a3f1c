import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "tone_record.py"

spec = importlib.util.spec_from_file_location("tone_tests", ROOT / "tests" / "test_tone.py")
tone_tests = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tone_tests)

RECORD = "date = 2026-12-21 10:00 UTC\ncommit = abc1234\ncommand = signoff sim corners/datasheet.toml tone --corner tt\n"


def bench_folder(path, late=0.0):
    path.mkdir()
    tone_tests.write_folder(path, *tone_tests.transistor_run(late=late))
    for deck, seconds in (("run", 30), ("noise", 6), ("tone", 232)):
        (path / f"{deck}.log").write_text(f"Total elapsed time (seconds) = {seconds}.4 \n")
    return path


def write(tmp_path, runs, record=RECORD):
    (tmp_path / "record.txt").write_text(record)
    output = tmp_path / "tone.rst"
    result = subprocess.run([sys.executable, str(SCRIPT), *runs, "--record", str(tmp_path / "record.txt"),
                             "-o", str(output)], capture_output=True, text=True)
    return result, output


def table_rows(text):
    """Cells of every list-table row, header rows included."""
    rows, row = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            row = [line[7:]]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:])
    return rows


def test_record_names_its_runs_and_holds_each_corner(tmp_path):
    tt = bench_folder(tmp_path / "tt")
    late = bench_folder(tmp_path / "late", late=tone_tests.PERIOD)
    result, output = write(tmp_path, [f"tt={tt}", f"fast_hot={late}"])
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.splitlines()[0] == f".. written by benches/tone_record.py from the tone runs in {tt}, {late}"
    assert "abc1234" in text and "``signoff sim corners/datasheet.toml tone --corner tt``" in text
    rows = table_rows(text)
    spectra = {row[0]: row for row in rows if len(row) == 8}
    checks = {row[0]: row for row in rows if len(row) == 11}
    assert abs(float(spectra["tt"][3])) < 0.005
    assert spectra["tt"][1] == spectra["tt"][2]
    assert float(checks["tt"][1]) < -150
    assert abs(float(checks["tt"][5])) < 0.001
    assert float(checks["fast_hot"][5]) == pytest.approx(-87.19, abs=0.01)
    assert checks["tt"][7:9] == ["34.0", "89.0"]
    assert checks["tt"][9:] == ["232", "37"]


def test_missing_log_fails(tmp_path):
    tt = bench_folder(tmp_path / "tt")
    (tt / "noise.log").unlink()
    result, output = write(tmp_path, [f"tt={tt}"])
    assert result.returncode != 0
    assert "noise.log" in result.stderr
    assert not output.exists()


def test_log_without_a_time_fails(tmp_path):
    tt = bench_folder(tmp_path / "tt")
    (tt / "tone.log").write_text("Note: Simulation executed from .control section\n")
    result, _ = write(tmp_path, [f"tt={tt}"])
    assert result.returncode != 0
    assert "no elapsed time" in result.stderr


def test_run_without_a_corner_fails(tmp_path):
    tt = bench_folder(tmp_path / "tt")
    result, _ = write(tmp_path, [str(tt)])
    assert result.returncode != 0


def test_record_without_a_commit_fails(tmp_path):
    tt = bench_folder(tmp_path / "tt")
    result, _ = write(tmp_path, [f"tt={tt}"], record="date = today\ncommand = x\n")
    assert result.returncode != 0
    assert "no commit" in result.stderr
