import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot_data = load("plot_data", ROOT / "benches" / "plot_data.py")
# the record builders of the measurement's own tests
records = load("dacmeas_records", ROOT / "tests" / "test_dacmeas.py")

LSB = records.LSB
RECORD = "commit = 1234abc\ncommand = .ci/run (make test)\ndate = 2026-12-21\n"


# run folders

def bench_folder(path, printed, extracted=True):
    path.mkdir(parents=True, exist_ok=True)
    header = plot_data.EXTRACTED if extracted else "* dac_array"
    (path / "cells.spice").write_text(f"* The cells of bench x\n{header}\n.subckt dac_array OUTP OUTN\n.ends\n")
    (path / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in printed.items()))
    return path


def lin_levels(offsets, gain=1.0):
    return gain * np.array([records.output_level(code, offsets) for code in range(64)]) + 0.02


def write_lin_sample(run, corner, sample, offsets, gain=1.0, printed=None):
    folder = run / "dac" / "spec" / "lin" / f"{corner}_sample_{sample}"
    codes = np.arange(64)
    order = np.random.default_rng(sample).permutation(64)
    bench_folder(folder, printed or {})
    records.write_wrdata(folder / "lin.dat", {"code": codes[order], "vdiff": lin_levels(offsets, gain)[order],
                                              "applied": codes[order]})
    return folder


def lin_printed(dnl_max, inl_max, carry=0.0):
    return {"dnl_max_lsb": dnl_max, "inl_max_lsb": inl_max, "dnl_carry_lsb": carry}


# step 20 to 21 at -0.35 LSB is this sample's worst DNL, code 21 at -0.25 LSB its worst INL
SMALL = ({20: 0.1, 21: -0.25}, lin_printed(0.35, 0.25))
# step 39 to 40 at +0.45 LSB and code 40 at +0.45 LSB, with a carry DNL of +0.3
LARGE = ({40: 0.45, 41: 0.1, 32: 0.3}, lin_printed(0.45, 0.45, 0.3))


# transfer

@pytest.mark.parametrize("first, second", [(SMALL, LARGE), (LARGE, SMALL)])
def test_transfer_worst_over_samples(tmp_path, first, second):
    write_lin_sample(tmp_path, "slow_cold", 1, first[0], printed=first[1])
    write_lin_sample(tmp_path, "slow_cold", 2, second[0], gain=-1.7, printed=second[1])
    found = plot_data.transfer(tmp_path, "slow_cold", samples=2)
    large = 1 if first is LARGE else 2
    assert found["samples"] == [1, 2]
    assert found["dnl_worst"] == {"lsb": pytest.approx(0.45, abs=1e-9), "sample": large, "code": 40}
    assert found["inl_worst"] == {"lsb": pytest.approx(0.45, abs=1e-9), "sample": large, "code": 40}
    assert found["source"] == "extracted array"


def test_transfer_curves_known(tmp_path):
    write_lin_sample(tmp_path, "tt", 1, SMALL[0], printed=SMALL[1])
    found = plot_data.transfer(tmp_path, "tt", samples=1)
    dnl, inl = found["dnl"][0], found["inl"][0]
    assert dnl[19:22] == pytest.approx([0.1, -0.35, 0.25], abs=1e-9)
    assert np.delete(dnl, [19, 20, 21]) == pytest.approx(np.zeros(60), abs=1e-9)
    assert inl[20:22] == pytest.approx([0.1, -0.25], abs=1e-9)
    assert found["dnl_worst"] == {"lsb": pytest.approx(-0.35, abs=1e-9), "sample": 1, "code": 21}
    assert found["inl_worst"] == {"lsb": pytest.approx(-0.25, abs=1e-9), "sample": 1, "code": 21}
    assert found["level"][0] == pytest.approx(lin_levels(SMALL[0]))
    assert found["lsb_mv"][0] == pytest.approx(LSB * 1e3)


def test_transfer_carry_statistics(tmp_path):
    for sample, carry in enumerate([0.1, 0.3, -0.1], 1):
        write_lin_sample(tmp_path, "tt", sample, {32: carry}, printed=lin_printed(abs(carry), abs(carry), carry))
    found = plot_data.transfer(tmp_path, "tt", samples=3)
    assert found["carry_mean"] == pytest.approx(0.1, abs=1e-9)
    assert found["carry_sigma"] == pytest.approx(0.2, abs=1e-9)


