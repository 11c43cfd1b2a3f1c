import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "matrix.py"

spec = importlib.util.spec_from_file_location("matrix", SCRIPT)
matrix = importlib.util.module_from_spec(spec)
spec.loader.exec_module(matrix)

PX, PY = 4.4, 4.6


def rows_of(text):
    return [line.split() for line in text.strip().splitlines()]


def text_of(rows):
    return "\n".join(" ".join(row) for row in rows)


# parser

def test_committed_placement_parses():
    rows = matrix.parse(matrix.PLACEMENT)
    assert len(rows) == 15 and all(len(row) == 7 for row in rows)
    assert rows[7][3] == "0"


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[1].__setitem__(1, "4" if rows[1][1] != "4" else "3"), "sites, not"),
    (lambda rows: rows[4].pop(), "ragged"),
    (lambda rows: rows[5].__setitem__(2, "d"), "dummy inside"),
    (lambda rows: rows[5].__setitem__(2, "x"), "unknown label"),
    (lambda rows: rows[0].__setitem__(3, "5"), "on the dummy ring"),
])
def test_bad_placements_are_refused(change, message):
    rows = rows_of(matrix.PLACEMENT)
    change(rows)
    with pytest.raises(ValueError, match=message):
        matrix.parse(text_of(rows))


# linear gradients

def test_committed_placement_cancels_linear_gradients():
    for x, y in matrix.centroid_offsets(matrix.PLACEMENT, PX, PY).values():
        assert abs(x) < 1e-9 and abs(y) < 1e-9
    for angle in (0, 45, 90):
        gradient = matrix.linear(angle, PX, PY)
        dnl, inl = matrix.linearity(matrix.levels(matrix.PLACEMENT, gradient, PX, PY))
        assert dnl < 1e-9 and inl < 1e-9
        assert matrix.gain_error(matrix.PLACEMENT, gradient, PX, PY) == pytest.approx(0, abs=1e-9)


def test_row_by_row_bit_5_under_vertical_gradient():
    # bit 5 fills the top six rows and the first two sites of the centre row; the
    # gradient is 1 % at the top row, six pitches up
    heights = [6 - r for r in range(6) for _ in range(5)] + [0, 0]
    expected = 1 + sum(0.01 * h / 6 for h in heights) / 32
    assert expected == pytest.approx(1.00546875, abs=1e-12)

    def bit_5_mean(percent):
        gradient = matrix.linear(90, PX, PY, percent)
        values = matrix.currents(matrix.row_by_row(), gradient, PX, PY)["5"]
        return sum(values) / len(values)

    assert bit_5_mean(1) == pytest.approx(expected, abs=1e-12)
    assert bit_5_mean(2) - 1 == pytest.approx(2 * (expected - 1), abs=1e-12)


def test_linear_gradient_reaches_one_percent_at_the_far_sites():
    across, up = matrix.linear(0, PX, PY), matrix.linear(90, PX, PY)
    assert across(2 * PX, 0) == pytest.approx(0.01) and across(-2 * PX, 0) == pytest.approx(-0.01)
    assert up(0, 6 * PY) == pytest.approx(0.01) and up(0, -6 * PY) == pytest.approx(-0.01)
    assert max(abs(up(x, y)) for x, y in matrix.active_sites(PX, PY)) == pytest.approx(0.01)


# table

def test_placement_beats_row_by_row_under_the_bowl():
    bowl = [row for row in matrix.figures(matrix.PLACEMENT, PX, PY) if row[0] == "1 % bowl"][0]
    _, dnl, inl, _, dnl_rows, inl_rows, _ = bowl
    assert inl < inl_rows and dnl < dnl_rows
    lines = matrix.table(matrix.PLACEMENT, PX, PY)
    assert sum("exact" in line for line in lines) == 3


def test_swapping_two_sites_loses_linear_cancellation():
    rows = rows_of(matrix.PLACEMENT)
    first, second = (1, 2), (1, 4)
    assert rows[1][2] != rows[1][4]
    rows[1][2], rows[1][4] = rows[1][4], rows[1][2]
    swapped = text_of(rows)
    dnl, inl = matrix.linearity(matrix.levels(swapped, matrix.linear(0, PX, PY), PX, PY))
    assert inl > 1e-4 and dnl > 1e-4
    assert "exact" not in matrix.table(swapped, PX, PY)[3]


# worst of several values

@pytest.mark.parametrize("values", [[0.2, -0.5, 0.1], [0.1, -0.5, 0.2], [-0.2, 0.5], [0.5, -0.2]])
def test_worst_takes_the_largest_magnitude(values):
    assert matrix.worst(values) == 0.5


@pytest.mark.parametrize("small, large", [(10, 40), (40, 10)])
@pytest.mark.parametrize("sign", [1, -1])
def test_linearity_takes_the_worst_code(small, large, sign):
    outputs = [float(code) for code in range(64)]
    outputs[small] += sign * 0.1
    outputs[large] -= sign * 0.3
    dnl, inl = matrix.linearity(outputs)
    assert inl == pytest.approx(0.3, abs=1e-12)
    assert dnl == pytest.approx(0.3, abs=1e-12)


# VSS drop solver

def test_series_resistors():
    resistors = [("pad", "middle", 2.0), ("middle", "end", 3.0)]
    voltages = matrix.node_voltages(resistors, {"middle": 1e-3}, "pad")
    assert voltages["middle"] == pytest.approx(2e-3)
    assert voltages["end"] == pytest.approx(2e-3)
    assert voltages["pad"] == 0.0

    both = matrix.node_voltages(resistors, {"middle": 1e-3}, ["pad", "end"])
    assert both["middle"] == pytest.approx(1e-3 * 2 * 3 / 5)


def test_r_2r_ladder_halves_at_each_node():
    ohms, current = 100.0, 1e-3
    resistors = [((0, k), "vss", 2 * ohms) for k in range(4)] + [((0, 3), "vss", 2 * ohms)]
    resistors += [((0, k), (0, k + 1), ohms) for k in range(3)]
    voltages = matrix.node_voltages(resistors, {(0, 0): current}, "vss")
    for k in range(4):
        assert voltages[(0, k)] == pytest.approx(current * ohms / 2 ** k)


def test_tuple_ground_is_one_node():
    voltages = matrix.node_voltages([((0, 0), (1, 1), 5.0)], {(1, 1): 2.0}, (0, 0))
    assert voltages[(1, 1)] == pytest.approx(10.0)


def test_balanced_bridge_carries_nothing_across():
    resistors = [("top", "left", 1.0), ("top", "right", 2.0), ("left", "gnd", 3.0),
                 ("right", "gnd", 6.0), ("left", "right", 7.0)]
    voltages = matrix.node_voltages(resistors, {"top": 1.0}, "gnd")
    # arms of 4 and 8 ohms in parallel
    assert voltages["top"] == pytest.approx(8 / 3)
    assert voltages["left"] == pytest.approx(voltages["right"])
    assert voltages["left"] == pytest.approx(2.0)


@pytest.mark.parametrize("resistors, message", [
    ([("a", "gnd", 1.0), ("b", "c", 1.0)], "no path to ground"),
    ([("a", "gnd", 0.0)], "positive"),
    ([("a", "gnd", -1.0)], "positive"),
])
def test_solver_refuses(resistors, message):
    with pytest.raises(ValueError, match=message):
        matrix.node_voltages(resistors, {"a": 1.0}, "gnd")


# search

def test_search_returns_the_committed_placement():
    assert matrix.search().strip() == matrix.PLACEMENT.strip()
