import dataclasses

import klayout.db as db
import pytest

import olotiler
from olotiler import LayoutError
from olotiler.arrays import centred_slots, mirror, mirror_least_width, pair, pair_least_width, ringed
from olotiler.cell import Cell
from olotiler.primitives import Finger, mos_row
from olotiler.route import least_width

import build


def region(cell, kit, layer):
    return db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*kit.layer(layer)))).merged()


@pytest.mark.parametrize("fingers", [0, 1, 2, 3, 6, 10])
def test_pair_needs_fingers_in_fours(kit, layout, fingers):
    with pytest.raises(LayoutError, match="fingers"):
        pair(kit, layout, "nmos", 2.0, 0.5, fingers)


@pytest.mark.parametrize("ratios", [[], [0], [2.5], [4, 0], "4", 4])
def test_mirror_needs_whole_ratios(kit, layout, ratios):
    with pytest.raises(LayoutError, match="ratio"):
        mirror(kit, layout, "nmos", 4.0, 2.0, ratios)


def test_narrow_finger_and_odd_length(kit, layout):
    cell = Cell("narrow", kit, layout)
    with pytest.raises(LayoutError, match="w = 0.25 um is below"):
        mos_row(cell, "nmos", 0.25, 0.5, [Finger("M", "G", "S", "D")])
    with pytest.raises(LayoutError, match="l = 0.135 um"):
        mos_row(cell, "nmos", 2.0, 0.135, [Finger("M", "G", "S", "D")])


def test_fingers_must_share_their_strip(kit, layout):
    cell = Cell("broken", kit, layout)
    with pytest.raises(LayoutError, match="meet"):
        mos_row(cell, "nmos", 2.0, 0.5, [Finger("MA", "G", "S", "D"), Finger("MB", "G", "X", "S")])