def test_transfer_orders_samples_by_number(tmp_path):
    for sample in (10, 2, 1):
        write_lin_sample(tmp_path, "tt", sample, {}, printed=lin_printed(0, 0))
    assert plot_data.transfer(tmp_path, "tt", samples=3)["samples"] == [1, 2, 10]


def test_transfer_sample_count(tmp_path):
    write_lin_sample(tmp_path, "tt", 1, {}, printed=lin_printed(0, 0))
    with pytest.raises(plot_data.PlotDataError, match="1 lin samples at tt where 30"):
        plot_data.transfer(tmp_path, "tt")
    with pytest.raises(plot_data.PlotDataError, match="0 lin samples at slow_cold"):
        plot_data.transfer(tmp_path, "slow_cold", samples=1)


def test_transfer_disagrees_with_printed(tmp_path):
    write_lin_sample(tmp_path, "tt", 1, SMALL[0], printed=lin_printed(0.3, 0.25))
    with pytest.raises(plot_data.PlotDataError, match="dnl_max_lsb = 0.3, the data files give 0.35"):
        plot_data.transfer(tmp_path, "tt", samples=1)


def test_transfer_missing_data(tmp_path):
    folder = write_lin_sample(tmp_path, "tt", 1, {}, printed=lin_printed(0, 0))
    (folder / "lin.dat").unlink()
    with pytest.raises(plot_data.PlotDataError, match="cannot read"):
        plot_data.transfer(tmp_path, "tt", samples=1)


def test_transfer_missing_printed_figure(tmp_path):
    folder = write_lin_sample(tmp_path, "tt", 1, {}, printed={"dnl_max_lsb": 0.0})
    with pytest.raises(plot_data.PlotDataError, match="no scalar inl_max_lsb"):
        plot_data.transfer(tmp_path, "tt", samples=1)
    (folder / "post.log").unlink()
    with pytest.raises(plot_data.PlotDataError, match="cannot read"):
        plot_data.transfer(tmp_path, "tt", samples=1)


@pytest.mark.parametrize("line", ["17 0.1\n", "17 x 17\n", "17 nan 17\n"])
def test_transfer_garbled_line(tmp_path, line):
    folder = write_lin_sample(tmp_path, "tt", 1, {}, printed=lin_printed(0, 0))
    with open(folder / "lin.dat", "a") as handle:
        handle.write(line)
    with pytest.raises(plot_data.PlotDataError, match="lin.dat"):
        plot_data.transfer(tmp_path, "tt", samples=1)


def test_transfer_missing_code(tmp_path):
    folder = write_lin_sample(tmp_path, "tt", 1, {}, printed=lin_printed(0, 0))
    lines = (folder / "lin.dat").read_text().splitlines()
    (folder / "lin.dat").write_text("\n".join(line for line in lines if not line.split()[0] == "3.70000000e+01"))
    with pytest.raises(plot_data.PlotDataError, match=r"missing \[37\]"):
        plot_data.transfer(tmp_path, "tt", samples=1)


# major-carry steps

SETTLE_TAILS = [(3, 300e-12), (-4, 250e-12), (2, 500e-12), (-1.5, 200e-12)]


def settle_time(kick, tau):
    return records.OUTPUT_DELAY + tau * math.log(abs(kick) / 0.5)


def write_settle(run, corner, tails, swap=False):
    columns = records.settle_record(records.SETTLE_CODES, tails, records.SKEW_DELAYS)
    if swap:
        columns["outp"], columns["outn"] = columns["outn"], columns["outp"]
    up = max(settle_time(*tail) for tail in tails[0::2])
    down = max(settle_time(*tail) for tail in tails[1::2])
    folder = bench_folder(run / "dac_array" / "spec" / "settle" / corner,
                          {"t_settle_ns": max(up, down) * 1e9, "t_up_ns": up * 1e9, "t_down_ns": down * 1e9})
    records.write_wrdata(folder / "settle.dat", columns)
    return folder


