import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "timing_record.py"

spec = importlib.util.spec_from_file_location("timing_record", SCRIPT)
timing_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timing_record)

CORNERS = ["tt", "slow_cold"]
TIMING = {"tt": dict(delay_rise_ps=401.4, delay_fall_ps=401.1, setup_rise_ps=173.9, setup_fall_ps=379.6,
                     hold_rise_ps=-96.9, hold_fall_ps=-276.1),
          "slow_cold": dict(delay_rise_ps=480.0, delay_fall_ps=490.0, setup_rise_ps=260.0, setup_fall_ps=210.0,
                            hold_rise_ps=-150.0, hold_fall_ps=-120.0)}


def write_corner(folder, corner, runs=3, pins_extra=""):
    figures = dict(TIMING[corner])
    for name in ("delay", "setup", "hold"):
        figures[f"{name}_ps"] = max(figures[f"{name}_rise_ps"], figures[f"{name}_fall_ps"])
    figures.update(swing_mv=551.9, runs=runs)
    timing_folder = folder / f"timing_{corner}" / "spec" / "timing" / corner
    timing_folder.mkdir(parents=True)
    (timing_folder / "command.log").write_text("".join(f"{name} = {value:g}\n" for name, value in figures.items()))
    names = [f"rise_{index:02d}" for index in range(3)]
    (timing_folder / "runs.csv").write_text("run,direction\n" + "".join(f"{name},rise\n" for name in names))
    for name in names:
        (timing_folder / f"{name}.log").write_text("Total elapsed time (seconds) = 1.5 \n")

    pins = {"d_threshold_v": 0.56, "clk_threshold_v": 0.493, "pd_threshold_v": 0.848, "iref_v": 1.284,
            "iref_cap_ff": 29.6, "d_cap_low_ff": 1.5, "d_cap_high_ff": 1.0, "clk_cap_low_ff": 4.0,
            "clk_cap_high_ff": 5.5, "pd_cap_low_ff": 89.7, "pd_cap_high_ff": 86.0,
            "pd_cap_low_100k_ff": 186.7, "pd_cap_high_100k_ff": 182.4}
    pins_folder = folder / f"pins_{corner}" / "spec" / "pins" / corner
    pins_folder.mkdir(parents=True)
    lines = [f"{name}       =  {value:e}" for name, value in pins.items()]
    lines += ["Total analysis time (seconds) = 40.1", "Total elapsed time (seconds) = 43.5 ", pins_extra]
    (pins_folder / "run.log").write_text("\n".join(lines) + "\n")


