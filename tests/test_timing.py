import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "timing.py"

spec = importlib.util.spec_from_file_location("timing", SCRIPT)
timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timing)

VDDD = 1.2
PS = 1e-12


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def wave(clock=1.0e-9, data=0.8e-9, cross=1.4e-9, data_rises=True, output_falls=True):
    """Clock and data ramps of 40 ps and a base pair that crosses at cross."""
    time = np.arange(0, 2.5e-9, 5 * PS)
    d = ramp(time, data - 20 * PS, 40 * PS, 0, VDDD) if data is not None else np.full_like(time, VDDD)
    if not data_rises and data is not None:
        d = VDDD - d
    sign = 1 if output_falls else -1
    bp = 1.6 + sign * (0.15 - ramp(time, cross - 50 * PS, 100 * PS, 0, 0.3))
    bn = 1.6 - sign * (0.15 - ramp(time, cross - 50 * PS, 100 * PS, 0, 0.3))
    return {"time": time, "clk": ramp(time, clock - 20 * PS, 40 * PS, 0, VDDD), "d": d, "bp": bp, "bn": bn}


def write_wave(path, found):
    lines = [" ".join(timing.COLUMNS)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*(found[name] for name in timing.COLUMNS))]
    path.write_text("\n".join(lines) + "\n")


# waveforms

def test_wave_file_is_read_back(tmp_path):
    write_wave(tmp_path / "run.dat", wave())
    found = timing.read_wave(tmp_path / "run.dat")
    assert found["clk"][-1] == pytest.approx(VDDD)
    assert len(found["time"]) == len(wave()["time"])


@pytest.mark.parametrize("text, message", [
    ("time clk d bp\n0 0 0 0\n", "header"),
    ("time clk d bp bn\n0 0 0 0 0\n1e-9 0 x 0 0\n", "not 5 numbers"),
    ("time clk d bp bn\n0 0 0 0 0\n", "no waveform"),
    ("time clk d bp bn\n1e-9 0 0 0 0\n0 0 0 0 0\n", "time order"),
])
def test_garbled_wave_fails(tmp_path, text, message):
    (tmp_path / "run.dat").write_text(text)
    with pytest.raises(timing.TimingError, match=message):
        timing.read_wave(tmp_path / "run.dat")


def test_missing_wave_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="cannot read"):
        timing.read_wave(tmp_path / "run.dat")


def test_crossings_are_interpolated_and_sorted_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert timing.crossings(time, value, 0.25) == pytest.approx([0.25, 1.75, 2.25])
    assert timing.crossings(time, value, 0.25, 1) == pytest.approx([0.25, 2.25])
    assert timing.crossings(time, value, 0.25, -1) == pytest.approx([1.75])


@pytest.mark.parametrize("data_rises, output_falls", [(True, True), (False, False)])
def test_lead_and_delay_are_read_from_the_midpoints(data_rises, output_falls):
    found = timing.measure(wave(clock=1.0e-9, data=0.83e-9, cross=1.41e-9, data_rises=data_rises,
                                output_falls=output_falls), VDDD)
    assert found["clock"] == pytest.approx(1.0e-9, abs=0.1 * PS)
    assert found["lead"] == pytest.approx(170 * PS, abs=0.1 * PS)
    assert found["delay"] == pytest.approx(410 * PS, abs=0.1 * PS)
    assert found["start"] == pytest.approx(0.3 if output_falls else -0.3)
    assert found["end"] == pytest.approx(-0.3 if output_falls else 0.3)


def test_data_after_the_clock_gives_a_negative_lead():
    assert timing.measure(wave(data=1.09e-9), VDDD)["lead"] == pytest.approx(-90 * PS, abs=0.1 * PS)


def test_held_data_has_no_lead():
    found = timing.measure(wave(data=None), VDDD)
    assert found["data"] is None and found["lead"] is None


def test_crossing_before_the_clock_is_no_delay():
    assert timing.measure(wave(cross=0.9e-9), VDDD)["delay"] is None


def test_run_without_a_clock_edge_fails():
    found = wave()
    found["clk"] = np.zeros_like(found["time"])
    with pytest.raises(timing.TimingError, match="0 rising clock edges"):
        timing.measure(found, VDDD)


# pass criteria

def reading(delay, start=0.276, end=-0.276, excursion=0.552):
    return {"delay": delay, "start": start, "end": end, "excursion": excursion}


def test_capture_holds_to_ten_percent_over_the_reference():
    assert timing.captured(reading(439 * PS), 400 * PS, -0.276)
    assert not timing.captured(reading(441 * PS), 400 * PS, -0.276)
    assert not timing.captured(reading(None), 400 * PS, -0.276)


def test_capture_needs_the_output_at_its_new_level():
    # a crossing in time that falls back to the old level is no capture
    assert not timing.captured(reading(400 * PS, end=0.2), 400 * PS, -0.276)
    # nor is an output that ends beyond the old level on the wrong side
    assert not timing.captured(reading(400 * PS, start=-0.276, end=-0.3), 400 * PS, 0.276)


