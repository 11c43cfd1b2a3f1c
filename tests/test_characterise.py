import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
from characterise import MeasureError  # noqa: E402
from waveforms import ramp  # noqa: E402

PERIOD = 4e-9
STEP = 2e-12
VDDD = 1.2
LSB = 0.0127


def table(columns, path="record.dat"):
    return characterise.dacmeas.Table(path, columns)


def clocked(codes, vdiff_of, common=1.6):
    """A clocked record: rising edges at (n + 1) * PERIOD, data set half a period ahead, and the
    differential output from vdiff_of(time, edges)."""
    edges = PERIOD * (1 + np.arange(len(codes)))
    time = np.arange(0.0, edges[-1] + PERIOD, STEP)
    changes = []
    for edge in edges:
        changes += [(edge, VDDD), (edge + PERIOD / 2, 0.0)]
    columns = {"time": time, "clk": ramp(time, 0.0, changes)}
    for bit in range(6):
        levels = [VDDD * ((code >> bit) & 1) for code in codes]
        columns[f"d{bit}"] = ramp(time, levels[0], [(edge - PERIOD / 2, level)
                                                   for edge, level in zip(edges[1:], levels[1:])])
    vdiff = vdiff_of(time, edges)
    columns["outp"] = common + vdiff / 2
    columns["outn"] = common - vdiff / 2
    return table(columns)


def level(code):
    return LSB * (code - 31.5)


def steps(codes, delays):
    """Output moving to each period's code at its edge plus that period's delay."""
    def vdiff_of(time, edges):
        return ramp(time, level(codes[0]), [(edge + delay, level(code))
                                            for edge, delay, code in zip(edges[1:], delays[1:], codes[1:])],
                    width=100e-12)
    return vdiff_of


# static levels

@pytest.mark.parametrize("offset", [0.3, -0.2])
def test_offset_and_span_known(offset):
    levels = LSB * (np.arange(64) - 31.5 + offset)
    found, span = characterise.offset_and_span(levels)
    assert found == pytest.approx(offset)
    assert span == pytest.approx(63 * LSB)


def test_offset_and_span_swapped_sign():
    found, span = characterise.offset_and_span(-LSB * (np.arange(64) - 31.5))
    assert span == pytest.approx(-63 * LSB)
    assert found == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("levels", [np.zeros(64), np.arange(63.0), np.full(64, np.nan)])
def test_offset_and_span_rejects(levels):
    with pytest.raises(MeasureError):
        characterise.offset_and_span(levels)


def test_output_levels_common_mode_and_swing():
    codes = [0, 0, 63, 63, 0, 0]
    record = clocked(codes, steps(codes, [0.3e-9] * len(codes)), common=1.6)
    found = characterise.output_levels(record)
    assert found["common_mode_v"] == pytest.approx([1.6, 1.6])
    assert found["swing_v"] == pytest.approx([63 * LSB / 2, 63 * LSB / 2])


def test_output_levels_swapped_outputs_are_negative():
    codes = [0, 0, 63, 63, 0, 0]
    record = clocked(codes, steps(codes, [0.3e-9] * len(codes)))
    record["outp"], record["outn"] = record["outn"].copy(), record["outp"].copy()
    assert max(characterise.output_levels(record)["swing_v"]) < 0


def test_output_levels_needs_both_codes():
    codes = [0, 0, 5, 5, 0, 0]
    with pytest.raises(MeasureError, match="63"):
        characterise.output_levels(clocked(codes, steps(codes, [0.3e-9] * len(codes))))


# timing

@pytest.mark.parametrize("delays", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9)])
def test_step_delays_both_directions(delays):
    codes = [0, 0, 63, 63, 0, 0]
    per_period = [0.0, 0.0, delays[0], 0.0, delays[1], 0.0]
    found = characterise.step_delays(clocked(codes, steps(codes, per_period)), (0, 63))
    assert found == pytest.approx(list(delays), abs=2e-12)


def test_step_delays_other_codes_ignored():
    codes = [0, 0, 31, 32, 63, 63]
    with pytest.raises(MeasureError, match="no step"):
        characterise.step_delays(clocked(codes, steps(codes, [0.3e-9] * len(codes))), (0, 63))


