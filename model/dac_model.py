#!/usr/bin/env python3
"""Static and dynamic error model of the 6-bit current-steering DAC."""
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

BITS = 6
TOP_CODE = 2**BITS - 1
MAJOR_CARRY = 31
UNIT_CURRENT = 15.87e-6
END_TOLERANCE = 0.05

CODES = np.arange(TOP_CODE + 1)
CODE_BITS = (CODES[:, None] >> np.arange(BITS)) & 1
STATIC_NAMES = ("vdda", "r_p", "r_n", "v_ref") + tuple(
    f"{prefix}{bit}" for prefix in ("i", "g", "leak") for bit in range(BITS))
STEP_NAMES = ("time",) + tuple(f"{edge}{bit}" for bit in range(BITS) for edge in ("rise", "fall"))
NOISE_NAMES = ("frequency", "density")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


# parameters

def as_array(value, name, shape):
    array = np.array(value, dtype=float)
    if array.shape != shape:
        raise ValueError(f"{name} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is not finite")
    return array


def check_steps(time, rise, fall):
    if len(time) < 2 or time[0] != 0 or np.any(np.diff(time) <= 0):
        raise ValueError("time needs at least 2 points, starting at 0 and increasing strictly")
    ends = np.concatenate([rise[:, -1], fall[:, -1]])
    worst = ends[np.argmax(np.abs(ends - 1))]
    if abs(worst - 1) > END_TOLERANCE:
        raise ValueError(f"a step curve ends at {worst:.6g}, not within 5 % of 1")


def check_noise(frequency, density, positive=False):
    if len(frequency) < 1 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency needs at least 1 point, positive and increasing strictly")
    if np.any(density <= 0) and (positive or np.any(density)):
        raise ValueError("density must be positive throughout" + ("" if positive else ", or zero throughout"))


@dataclass(eq=False)
class Parameters:
    vdda: float
    r_p: float
    r_n: float
    v_ref: float
    current: np.ndarray
    conductance: np.ndarray
    leakage: np.ndarray
    step_time: np.ndarray
    rise: np.ndarray
    fall: np.ndarray
    noise_frequency: np.ndarray
    noise_density: np.ndarray

    def __post_init__(self):
        for name in ("vdda", "r_p", "r_n", "v_ref"):
            setattr(self, name, float(as_array(getattr(self, name), name, ())))
        if self.r_p <= 0 or self.r_n <= 0:
            raise ValueError("load resistors must be positive")
        for name in ("current", "conductance", "leakage"):
            setattr(self, name, as_array(getattr(self, name), name, (BITS,)))

        self.step_time = as_array(self.step_time, "step_time", (np.size(self.step_time),))
        for name in ("rise", "fall"):
            setattr(self, name, as_array(getattr(self, name), name, (BITS, len(self.step_time))))
        check_steps(self.step_time, self.rise, self.fall)

        self.noise_frequency = as_array(self.noise_frequency, "noise_frequency", (np.size(self.noise_frequency),))
        self.noise_density = as_array(self.noise_density, "noise_density", self.noise_frequency.shape)
        check_noise(self.noise_frequency, self.noise_density)


def ideal_parameters():
    zeros = np.zeros(BITS)
    return Parameters(vdda=1.8, r_p=400.0, r_n=400.0, v_ref=1.6,
                      current=UNIT_CURRENT * 2.0 ** np.arange(BITS), conductance=zeros, leakage=zeros,
                      step_time=np.array([0.0, 1e-12]), rise=np.ones((BITS, 2)), fall=np.ones((BITS, 2)),
                      noise_frequency=np.array([1e3, 1e10]), noise_density=np.zeros(2))


# parameter files

def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path} is not a text file") from None


def parse_number(text, where):
    value = float(text) if NUMBER.fullmatch(text) else math.nan
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not a finite number")
    return value


