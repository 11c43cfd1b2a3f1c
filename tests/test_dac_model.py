import dataclasses
import importlib.util
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "dac_model.py"

spec = importlib.util.spec_from_file_location("dac_model", SCRIPT)
dac_model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac_model)

UNIT = 15.87e-6
R = 400.0
WEIGHTS = 2.0 ** np.arange(6)
POINTS = 32
PERIOD = 4e-9
DT = PERIOD / POINTS
IDEAL = dac_model.ideal_parameters()


def ideal_vdiff(codes):
    return R * UNIT * (2 * np.asarray(codes) - 63)


def changed(**fields):
    return dataclasses.replace(IDEAL, **fields)


def with_currents(**scaled):
    current = UNIT * WEIGHTS
    for name, factor in scaled.items():
        current[int(name[-1])] *= factor
    return changed(current=current)


def delayed(bit, samples, edges=("rise", "fall")):
    curves = {"rise": np.ones((6, 3)), "fall": np.ones((6, 3))}
    for edge in edges:
        curves[edge][bit] = [0, 0, 1]
    tau = samples * DT
    return changed(step_time=[0, tau - DT / 2, tau - DT / 4], **curves)


def tone(parameters, frequency=30e6, count=256):
    codes, exact = dac_model.coherent_codes(frequency, count)
    return codes, exact, *dac_model.waveform(parameters, codes, points_per_period=POINTS)


def noisy(frequency, density):
    return changed(noise_frequency=frequency, noise_density=density)


def sfdr_from(magnitude, fundamental):
    return 20 * np.log10(magnitude[fundamental] / np.delete(magnitude[1:], fundamental - 1).max())


_, TONE_HZ, TONE_TIME, TONE_VDIFF = tone(IDEAL)


# static transfer

def test_ideal_levels_and_linearity():
    levels = dac_model.levels(IDEAL)
    np.testing.assert_allclose(levels, ideal_vdiff(np.arange(64)), rtol=0, atol=1e-12)
    dnl, inl = dac_model.dnl_inl(levels)
    assert dnl.shape == (63,) and inl.shape == (64,)
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9
    assert dac_model.lsb(levels) == pytest.approx(2 * R * UNIT, rel=1e-12)


def test_msb_high_raises_carry_dnl():
    carry = dac_model.carry_dnl(dac_model.levels(with_currents(i5=1.02)))
    assert carry == pytest.approx((32 * 1.02 - 31) * 63 / (63 + 32 * 0.02) - 1, abs=1e-9)
    assert carry > 0.6


def test_bit3_low_lowers_dnl_at_its_carries():
    dnl, inl = dac_model.dnl_inl(dac_model.levels(with_currents(i3=0.97)))
    full_scale = 63 - 8 * 0.03
    np.testing.assert_allclose(dnl[[7, 23, 39, 55]], (8 * 0.97 - 7) * 63 / full_scale - 1, rtol=0, atol=1e-9)
    assert dnl[7] < -0.2
    assert dnl[31] == pytest.approx((32 - 31 + 8 * 0.03) * 63 / full_scale - 1, abs=1e-9)
    assert inl[8] == pytest.approx(8 * 0.97 * 63 / full_scale - 8, abs=1e-9)


def test_conductance_breaks_superposition_by_closed_form():
    i, g, leak = UNIT * WEIGHTS, 5e-6 * WEIGHTS, 1e-7 * WEIGHTS
    levels = dac_model.levels(changed(r_p=390.0, r_n=410.0, v_ref=1.55, conductance=g, leakage=leak))

    def solved(code):
        on = (code >> np.arange(6)) & 1
        matrix = np.diag([1 + 390.0 * g @ (1 - on), 1 + 410.0 * g @ on])
        drawn = [390.0 * ((i - 1.55 * g) @ (1 - on) + leak @ on), 410.0 * ((i - 1.55 * g) @ on + leak @ (1 - on))]
        v_p, v_n = np.linalg.solve(matrix, 1.8 - np.array(drawn))
        return v_p - v_n

    superposed = solved(0) + sum(solved(1 << bit) - solved(0) for bit in (0, 2, 4))
    modelled = levels[0] + sum(levels[1 << bit] - levels[0] for bit in (0, 2, 4))
    assert abs(solved(0b010101) - superposed) > 5e-4
    assert levels[0b010101] == pytest.approx(solved(0b010101), abs=1e-12)
    assert levels[0b010101] - modelled == pytest.approx(solved(0b010101) - superposed, abs=1e-12)


