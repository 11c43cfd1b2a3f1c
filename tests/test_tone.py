import dataclasses
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "tone.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tone = load("tone", SCRIPT)
sfdr_tests = load("sfdr_tests", ROOT / "tests" / "test_sfdr.py")
dac_model = tone.dac_model
PERIOD = tone.PERIOD
STEP = PERIOD / tone.POINTS_PER_PERIOD
BIN_HZ = 1 / (tone.RECORD * PERIOD)


def sine_record(spurs=()):
    """A pure tone in bin 31 on the record's grid with spurs of (bin, dBc)."""
    time = np.arange(tone.RECORD * tone.POINTS_PER_PERIOD) * STEP
    vdiff = 0.4 * np.sin(2 * np.pi * 31 * BIN_HZ * time + 0.3)
    for spur, level in spurs:
        vdiff += 0.4 * 10 ** (level / 20) * np.cos(2 * np.pi * spur * BIN_HZ * time)
    return time, vdiff


def parameters():
    """sfdr's parameters from its synthetic run: bit errors, delays and poles of their own."""
    return sfdr_tests.sfdr.parameters_from(*sfdr_tests.record(), sfdr_tests.NOISE)


def transistor_run(shape=None, late=0.0):
    """The whole tone sequence through the model, as a transistor run of tone.sp would write it."""
    time, vdiff = dac_model.waveform(shape or parameters(), np.array(tone.stimulus.tone_codes()),
                                     tone.CLOCK_HZ, tone.POINTS_PER_PERIOD)
    return np.append(time, time[-1] + STEP) + late, np.append(vdiff, vdiff[0])


def test_record_is_bin_31_at_full_scale():
    codes, frequency = tone.record_codes()
    assert frequency == pytest.approx(60.546875e6)
    assert len(codes) == 128 and codes.min() == 0 and codes.max() == 63


def test_pure_sine_with_one_spur_reads_its_level_and_bin():
    found = tone.read_spectrum(*sine_record([(62, -50.0)]), 31 * BIN_HZ)
    assert found.sfdr_dbc == pytest.approx(50.0, abs=1e-6)
    assert found.spur_hz == pytest.approx(62 * BIN_HZ)
    assert found.level_dbc[31] == pytest.approx(0.0)
    assert found.frequency[-1] == pytest.approx(125e6)


@pytest.mark.parametrize("levels, worst", [((-40.0, -45.0), 10), ((-45.0, -40.0), 50)])
def test_largest_spur_wins_in_both_orders(levels, worst):
    found = tone.read_spectrum(*sine_record([(10, levels[0]), (50, levels[1])]), 31 * BIN_HZ)
    assert found.sfdr_dbc == pytest.approx(40.0, abs=1e-6)
    assert found.spur_hz == pytest.approx(worst * BIN_HZ)


