import importlib.util
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "runtimes.py"

spec = importlib.util.spec_from_file_location("runtimes", SCRIPT)
runtimes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runtimes)


def write_run(folder, bench, run, text, under="spec"):
    path = folder / under / bench / run
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)
    (path / "run.sp").write_text("* deck\n")


def test_times_are_summed_per_bench_and_corner(tmp_path):
    write_run(tmp_path, "lin", "tt_sample_1", "Total elapsed time (seconds) = 18.5 \n")
    write_run(tmp_path, "lin", "tt_sample_2", "Total elapsed time (seconds) = 21.5 \n")
    write_run(tmp_path, "hdrm", "slow_cold_temp_-40_vdd_1.71", "Total elapsed time (seconds) = 250 \n")
    found = runtimes.collect(tmp_path)
    group = tmp_path.name
    assert found[(group, "lin", "tt")] == [18.5, 21.5]
    assert found[(group, "hdrm", "slow_cold -40 C 1.71 V")] == [250.0]
    text = runtimes.table(found)
    assert f"| {group} | lin | tt | 2 | 40 |" in text
    assert "| total | | | 3 | 290 |" in text


def test_temperature_alone_and_supply_alone(tmp_path):
    write_run(tmp_path, "wake", "fast_hot_temp_-40", "Total elapsed time (seconds) = 100 \n")
    write_run(tmp_path, "wake", "fast_hot_temp_85", "Total elapsed time (seconds) = 90 \n")
    write_run(tmp_path, "settle", "tt_vdd_1.71", "Total elapsed time (seconds) = 30 \n")
    found = runtimes.collect(tmp_path)
    group = tmp_path.name
    assert found[(group, "wake", "fast_hot -40 C")] == [100.0]
    assert found[(group, "wake", "fast_hot 85 C")] == [90.0]
    assert found[(group, "settle", "tt 1.71 V")] == [30.0]


def test_fault_runs_are_kept_apart_and_counted(tmp_path):
    write_run(tmp_path, "func", "tt", "Total elapsed time (seconds) = 100 \n")
    write_run(tmp_path, "func", "tt", "Total elapsed time (seconds) = 60 \n", under="faults/msb/spec")
    found = runtimes.collect(tmp_path)
    group = tmp_path.name
    assert found[(group, "func", "tt")] == [100.0]
    assert found[(f"{group} faults/msb", "func", "tt")] == [60.0]
    assert "| total | | | 2 | 160 |" in runtimes.table(found)


def test_last_rusage_line_counts():
    assert runtimes.ELAPSED.findall("Total elapsed time (seconds) = 1.0 \nTotal elapsed time (seconds) = 7.25 \n")[-1] == "7.25"


def test_run_without_a_time_is_listed_not_dropped(tmp_path):
    write_run(tmp_path, "func", "tt", "Error: Transient op failed\n")
    write_run(tmp_path, "func", "fast_hot", "Total elapsed time (seconds) = x.y \n")
    text = runtimes.table(runtimes.collect(tmp_path))
    assert f"| {tmp_path.name} | func | tt | 1 | 0 (1 without a time) |" in text
    assert f"| {tmp_path.name} | func | fast_hot | 1 | 0 (1 without a time) |" in text


def test_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_a_log_beside_no_deck_is_not_an_ngspice_run(tmp_path):
    write_run(tmp_path, "func", "tt", "Total elapsed time (seconds) = 100 \n")
    fault = tmp_path / "faults" / "msb"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("patching file spice/dac_array.spice\n")
    found = runtimes.collect(tmp_path)
    assert list(found) == [(tmp_path.name, "func", "tt")]


def test_a_command_bench_adds_the_time_of_each_deck(tmp_path):
    write_run(tmp_path, "sfdr", "tt_sample_1", "Total elapsed time (seconds) = 2 \nTotal elapsed time (seconds) = 80 \n")
    run = tmp_path / "spec" / "sfdr" / "tt_sample_1"
    (run / "noise.sp").write_text("* deck\n")
    (run / "noise.log").write_text("Total elapsed time (seconds) = 9.5 \n")
    assert runtimes.collect(tmp_path)[(tmp_path.name, "sfdr", "tt")] == [89.5]
    (run / "noise.log").unlink()
    assert runtimes.collect(tmp_path)[(tmp_path.name, "sfdr", "tt")] == [None]