@pytest.mark.parametrize("tails", [SETTLE_TAILS, SETTLE_TAILS[2:] + SETTLE_TAILS[:2]])
@pytest.mark.parametrize("swap", [False, True])
def test_carry_steps_slowest_of_each_direction(tmp_path, tails, swap):
    write_settle(tmp_path, "tt", tails, swap)
    found, source = plot_data.settle_runs(tmp_path, corners=["tt"])
    up, down = found["tt"]["up"], found["tt"]["down"]
    assert up["pair"] == (31, 32) and down["pair"] == (32, 31)
    assert up["settle"] == pytest.approx(settle_time(2, 500e-12), abs=1e-13)
    assert down["settle"] == pytest.approx(settle_time(-4, 250e-12), abs=1e-13)
    # the record's 5 ps grid reads each kick up to one step into its tail
    assert up["peak"] == pytest.approx(2, abs=0.1)
    assert down["peak"] == pytest.approx(-4, abs=0.1)
    assert found["tt"]["peak"] == pytest.approx(-4, abs=0.1)
    assert found["tt"]["lsb_mv"] == pytest.approx((-1 if swap else 1) * LSB * 1e3, rel=1e-4)
    assert source == "extracted array"


def test_carry_step_curve_from_the_edge(tmp_path):
    tails = [(3, 300e-12)] * 4
    write_settle(tmp_path, "tt", tails)
    step = plot_data.settle_runs(tmp_path, corners=["tt"])[0]["tt"]["up"]
    time, lsb = step["time"], step["lsb"]
    assert time[0] == 0.0
    # the previous code until the output moves, then the tail from its kick
    assert np.interp(0.5 * records.OUTPUT_DELAY, time, lsb) == pytest.approx(-1, abs=1e-3)
    at = records.OUTPUT_DELAY + 300e-12
    assert np.interp(at, time, lsb) == pytest.approx(3 * math.exp(-1), abs=0.01)
    assert abs(lsb[-1]) < 1e-6


def test_carry_steps_peak_both_orders():
    steps = [{"pair": (31, 32), "settle": 1.0, "peak": 2.0}, {"pair": (31, 32), "settle": 2.0, "peak": -3.0}]
    for order in (steps, steps[::-1]):
        assert plot_data.slowest(order, (31, 32))["peak"] == -3.0
    with pytest.raises(plot_data.PlotDataError, match="no step from 32 to 31"):
        plot_data.slowest(steps, (32, 31))


def test_carry_steps_disagree_with_printed(tmp_path):
    folder = write_settle(tmp_path, "tt", SETTLE_TAILS)
    (folder / "post.log").write_text("t_settle_ns = 0.9\nt_up_ns = 0.9\nt_down_ns = 0.62\n")
    with pytest.raises(plot_data.PlotDataError, match="t_settle_ns"):
        plot_data.settle_runs(tmp_path, corners=["tt"])


def test_carry_steps_missing_corner(tmp_path):
    write_settle(tmp_path, "tt", SETTLE_TAILS)
    with pytest.raises(plot_data.PlotDataError, match="cannot read"):
        plot_data.settle_runs(tmp_path, corners=["tt", "fast_hot"])


def test_carry_steps_garbled_record(tmp_path):
    folder = write_settle(tmp_path, "tt", SETTLE_TAILS)
    with open(folder / "settle.dat", "a") as handle:
        handle.write(" 1.0e-7 oops\n")
    with pytest.raises(plot_data.PlotDataError, match="settle.dat"):
        plot_data.settle_runs(tmp_path, corners=["tt"])


def test_carry_steps_needs_both_directions(tmp_path):
    codes = [0, 0, 63, 63] + [31] * 4 + [32] * 4 + [5] * 3
    folder = bench_folder(tmp_path / "dac_array" / "spec" / "settle" / "tt", {})
    records.write_wrdata(folder / "settle.dat", records.settle_record(codes, [(3, 100e-12)], records.SKEW_DELAYS))
    with pytest.raises(plot_data.PlotDataError, match="from 32 to 31"):
        plot_data.settle_runs(tmp_path, corners=["tt"])


# wake-up

def wake_time(tau, delay=2e-9):
    return delay + tau * math.log(63)