@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_pair_is_abba_with_source_dummies(kit, layout, fingers):
    cell = pair(kit, layout, "nmos", 2.0, 0.5, fingers)
    order = cell.marks["order"]
    assert order[0] == "MDL" and order[-1] == "MDR"
    assert "".join(name[-1] for name in order[1:-1]) == "AABBBBAA" * (fingers // 4)
    row = cell.marks["row"]
    for finger in (row.fingers[0], row.fingers[-1]):
        assert (finger.gate, finger.left, finger.right) == ("S", "S", "S")
    assert cell.marks["centroid_offset"] == {"MA": 0, "MB": 0}


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("fingers", [4, 8])
def test_pair_drains_see_the_same_junctions(kit, layout, kind, fingers):
    cell = pair(kit, layout, kind, 2.0, 0.5, fingers)
    count = cell.marks["junctions"]
    assert count["DA"] == count["DB"] == fingers
    dummies = [device for device in cell.devices if device.dummy]
    assert [set(device.nets[t] for t in "dgs") for device in dummies] == [{"S"}, {"S"}]


@pytest.mark.parametrize("ratios", [[1], [3], [2, 3], [4, 6, 6], [4], [8], [2, 4]])
def test_mirror_centroids_on_the_row_centre(kit, layout, ratios):
    cell = mirror(kit, layout, "nmos", 4.0, 2.0, ratios)
    offsets = cell.marks["centroid_offset"]
    assert set(offsets) == {"MREF"} | {f"MOUT{index + 1}" for index in range(len(ratios))}
    assert all(value == 0 for value in offsets.values()), offsets
    assert cell.marks["centred"]


def test_mirror_that_cannot_be_centred_says_so(kit, layout):
    cell = mirror(kit, layout, "nmos", 4.0, 2.0, [1, 1, 1])
    offsets = cell.marks["centroid_offset"]
    pitch = cell.marks["row"].pitch
    assert not cell.marks["centred"]
    assert offsets["MREF"] == 0 and offsets["MOUT1"] == 0
    assert sorted(offsets[name] for name in ("MOUT2", "MOUT3")) == pytest.approx([-2 * pitch, 2 * pitch])
    wider = mirror(kit, layout, "nmos", 4.0, 2.0, [1, 1, 1], unit_fingers=4)
    assert wider.marks["centred"]


def test_centred_slots_both_orders():
    assert centred_slots([("MREF", 1), ("MOUT1", 3)]) == (True, ["MOUT1", "MOUT1", "MREF", "MOUT1", "MOUT1"])
    assert centred_slots([("MOUT1", 3), ("MREF", 1)]) == (True, ["MREF", "MOUT1", "MOUT1", "MOUT1", "MREF"])
    assert centred_slots([("MREF", 1), ("MOUT1", 4)]) == (False, ["MOUT1", "MOUT1", "MREF", "MOUT1", "MOUT1"])
    assert centred_slots([("MREF", 2), ("MOUT1", 2)]) == (False, ["MOUT1", "MREF", "MREF", "MOUT1"])


def pmos_arrays(kit, layout):
    yield pair(kit, layout, "pmos", 2.0, 0.5, 4)
    yield pair(kit, layout, "pmos", pair_least_width(kit), 0.13, 8)
    yield mirror(kit, layout, "pmos", 4.0, 2.0, [1])
    yield mirror(kit, layout, "pmos", 4.0, 2.0, [2, 3])
    yield mirror(kit, layout, "pmos", mirror_least_width(kit), 0.13, [4], unit_fingers=4)
    cells = [make(kit, layout) for make in build.TILES.values()]
    while cells:
        cell = cells.pop()
        row = cell.marks.get("row")
        if row and row.kind == "pmos":
            yield cell
        cells += [instance.cell for instance in cell.instances]


def test_every_pmos_array_holds_its_own_well(kit, layout):
    margin = round(kit.rule("NW_c") * 1000)
    count = 0
    for cell in pmos_arrays(kit, layout):
        activ = region(cell, kit, "Activ.drawing")
        well = region(cell, kit, "NWell.drawing")
        assert not activ.is_empty()
        assert (activ - well).is_empty(), cell.name
        assert well.enclosing_check(activ, margin).is_empty(), cell.name
        count += 1
    assert count >= 7


def test_nmos_array_holds_no_well(kit, layout):
    assert region(mirror(kit, layout, "nmos", 4.0, 2.0, [1]), kit, "NWell.drawing").is_empty()


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("l", [0.13, 0.5])
@pytest.mark.parametrize("fingers", [4, 8])
def test_narrowest_pair_keeps_metal2_space(kit, layout, kind, l, fingers):
    least = pair_least_width(kit)
    assert least == 1.32
    cell = pair(kit, layout, kind, least, l, fingers)
    metal2 = region(cell, kit, "Metal2.drawing")
    assert metal2.space_check(round(kit.rule("Mn_b") * 1000)).is_empty()
    with pytest.raises(LayoutError, match=f"w = 1.315 um .* accepts w >= {least} um"):
        pair(kit, layout, kind, 1.315, l, fingers)


def test_least_width_takes_the_larger_need(kit):
    draw = kit.draw
    assert least_width(draw, 3) == 1.315
    assert least_width(draw, 3, pin_below=True) == 1.32
    wide_endcap = dataclasses.replace(draw, via_endcap=0.1)
    assert least_width(wide_endcap, 3, pin_below=True) == 1.365
    assert least_width(wide_endcap, 3) == 1.365
    assert least_width(draw, 1) == 0.415
    assert least_width(dataclasses.replace(draw, track_margin=0.05), 1) == draw.finger_min_width == 0.3


def test_narrow_mirror_names_its_least_width(kit, layout):
    least = mirror_least_width(kit, 2)
    with pytest.raises(LayoutError, match=f"accepts w >= {least} um"):
        mirror(kit, layout, "nmos", snap_down(least), 2.0, [1, 2])
    assert mirror(kit, layout, "nmos", least, 2.0, [1, 2]).marks["row"].w == least


def snap_down(value):
    return round(value - 0.005, 3)


@pytest.mark.parametrize("call", [
    lambda kit, layout: pair(kit, layout, "nmos", 2.0, 0.5, 4),
    lambda kit, layout: mirror(kit, layout, "nmos", 4.0, 2.0, [1]),
])
def test_database_unit_must_be_a_nanometre(kit, call):
    layout = db.Layout()
    layout.dbu = 0.005
    with pytest.raises(LayoutError, match="dbu"):
        call(kit, layout)
    assert layout.cells() == 0


@pytest.mark.parametrize("fingers", ["4", 4.5, None, True])
def test_fingers_must_be_whole(kit, layout, fingers):
    with pytest.raises(LayoutError, match="fingers must be"):
        pair(kit, layout, "nmos", 2.0, 0.5, fingers)
    assert layout.cells() == 0


def test_whole_floats_are_counts(kit, layout):
    assert pair(kit, layout, "nmos", 2.0, 0.5, 4.0).name == "pair_nmos_w2_l0p5_f4"
    assert mirror(kit, layout, "nmos", 4.0, 2.0, [2.0], unit_fingers=4.0).name == "mirror_nmos_w4_l2_2_u4"


@pytest.mark.parametrize("w, message", [(3.003, "w = 3.003 um is off the 0.005 um grid"), ("2", "w must be a number")])
def test_off_grid_width_names_w(kit, layout, w, message):
    with pytest.raises(LayoutError, match=message):
        pair(kit, layout, "nmos", w, 0.5, 4)
    with pytest.raises(LayoutError, match=message):
        mirror(kit, layout, "nmos", w, 2.0, [1])
    assert layout.cells() == 0


@pytest.mark.parametrize("kind, changed, message", [
    ("pmos", {"B": "VSS"}, "B of .* is mapped to VSS, not to the ring's bulk VDD"),
    ("nmos", {"DA": "D", "DB": "D"}, "both DA and DB to D"),
])
def test_ring_nets_are_checked_before_drawing(kit, layout, kind, changed, message):
    array = pair(kit, layout, kind, 2.0, 0.5, 4)
    nets = {"DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "S": "S", "B": "VSS" if kind == "nmos" else "VDD"}
    with pytest.raises(LayoutError, match=message):
        ringed(kit, layout, "refused", [(array, {**nets, **changed}, [])])
    assert not layout.has_cell("refused")


def test_port_on_the_bulk_must_be_tied(kit, layout):
    array = mirror(kit, layout, "nmos", 4.0, 2.0, [1])
    with pytest.raises(LayoutError, match="S of .* not listed in ties"):
        ringed(kit, layout, "untied", [(array, {"IN": "IN", "OUT1": "OUT1", "S": "VSS", "B": "VSS"}, [])])
    with pytest.raises(LayoutError, match="must be mapped to VSS"):
        ringed(kit, layout, "tied_off", [(array, {"IN": "IN", "OUT1": "OUT1", "S": "GND", "B": "VSS"}, ["S"])])
    with pytest.raises(LayoutError, match="leave OUT1 unconnected"):
        ringed(kit, layout, "open", [(array, {"IN": "IN", "S": "VSS", "B": "VSS"}, ["S"])])
    with pytest.raises(LayoutError, match="no port for"):
        ringed(kit, layout, "extra", [(array, {"IN": "IN", "OUT1": "OUT1", "OUT2": "X", "S": "VSS", "B": "VSS"}, ["S"])])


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


def test_library_calls_import_from_the_package():
    assert olotiler.pair is pair and olotiler.mirror is mirror and olotiler.ringed is ringed
    for name in ("transistor", "stack", "resistor_string", "rl_bank", "mim_array", "place", "path", "rail", "label", "write_spice"):
        assert callable(getattr(olotiler, name)), name


def test_same_parameters_give_the_same_cell(kit, layout):
    first = pair(kit, layout, "nmos", 2.0, 0.5, 4)
    assert pair(kit, layout, "nmos", 2.0, 0.5, 4) is first
    nets = {"IN": "IN", "OUT1": "OUT1", "S": "VSS", "B": "VSS"}
    array = mirror(kit, layout, "nmos", 4.0, 2.0, [2])
    ring = ringed(kit, layout, "ring", [(array, nets, ["S"])])
    assert ringed(kit, layout, "ring", [(array, dict(nets), ["S"])]) is ring
    with pytest.raises(LayoutError, match="other parameters"):
        pair(kit, layout, "nmos", 2.0, 0.5, 8, name="pair_nmos_w2_l0p5_f4")
    other = db.Layout()
    other.dbu = 0.001
    assert pair(kit, other, "nmos", 2.0, 0.5, 4) is not first


def test_ring_refuses_a_net_shared_by_two_arrays(kit, layout):
    lower = mirror(kit, layout, "nmos", 4.0, 4.0, [1])
    upper = mirror(kit, layout, "nmos", 4.0, 4.0, [2])
    shared = {"IN": "IN1", "OUT1": "OUT", "S": "VSS", "B": "VSS"}
    other = {"IN": "IN2", "OUT1": "OUT", "S": "VSS", "B": "VSS"}
    with pytest.raises(LayoutError, match="net OUT is mapped to ports of arrays 0 and 1"):
        ringed(kit, layout, "shared", [(lower, shared, ["S"]), (upper, other, ["S"])])
    other["OUT1"] = "OUT2"
    ringed(kit, layout, "apart", [(lower, shared, ["S"]), (upper, other, ["S"])])
