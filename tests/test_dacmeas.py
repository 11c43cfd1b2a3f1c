import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from waveforms import ramp

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "dacmeas.py"

spec = importlib.util.spec_from_file_location("dacmeas", SCRIPT)
dacmeas = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dacmeas)

PERIOD = 4e-9
STEP = 5e-12
FIRST_EDGE = 1e-9
HIGH_TIME = 0.6 * PERIOD
EDGE_TIME = 40e-12
VDDD = 1.2
VCM = 1.5
RLOAD = 100.0
IREF = 50e-6
LSB = 2 * RLOAD * 31.5 * IREF / 63
OUTPUT_DELAY = 100e-12


# record writing

def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names).rstrip() + "\n")
        np.savetxt(handle, data, fmt="% .8e", delimiter="  ")


def write_log(path, **scalars):
    lines = ["", "Circuit: * func", "", "No. of Data Rows : 1234"]
    lines += [f"  {name} = {value}" for name, value in scalars.items()]
    path.write_text("\n".join(lines) + "\n")


def run_cli(bench, folder, cwd=ROOT, env=None):
    if env is None:
        env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), bench], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = ([-+0-9.eE]+)", line)
        assert match, line
        found[match.group(1)] = float(match.group(2))
    return found


def assert_fails(result, text=None):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
    if text:
        assert text in result.stderr


# waveform builders

def settling(time, initial, switches):
    # each switch is (time, target, tau, kick); a kick of None keeps the output continuous
    values = np.full_like(time, initial)
    for index, (at, target, tau, kick) in enumerate(switches):
        if kick is None:
            kick = values[np.searchsorted(time, at) - 1] - target if at > time[0] else initial - target
        stop = switches[index + 1][0] if index + 1 < len(switches) else np.inf
        chosen = (time >= at) & (time < stop)
        values[chosen] = target + kick * np.exp(-(time[chosen] - at) / tau)
    return values


def echo(time, at, height, tau):
    return np.where(time >= at, height * np.exp(-np.clip(time - at, 0, None) / tau), 0.0)


def output_level(code, offsets=None):
    offsets = offsets or {}
    return LSB * (code - 31.5 + offsets.get(code, 0.0))


def clocked_columns(codes, data_lead=0.8):
    edges = FIRST_EDGE + PERIOD * np.arange(len(codes))
    time = np.arange(0.0, edges[-1] + PERIOD, STEP)
    clock_changes = []
    for edge in edges:
        clock_changes += [(edge, VDDD), (edge + HIGH_TIME, 0.0)]
    columns = {"time": time, "clk": ramp(time, 0.0, clock_changes)}

    for bit in range(6):
        levels = [VDDD * ((code >> bit) & 1) for code in codes]
        changes = [(edge - data_lead * PERIOD, level) for edge, level in zip(edges[1:], levels[1:])]
        columns[f"d{bit}"] = ramp(time, levels[0], changes)
    return columns, edges


def add_outputs(columns, vdiff, swap=False):
    sign = -1 if swap else 1
    columns["outp"] = VCM + sign * vdiff / 2
    columns["outn"] = VCM - sign * vdiff / 2
    return columns


def func_record(codes, offsets=None, swap=False, data_lead=0.8, slow=None):
    # slow maps a code to the (kick, tau) of its tail, the others settle in 60 ps
    columns, edges = clocked_columns(codes, data_lead)
    slow = slow or {}
    switches = []
    for edge, code in zip(edges, codes):
        kick, tau = slow.get(code, (None, 60e-12))
        switches.append((edge + OUTPUT_DELAY, output_level(code, offsets), tau, kick))
    vdiff = settling(columns["time"], output_level(codes[0], offsets), switches)
    return add_outputs(columns, vdiff, swap)


FUNC_CODES = [0, 63, 17, 40, 0, 63, 5, 31, 32, 62, 1, 50]


def write_func(folder, codes=FUNC_CODES, offsets=None, swap=False, **scalars):
    write_wrdata(folder / "func.dat", func_record(codes, offsets, swap))
    write_log(folder / "run.log", **(scalars or {"rload": RLOAD, "iref": IREF}))


# primitives