def glitch_record(codes, area, delay=0.6e-9, width=0.2e-9):
    """Steps at edge + delay, with a triangle of the given area (V s) starting 0.1 ns after
    each edge and lying against the direction of the step."""
    def vdiff_of(time, edges):
        base = steps(codes, [delay] * len(codes))(time, edges)
        height = 2 * area / width
        for n in range(1, len(codes)):
            if codes[n] == codes[n - 1]:
                continue
            sign = -np.sign(level(codes[n]) - level(codes[n - 1]))
            start = edges[n] + 0.1e-9
            base = base + sign * np.interp(time, [start, start + width / 2, start + width], [0, height, 0])
        return base
    return vdiff_of


@pytest.mark.parametrize("area", [1e-12, 3e-12])
def test_glitch_area_known_up_and_down(area):
    codes = [31, 31, 32, 32, 31, 31]
    found = characterise.glitch(clocked(codes, glitch_record(codes, area)))
    assert len(found) == 2
    for item in found:
        # the glitch lies against the step, so its net area is negative in the step's direction
        assert item["area_vs"] == pytest.approx(area, rel=0.03)
        assert item["net_vs"] == pytest.approx(-area, rel=0.03)
        assert item["excursion_v"] == pytest.approx(2 * area / 0.2e-9, rel=0.03)


def test_glitch_clean_step_has_little_area():
    codes = [31, 31, 32, 32, 31, 31]
    for item in characterise.glitch(clocked(codes, glitch_record(codes, 0.0))):
        # a 100 ps linear ramp about its midpoint leaves no net area and 2 x LSB x 25 ps in all
        assert item["net_vs"] == pytest.approx(0.0, abs=1e-16)
        assert item["area_vs"] == pytest.approx(2 * 0.5 * LSB * 25e-12, rel=0.05)
        assert item["excursion_v"] == 0.0


def test_glitch_needs_the_carry():
    codes = [0, 0, 63, 63, 0, 0]
    with pytest.raises(MeasureError, match="no step"):
        characterise.glitch(clocked(codes, steps(codes, [0.3e-9] * len(codes))))


# records and table

def test_spread_picks_both_ends_in_either_order():
    assert characterise.spread({"tt": [2.0, 4.0], "slow_cold": [9.0], "fast_hot": [-1.0]}) == (-1.0, 3.0, 9.0)
    assert characterise.spread({"tt": [4.0, 2.0], "slow_cold": [-1.0], "fast_hot": [9.0]}) == (-1.0, 3.0, 9.0)


def test_spread_missing_corner_fails():
    with pytest.raises(MeasureError, match="fast_hot"):
        characterise.spread({"tt": [1.0], "slow_cold": [2.0]})


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndnl,tt sample 1,0.2,LSB,schematic\n"
                    "dnl,tt sample 2,0.1,LSB,schematic\nwake,slow_cold temp -40,117,ns,schematic\n")
    found = characterise.read_values(path)
    assert found["dnl"]["tt"] == [0.2, 0.1]
    assert found["wake"]["slow_cold"] == [117.0]


@pytest.mark.parametrize("text", ["row,where,value\ndnl,tt,abc\n", "row,where,value\n", "nothing\n"])
def test_read_values_garbled_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        characterise.read_values(path)


def test_read_values_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        characterise.read_values(tmp_path / "values.csv")


def test_corner_supplies_of_the_datasheet_corners():
    found = characterise.corner_supplies(ROOT / "corners" / "datasheet.toml")
    assert found["slow_cold"] == {"vdda_v": 1.71, "vddd_v": 1.08}
    assert found["fast_hot"] == {"vdda_v": 1.89, "vddd_v": 1.32}


def test_corner_supplies_without_vddd_fails(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.8\n')
    with pytest.raises(MeasureError, match="vddd"):
        characterise.corner_supplies(path)


def test_table_leaves_out_bounds_of_no_interest():
    text = "\n".join(characterise.table_text([("DNL, largest over the codes", "", (0.01, 0.07, 0.2), "LSB", "lin"),
                                              ("SFDR up to 60 MHz, model", "", (50.8, 51.5, 51.6), "dBc", "sfdr"),
                                              ("Output common mode", "", (1.49, 1.6, 1.71), "V", "func")]))
    assert "0.01" not in text and "0.2" in text
    assert "50.8" in text and "51.6" not in text
    assert "1.49" in text and "1.71" in text