def write_record(folder, corners=CORNERS, skip=None):
    lines = ["date = 2026-12-21 05:00 UTC", "commit = abc1234"]
    for corner in corners:
        for bench in ("timing", "pins"):
            lines.append(f"command = signoff sim corners/datasheet.toml {bench} --corner {corner} --samples 0 "
                         f"--out build/timing/{bench}_{corner}")
            if (bench, corner) != skip:
                lines.append(f"wall = {bench} {corner} 90")
    (folder / "record.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture
def runs(tmp_path):
    for corner in CORNERS:
        write_corner(tmp_path, corner)
    write_record(tmp_path)
    return tmp_path


def row(text, label):
    """Cells of the list-table row that starts with label."""
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def test_tables_give_each_corner_in_order(runs):
    text = "\n".join(timing_record.build(runs, runs / "record.txt", CORNERS))
    assert text.startswith(".. written by benches/timing_record.py")
    assert row(text, "setup time (ps)") == CORNERS
    setup = text[text.index("Setup time"):text.index("Hold time")]
    assert row(setup, "D falling") == ["379.6", "210.0"]
    assert row(setup, "worst") == ["379.6", "260.0"]
    hold = text[text.index("Hold time"):text.index("Clock-to-output delay")]
    assert row(hold, "worst") == ["-96.9", "-120.0"]
    assert row(text, "CLK pin of the macro, high") == ["48.0", "48.0"]
    assert row(text, "PD (VDDA domain)") == ["0.848", "0.848"]
    assert "- ``signoff sim corners/datasheet.toml timing --corner tt --samples 0 --out build/timing/timing_tt``" in text
    assert "commit abc1234" in text


def test_pd_is_given_at_its_low_level_only(runs):
    text = "\n".join(timing_record.build(runs, runs / "record.txt", CORNERS))
    assert row(text, "PD, low") == ["89.7", "89.7"]
    assert row(text, "PD at 100 kHz, low") == ["186.7", "186.7"]
    assert "PD, high" not in text and "PD at 100 kHz, high" not in text
    assert "86.0" not in text and "182.4" not in text


def test_setup_and_hold_are_not_given_as_a_window(runs):
    text = " ".join(timing_record.build(runs, runs / "record.txt", CORNERS))
    assert "The two do not hold together." in text


def test_run_times_sum_the_logs(runs):
    text = "\n".join(timing_record.build(runs, runs / "record.txt", CORNERS))
    assert row(text, "timing") == ["tt", "3", "4", "90"]
    assert row(text, "pins") == ["tt", "1", "44", "90"]


def test_clock_line_is_read_from_the_top():
    assert timing_record.clock_line() == (6, 15.0)


def test_missing_figure_fails(runs):
    log = runs / "pins_tt" / "spec" / "pins" / "tt" / "run.log"
    log.write_text(log.read_text().replace("iref_cap_ff", "iref_capacitance"))
    with pytest.raises(timing_record.RecordError, match="no iref_cap_ff"):
        timing_record.build(runs, runs / "record.txt", CORNERS)


def test_figure_printed_twice_fails(tmp_path):
    write_corner(tmp_path, "tt", pins_extra="d_threshold_v = 0.7")
    write_corner(tmp_path, "slow_cold")
    write_record(tmp_path)
    with pytest.raises(timing_record.RecordError, match="printed twice"):
        timing_record.build(tmp_path, tmp_path / "record.txt", CORNERS)


def test_garbled_figure_is_not_read(runs):
    log = runs / "timing_slow_cold" / "spec" / "timing" / "slow_cold" / "command.log"
    log.write_text(log.read_text().replace("setup_ps = 260", "setup_ps = 2x60"))
    with pytest.raises(timing_record.RecordError, match="no setup_ps"):
        timing_record.build(runs, runs / "record.txt", CORNERS)


def test_run_count_must_match_the_bench(tmp_path):
    write_corner(tmp_path, "tt", runs=4)
    write_corner(tmp_path, "slow_cold")
    write_record(tmp_path)
    with pytest.raises(timing_record.RecordError, match="3 runs listed"):
        timing_record.build(tmp_path, tmp_path / "record.txt", CORNERS)


def test_missing_run_log_fails(runs):
    (runs / "timing_tt" / "spec" / "timing" / "tt" / "rise_01.log").unlink()
    with pytest.raises(timing_record.RecordError, match="cannot read"):
        timing_record.build(runs, runs / "record.txt", CORNERS)


def test_missing_wall_time_fails(runs):
    write_record(runs, skip=("pins", "slow_cold"))
    with pytest.raises(timing_record.RecordError, match="no wall time of pins at slow_cold"):
        timing_record.build(runs, runs / "record.txt", CORNERS)


def test_record_without_commit_fails(runs):
    record = runs / "record.txt"
    record.write_text(record.read_text().replace("commit = abc1234\n", ""))
    with pytest.raises(timing_record.RecordError, match="no commit"):
        timing_record.build(runs, record, CORNERS)


def test_command_line_writes_the_document_or_fails(runs):
    out = runs / "timing.rst"
    good = subprocess.run([sys.executable, str(SCRIPT), str(runs), "--record", str(runs / "record.txt"),
                           "--corners", *CORNERS, "-o", str(out)], capture_output=True, text=True)
    assert good.returncode == 0 and out.read_text().startswith(".. written by")
    bad = subprocess.run([sys.executable, str(SCRIPT), str(runs), "--record", str(runs / "record.txt"),
                          "--corners", "tt", "fast_hot", "-o", str(out)], capture_output=True, text=True)
    assert bad.returncode == 1 and "fast_hot" in bad.stderr
