import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "stimulus.py"

spec = importlib.util.spec_from_file_location("stimulus", SCRIPT)
stimulus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stimulus)


def levels_at(line, time):
    """Level of a written PWL source at a time, from its points."""
    body = re.search(r"pwl\((.*)\)", line)[1].split()
    points = [(float(body[index]), int(body[index + 1][-2])) for index in range(0, len(body), 2)]
    level = points[0][1]
    for start, value in points:
        if start <= time:
            level = value
    return level


def code_at(lines, time):
    sources = {int(line[2]): line for line in lines if line.startswith("vd")}
    return sum(levels_at(sources[bit], time) << bit for bit in range(6))


def test_code_is_set_up_half_a_period_before_its_edge():
    codes = [0, 5, 63, 32, 31, 0]
    lines = stimulus.deck_lines(codes)
    for index, code in enumerate(codes):
        edge = index * stimulus.PERIOD
        if index:
            assert code_at(lines, edge) == code
            assert code_at(lines, edge - 0.4 * stimulus.PERIOD) == code
        assert code_at(lines, edge + 0.4 * stimulus.PERIOD) == code


def test_edges_take_the_stated_time():
    lines = stimulus.deck_lines([0, 32])
    body = re.search(r"pwl\((.*)\)", next(line for line in lines if line.startswith("vd5")))[1].split()
    times = [float(value) for value in body[0::2]]
    assert times[2] - times[1] == pytest.approx(stimulus.EDGE)
    assert times[1] == pytest.approx(stimulus.PERIOD / 2)


def test_clock_rises_first_at_one_period():
    clock = stimulus.deck_lines([0, 1])[2]
    assert clock.startswith("vclk_in clk_in 0 pulse(0 {vddd} 4.0000e-09")


def test_func_sequence_holds_both_ends_and_every_code():
    codes = stimulus.func_codes()
    assert codes[:6] == [0, 0, 0, 63, 63, 63]
    assert set(codes) == set(range(64))
    assert codes == stimulus.func_codes()


def test_unknown_bench_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "nosuch", str(tmp_path / "x.inc")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "x.inc").exists()


def test_held_clock_rises_every_period_then_stays_low():
    line = stimulus.deck_lines([0, 63, 0], held=True)[2]
    body = re.search(r"pwl\((.*)\)", line)[1].split()
    points = [(float(body[index]), int(body[index + 1][-2])) for index in range(0, len(body), 2)]
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == 1 and before == 0]
    falls = [time for (time, level), (_, before) in zip(points[1:], points) if level == 0 and before == 1]
    period = stimulus.PERIOD
    assert points[0] == (0.0, 0)
    assert rises == pytest.approx([period + stimulus.EDGE, 2 * period + stimulus.EDGE, 3 * period + stimulus.EDGE])
    assert falls[-1] == pytest.approx(3.5 * period + stimulus.EDGE)
    assert points[-1][1] == 0


def test_static_codes_hold_in_order_with_complements():
    hold = stimulus.STATIC_HOLD
    lines = stimulus.static_lines()
    sources = {line.split()[0]: line for line in lines if line.startswith("vin")}
    assert len(sources) == 12
    for code in (0, 1, 31, 32, 62, 63):
        at = (code + 1) * hold - 1e-9
        found = sum(levels_at(sources[f"vin{bit}"], at) << bit for bit in range(6))
        complement = sum(levels_at(sources[f"vinb{bit}"], at) << bit for bit in range(6))
        assert found == code
        assert complement == 63 - code
    assert f".param stim_end={64 * hold:.4e}" in lines


def test_moving_sources_alternate_and_silence_the_pattern():
    pattern = stimulus.deck_lines([0, 63, 0], held=True, moving=True)
    assert pattern[2].startswith("vclk_in clk_in clk_mv pwl(")
    assert all("{vddd*(1-moving)*" in line for line in pattern[2:])
    moving = stimulus.moving_lines(4)
    assert "move_end=1.6000e-08" in moving[1]
    clock = moving[2].split()
    assert clock[:3] == ["vclk_mv", "clk_mv", "0"] and float(clock[5]) == pytest.approx(stimulus.PERIOD)
    for line in moving[3:]:
        delay, rise, fall, width, period = (float(value.rstrip(")")) for value in line.split()[5:10])
        assert delay == pytest.approx(stimulus.PERIOD / 2)
        assert rise + width == pytest.approx(stimulus.PERIOD)
        assert period == pytest.approx(2 * stimulus.PERIOD)


def test_tone_plays_the_end_of_its_record_first():
    record, frequency = stimulus.dac_model.coherent_codes(60.5e6, 128)
    codes = stimulus.tone_codes()
    assert frequency == pytest.approx(60.546875e6)
    assert len(codes) == 144
    assert codes[:16] == list(record[-16:])
    assert codes[16:] == list(record)
    lines = stimulus.deck_lines(codes)
    for period in (16, 17, 100, 143):
        assert code_at(lines, period * stimulus.PERIOD) == record[period - 16]
    assert ".param stim_end=5.7600e-07" in lines
