#!/usr/bin/env python3
"""tone: a coherent sine through the transistors of the whole macro, beside the error model of the same corner."""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import command_deck  # noqa: E402
import dac_model  # noqa: E402
import sfdr  # noqa: E402
import stimulus  # noqa: E402

PERIOD = stimulus.PERIOD
CLOCK_HZ = 1 / PERIOD
RECORD = stimulus.TONE_RECORD
WARMUP = stimulus.TONE_WARMUP
POINTS_PER_PERIOD = sfdr.POINTS_PER_PERIOD
BAND_HZ = 125e6
NOISE_SEED = 1
# the last warm-up periods carry the codes of the record's end, so they must repeat them
SETTLED_PERIODS = 4
FLOOR_DBC = -200.0


class ToneError(Exception):
    pass


@dataclass
class Spectrum:
    sfdr_dbc: float
    spur_hz: float
    frequency: np.ndarray
    level_dbc: np.ndarray
    relative: np.ndarray
    fundamental_bin: int
    fundamental: complex


def record_codes():
    codes, frequency = dac_model.coherent_codes(stimulus.TONE_HZ, RECORD, CLOCK_HZ)
    return codes, frequency


# transistor record

def read_tone(path):
    try:
        table = sfdr.read_table(path, ["time", "vdiff"])
    except sfdr.SfdrError as error:
        raise ToneError(str(error)) from None
    if table.shape[1] != 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise ToneError(f"{path}: not two columns with time increasing")
    return table[:, 0], table[:, 1]


def resample(time, vdiff, first_period, periods):
    """vdiff on an even grid of POINTS_PER_PERIOD a period from the clock edge that starts
    first_period, with the grid's time counted from that edge."""
    start = first_period * PERIOD
    grid = start + np.arange(periods * POINTS_PER_PERIOD) * (PERIOD / POINTS_PER_PERIOD)
    if time[0] > grid[0] + 1e-15 or time[-1] < grid[-1] - 1e-15:
        raise ToneError(f"the run covers {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, "
                        f"not {grid[0] * 1e9:.4g} to {grid[-1] * 1e9:.4g} ns")
    return grid - start, np.interp(grid, time, vdiff)


# spectrum

