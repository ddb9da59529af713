import klayout.db as db
import pytest

from olotiler import LayoutError
from olotiler.arrays import centroid_units, mirror, pair, ringed
from olotiler.primitives import Finger, mos_row
from olotiler.cell import Cell


@pytest.mark.parametrize("fingers", [0, 1, 3])
def test_pair_needs_even_fingers(kit, layout, fingers):
    with pytest.raises(LayoutError, match="even"):
        pair(kit, layout, "nmos", 2.0, 0.5, fingers)


@pytest.mark.parametrize("ratios", [[], [0], [2.5], [4, 0]])
def test_mirror_needs_whole_ratios(kit, layout, ratios):
    with pytest.raises(LayoutError, match="ratio"):
        mirror(kit, layout, "nmos", 4.0, 2.0, ratios)


def test_narrow_finger_and_odd_length(kit, layout):
    cell = Cell("narrow", kit, layout)
    with pytest.raises(LayoutError, match="width"):
        mos_row(cell, "nmos", 0.3, 0.5, [Finger("M", "G", "S", "D")])
    with pytest.raises(LayoutError, match="length"):
        mos_row(cell, "nmos", 2.0, 0.135, [Finger("M", "G", "S", "D")])


def test_fingers_must_share_their_strip(kit, layout):
    cell = Cell("broken", kit, layout)
    with pytest.raises(LayoutError, match="meet"):
        mos_row(cell, "nmos", 2.0, 0.5, [Finger("MA", "G", "S", "D"), Finger("MB", "G", "X", "S")])


def test_tracks_need_room(kit, layout):
    with pytest.raises(LayoutError, match="tracks"):
        pair(kit, layout, "nmos", 1.0, 0.5, 2)


@pytest.mark.parametrize("fingers", [2, 8])
def test_pair_is_abba_with_dummies(kit, layout, fingers):
    cell = pair(kit, layout, "nmos", 2.0, 0.5, fingers)
    order = cell.marks["order"]
    assert order[0] == "MDL" and order[-1] == "MDR"
    assert "".join(name[-1] for name in order[1:-1]) == "ABBA" * (fingers // 2)
    row = cell.marks["row"]
    assert row.fingers[0].gate == "S" and row.fingers[-1].gate == "S"
    assert row.strips[0] == "S" and row.strips[-1] == "S"


def test_centroid_units_are_symmetric():
    units = centroid_units([("MREF", 1), ("MOUT1", 4)])
    assert units == ["MOUT1", "MOUT1", "MREF", "MOUT1", "MOUT1"]
    units = centroid_units([("MREF", 1), ("MOUT1", 2), ("MOUT2", 4)])
    assert units == units[::-1]
    assert [units.count(name) for name in ("MREF", "MOUT1", "MOUT2")] == [1, 2, 4]


def test_one_ring_holds_one_kind(kit, layout):
    nmos = mirror(kit, layout, "nmos", 4.0, 2.0, [1])
    pmos = mirror(kit, layout, "pmos", 4.0, 2.0, [1])
    identity = {port: port for port in nmos.ports}
    with pytest.raises(LayoutError, match="nmos and pmos"):
        ringed(kit, layout, "mixed", [(nmos, identity, []), (pmos, identity, [])])


def test_tap_row_between_stacked_arrays(kit, layout):
    first = mirror(kit, layout, "nmos", 4.0, 2.0, [1], name="first")
    second = mirror(kit, layout, "nmos", 4.0, 2.0, [2], name="second")
    cell = ringed(kit, layout, "stack", [
        (first, {"IN": "IN1", "OUT1": "OUT1", "S": "VSS", "B": "VSS"}, ["S"]),
        (second, {"IN": "IN2", "OUT1": "OUT2", "S": "VSS", "B": "VSS"}, ["S"]),
    ])
    assert len(cell.marks["tap_rows"]) == 1
    bottom, top = cell.marks["tap_rows"][0]
    activ = db.Region(cell.top.begin_shapes_rec(layout.layer(*kit.layer("Activ.drawing"))))
    left, _, right, _ = cell.marks["ring"][1]
    probe = db.Region(db.Box(round(left * 1000), round(bottom * 1000), round(right * 1000), round(top * 1000)))
    assert (probe - activ).is_empty()
    assert cell.ports == ["IN1", "OUT1", "IN2", "OUT2", "VSS"]