def test_transistor_run_that_is_the_model_agrees_exactly():
    figures, transistor, model = tone.compare_spectra(parameters(), *transistor_run())
    assert figures["difference_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["fundamental_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["fundamental_deg"] == pytest.approx(0.0, abs=1e-6)
    assert figures["warmup_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["sfdr_dbc"] < 60
    assert transistor.level_dbc == pytest.approx(model.level_dbc, abs=1e-6)


@pytest.mark.parametrize("levels, worst", [((-50.0, -55.0), 10), ((-55.0, -50.0), 45)])
def test_residual_finds_what_the_model_misses(levels, worst):
    time, vdiff = transistor_run()
    clean = tone.read_spectrum(*tone.resample(time, vdiff, tone.WARMUP, tone.RECORD), 31 * BIN_HZ)
    amplitude = 2 * abs(clean.fundamental) / (tone.RECORD * tone.POINTS_PER_PERIOD)
    for spur, level in zip((10, 45), levels):
        vdiff = vdiff + amplitude * 10 ** (level / 20) * np.cos(2 * np.pi * spur * BIN_HZ * time)
    figures, _, _ = tone.compare_spectra(parameters(), time, vdiff)
    assert figures["residual_dbc"] == pytest.approx(-50.0, abs=0.01)
    assert figures["residual_mhz"] * 1e6 == pytest.approx(worst * BIN_HZ)
    assert figures["ideal_residual_dbc"] > figures["residual_dbc"] - 0.01


def test_residual_against_itself_is_at_the_floor():
    figures, _, _ = tone.compare_spectra(parameters(), *transistor_run())
    assert figures["residual_dbc"] < -150


def test_noise_sequence_only_moves_the_noisy_figure():
    quiet = dataclasses.replace(parameters(), noise_density=np.zeros(2))
    figures, _, _ = tone.compare_spectra(quiet, *transistor_run(quiet))
    assert figures["model_noise_sfdr_dbc"] == pytest.approx(figures["model_sfdr_dbc"], abs=1e-9)
    loud = dataclasses.replace(parameters(), noise_density=np.full(2, 2e-6))
    figures, _, _ = tone.compare_spectra(loud, *transistor_run(loud))
    assert figures["model_noise_sfdr_dbc"] < figures["model_sfdr_dbc"] - 1


def test_swapped_outputs_turn_the_fundamental():
    time, vdiff = transistor_run()
    figures, _, _ = tone.compare_spectra(parameters(), time, -vdiff)
    assert abs(figures["fundamental_deg"]) == pytest.approx(180.0, abs=1e-6)


def test_window_a_period_late_shows_in_the_phase():
    figures, _, _ = tone.compare_spectra(parameters(), *transistor_run(late=PERIOD))
    assert figures["fundamental_deg"] == pytest.approx(-360 * 31 / 128, abs=1e-6)


def test_window_that_takes_the_warmup_loses_its_periodicity():
    time, vdiff = transistor_run()
    vdiff = np.where(time < tone.WARMUP * PERIOD, 0.0, vdiff)
    figures, _, _ = tone.compare_spectra(parameters(), time, vdiff)
    assert figures["warmup_lsb"] > 10
    grid, early = tone.resample(time, vdiff, tone.WARMUP - 1, tone.RECORD)
    assert tone.read_spectrum(grid, early, 31 * BIN_HZ).sfdr_dbc < figures["sfdr_dbc"] - 10


def test_run_that_ends_early_fails():
    time, vdiff = transistor_run()
    keep = time < 500e-9
    with pytest.raises(tone.ToneError, match="the run covers"):
        tone.compare_spectra(parameters(), time[keep], vdiff[keep])


def bias_lines(time, vbd_kick=-0.034, vcg_kick=0.089):
    """VBD and VCG at rest with one kick each inside the record, at two different times."""
    vbd = np.full(len(time), 0.78)
    vcg = np.full(len(time), 1.48)
    vbd[np.argmin(np.abs(time - (tone.WARMUP + 10) * PERIOD))] += vbd_kick
    vcg[np.argmin(np.abs(time - (tone.WARMUP + 50) * PERIOD))] += vcg_kick
    return vbd, vcg


def write_folder(folder, time, vdiff, bias=None):
    sfdr_tests.write_run(folder, *sfdr_tests.record())
    lines = ["time vdiff"] + [f"{t:.12e} {v:.12e}" for t, v in zip(time, vdiff)]
    (folder / "tone.dat").write_text("\n".join(lines) + "\n")
    vbd, vcg = bias if bias is not None else bias_lines(time)
    lines = ["time vbd vcg"] + [f"{t:.12e} {b:.12e} {g:.12e}" for t, b, g in zip(time, vbd, vcg)]
    (folder / "bias.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("vbd_kick, vcg_kick", [(-0.034, 0.089), (0.089, -0.034)])
def test_kicks_read_each_line_in_both_signs(tmp_path, vbd_kick, vcg_kick):
    time, vdiff = transistor_run()
    write_folder(tmp_path, time, vdiff, bias_lines(time, vbd_kick, vcg_kick))
    figures, _, _ = tone.compare(tmp_path)
    assert figures["kick_vbd_mv"] == pytest.approx(abs(vbd_kick) * 1e3, rel=1e-6)
    assert figures["kick_vcg_mv"] == pytest.approx(abs(vcg_kick) * 1e3, rel=1e-6)


def test_kick_in_the_warmup_is_not_counted():
    time = np.arange(0, (tone.WARMUP + tone.RECORD) * PERIOD + STEP / 2, STEP)
    line = np.full(len(time), 0.78)
    line[np.argmin(np.abs(time - (tone.WARMUP - 2) * PERIOD))] -= 0.2
    line[np.argmin(np.abs(time - (tone.WARMUP + 3) * PERIOD))] += 0.005
    assert tone.kick_mv(time, line) == pytest.approx(5.0, rel=1e-6)


def test_bias_record_that_ends_early_fails():
    time = np.arange(0, (tone.WARMUP + tone.RECORD // 2) * PERIOD, STEP)
    with pytest.raises(tone.ToneError, match="bias record ends"):
        tone.kick_mv(time, np.full(len(time), 0.78))


@pytest.mark.parametrize("damage", ["missing", "header", "column"])
def test_missing_or_garbled_bias_record_fails(tmp_path, damage):
    write_folder(tmp_path, *transistor_run())
    path = tmp_path / "bias.dat"
    if damage == "missing":
        path.unlink()
    elif damage == "header":
        path.write_text(path.read_text().replace("time vbd vcg", "time vcg vbd", 1))
    else:
        path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(tone.ToneError):
        tone.compare(tmp_path)


def run_cli(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_cli_prints_the_figures(tmp_path):
    write_folder(tmp_path, *transistor_run())
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(found["difference_db"]) == pytest.approx(0.0, abs=1e-4)
    assert float(found["tone_mhz"]) == pytest.approx(60.546875)


def test_cli_fails_on_a_missing_record(tmp_path):
    write_folder(tmp_path, *transistor_run())
    (tmp_path / "tone.dat").unlink()
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "tone.dat" in result.stderr


@pytest.mark.parametrize("damage", ["header", "number", "empty"])
def test_cli_fails_on_a_garbled_record(tmp_path, damage):
    write_folder(tmp_path, *transistor_run())
    path = tmp_path / "tone.dat"
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = "time outp"
    elif damage == "number":
        lines[400] = "5.1e-08 nan"
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