def read_spectrum(time, vdiff, frequency_hz):
    found = dac_model.sfdr_dbc(time, vdiff, frequency_hz, BAND_HZ)
    duration = len(time) * (time[1] - time[0])
    fundamental = round(frequency_hz * duration)
    top = min(math.floor(BAND_HZ * duration + 1e-6), len(time) // 2)
    lines = np.fft.rfft(vdiff)[:top + 1]
    relative = lines / lines[fundamental]
    with np.errstate(divide="ignore"):
        level = np.maximum(20 * np.log10(np.abs(relative)), FLOOR_DBC)

    spurs = level.copy()
    spurs[[0, fundamental]] = -np.inf
    spur = int(np.argmax(spurs))
    return Spectrum(sfdr_dbc=found, spur_hz=spur / duration, frequency=np.arange(top + 1) / duration,
                    level_dbc=level, relative=relative, fundamental_bin=fundamental,
                    fundamental=complex(lines[fundamental]))


def residual(first, second):
    """Largest bin of the difference of two spectra, each against its own fundamental, in dBc
    and Hz, with DC and the fundamental left out."""
    if len(first.relative) != len(second.relative) or first.fundamental_bin != second.fundamental_bin:
        raise ToneError("the spectra do not share their bins")
    difference = np.abs(first.relative - second.relative)
    difference[[0, first.fundamental_bin]] = 0
    worst = int(np.argmax(difference))
    level = 20 * math.log10(difference[worst]) if difference[worst] > 0 else FLOOR_DBC
    return max(level, FLOOR_DBC), first.frequency[worst]


def compare_spectra(parameters, time, vdiff):
    """Figures of the transistor record (time, vdiff of the whole run) against the model's
    waveform for the same codes, and both spectra."""
    codes, frequency = record_codes()
    grid, window = resample(time, vdiff, WARMUP, RECORD)
    transistor = read_spectrum(grid, window, frequency)

    model_time, model_vdiff = dac_model.waveform(parameters, codes, CLOCK_HZ, POINTS_PER_PERIOD)
    model = read_spectrum(model_time, model_vdiff, frequency)
    noise = dac_model.noise_sequence(parameters, len(model_time), PERIOD / POINTS_PER_PERIOD, NOISE_SEED)
    noisy = dac_model.sfdr_dbc(model_time, model_vdiff + noise, frequency, BAND_HZ)
    ideal = read_spectrum(*dac_model.waveform(dac_model.ideal_parameters(), codes, CLOCK_HZ, POINTS_PER_PERIOD),
                          frequency)
    missed, missed_at = residual(transistor, model)
    beyond_ideal, _ = residual(transistor, ideal)

    # both records start at the clock edge of the first code, so the fundamentals share a phase
    ratio = transistor.fundamental / model.fundamental
    _, early = resample(time, vdiff, WARMUP - SETTLED_PERIODS, SETTLED_PERIODS)
    _, late = resample(time, vdiff, WARMUP + RECORD - SETTLED_PERIODS, SETTLED_PERIODS)
    lsb = dac_model.lsb(dac_model.levels(parameters))

    figures = {
        "sfdr_dbc": transistor.sfdr_dbc,
        "spur_mhz": transistor.spur_hz / 1e6,
        "model_sfdr_dbc": model.sfdr_dbc,
        "model_spur_mhz": model.spur_hz / 1e6,
        "difference_db": transistor.sfdr_dbc - model.sfdr_dbc,
        "model_noise_sfdr_dbc": noisy,
        "ideal_sfdr_dbc": ideal.sfdr_dbc,
        "residual_dbc": missed,
        "residual_mhz": missed_at / 1e6,
        "ideal_residual_dbc": beyond_ideal,
        "tone_mhz": frequency / 1e6,
        "fundamental_db": 20 * math.log10(abs(ratio)),
        "fundamental_deg": math.degrees(np.angle(ratio)),
        "warmup_lsb": float(np.max(np.abs(late - early)) / lsb),
    }
    return figures, transistor, model


# drivers' bias lines

def read_bias(path):
    try:
        table = sfdr.read_table(path, ["time", "vbd", "vcg"])
    except sfdr.SfdrError as error:
        raise ToneError(str(error)) from None
    if table.shape[1] != 3 or np.any(np.diff(table[:, 0]) <= 0):
        raise ToneError(f"{path}: not three columns with time increasing")
    return table[:, 0], table[:, 1], table[:, 2]


def kick_mv(time, line):
    """Largest excursion of a bias line from its median over the record, in mV."""
    start = WARMUP * PERIOD
    inside = time >= start
    if time[-1] < start + RECORD * PERIOD - 1e-15 or np.count_nonzero(inside) < 2:
        raise ToneError(f"the bias record ends at {time[-1] * 1e9:.4g} ns, before the tone's record does")
    values = line[inside]
    return float(np.max(np.abs(values - np.median(values)))) * 1e3


def compare(folder):
    """Figures and spectra of a finished bench folder (sfdr.dat, noise.dat, tone.dat and bias.dat)."""
    folder = Path(folder)
    try:
        parameters = sfdr.parameters_from(*sfdr.read_run(folder))
    except sfdr.SfdrError as error:
        raise ToneError(str(error)) from None
    figures, transistor, model = compare_spectra(parameters, *read_tone(folder / "tone.dat"))
    time, vbd, vcg = read_bias(folder / "bias.dat")
    figures["kick_vbd_mv"] = kick_mv(time, vbd)
    figures["kick_vcg_mv"] = kick_mv(time, vcg)
    return figures, transistor, model


# command line

def main(argv):
    return command_deck.bench_main("tone", argv, [("run", "sfdr.sp"), ("noise", "noise.sp"), ("tone", "tone.sp")],
                                   lambda folder: compare(folder)[0], (ToneError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
