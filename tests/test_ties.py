import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import ties  # noqa: E402

VSS = [("VSS", "Metal1", -50.0, -50.0)]


def drawing():
    # a VSS rail on Metal1 far below, which ties reach by a Metal1 strap
    return {"Activ": [], "pSD": [], "NWell": [], "Cont": [], "Metal1": [(-60.0, -51.0, 60.0, -49.0)]}


def add_n(layers, x1, y1, x2, y2):
    layers["Activ"].append((x1, y1, x2, y2))


def add_tie(layers, x1, y1, x2, y2, contact=True, strap=True):
    layers["Activ"].append((x1, y1, x2, y2))
    layers["pSD"].append((x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    if contact:
        layers["Cont"].append((cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))
    if strap:
        layers["Metal1"].append((cx - 0.2, -50.0, cx + 0.2, cy + 0.2))


# known answers

def test_tie_beside_one_box():
    layers = drawing()
    add_n(layers, 0.0, 0.0, 2.0, 2.0)
    add_tie(layers, 17.0, 0.0, 18.0, 2.0)
    worst, where = ties.farthest(layers, VSS)
    assert worst == pytest.approx(15.0, abs=0.01)
    assert where == (0.0, 0.0, 2.0, 2.0)


def test_diagonal_distance_is_euclidean():
    layers = drawing()
    add_n(layers, 0.0, 0.0, 1.0, 1.0)
    add_tie(layers, 10.0, 13.0, 11.0, 14.0)
    assert ties.farthest(layers, VSS)[0] == pytest.approx(15.0, abs=0.01)


# the worst box and the nearest tie, in either order

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_farthest_box_is_reported(order):
    boxes = [(0.0, 0.0, 1.0, 1.0), (-12.0, 0.0, -11.0, 1.0)]
    layers = drawing()
    for n in order:
        add_n(layers, *boxes[n])
    add_tie(layers, 6.0, 0.0, 7.0, 1.0)
    worst, where = ties.farthest(layers, VSS)
    assert worst == pytest.approx(17.0, abs=0.01)
    assert where == boxes[1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_tie_counts(order):
    spots = [(6.0, 0.0, 7.0, 1.0), (31.0, 0.0, 32.0, 1.0)]
    layers = drawing()
    add_n(layers, 0.0, 0.0, 1.0, 1.0)
    for n in order:
        add_tie(layers, *spots[n])
    assert ties.farthest(layers, VSS)[0] == pytest.approx(5.0, abs=0.01)


# what is not a tie, and what is not n+ active

def test_uncontacted_p_active_is_no_tie():
    layers = drawing()
    add_n(layers, 0.0, 0.0, 1.0, 1.0)
    add_tie(layers, 3.0, 0.0, 4.0, 1.0, contact=False)
    add_tie(layers, 16.0, 0.0, 17.0, 1.0)
    assert ties.farthest(layers, VSS)[0] == pytest.approx(15.0, abs=0.01)


def test_contact_off_the_vss_net_is_no_tie():
    layers = drawing()
    add_n(layers, 0.0, 0.0, 1.0, 1.0)
    add_tie(layers, 3.0, 0.0, 4.0, 1.0, strap=False)
    layers["Metal1"].append((3.3, 0.3, 3.7, 0.7))
    add_tie(layers, 16.0, 0.0, 17.0, 1.0)
    assert ties.farthest(layers, VSS)[0] == pytest.approx(15.0, abs=0.01)


def test_tie_reached_through_vias():
    layers = drawing()
    add_n(layers, 0.0, 0.0, 1.0, 1.0)
    add_tie(layers, 3.0, 0.0, 4.0, 1.0, strap=False)
    layers["Metal1"] += [(3.3, 0.3, 3.7, 0.7), (3.3, -49.5, 3.7, -49.1)]
    layers["Via1"] = [(3.4, 0.4, 3.6, 0.6), (3.4, -49.4, 3.6, -49.2)]
    layers["Metal2"] = [(3.3, -49.5, 3.7, 0.7)]
    assert ties.farthest(layers, VSS)[0] == pytest.approx(2.0, abs=0.01)


def test_p_active_in_nwell_is_no_tie_and_n_active_there_is_no_target():
    layers = drawing()
    add_n(layers, 0.0, 0.0, 1.0, 1.0)
    add_tie(layers, 3.0, 0.0, 4.0, 1.0)
    add_n(layers, 40.0, 0.0, 41.0, 1.0)
    add_tie(layers, 10.0, 0.0, 11.0, 1.0)
    layers["NWell"] = [(2.0, -1.0, 5.0, 2.0), (39.0, -1.0, 42.0, 2.0)]
    assert ties.farthest(layers, VSS)[0] == pytest.approx(9.0, abs=0.01)


def test_n_active_is_what_psd_leaves_uncovered():
    layers = drawing()
    add_n(layers, 0.0, 0.0, 10.0, 1.0)
    layers["pSD"].append((-1.0, -1.0, 5.0, 2.0))
    add_tie(layers, -3.0, 0.0, -2.0, 1.0)
    assert ties.farthest(layers, VSS)[0] == pytest.approx(7.0, abs=0.01)


# missing or empty input

@pytest.mark.parametrize("layer", ["Activ", "pSD", "Cont", "Metal1"])
@pytest.mark.parametrize("missing", [True, False])
def test_missing_layer_fails(layer, missing):
    layers = drawing()
    add_n(layers, 0.0, 0.0, 1.0, 1.0)
    add_tie(layers, 3.0, 0.0, 4.0, 1.0)
    if missing:
        del layers[layer]
    else:
        layers[layer] = []
    with pytest.raises(ties.TieError):
        ties.farthest(layers, VSS)


def test_no_layers_fail():
    with pytest.raises(ties.TieError):
        ties.farthest({}, VSS)


def test_no_n_active_fails():
    layers = drawing()
    add_tie(layers, 3.0, 0.0, 4.0, 1.0)
    with pytest.raises(ties.TieError, match="n\\+ active"):
        ties.farthest(layers, VSS)


def test_no_contacted_tie_fails():
    layers = drawing()
    add_n(layers, 0.0, 0.0, 1.0, 1.0)
    add_tie(layers, 3.0, 0.0, 4.0, 1.0, contact=False)
    # n+ contacted to VSS, as a dummy source is, ties nothing
    layers["Cont"].append((0.42, 0.42, 0.58, 0.58))
    layers["Metal1"].append((0.3, -50.0, 0.7, 0.7))
    with pytest.raises(ties.TieError, match="no contacted"):
        ties.farthest(layers, VSS)


@pytest.mark.parametrize("labels", [[], [("VDD", "Metal1", -50.0, -50.0)], [("VSS", "Metal1", 0.0, 30.0)]])
def test_missing_vss_label_fails(labels):
    layers = drawing()
    add_n(layers, 0.0, 0.0, 1.0, 1.0)
    add_tie(layers, 3.0, 0.0, 4.0, 1.0)
    with pytest.raises(ties.TieError, match="label"):
        ties.farthest(layers, labels)


def test_box_drawn_backwards_fails():
    layers = drawing()
    add_n(layers, 1.0, 0.0, 0.0, 1.0)
    add_tie(layers, 3.0, 0.0, 4.0, 1.0)
    with pytest.raises(ties.TieError):
        ties.farthest(layers, VSS)