def test_old_value_is_kept_within_ten_percent_of_the_swing():
    assert timing.kept(reading(None, excursion=0.054), 0.552)
    assert not timing.kept(reading(None, excursion=0.057), 0.552)


# search

def test_bisection_finds_the_boundary_from_the_passing_side():
    calls = []

    def passes(x):
        calls.append(x)
        return x >= 123.4 * PS

    found = timing.least_passing(passes, -400 * PS, 1000 * PS)
    assert 123.4 * PS <= found <= 124.4 * PS
    assert passes(found)
    assert len(calls) < 20


@pytest.mark.parametrize("boundary, message", [(1200 * PS, "end of the range"), (-500 * PS, "start of the range")])
def test_boundary_outside_the_range_fails(boundary, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.least_passing(lambda x: x >= boundary, -400 * PS, 1000 * PS)


@pytest.mark.parametrize("values", [[174.0, 380.0], [380.0, 174.0], [-97.0, -276.0], [-276.0, -97.0]])
def test_worst_is_the_larger_in_either_order(values):
    assert timing.worst(values) == max(values)


@pytest.mark.parametrize("values", [[], [1.0, None], [1.0, float("nan")]])
def test_worst_of_missing_values_fails(values):
    with pytest.raises(timing.TimingError):
        timing.worst(values)


class FakeBench:
    """A flip-flop whose pins see D 10 ps after its input edge time: captured in time from a
    lead of setup, captured late down to a lead of -hold, kept below that."""

    def __init__(self, setup, hold):
        self.setup, self.hold = setup, hold
        self.rows = []

    def run(self, direction, d_edge):
        old, new = timing.DIRECTIONS[direction]
        level = {0: 0.276, 1: -0.276}
        self.rows.append(direction)
        if d_edge is None:
            return {"lead": None, "delay": 400 * PS, "start": level[old], "end": level[new], "excursion": 0.552}
        lead = timing.CLOCK_EDGE - d_edge - 10 * PS
        if lead >= self.setup[direction]:
            delay, end = 400 * PS, level[new]
        elif lead > -self.hold[direction]:
            delay, end = 600 * PS, level[new]
        else:
            delay, end = None, level[old]
        return {"lead": lead, "delay": delay, "start": level[old], "end": end,
                "excursion": abs(end - level[old])}


@pytest.mark.parametrize("setup, hold", [
    ({"rise": 174 * PS, "fall": 380 * PS}, {"rise": -97 * PS, "fall": -276 * PS}),
    ({"rise": 380 * PS, "fall": 174 * PS}, {"rise": -276 * PS, "fall": -97 * PS}),
])
def test_search_gives_setup_hold_and_the_worst_of_both_directions(setup, hold):
    figures = timing.search(FakeBench(setup, hold))
    for direction in timing.DIRECTIONS:
        assert figures[f"setup_{direction}_ps"] == pytest.approx(setup[direction] / PS, abs=1.0)
        assert figures[f"hold_{direction}_ps"] == pytest.approx(hold[direction] / PS, abs=1.0)
        assert figures[f"delay_{direction}_ps"] == pytest.approx(400)
    assert figures["setup_ps"] == pytest.approx(380, abs=1.0)
    assert figures["hold_ps"] == pytest.approx(-97, abs=1.0)
    assert figures["swing_mv"] == pytest.approx(552)


def test_search_fails_when_held_data_never_reaches_the_output():
    bench = FakeBench({"rise": 0.0, "fall": 0.0}, {"rise": 0.0, "fall": 0.0})
    original = bench.run
    bench.run = lambda direction, d_edge: {**original(direction, d_edge), "delay": None}
    with pytest.raises(timing.TimingError, match="did not reach the output"):
        timing.search(bench)


# deck

def test_deck_takes_the_run_files_and_its_parameters():
    lines = timing.deck_text("/run/header.spice", "/run/cells.spice", "rise_03", 0, 0, 1, 0.95e-9).splitlines()
    assert lines[0].startswith("timing:")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    params = [line for line in lines if line.startswith(".param state=")]
    assert params == [f".param state=0 d_start=0 d_end=1 d_edge=9.500000e-10 clk_edge={timing.CLOCK_EDGE:.6e}"]
    assert "wrdata rise_03.dat clk d bp bn" in lines
    assert not any("timing.dat" in line for line in lines)


def test_deck_is_the_whole_macro_with_bit_5_moving():
    lines = timing.deck_text("/run/header.spice", "/run/cells.spice", "fall_00", 1, 1, 0, 0.5e-9).splitlines()
    assert sum(line.lower().startswith(".subckt dac6 ") for line in lines) == 1
    assert any(line.startswith("xdut clk d5 d4 d3 d2 d1 d0 pd iref outp outn") for line in lines)
    sources = {line.split()[0]: line for line in lines if line.startswith("vd") and "_in " in line}
    assert "d_start" in sources["vd5_in"]
    assert all(sources[f"vd{bit}_in"].split()[3:] == ["0"] for bit in range(5))
    assert not any(line.lower().startswith(("iothers", ".include msb_load")) for line in lines)


def test_command_without_its_environment_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"}, cwd=tmp_path)
    assert result.returncode == 2
    assert "is not set" in result.stderr