def test_leakage_moves_end_codes():
    leakage = 0.05e-6 * WEIGHTS
    levels = dac_model.levels(changed(r_p=390.0, r_n=410.0, leakage=leakage))
    assert levels[0] - (-390.0 * 63 * UNIT) == pytest.approx(410.0 * leakage.sum(), abs=1e-12)
    assert levels[63] - 410.0 * 63 * UNIT == pytest.approx(-390.0 * leakage.sum(), abs=1e-12)


# waveform

def test_waveform_settles_on_levels_with_conductance():
    time = np.linspace(0, 2e-9, 41)
    rise = 1 - np.exp(-time / (0.04e-9 * (1 + np.arange(6)[:, None])))
    parameters = changed(conductance=20e-6 * WEIGHTS, step_time=time, rise=rise, fall=rise ** 2)
    codes = np.array([0, 63, 31, 32, 5, 58, 0, 21])
    record_time, vdiff = dac_model.waveform(parameters, codes, points_per_period=POINTS)
    assert len(vdiff) == len(codes) * POINTS
    assert record_time[POINTS] == pytest.approx(PERIOD, rel=1e-12, abs=0)
    settled = vdiff.reshape(len(codes), POINTS)[:, -1]
    np.testing.assert_allclose(settled, dac_model.levels(parameters)[codes], rtol=0, atol=1e-12)