def write_wake(run, corner, temperature, tau, overshoot=0.0):
    folder = run / "dac" / "spec" / "wake" / f"{corner}_temp_{temperature}"
    bench_folder(folder, {"t_wake_long_ns": wake_time(tau) * 1e9, "overshoot_long_lsb": overshoot})
    records.write_wake(folder, records.wake_record([tau] * len(records.CASES)))
    return folder


def test_wake_curve_known(tmp_path):
    write_wake(tmp_path, "tt", -40, 25e-9)
    found, slowest, source = plot_data.wake_runs(tmp_path, corners=["tt"], temperatures=[-40])
    curve = found["tt", -40]
    assert curve["wake"] == pytest.approx(wake_time(25e-9), abs=1e-12)
    assert curve["level_v"] == pytest.approx(records.FULL, rel=1e-6)
    assert np.interp(-1e-9, curve["time"], curve["lsb"]) == pytest.approx(-31.5, abs=1e-6)
    at = 2e-9 + 25e-9
    assert np.interp(at, curve["time"], curve["lsb"]) == pytest.approx(-31.5 * math.exp(-1), abs=0.01)
    assert np.interp(curve["wake"], curve["time"], curve["lsb"]) == pytest.approx(-0.5, abs=1e-3)
    assert slowest == ("tt", -40) and source == "extracted array"


@pytest.mark.parametrize("taus", [(20e-9, 30e-9), (30e-9, 20e-9)])
def test_wake_slowest_both_orders(tmp_path, taus):
    write_wake(tmp_path, "tt", -40, taus[0])
    write_wake(tmp_path, "tt", 85, taus[1])
    found, slowest, _ = plot_data.wake_runs(tmp_path, corners=["tt"])
    assert slowest == ("tt", -40 if taus[0] > taus[1] else 85)
    assert found[slowest]["wake"] == pytest.approx(wake_time(30e-9), abs=1e-12)


def test_wake_missing_record_before(tmp_path):
    folder = write_wake(tmp_path, "tt", -40, 25e-9)
    (folder / "wake_before.dat").unlink()
    with pytest.raises(plot_data.PlotDataError, match="wake_before.dat"):
        plot_data.wake_runs(tmp_path, corners=["tt"], temperatures=[-40])


def test_wake_missing_temperature(tmp_path):
    write_wake(tmp_path, "tt", -40, 25e-9)
    with pytest.raises(plot_data.PlotDataError, match="tt_temp_85"):
        plot_data.wake_runs(tmp_path, corners=["tt"])


def test_wake_never_settles(tmp_path):
    folder = write_wake(tmp_path, "tt", -40, 25e-9)
    records.write_wake(folder, records.wake_record([25e-9] * len(records.CASES)),
                       records.wake_before(level=records.FULL * 1.1))
    with pytest.raises(plot_data.PlotDataError, match="end of the long case"):
        plot_data.wake_runs(tmp_path, corners=["tt"], temperatures=[-40])


def test_wake_disagrees_with_printed(tmp_path):
    folder = write_wake(tmp_path, "tt", -40, 25e-9)
    (folder / "post.log").write_text("t_wake_long_ns = 50.0\novershoot_long_lsb = 0.0\n")
    with pytest.raises(plot_data.PlotDataError, match="t_wake_long_ns = 50"):
        plot_data.wake_runs(tmp_path, corners=["tt"], temperatures=[-40])


# model SFDR

ROWS = [["tt", "5.005", "52.0"], ["tt", "59.998", "50.1"], ["tt", "110.046", "48.0"],
        ["fast_hot", "5.005", "51.0"], ["fast_hot", "59.998", "51.5"], ["fast_hot", "110.046", "49.0"]]