def read_static(path):
    values = {}
    for number, line in enumerate(read_lines(path), 1):
        fields = line.split()
        where = f"{path}:{number}"
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{where}: expected 'name value', found {line.strip()!r}")
        name, text = fields
        if name not in STATIC_NAMES:
            raise ValueError(f"{where}: unknown name {name!r}")
        if name in values:
            raise ValueError(f"{where}: {name} is given twice")
        values[name] = parse_number(text, where)

    missing = [name for name in STATIC_NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {' '.join(missing)}")
    return values


def read_columns(path, names):
    rows = [(number, line.split()) for number, line in enumerate(read_lines(path), 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path} is empty")
    header = rows[0][1]
    if sorted(header) != sorted(names):
        raise ValueError(f"{path}:{rows[0][0]}: header {' '.join(header)!r} does not name the columns "
                         f"{' '.join(names)}")

    data = []
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        data.append([parse_number(text, f"{path}:{number}") for text in fields])
    if len(data) < 2:
        raise ValueError(f"{path}: {len(data)} data rows, at least 2 are needed")
    table = np.array(data)
    return {name: table[:, index] for index, name in enumerate(header)}


def checked(path, check, *arrays):
    try:
        check(*arrays)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def read_parameters(folder):
    static = read_static(os.path.join(folder, "static.dat"))

    steps_path = os.path.join(folder, "steps.dat")
    steps = read_columns(steps_path, STEP_NAMES)
    rise = np.array([steps[f"rise{bit}"] for bit in range(BITS)])
    fall = np.array([steps[f"fall{bit}"] for bit in range(BITS)])
    checked(steps_path, check_steps, steps["time"], rise, fall)

    noise_path = os.path.join(folder, "noise.dat")
    noise = read_columns(noise_path, NOISE_NAMES)
    checked(noise_path, check_noise, noise["frequency"], noise["density"], True)

    def per_bit(prefix):
        return np.array([static[f"{prefix}{bit}"] for bit in range(BITS)])

    return Parameters(vdda=static["vdda"], r_p=static["r_p"], r_n=static["r_n"], v_ref=static["v_ref"],
                      current=per_bit("i"), conductance=per_bit("g"), leakage=per_bit("leak"),
                      step_time=steps["time"], rise=rise, fall=fall,
                      noise_frequency=noise["frequency"], noise_density=noise["density"])


# static transfer

def output_voltage(parameters, resistance, on, off):
    drawn = on @ (parameters.current - parameters.conductance * parameters.v_ref) + off @ parameters.leakage
    return (parameters.vdda - resistance * drawn) / (1 + resistance * (on @ parameters.conductance))


def levels(parameters):
    v_p = output_voltage(parameters, parameters.r_p, 1 - CODE_BITS, CODE_BITS)
    v_n = output_voltage(parameters, parameters.r_n, CODE_BITS, 1 - CODE_BITS)
    return v_p - v_n


def lsb(levels):
    return (levels[TOP_CODE] - levels[0]) / TOP_CODE


def dnl_inl(levels):
    levels = as_array(levels, "levels", (TOP_CODE + 1,))
    step = lsb(levels)
    if step == 0:
        raise ValueError("levels have no full-scale span")
    return np.diff(levels) / step - 1, (levels - levels[0]) / step - CODES


def carry_dnl(levels):
    return dnl_inl(levels)[0][MAJOR_CARRY]


# waveform

def edge_amplitudes(parameters, codes):
    level = levels(parameters)
    bits = CODE_BITS[codes]
    change = bits - np.roll(bits, 1, axis=0)
    linear = change * (level[2 ** np.arange(BITS)] - level[0])

    # the part of each level change that superposition misses is shared among the
    # switching bits by the size of their own steps, so every period settles on levels()
    residual = level[codes] - np.roll(level[codes], 1) - linear.sum(axis=1)
    magnitude = np.abs(linear)
    weight = np.where(magnitude.sum(axis=1, keepdims=True) > 0, magnitude, change != 0)
    total = weight.sum(axis=1, keepdims=True)
    share = np.divide(weight, total, out=np.zeros(weight.shape), where=total > 0)
    amplitude = linear + residual[:, None] * share
    return np.hstack([np.where(change > 0, amplitude, 0), np.where(change < 0, amplitude, 0)])


def waveform(parameters, codes, clock_hz=250e6, points_per_period=32):
    codes = np.asarray(codes)
    if codes.ndim != 1 or len(codes) == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be a non-empty sequence of integers")
    if np.any((codes < 0) | (codes > TOP_CODE)) or clock_hz <= 0 or points_per_period < 1:
        raise ValueError(f"codes must lie within 0 to {TOP_CODE}, clock and points per period above 0")
    period = 1 / clock_hz
    local = np.arange(points_per_period) * period / points_per_period
    edges = edge_amplitudes(parameters, codes)
    curves = np.vstack([parameters.rise, parameters.fall])
    curves = curves / curves[:, -1:]

    # curves longer than a period carry into the following periods; the record is
    # periodic, so the edges of its end settle its start
    lags = max(1, math.ceil(parameters.step_time[-1] / period))
    vdiff = np.repeat(np.roll(levels(parameters)[codes], lags)[:, None], points_per_period, axis=1)
    for lag in range(lags):
        shape = np.array([np.interp(local + lag * period, parameters.step_time, curve) for curve in curves])
        vdiff += np.roll(edges, lag, axis=0) @ shape

    time = np.arange(vdiff.size) * period / points_per_period
    return time, vdiff.ravel()


# noise

def noise_sequence(parameters, count, step_s, seed):
    if count < 1 or step_s <= 0:
        raise ValueError("count and step_s must be positive")
    if not np.any(parameters.noise_density):
        return np.zeros(count)

    frequency = np.fft.rfftfreq(count, step_s)
    table = parameters.noise_frequency
    clipped = np.clip(frequency, table[0], table[-1])
    density = np.exp(np.interp(np.log(clipped), np.log(table), np.log(parameters.noise_density)))
    white = np.random.default_rng(seed).standard_normal(count)
    return np.fft.irfft(np.fft.rfft(white) * density / np.sqrt(2 * step_s), n=count)


# spectrum

def coherent_codes(frequency_hz, count, clock_hz=250e6, amplitude_codes=31.5, offset=31.5):
    if count < 4 or count & (count - 1):
        raise ValueError(f"count {count} is not a power of two of at least 4")
    if not 0 < frequency_hz < clock_hz / 2:
        raise ValueError(f"{frequency_hz:g} Hz is not between 0 and half the clock")
    cycles = min(2 * round((frequency_hz * count / clock_hz - 1) / 2) + 1, count // 2 - 1)
    phase = 2 * np.pi * cycles * np.arange(count) / count
    codes = np.clip(np.rint(offset + amplitude_codes * np.sin(phase)), 0, TOP_CODE).astype(int)
    return codes, cycles * clock_hz / count


def sfdr_dbc(time, vdiff, frequency_hz, band_hz=125e6):
    time = as_array(time, "time", (np.size(time),))
    vdiff = as_array(vdiff, "vdiff", time.shape)
    step = np.diff(time)
    if len(time) < 4 or step[0] <= 0 or not np.allclose(step, step[0], rtol=1e-6, atol=0):
        raise ValueError("the record needs at least 4 evenly spaced samples")

    duration = len(time) * step[0]
    fundamental = round(frequency_hz * duration)
    top = min(math.floor(band_hz * duration + 1e-6), len(time) // 2)
    if not 1 <= fundamental <= top or abs(frequency_hz * duration - fundamental) > 1e-6:
        raise ValueError(f"{frequency_hz:g} Hz is not a coherent bin of the record within {band_hz:g} Hz")

    spectrum = np.abs(np.fft.rfft(vdiff))[:top + 1]
    if spectrum[fundamental] == 0:
        raise ValueError("the record holds no fundamental")
    spurs = np.delete(spectrum[1:], fundamental - 1)
    return 20 * np.log10(spectrum[fundamental] / spurs.max())


def worst_sfdr(parameters, frequencies, count, seed, clock_hz=250e6, points_per_period=32, band_hz=125e6):
    # every tone takes the same seed, so the worst does not depend on the order of the tones
    results = []
    for frequency in frequencies:
        codes, exact = coherent_codes(frequency, count, clock_hz)
        time, vdiff = waveform(parameters, codes, clock_hz, points_per_period)
        vdiff = vdiff + noise_sequence(parameters, len(time), 1 / (clock_hz * points_per_period), seed)
        results.append((sfdr_dbc(time, vdiff, exact, band_hz), exact))
    if not results:
        raise ValueError("no tone given")
    return min(results)


# command line

def main(argv):
    if len(argv) != 2:
        print("usage: dac_model.py FOLDER", file=sys.stderr)
        return 2
    try:
        transfer = levels(read_parameters(argv[1]))
        dnl, inl = dnl_inl(transfer)
    except ValueError as error:
        print(f"dac_model: {error}", file=sys.stderr)
        return 1

    figures = {"dnl_max_lsb": np.max(np.abs(dnl)), "inl_max_lsb": np.max(np.abs(inl)),
               "dnl_carry_lsb": dnl[MAJOR_CARRY], "lsb_mv": lsb(transfer) * 1e3}
    for name, value in figures.items():
        print(f"{name} = {float(f'{value:.6g}')!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