def test_long_tail_carries_into_later_periods():
    time = np.linspace(0, 12e-9, 241)
    curve = (1 - np.exp(-time / 1.5e-9)) / (1 - np.exp(-8))
    parameters = changed(step_time=time, rise=np.tile(curve, (6, 1)), fall=np.tile(curve, (6, 1)))
    codes = np.array([0, 63, 63, 10, 40, 40, 7, 0])
    _, vdiff = dac_model.waveform(parameters, codes, points_per_period=8)

    steps = np.diff(ideal_vdiff(np.r_[codes[-1], codes]))
    expected = np.full((8, 8), ideal_vdiff(codes[-1]))
    for n in range(8):
        for edge in range(-24, 8):
            delay = np.arange(8) * PERIOD / 8 + (n - edge) * PERIOD
            expected[n] += steps[edge % 8] * np.where(delay >= 0, np.interp(delay, time, curve), 0)
    np.testing.assert_allclose(vdiff, expected.ravel(), rtol=0, atol=1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delayed_edge_moves_only_its_own_transition(edge):
    _, vdiff = dac_model.waveform(delayed(5, 2, [edge]), [0, 32, 32, 0], points_per_period=POINTS)
    low, high = ideal_vdiff([0, 32])
    expected = np.repeat([low, high, high, low], POINTS)
    if edge == "rise":
        expected[POINTS:POINTS + 2] = low
    else:
        expected[3 * POINTS:3 * POINTS + 2] = high
    np.testing.assert_allclose(vdiff, expected, rtol=0, atol=1e-12)


def test_waveform_is_fast():
    codes, _ = dac_model.coherent_codes(60e6, 8192)
    start = clock.perf_counter()
    _, vdiff = dac_model.waveform(delayed(5, 3), codes, points_per_period=POINTS)
    assert clock.perf_counter() - start < 1.0
    assert len(vdiff) == 8192 * POINTS


# spectrum

def test_coherent_codes_odd_cycles():
    codes, frequency = dac_model.coherent_codes(60e6, 1024)
    assert frequency == pytest.approx(245 * 250e6 / 1024)
    assert codes.min() == 0 and codes.max() == 63
    assert dac_model.coherent_codes(125e6 - 1, 1024)[1] == pytest.approx(511 * 250e6 / 1024)


def test_ideal_quantiser_sfdr_is_zero_order_hold():
    codes, frequency, time, vdiff = tone(IDEAL)
    bins = np.arange(129)
    expected = sfdr_from(np.abs(np.fft.fft(ideal_vdiff(codes))[bins] * np.sinc(bins / 256)), 31)
    assert dac_model.sfdr_dbc(time, vdiff, frequency) == pytest.approx(expected, abs=0.2)
    assert 40 < expected < 70


def delay_sfdr(codes, edges, samples):
    bins = np.arange(len(codes) // 2 + 1) / len(codes)
    bit5 = (codes >> 5) & 1
    step = 2 * R * 32 * UNIT * (bit5 - np.roll(bit5, 1))
    step = np.where((step > 0) & ("rise" in edges) | (step < 0) & ("fall" in edges), step, 0)
    held = np.fft.fft(ideal_vdiff(codes))[:len(bins)] * POINTS * np.sinc(bins) * np.exp(-1j * np.pi * bins)
    width = samples / POINTS
    missed = np.fft.fft(step)[:len(bins)] * samples * np.sinc(bins * width) * np.exp(-1j * np.pi * bins * width)
    return sfdr_from(np.abs(held - missed), 31)


@pytest.mark.parametrize("edges", [["rise"], ["fall"], ["rise", "fall"]])
def test_delayed_msb_spur(edges):
    codes, frequency, time, vdiff = tone(delayed(5, 2, edges))
    expected = delay_sfdr(codes, edges, 2)
    assert dac_model.sfdr_dbc(time, vdiff, frequency) == pytest.approx(expected, abs=0.05)
    assert expected < 40


def test_doubled_delay_raises_spur_by_6db():
    sfdr = []
    for samples in (2, 4):
        codes, frequency, time, vdiff = tone(delayed(5, samples))
        sfdr.append(dac_model.sfdr_dbc(time, vdiff, frequency))
    assert sfdr[0] - sfdr[1] == pytest.approx(6.0, abs=0.5)
    assert sfdr[1] == pytest.approx(delay_sfdr(codes, ["rise", "fall"], 4), abs=0.05)


@pytest.mark.parametrize("order", [[20e6, 100e6, 60e6], [100e6, 60e6, 20e6], [60e6, 20e6, 100e6]])
def test_worst_sfdr_any_order(order):
    parameters = dataclasses.replace(delayed(5, 2), noise_density=[1e-9, 1e-9])
    each = {}
    for frequency in order:
        _, exact, time, vdiff = tone(parameters, frequency)
        noise = dac_model.noise_sequence(parameters, len(time), DT, 7)
        each[exact] = dac_model.sfdr_dbc(time, vdiff + noise, exact)
    worst, at = dac_model.worst_sfdr(parameters, order, 256, 7)
    assert at == min(each, key=each.get) == dac_model.coherent_codes(60e6, 256)[1]
    assert worst == pytest.approx(each[at], abs=1e-9)
    assert sorted(each.values())[1] - worst > 0.3


@pytest.mark.parametrize("low, high", [(0.001, 0.01), (0.01, 0.001)])
def test_sfdr_takes_worst_spur_in_band(low, high):
    phase = 2 * np.pi * np.arange(1024) / 1024
    vdiff = 5 + np.sin(5 * phase) + low * np.cos(3 * phase) + high * np.sin(20 * phase)
    time, bin_hz = np.arange(1024) * 1e-9, 1 / 1024e-9
    assert dac_model.sfdr_dbc(time, vdiff, 5 * bin_hz, 20 * bin_hz) == pytest.approx(40, abs=1e-6)
    below = dac_model.sfdr_dbc(time, vdiff, 5 * bin_hz, 19.9 * bin_hz)
    assert below == pytest.approx(-20 * np.log10(low), abs=1e-6)


# noise

def test_zero_density_gives_zeros():
    assert not np.any(dac_model.noise_sequence(IDEAL, 1000, 1e-10, 1))


def test_flat_density_rms_and_seed():
    parameters = noisy([1e6, 1e9], [3e-9, 3e-9])
    sequence = dac_model.noise_sequence(parameters, 2**16, 1e-10, 5)
    assert np.std(sequence) == pytest.approx(3e-9 * np.sqrt(5e9), rel=0.1)
    np.testing.assert_array_equal(sequence, dac_model.noise_sequence(parameters, 2**16, 1e-10, 5))
    assert not np.allclose(sequence, dac_model.noise_sequence(parameters, 2**16, 1e-10, 6))


def test_density_follows_table_in_log_log():
    parameters = noisy([1e6, 1e9, 4e9], [4e-9, 4e-9, 1e-9])
    sequence = dac_model.noise_sequence(parameters, 2**16, 1e-10, 3)
    frequency = np.fft.rfftfreq(2**16, 1e-10)
    measured = 2 * np.abs(np.fft.rfft(sequence)) ** 2 * 1e-10 / 2**16
    for low, high, density in [(0.2e9, 0.8e9, lambda f: 4e-9 + 0 * f), (1.9e9, 2.1e9, lambda f: 4.0 / f),
                               (4.2e9, 4.8e9, lambda f: 1e-9 + 0 * f)]:
        band = (frequency > low) & (frequency < high)
        assert measured[band].mean() == pytest.approx(np.mean(density(frequency[band]) ** 2), rel=0.1, abs=0)


# garbled inputs

GARBLED = {
    "flat levels": (lambda: dac_model.dnl_inl(np.zeros(64)), "no full-scale span"),
    "63 levels": (lambda: dac_model.dnl_inl(np.arange(63.0)), "levels has shape"),
    "nan level": (lambda: dac_model.dnl_inl(np.r_[np.arange(63.0), np.nan]), "levels is not finite"),
    "no codes": (lambda: dac_model.waveform(IDEAL, []), "non-empty"),
    "code 64": (lambda: dac_model.waveform(IDEAL, [0, 64]), "within 0 to 63"),
    "negative code": (lambda: dac_model.waveform(IDEAL, [-1, 3]), "within 0 to 63"),
    "float codes": (lambda: dac_model.waveform(IDEAL, [0.0, 1.0]), "integers"),
    "count not a power of two": (lambda: dac_model.coherent_codes(60e6, 1000), "power of two"),
    "five currents": (lambda: changed(current=np.ones(5)), "current has shape"),
    "nan leakage": (lambda: changed(leakage=[np.nan] * 6), "leakage is not finite"),
    "zero load": (lambda: changed(r_p=0.0), "load resistors"),
    "curve longer than time": (lambda: changed(rise=np.ones((6, 3))), "rise has shape"),
    "repeated noise frequency": (lambda: noisy([1e6, 1e6], [1e-9, 1e-9]), "increasing strictly"),
    "zero noise frequency": (lambda: noisy([0, 1e9], [1e-9, 1e-9]), "positive"),
    "partly zero density": (lambda: noisy([1e6, 1e9], [1e-9, 0]), "density must be positive"),
    "short density": (lambda: noisy([1e6, 1e9], [1e-9]), "noise_density has shape"),
    "tone off its bin": (lambda: dac_model.sfdr_dbc(TONE_TIME, TONE_VDIFF, TONE_HZ * 1.01), "coherent bin"),
    "uneven record": (lambda: dac_model.sfdr_dbc(np.r_[0, 0.5, 2:8192] * DT, TONE_VDIFF, TONE_HZ), "evenly"),
    "no fundamental": (lambda: dac_model.sfdr_dbc(TONE_TIME, 0 * TONE_VDIFF, TONE_HZ), "no fundamental"),
    "short vdiff": (lambda: dac_model.sfdr_dbc(TONE_TIME, TONE_VDIFF[:-1], TONE_HZ), "vdiff has shape"),
    "no tones": (lambda: dac_model.worst_sfdr(IDEAL, [], 256, 1), "no tone"),
}


@pytest.mark.parametrize("call, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_input_raises(call, message):
    with pytest.raises(ValueError, match=message):
        call()


# parameter files

def good_folder(folder):
    time = np.linspace(0, 1e-9, 11)
    rise = np.tile(np.clip(time / 0.5e-9, 0, 1), (6, 1))
    parameters = dataclasses.replace(with_currents(i5=1.02), r_n=410.0, leakage=1e-8 * WEIGHTS, step_time=time,
                                     rise=rise, fall=rise * 0.98, noise_frequency=[1e3, 1e6, 1e9],
                                     noise_density=[3e-8, 5e-9, 4e-9])
    static = {"vdda": parameters.vdda, "r_p": parameters.r_p, "r_n": parameters.r_n, "v_ref": parameters.v_ref}
    for prefix, values in (("i", parameters.current), ("g", parameters.conductance), ("leak", parameters.leakage)):
        static.update({f"{prefix}{bit}": value for bit, value in enumerate(values)})
    lines = [f"{name} {float(value)!r}" for name, value in static.items()]
    (folder / "static.dat").write_text("\n".join(lines) + "\n\n")

    columns = [time] + [curves[bit] for bit in range(6) for curves in (parameters.rise, parameters.fall)]
    header = "time " + " ".join(f"rise{bit} fall{bit}" for bit in range(6))
    np.savetxt(folder / "steps.dat", np.column_stack(columns), fmt="%.9e", header=header, comments="")
    np.savetxt(folder / "noise.dat", np.column_stack([parameters.noise_frequency, parameters.noise_density]),
               fmt="%.9e", header="frequency density", comments="")
    return parameters


def test_read_good_folder(tmp_path):
    written = good_folder(tmp_path)
    read = dac_model.read_parameters(tmp_path)
    assert read.r_n == 410.0 and read.current[5] == written.current[5]
    for name in ("leakage", "step_time", "rise", "fall", "noise_frequency", "noise_density"):
        np.testing.assert_allclose(getattr(read, name), getattr(written, name), rtol=1e-8)


def edit(name, change):
    def apply(folder):
        path = folder / name
        path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    return apply


def swap(first, second):
    return lambda lines: [lines[{first: second, second: first}.get(index, index)] for index in range(len(lines))]


BAD_FOLDERS = {
    "missing file": (lambda folder: (folder / "noise.dat").unlink(), "noise.dat"),
    "missing name": (edit("static.dat", lambda lines: [line for line in lines if not line.startswith("g3 ")]),
                     "static.dat: missing g3"),
    "repeated name": (edit("static.dat", lambda lines: lines + ["r_p 400.0"]), "static.dat:24: r_p"),
    "unknown name": (edit("static.dat", lambda lines: lines + ["r_load 400.0"]), "static.dat:24"),
    "header line": (edit("static.dat", lambda lines: ["name value"] + lines), "static.dat:1"),
    "garbled number": (edit("static.dat", lambda lines: [line.replace("410.0", "41O.0") for line in lines]),
                       "static.dat:3"),
    "infinite number": (edit("static.dat", lambda lines: [line.replace("410.0", "4e999") for line in lines]),
                        "static.dat:3"),
    "missing column": (edit("steps.dat", lambda lines: [line.rsplit(" ", 1)[0] for line in lines]), "steps.dat:1"),
    "garbled step": (edit("steps.dat", lambda lines: lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:]),
                     "steps.dat:4"),
    "time not increasing": (edit("steps.dat", swap(3, 4)), "steps.dat: time"),
    "curve ends at 0.5": (edit("steps.dat", lambda lines: lines[:-1] + [lines[-1].replace(" 1.0", " 0.5", 1)]),
                          "steps.dat: a step curve ends at 0.5"),
    "frequency not increasing": (edit("noise.dat", swap(1, 2)), "noise.dat: frequency"),
    "negative density": (edit("noise.dat", lambda lines: lines[:-1] + ["1e10 -1e-9"]), "noise.dat: density"),
    "short noise row": (edit("noise.dat", lambda lines: lines + ["1e10"]), "noise.dat:5"),
}


@pytest.mark.parametrize("damage, message", BAD_FOLDERS.values(), ids=BAD_FOLDERS.keys())
def test_read_bad_folder(tmp_path, damage, message):
    good_folder(tmp_path)
    damage(tmp_path)
    with pytest.raises(ValueError, match=re.escape(message)):
        dac_model.read_parameters(tmp_path)


# command line

def run_cli(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)


def test_cli_prints_figures(tmp_path):
    good_folder(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, value in
             (re.fullmatch(r"([a-z_]+) = (\S+)", line).groups() for line in result.stdout.splitlines())}
    levels = dac_model.levels(dac_model.read_parameters(tmp_path))
    dnl, inl = dac_model.dnl_inl(levels)
    expected = {"dnl_max_lsb": np.abs(dnl).max(), "inl_max_lsb": np.abs(inl).max(), "dnl_carry_lsb": dnl[31],
                "lsb_mv": (levels[63] - levels[0]) / 63e-3}
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-5), name
    assert found["dnl_carry_lsb"] > 0.6


def test_cli_fails_on_garbled_folder(tmp_path):
    good_folder(tmp_path)
    edit("static.dat", lambda lines: lines[:5])(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1 and "static.dat" in result.stderr