def test_spectrum_curves_known():
    curves = plot_data.spectrum_curves(ROWS, ["tt", "fast_hot"])
    frequency, sfdr = curves["tt"]
    assert list(frequency) == [5.005, 59.998, 110.046]
    assert list(sfdr) == [52.0, 50.1, 48.0]
    assert plot_data.lowest_sfdr(frequency, sfdr, 60) == (50.1, 59.998)
    assert plot_data.lowest_sfdr(frequency, sfdr, np.inf) == (48.0, 110.046)
    assert plot_data.lowest_sfdr(*curves["fast_hot"], 60) == (51.0, 5.005)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_sfdr_both_orders(order):
    frequency, sfdr = np.array([10.0, 40.0, 80.0])[::order], np.array([53.0, 50.5, 47.0])[::order]
    assert plot_data.lowest_sfdr(frequency, sfdr, 60) == (50.5, 40.0)
    with pytest.raises(plot_data.PlotDataError, match="no tone"):
        plot_data.lowest_sfdr(frequency, sfdr, 5)


@pytest.mark.parametrize("row, message", [
    (["tt", "x", "50.0"], "not a corner"),
    (["tt", "5.0"], "not a corner"),
    (["tt", "5.0", "nan"], "not finite"),
    (["ss", "5.0", "50.0"], "corner ss"),
])
def test_spectrum_garbled_row(row, message):
    with pytest.raises(plot_data.PlotDataError, match=message):
        plot_data.spectrum_curves(ROWS + [row], ["tt", "fast_hot"])


def test_spectrum_corner_without_rows():
    with pytest.raises(plot_data.PlotDataError, match="no spectrum at slow_cold"):
        plot_data.spectrum_curves(ROWS, ["tt", "fast_hot", "slow_cold"])


def test_spectrum_missing_run(tmp_path):
    with pytest.raises(plot_data.PlotDataError, match="cannot read"):
        plot_data.spectrum({"tt": tmp_path / "sfdr_tt"})
    bench_folder(tmp_path / "sfdr_tt" / "spec" / "sfdr" / "tt", {})
    with pytest.raises(plot_data.PlotDataError, match="sfdr.dat"):
        plot_data.spectrum({"tt": tmp_path / "sfdr_tt"})


# shared

@pytest.mark.parametrize("values, index, value", [
    ([0.1, -0.4, 0.3], (1,), -0.4),
    ([0.3, -0.4, 0.1], (1,), -0.4),
    ([[0.1, 0.2], [0.5, -0.1]], (1, 0), 0.5),
    ([[0.5, -0.1], [0.1, 0.2]], (0, 0), 0.5),
    ([0.2, -0.2], (0,), 0.2),
])
def test_worst_keeps_sign_and_place(values, index, value):
    assert plot_data.worst(values) == (index, value)


def test_worst_of_nothing():
    with pytest.raises(plot_data.PlotDataError):
        plot_data.worst([])


def test_run_record(tmp_path):
    (tmp_path / "record.txt").write_text(RECORD)
    assert plot_data.run_record(tmp_path) == {"commit": "1234abc", "command": ".ci/run (make test)",
                                              "date": "2026-12-21"}
    (tmp_path / "record.txt").write_text("commit = 1234abc\ndate = 2026-12-21\n")
    with pytest.raises(plot_data.PlotDataError, match="no command"):
        plot_data.run_record(tmp_path)
    (tmp_path / "record.txt").unlink()
    with pytest.raises(plot_data.PlotDataError, match="cannot read"):
        plot_data.run_record(tmp_path)


def test_array_source(tmp_path):
    assert plot_data.array_source(bench_folder(tmp_path / "a", {})) == "extracted array"
    assert plot_data.array_source(bench_folder(tmp_path / "b", {}, extracted=False)) == "schematic array"
    with pytest.raises(plot_data.PlotDataError, match="mix"):
        plot_data.common_source([tmp_path / "a", tmp_path / "b"])
    (tmp_path / "b" / "cells.spice").write_text("* The cells of bench x\n.subckt dac_bias IREF\n.ends\n")
    with pytest.raises(plot_data.PlotDataError, match="no dac_array"):
        plot_data.array_source(tmp_path / "b")
    with pytest.raises(plot_data.PlotDataError, match="cannot read"):
        plot_data.array_source(tmp_path / "c")


def test_no_plotting_library():
    # CI has no matplotlib, so the measurement must not need it
    script = f"import sys; sys.path.insert(0, {str(ROOT / 'benches')!r}); import plot_data; " \
             "assert 'matplotlib' not in sys.modules"
    subprocess.run([sys.executable, "-c", script], check=True, timeout=60)