def test_crossings_rise_and_fall_interpolated():
    time = np.arange(0.0, 10e-9, 7e-12)
    clock = ramp(time, VDDD, [(2.003e-9, 0.0), (5.001e-9, VDDD), (8.0e-9, 0.0)])
    level = dacmeas.midpoint(clock)
    rises = dacmeas.crossings(time, clock, level, "rise")
    falls = dacmeas.crossings(time, clock, level, "fall")
    assert rises == pytest.approx([5.001e-9], abs=1e-15)
    assert falls == pytest.approx([2.003e-9, 8.0e-9], abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_last_exit_is_not_first_entry(sign):
    time = np.arange(10.0)
    values = 1.0 + sign * np.array([4, 2, 0.5, 0, 0, -2, 0, 0, 0, 0])
    assert dacmeas.last_exit(time, values, 1.0, 1.0) == pytest.approx(5.5)
    assert dacmeas.last_exit(time, np.ones(10), 1.0, 1.0) is None


def test_time_mean_weights_by_time():
    time = np.concatenate(([0.0], np.linspace(1.0, 2.0, 11)))
    assert dacmeas.time_mean(time, time, 0.0, 2.0) == pytest.approx(1.0)
    assert dacmeas.time_mean(time, time, 0.5, 1.5) == pytest.approx(1.0)


def test_read_scalars_takes_last(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("rload = 200\niref = 1e-5\n  rload = 1.0E+02\niref = 5.0e-05 \n")
    assert dacmeas.read_scalars(log, ["rload", "iref"]) == {"rload": 100.0, "iref": 5e-5}


# func

@pytest.mark.parametrize("offsets, worst", [
    ({17: 0.3, 40: -0.2}, 0.3),
    ({17: -0.2, 40: 0.3}, 0.3),
    ({5: -0.45, 62: 0.1}, 0.45),
])
def test_func_worst_error(tmp_path, offsets, worst):
    write_func(tmp_path, offsets=offsets)
    found = figures(run_cli("func", tmp_path))
    assert found["err_max_lsb"] == pytest.approx(worst, abs=1e-3)
    assert found["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-4)
    assert found["fs_ratio"] == pytest.approx(1.0, abs=1e-4)


def test_func_samples_before_next_edge(tmp_path):
    # the tail of code 17 is 0.3 LSB exactly 20 ps before the next edge
    tau = 1e-9
    kick = 0.3 * LSB * math.exp((PERIOD - OUTPUT_DELAY - 20e-12) / tau)
    write_wrdata(tmp_path / "func.dat", func_record(FUNC_CODES, slow={17: (kick, tau)}))
    write_log(tmp_path / "run.log", rload=RLOAD, iref=IREF)
    assert figures(run_cli("func", tmp_path))["err_max_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_func_codes_seen_skips_last_edge(tmp_path):
    write_func(tmp_path)
    found = figures(run_cli("func", tmp_path))
    assert found["codes_seen"] == len(set(FUNC_CODES[:-1]))
    assert FUNC_CODES[-1] not in FUNC_CODES[:-1]


def test_func_swapped_outputs(tmp_path):
    write_func(tmp_path, offsets={40: 0.3}, swap=True)
    found = figures(run_cli("func", tmp_path))
    assert found["fs_ratio"] == pytest.approx(-1.0, abs=1e-4)
    assert found["lsb_mv"] == pytest.approx(-LSB * 1e3, rel=1e-4)
    assert found["err_max_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_func_full_scale_from_log(tmp_path):
    write_func(tmp_path, rload=2 * RLOAD, iref=IREF)
    assert figures(run_cli("func", tmp_path))["fs_ratio"] == pytest.approx(0.5, abs=1e-4)


def test_func_clock_starting_high(tmp_path):
    columns = func_record(FUNC_CODES, {17: 0.3})
    columns["clk"] = np.where(columns["time"] < 0.5e-9, VDDD, columns["clk"])
    write_wrdata(tmp_path / "func.dat", columns)
    write_log(tmp_path / "run.log", rload=RLOAD, iref=IREF)
    found = figures(run_cli("func", tmp_path))
    assert found["err_max_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert found["codes_seen"] == len(set(FUNC_CODES[:-1]))


@pytest.mark.parametrize("data_lead", [0.8, 0.2])
def test_func_latches_on_rising_edge(tmp_path, data_lead):
    # data moving before the falling clock catches a latch on every crossing, and data
    # moving after it catches a latch on the falling edge alone
    write_wrdata(tmp_path / "func.dat", func_record(FUNC_CODES, {40: 0.3}, data_lead=data_lead))
    write_log(tmp_path / "run.log", rload=RLOAD, iref=IREF)
    assert figures(run_cli("func", tmp_path))["err_max_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_func_default_folder(tmp_path):
    write_func(tmp_path, offsets={17: 0.3})
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    found = figures(run_cli("func", None, cwd=tmp_path, env=env))
    assert found["err_max_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_func_missing_file(tmp_path):
    assert_fails(run_cli("func", tmp_path), "cannot read")


def test_func_missing_column(tmp_path):
    columns = func_record(FUNC_CODES)
    del columns["d3"]
    write_wrdata(tmp_path / "func.dat", columns)
    write_log(tmp_path / "run.log", rload=RLOAD, iref=IREF)
    assert_fails(run_cli("func", tmp_path), "no column d3")


@pytest.mark.parametrize("bad_line", [
    " 1.0e-09  abc  0 0 0 0 0 0 0 1.5 1.5",
    " 1.0e-09  0.0  0.0",
    " 1.0e-09  nan  0 0 0 0 0 0 0 1.5 1.5",
    " 1.0e-09  1e999  0 0 0 0 0 0 0 1.5 1.5",
    " 1.0e-09  1.2.3  0 0 0 0 0 0 0 1.5 1.5",
])
def test_func_garbled_line(tmp_path, bad_line):
    write_func(tmp_path)
    lines = (tmp_path / "func.dat").read_text().splitlines()
    lines[500] = bad_line
    (tmp_path / "func.dat").write_text("\n".join(lines) + "\n")
    assert_fails(run_cli("func", tmp_path), "func.dat:501")


def test_func_missing_scalar(tmp_path):
    write_func(tmp_path, rload=RLOAD)
    assert_fails(run_cli("func", tmp_path), "no scalar iref")


def test_func_missing_log(tmp_path):
    write_func(tmp_path)
    (tmp_path / "run.log").unlink()
    assert_fails(run_cli("func", tmp_path), "run.log")


def test_func_needs_full_scale_code(tmp_path):
    write_func(tmp_path, codes=[0, 17, 40, 0, 5, 63])
    assert_fails(run_cli("func", tmp_path), "code 63 never sampled")


def test_unknown_bench(tmp_path):
    assert_fails(run_cli("power", tmp_path), "usage")


# lin

def write_lin(folder, offsets, gain=1.0, drop=None, repeat=None, seed=1, applied=None):
    codes = np.arange(64)
    vdiff = gain * np.array([output_level(code, offsets) for code in codes]) + 0.02
    if drop is not None:
        codes, vdiff = np.delete(codes, drop), np.delete(vdiff, drop)
    if repeat is not None:
        codes[repeat[0]] = repeat[1]
    seen = codes.copy() if applied is None else applied
    order = np.random.default_rng(seed).permutation(len(codes))
    write_wrdata(folder / "lin.dat", {"code": codes[order], "vdiff": vdiff[order], "applied": seen[order]})


@pytest.mark.parametrize("offsets, dnl, inl", [
    ({20: 0.3, 21: -0.3}, 0.6, 0.3),
    ({20: -0.35, 45: 0.2}, 0.35, 0.35),
    ({45: 0.2, 46: 0.45}, 0.45, 0.45),
    ({30: 0.1, 31: 0.25, 32: 0.4}, 0.4, 0.4),
])
def test_lin_known_errors(tmp_path, offsets, dnl, inl):
    write_lin(tmp_path, offsets)
    found = figures(run_cli("lin", tmp_path))
    assert found["dnl_max_lsb"] == pytest.approx(dnl, abs=1e-4)
    assert found["inl_max_lsb"] == pytest.approx(inl, abs=1e-4)
    assert found["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-5)


def test_lin_endpoint_gain_and_sign(tmp_path):
    write_lin(tmp_path, {20: 0.3, 21: -0.3}, gain=-1.7)
    found = figures(run_cli("lin", tmp_path))
    assert found["dnl_max_lsb"] == pytest.approx(0.6, abs=1e-4)
    assert found["inl_max_lsb"] == pytest.approx(0.3, abs=1e-4)
    assert found["lsb_mv"] == pytest.approx(-1.7 * LSB * 1e3, rel=1e-5)


@pytest.mark.parametrize("offsets, gain, carry", [
    ({32: 0.3}, 1.0, 0.3),
    ({31: 0.3}, 1.0, -0.3),
    ({31: -0.2, 32: 0.15}, -1.7, 0.35),
    ({30: 0.4, 33: -0.4}, 1.0, 0.0),
])
def test_lin_major_carry_is_signed(tmp_path, offsets, gain, carry):
    write_lin(tmp_path, offsets, gain=gain)
    found = figures(run_cli("lin", tmp_path))
    assert found["dnl_carry_lsb"] == pytest.approx(carry, abs=1e-4)


def test_lin_missing_code(tmp_path):
    write_lin(tmp_path, {}, drop=37)
    assert_fails(run_cli("lin", tmp_path), "missing [37]")


def test_lin_repeated_code(tmp_path):
    write_lin(tmp_path, {}, repeat=(12, 11))
    assert_fails(run_cli("lin", tmp_path), "repeated [11]")


def test_lin_flat_output(tmp_path):
    write_wrdata(tmp_path / "lin.dat", {"code": np.arange(64), "vdiff": np.zeros(64), "applied": np.arange(64)})
    assert_fails(run_cli("lin", tmp_path), "same output")


def test_lin_run_stopped_early(tmp_path):
    # a run that ended at a quarter of its length reads codes 0 to 15, four times each
    write_lin(tmp_path, {}, applied=np.arange(64) // 4)
    assert_fails(run_cli("lin", tmp_path), "code 1 read while the inputs carry 0")


def test_lin_inputs_off_by_one(tmp_path):
    write_lin(tmp_path, {}, applied=np.minimum(np.arange(64) + 1, 63))
    assert_fails(run_cli("lin", tmp_path), "code 0 read while the inputs carry 1")


def test_lin_without_applied_codes(tmp_path):
    write_wrdata(tmp_path / "lin.dat", {"code": np.arange(64), "vdiff": 0.01 * np.arange(64)})
    assert_fails(run_cli("lin", tmp_path), "no column applied")



def write_bit_weights(folder, errors, gain=1.0):
    # bit k carries 2^k units times (1 + its error), each unit 1 LSB on the endpoint scale
    codes = np.arange(64)
    weights = 2 ** np.arange(6) * (1 + np.asarray(errors))
    vdiff = gain * LSB * np.array([np.sum(weights[(code >> np.arange(6)) & 1 == 1]) for code in codes]) - 0.3
    write_wrdata(folder / "lin.dat", {"code": codes, "vdiff": vdiff, "applied": codes})
    unit = np.sum(weights) / 63
    return 100 * (weights / (2 ** np.arange(6) * unit) - 1)


@pytest.mark.parametrize("errors", [
    [0.02, 0, 0, 0, 0, -0.01],
    [-0.01, 0, 0, 0, 0, 0.02],
    [0.004, -0.003, 0.002, 0.001, -0.002, 0.0015],
])
@pytest.mark.parametrize("gain", [1.0, -1.7])
def test_lin_bit_errors_known(tmp_path, errors, gain):
    expected = write_bit_weights(tmp_path, errors, gain)
    found = figures(run_cli("lin", tmp_path))
    for bit in range(6):
        assert found[f"bit{bit}_err_pct"] == pytest.approx(expected[bit], abs=1e-5)
    # the major carry is the MSB's error against the rest, so 64 times its relative error
    assert found["dnl_carry_lsb"] == pytest.approx(0.64 * expected[5], abs=1e-5)


def test_lin_bit_errors_sign_and_scale(tmp_path):
    # one bit 1 % heavy among otherwise exact bits: near +1 % on that bit, the others a
    # little light by the bit's share of full scale
    expected = write_bit_weights(tmp_path, [0, 0, 0, 0.01, 0, 0])
    found = figures(run_cli("lin", tmp_path))
    assert found["bit3_err_pct"] == pytest.approx(100 * (1.01 / (1 + 0.08 / 63) - 1), abs=1e-5)
    assert found["bit3_err_pct"] == pytest.approx(expected[3], abs=1e-5)
    assert found["bit0_err_pct"] == pytest.approx(100 * (1 / (1 + 0.08 / 63) - 1), abs=1e-5)
    assert 0.8 < found["bit3_err_pct"] < 1.0 and found["bit5_err_pct"] < 0


def test_lin_ideal_bits_have_no_error(tmp_path):
    write_lin(tmp_path, {})
    found = figures(run_cli("lin", tmp_path))
    for bit in range(6):
        assert abs(found[f"bit{bit}_err_pct"]) < 1e-6


# settle

SETTLE_CODES = [0, 0, 63, 63] + [31] * 4 + [32] * 4 + [31] * 4 + [32] * 4 + [31] * 4 + [5, 5]


def settle_time(kick, tau):
    return OUTPUT_DELAY + tau * math.log(abs(kick) / 0.5)


def settle_record(codes, tails, delays, frozen_bit=None, ringing_bit=None):
    # tails and delays are used in order at every 31/32 step, others settle fast
    columns, edges = clocked_columns(codes)
    time = columns["time"]
    tails, delays = list(tails), list(delays)
    switches = []
    bit_changes = {bit: [] for bit in range(6)}
    for n, (edge, code) in enumerate(zip(edges, codes)):
        previous = codes[n - 1] if n else code
        if n and {previous, code} == {31, 32}:
            kick, tau = tails.pop(0)
            step_delays = delays.pop(0)
            switches.append((edge + OUTPUT_DELAY, output_level(code), tau, kick * LSB))
        else:
            step_delays = [50e-12] * 6
            switches.append((edge + OUTPUT_DELAY, output_level(code), 40e-12, None))
        for bit in range(6):
            if ((previous ^ code) >> bit) & 1:
                level = 0.3 if (code >> bit) & 1 else -0.3
                bit_changes[bit].append((edge + step_delays[bit], level))
                if bit == ringing_bit:
                    bit_changes[bit] += [(edge + 1e-9, -level), (edge + 1.2e-9, level)]

    add_outputs(columns, settling(time, output_level(codes[0]), switches))
    for bit in range(6):
        base = ramp(time, 0.3 if (codes[0] >> bit) & 1 else -0.3, bit_changes[bit], 30e-12)
        if bit == frozen_bit:
            base = np.full_like(time, -0.3)
        columns[f"bp{bit}"] = 0.9 + base / 2
        columns[f"bn{bit}"] = 0.9 - base / 2
    return columns


SKEW_DELAYS = [
    [45e-12, 40e-12, 50e-12, 42e-12, 47e-12, 60e-12],
    [48e-12, 75e-12, 40e-12, 45e-12, 44e-12, 50e-12],
    [50e-12, 50e-12, 50e-12, 55e-12, 50e-12, 50e-12],
    [50e-12, 50e-12, 52e-12, 50e-12, 50e-12, 50e-12],
]


@pytest.mark.parametrize("tails", [
    [(3, 300e-12), (-4, 250e-12), (2, 500e-12), (-1.5, 200e-12)],
    [(2, 500e-12), (-1.5, 200e-12), (3, 300e-12), (-4, 250e-12)],
    [(1, 100e-12), (-6, 400e-12), (1.5, 150e-12), (-2, 300e-12)],
    [(1.5, 150e-12), (-2, 300e-12), (1, 100e-12), (-6, 400e-12)],
])
@pytest.mark.parametrize("delays", [SKEW_DELAYS, SKEW_DELAYS[::-1]])
def test_settle_worst_steps(tmp_path, tails, delays):
    write_wrdata(tmp_path / "settle.dat", settle_record(SETTLE_CODES, tails, delays))
    found = figures(run_cli("settle", tmp_path))
    up = max(settle_time(kick, tau) for kick, tau in tails[0::2])
    down = max(settle_time(kick, tau) for kick, tau in tails[1::2])
    assert found["t_up_ns"] == pytest.approx(up * 1e9, abs=1e-3)
    assert found["t_down_ns"] == pytest.approx(down * 1e9, abs=1e-3)
    assert found["t_settle_ns"] == pytest.approx(max(up, down) * 1e9, abs=1e-3)
    assert found["skew_ps"] == pytest.approx(35.0, abs=0.01)


def test_settle_late_excursion(tmp_path):
    tails = [(3, 100e-12), (-3, 100e-12), (3, 100e-12), (-3, 100e-12)]
    columns = settle_record(SETTLE_CODES, tails, SKEW_DELAYS)
    first_up = FIRST_EDGE + 8 * PERIOD
    bump = echo(columns["time"], first_up + 1.5e-9, 2 * LSB, 200e-12)
    columns["outp"] += bump / 2
    columns["outn"] -= bump / 2
    write_wrdata(tmp_path / "settle.dat", columns)
    found = figures(run_cli("settle", tmp_path))
    assert found["t_up_ns"] == pytest.approx(1.5 + 0.2 * math.log(4), abs=1e-3)
    assert found["t_down_ns"] == pytest.approx(settle_time(3, 100e-12) * 1e9, abs=1e-3)


def test_settle_skew_takes_first_crossing(tmp_path):
    tails = [(3, 100e-12)] * 4
    write_wrdata(tmp_path / "settle.dat", settle_record(SETTLE_CODES, tails, SKEW_DELAYS, ringing_bit=3))
    assert figures(run_cli("settle", tmp_path))["skew_ps"] == pytest.approx(35.0, abs=0.01)


def test_settle_short_hold(tmp_path):
    codes = [0, 0, 63, 63] + [31] * 4 + [32] * 4 + [31] * 4 + [32] + [5] * 4
    tails = [(3, 100e-12)] * 3
    write_wrdata(tmp_path / "settle.dat", settle_record(codes, tails, SKEW_DELAYS))
    assert_fails(run_cli("settle", tmp_path), "2 clock periods")


def test_settle_needs_both_directions(tmp_path):
    codes = [0, 0, 63, 63] + [31] * 4 + [32] * 4 + [5] * 3
    write_wrdata(tmp_path / "settle.dat", settle_record(codes, [(3, 100e-12)], SKEW_DELAYS))
    assert_fails(run_cli("settle", tmp_path), "from 32 to 31")


def test_settle_bit_without_crossing(tmp_path):
    tails = [(3, 100e-12)] * 4
    write_wrdata(tmp_path / "settle.dat", settle_record(SETTLE_CODES, tails, SKEW_DELAYS, frozen_bit=4))
    assert_fails(run_cli("settle", tmp_path), "bp4")


# wake

PD_OFF = 5e-9
GAP = 260e-9
PULSES = (3e-9, 5e-9, 10e-9, 14e-9, 20e-9)
WAKE_STEP = 50e-12
CASES = ["long", "pulse3", "pulse5", "pulse10", "pulse14", "pulse20"]
FULL = output_level(63)


def wake_before(level=FULL, end=40e-9, swap=False, pd_high=False):
    """The record before power-down: a steady output, with PD low unless pd_high."""
    time = np.arange(0.0, end, 50e-12)
    columns = {"time": time, "pd": np.full(len(time), VDDD if pd_high else 0.0)}
    return add_outputs(columns, np.full(len(time), level), swap)


def wake_edges(pulses=PULSES, gap=GAP):
    asserted, released = [], [PD_OFF]
    for width in pulses:
        asserted.append(released[-1] + gap)
        released.append(asserted[-1] + width)
    return asserted, released


def wake_record(taus=None, delay=2e-9, swap=False, tail=300e-9, pulses=PULSES, gap=GAP, bumps=()):
    """PD high from the start and released at PD_OFF, then a pulse of each width gap after
    the previous release. The output falls to zero in each pulse and rises from zero delay
    after each release with that case's tau. bumps are (case, time after its release,
    height in LSB), each decaying in 3 ns."""
    asserted, released = wake_edges(pulses, gap)
    taus = taus or [2e-9] * len(released)
    time = np.arange(0.0, released[-1] + tail, WAKE_STEP)
    changes = [(released[0], 0.0)]
    switches = [(released[0] + delay, FULL, taus[0], -FULL)]
    for index, (start, stop) in enumerate(zip(asserted, released[1:]), 1):
        changes += [(start, VDDD), (stop, 0.0)]
        switches += [(start, 0.0, 0.2e-9, None), (stop + delay, FULL, taus[index], -FULL)]

    vdiff = settling(time, 0.0, switches)
    # each bump starts on a sample, so that its peak is in the record
    for case, at, height in bumps:
        start = round((released[case] + at) / WAKE_STEP) * WAKE_STEP
        vdiff += echo(time, start, height * LSB, 3e-9)
    columns = {"time": time, "pd": ramp(time, VDDD, changes, 1e-9)}
    return add_outputs(columns, vdiff, swap)


def write_wake(folder, record, before=None):
    write_wrdata(folder / "wake_before.dat", wake_before() if before is None else before)
    write_wrdata(folder / "wake.dat", record)


def rise_time(tau, delay=2e-9):
    return (delay + tau * math.log(63)) * 1e9


@pytest.mark.parametrize("taus", [
    [30e-9, 10e-9, 20e-9, 5e-9, 15e-9, 8e-9],
    [10e-9, 5e-9, 8e-9, 30e-9, 15e-9, 20e-9],
])
def test_wake_known_times(tmp_path, taus):
    write_wake(tmp_path, wake_record(taus))
    found = figures(run_cli("wake", tmp_path))
    for case, tau in zip(CASES, taus):
        assert found[f"t_wake_{case}_ns"] == pytest.approx(rise_time(tau), abs=1e-3)
    assert found["t_wake_ns"] == pytest.approx(rise_time(30e-9), abs=1e-3)
    assert found["level_v"] == pytest.approx(FULL, rel=1e-6)


def test_wake_figure_names(tmp_path):
    write_wake(tmp_path, wake_record())
    found = figures(run_cli("wake", tmp_path))
    cases = {f"{figure}_{case}_{unit}" for case in CASES for figure, unit in [("t_wake", "ns"), ("overshoot", "lsb")]}
    assert set(found) == cases | {"t_wake_ns", "overshoot_lsb", "level_v"}


def test_wake_reference_is_the_level_before(tmp_path):
    # a level 2 LSB above the settled output is never reached: the record fails,
    # so the reference is taken from the record before power-down, not the end
    write_wake(tmp_path, wake_record(), wake_before(level=FULL + 2 * LSB))
    assert_fails(run_cli("wake", tmp_path), "end of the long case")


@pytest.mark.parametrize("case", [0, 2, 5])
def test_wake_late_excursion(tmp_path, case):
    write_wake(tmp_path, wake_record(bumps=[(case, 200e-9, 2.0)]))
    found = figures(run_cli("wake", tmp_path))
    assert found[f"t_wake_{CASES[case]}_ns"] == pytest.approx(200 + 3 * math.log(4), abs=1e-3)
    assert found["t_wake_ns"] == pytest.approx(200 + 3 * math.log(4), abs=1e-3)
    others = [found[f"t_wake_{name}_ns"] for name in CASES if name != CASES[case]]
    assert others == pytest.approx([rise_time(2e-9)] * 5, abs=1e-3)


@pytest.mark.parametrize("bumps, worst", [
    ([(0, 100e-9, 2.0), (1, 45e-9, 9.4), (3, 60e-9, 7.2)], 9.4),
    ([(0, 100e-9, 9.4), (1, 45e-9, 2.0), (3, 60e-9, 7.2)], 9.4),
    ([(0, 100e-9, 0.7), (4, 30e-9, 1.2), (5, 80e-9, 0.8)], 1.2),
])
def test_wake_overshoot_per_case(tmp_path, bumps, worst):
    write_wake(tmp_path, wake_record(bumps=bumps))
    found = figures(run_cli("wake", tmp_path))
    heights = dict.fromkeys(CASES, 0.0)
    for case, at, height in bumps:
        heights[CASES[case]] = height
        exit_time = at * 1e9 + 3 * math.log(2 * height)
        assert found[f"t_wake_{CASES[case]}_ns"] == pytest.approx(exit_time, abs=1e-3)
    for case in CASES:
        assert found[f"overshoot_{case}_lsb"] == pytest.approx(heights[case], abs=0.01)
    assert found["overshoot_lsb"] == pytest.approx(worst, abs=0.01)


def test_wake_worst_time_and_overshoot_apart(tmp_path):
    # the pulse case overshoots most and the long case settles last
    taus = [30e-9] + [2e-9] * 5
    write_wake(tmp_path, wake_record(taus, bumps=[(2, 40e-9, 6.0)]))
    found = figures(run_cli("wake", tmp_path))
    assert found["t_wake_ns"] == pytest.approx(rise_time(30e-9), abs=1e-3)
    assert found["overshoot_lsb"] == pytest.approx(6.0, abs=0.01)
    assert found["overshoot_long_lsb"] == 0.0


def test_wake_no_overshoot_from_below(tmp_path):
    write_wake(tmp_path, wake_record([25e-9] * 6))
    found = figures(run_cli("wake", tmp_path))
    assert found["overshoot_lsb"] == 0.0


def test_wake_dip_is_no_overshoot(tmp_path):
    # an excursion below the level is not an overshoot, whatever its size
    write_wake(tmp_path, wake_record(bumps=[(0, 100e-9, -3.0), (3, 100e-9, -3.0)]))
    found = figures(run_cli("wake", tmp_path))
    assert found["overshoot_lsb"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("heights", [(2.0, 5.0), (5.0, 2.0)])
def test_wake_overshoot_largest_of_two(tmp_path, heights):
    write_wake(tmp_path, wake_record(bumps=[(1, 60e-9, heights[0]), (1, 150e-9, heights[1])]))
    found = figures(run_cli("wake", tmp_path))
    assert found["overshoot_pulse3_lsb"] == pytest.approx(5.0, abs=0.01)


def test_wake_record_stopped_early(tmp_path):
    # settled by 90 ns, but the record stops 200 ns after the last release
    write_wake(tmp_path, wake_record([10e-9] * 6, tail=200e-9))
    assert_fails(run_cli("wake", tmp_path), "of record after the pulse20 release, short of 250 ns")


def test_wake_pulse_too_soon(tmp_path):
    write_wake(tmp_path, wake_record(gap=240e-9))
    assert_fails(run_cli("wake", tmp_path), "after the long release, short of 250 ns")


@pytest.mark.parametrize("case", [0, 3])
def test_wake_never_settles(tmp_path, case):
    taus = [2e-9] * len(CASES)
    taus[case] = 1e-6
    write_wake(tmp_path, wake_record(taus))
    assert_fails(run_cli("wake", tmp_path), f"end of the {CASES[case]} case")


def test_wake_swapped_outputs(tmp_path):
    write_wake(tmp_path, wake_record(swap=True), wake_before(swap=True))
    assert_fails(run_cli("wake", tmp_path), "positive")


@pytest.mark.parametrize("pulses", [
    PULSES[:2] + PULSES[3:],
    PULSES[1:],
    PULSES[:-1],
    PULSES + (20e-9,),
])
def test_wake_pulse_count(tmp_path, pulses):
    write_wake(tmp_path, wake_record(pulses=pulses))
    assert_fails(run_cli("wake", tmp_path), "where 6 and 5 are expected")


@pytest.mark.parametrize("pulses, found, expected", [
    ((5e-9, 3e-9, 10e-9, 14e-9, 20e-9), "5.000", "3"),
    ((3e-9, 5e-9, 20e-9, 14e-9, 10e-9), "20.000", "10"),
    ((3e-9, 5e-9, 10e-9, 14e-9, 40e-9), "40.000", "20"),
])
def test_wake_pulse_widths(tmp_path, pulses, found, expected):
    write_wake(tmp_path, wake_record(pulses=pulses))
    assert_fails(run_cli("wake", tmp_path), f"pd pulse of {found} ns where {expected} ns is expected")


def test_wake_last_pulse_not_released(tmp_path):
    columns = wake_record()
    asserted, _ = wake_edges()
    columns["pd"] = np.where(columns["time"] > asserted[-1], VDDD, columns["pd"])
    write_wake(tmp_path, columns)
    assert_fails(run_cli("wake", tmp_path), "pd released 5 times and asserted 5 times")


def test_wake_never_released(tmp_path):
    columns = wake_record()
    columns["pd"] = np.where(columns["time"] < 1e-9, 0.0, VDDD)
    write_wake(tmp_path, columns)
    assert_fails(run_cli("wake", tmp_path), "not asserted at the start")


def test_wake_pd_held_high(tmp_path):
    columns = wake_record()
    columns["pd"] = np.full(len(columns["time"]), VDDD)
    write_wake(tmp_path, columns)
    assert_fails(run_cli("wake", tmp_path), "never released")


def test_wake_pd_high_before(tmp_path):
    write_wake(tmp_path, wake_record(), wake_before(pd_high=True))
    assert_fails(run_cli("wake", tmp_path), "pd is high in the record before")


def test_wake_short_record_before(tmp_path):
    write_wake(tmp_path, wake_record(), wake_before(end=3e-9))
    assert_fails(run_cli("wake", tmp_path), "less than 4 ns")


def test_wake_missing_record_before(tmp_path):
    write_wrdata(tmp_path / "wake.dat", wake_record())
    assert_fails(run_cli("wake", tmp_path), "wake_before.dat")


def test_wake_missing_column(tmp_path):
    columns = wake_record()
    del columns["pd"]
    write_wake(tmp_path, columns)
    assert_fails(run_cli("wake", tmp_path), "no column pd")
