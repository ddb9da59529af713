import dataclasses
import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

from build import joined_arrays, ringed_mirror, ringed_pair

from olotiler import LayoutError
from olotiler.arrays import mirror, pair, rings_record
from olotiler.capacitors import mim_array
from olotiler.cell import Cell
from olotiler.netlist import spice, write_spice
from olotiler.top import label, path, place, placed_rings, rail, write_views

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))

import rings

PAIR = {"DA": "D", "DB": "DB", "GA": "GA", "GB": "GB", "S": "S", "VSS": "VSS"}
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")


def ringed(kit, layout):
    return ringed_pair(kit, layout, "unit", 4)


def cut_counts(top):
    return {cut: top.top.shapes(top.index(f"{cut}.drawing")).size() for cut in CUTS}


def layer_boxes(record, layer):
    return [box for name, box in record["boxes"] if name == f"{layer}.drawing"]


def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def touches(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


@pytest.fixture
def top(kit, layout):
    return Cell("top", kit, layout)


@pytest.fixture
def two(kit, layout, top):
    """two ringed pairs, the second up and to the right, their DA, S and VSS on one net each"""
    cell = ringed(kit, layout)
    place(top, "A", cell, 0.0, 0.0, PAIR)
    place(top, "B", cell, 20.0, 10.0, dict(PAIR, DB="DB2", GA="GA2", GB="GB2"))
    return top


@pytest.fixture
def three(kit, layout, two):
    """the two pairs and a third above the first, its DA on net D as well"""
    place(two, "C", ringed(kit, layout), 0.0, 10.0, PAIR)
    return two


def without_layer(kit, layer):
    return dataclasses.replace(kit, layers={name: value for name, value in kit.layers.items() if name != layer})


# placement

def test_place_records_the_instance(kit, layout, top):
    cell = ringed(kit, layout)
    instance = place(top, "A", cell, 1.235, -0.82, PAIR)
    assert instance.nets == PAIR
    assert top.marks["placements"]["A"] == (1.235, -0.82)
    assert top.top.child_instances() == 1


def test_place_refuses_a_name_placed_twice(kit, layout, top):
    cell = ringed(kit, layout)
    place(top, "A", cell, 0.0, 0.0, PAIR)
    with pytest.raises(LayoutError, match=r"^name = 'A' is already placed in top"):
        place(top, "A", cell, 20.0, 0.0, PAIR)
    assert top.top.child_instances() == 1


@pytest.mark.parametrize("name", ["", "A.B", "A B", None])
def test_place_refuses_a_garbled_name(kit, layout, top, name):
    with pytest.raises(LayoutError, match=r"^name = "):
        place(top, name, ringed(kit, layout), 0.0, 0.0, PAIR)


@pytest.mark.parametrize("port", ["DA", "VSS"])
def test_place_refuses_an_unmapped_port(kit, layout, top, port):
    nets = {key: value for key, value in PAIR.items() if key != port}
    with pytest.raises(LayoutError, match=rf"^nets leaves port {port} of unit unmapped"):
        place(top, "A", ringed(kit, layout), 0.0, 0.0, nets)
    assert top.top.child_instances() == 0 and not top.instances


def test_place_refuses_a_name_that_is_no_port(kit, layout, top):
    with pytest.raises(LayoutError, match=r"^nets maps 'B', which is no port of unit"):
        place(top, "A", ringed(kit, layout), 0.0, 0.0, dict(PAIR, B="VSS"))
    assert top.top.child_instances() == 0


def test_place_refuses_a_garbled_net(kit, layout, top):
    with pytest.raises(LayoutError, match=r"^nets\['DA'\] = 'D A'"):
        place(top, "A", ringed(kit, layout), 0.0, 0.0, dict(PAIR, DA="D A"))
    with pytest.raises(LayoutError, match=r"^nets must map"):
        place(top, "A", ringed(kit, layout), 0.0, 0.0, list(PAIR))


@pytest.mark.parametrize("argument", ["x", "y"])
def test_place_refuses_a_point_off_grid(kit, layout, top, argument):
    point = {"x": 1.0, "y": 2.0}
    point[argument] += 0.001
    with pytest.raises(LayoutError, match=rf"^{argument} = .* off the 0.005 um grid"):
        place(top, "A", ringed(kit, layout), point["x"], point["y"], PAIR)
    assert top.top.child_instances() == 0
    point[argument] += 0.004
    place(top, "A", ringed(kit, layout), point["x"], point["y"], PAIR)


def test_place_refuses_a_cell_of_another_layout(kit, layout, top):
    other = db.Layout()
    other.dbu = 0.001
    with pytest.raises(LayoutError, match=r"^cell = unit is not a cell of the layout"):
        place(top, "A", ringed(kit, other), 0.0, 0.0, PAIR)


# pins

@pytest.mark.parametrize("argument, pin, text", [
    ("start", "Z.DA", "places no Z"),
    ("start", "A.XX", "unit has no port XX"),
    ("end", "NOPE", "top has no pin or path of that name"),
    ("end", "", "must name a pin"),
])
def test_path_refuses_a_missing_pin(two, argument, pin, text):
    pins = {"start": "A.DA", "end": "B.DA"}
    pins[argument] = pin
    with pytest.raises(LayoutError, match=rf"^{argument} = .*{text}"):
        path(two, pins["start"], pins["end"], "Metal3", 0.2)
    assert not two.marks.get("paths")


def test_path_refuses_a_port_without_a_pin_shape(kit, layout, top):
    cell = pair(kit, layout, "nmos", 2.0, 0.5, 4)
    place(top, "A", cell, 0.0, 0.0, {"DA": "D", "DB": "DB", "GA": "GA", "GB": "GB", "S": "S", "B": "VSS"})
    with pytest.raises(LayoutError, match=r"^end = 'A.B': port B of .* has no pin shape"):
        path(top, "A.S", "A.B", "Metal3", 0.2)


def test_a_top_net_is_a_pin(kit, layout, top):
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    rail(top, "VSS", "Metal1", -1.18, -3.0, 9.98, -2.5)
    record = path(top, "A.VSS", "VSS", "Metal1", 0.3)
    assert record["net"] == "VSS"
    assert cut_counts(top) == dict.fromkeys(CUTS, 0)


@pytest.mark.parametrize("start, end, first, second", [("A.DA", "A.DB", "D", "DB"), ("A.DB", "A.DA", "DB", "D")])
def test_path_refuses_two_nets(two, start, end, first, second):
    with pytest.raises(LayoutError, match=rf"^start = '{start}' sits on net {first} and end = '{end}' on net {second}"):
        path(two, start, end, "Metal3", 0.2)


def test_a_branch_lands_on_an_earlier_path(three):
    drains = path(three, "A.DA", "B.DA", "Metal3", 0.2, name="drains")
    branch = path(three, "C.DA", "drains", "Metal3", 0.2)
    assert branch["net"] == "D"
    assert any(touches(branch["wire"][-1][1], box) for _, box in drains["wire"])
    # no cut at the drains, because the branch is drawn on their metal
    assert all(inside(box, (1.615, 12.09, 7.185, 12.31)) for box in layer_boxes(branch, "Via2"))


def test_a_branch_finds_a_path_by_its_default_name(three):
    path(three, "A.DA", "B.DA", "Metal3", 0.2)
    assert "A.DA-B.DA" in three.marks["paths"]
    branch = path(three, "C.DA", "A.DA-B.DA", "Metal3", 0.2, name="branch")
    assert branch["net"] == "D"


def test_a_branch_refuses_a_path_of_another_net(two):
    path(two, "A.S", "B.S", "Metal4", 0.3, name="sources", bend="vh")
    with pytest.raises(LayoutError, match=r"^start = 'A.DA' sits on net D and end = 'sources' on net S"):
        path(two, "A.DA", "sources", "Metal4", 0.3)
    assert list(two.marks["paths"]) == ["sources"]


# path arguments

@pytest.mark.parametrize("metal, text", [
    ("Metal9", "is not a metal of ihp-sg13g2"),
    ("TopMetal2", "is no routing metal"),
    ("Activ", "is no routing metal"),
    (3, "is not a metal"),
])
def test_path_refuses_a_metal(two, metal, text):
    with pytest.raises(LayoutError, match=rf"^metal = .*{text}"):
        path(two, "A.DA", "B.DA", metal, 0.2)


def test_path_refuses_a_metal_the_kit_lacks(kit, layout):
    top = Cell("top", without_layer(kit, "Metal3.drawing"), layout)
    cell = ringed(kit, layout)
    place(top, "A", cell, 0.0, 0.0, PAIR)
    place(top, "B", cell, 0.0, 10.0, PAIR)
    with pytest.raises(LayoutError, match=r"^metal = 'Metal3': ihp-sg13g2 has no Metal3.drawing layer"):
        path(top, "A.DA", "B.DA", "Metal3", 0.2)
    with pytest.raises(LayoutError, match=r"^start = 'A.DA': a via stack from Metal2 to Metal4 passes Metal3, which ihp-sg13g2 lacks"):
        path(top, "A.DA", "B.DA", "Metal4", 0.2)
    assert cut_counts(top) == dict.fromkeys(CUTS, 0)


@pytest.mark.parametrize("metal, least", [("Metal1", "M1_a"), ("Metal3", "Mn_a"), ("TopMetal1", "TM1_a")])
def test_path_width_least(kit, layout, top, metal, least):
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    rail(top, "VSS", metal, -1.0, -8.0, 10.0, -5.0)
    least = kit.rule(least)
    below = round(least - kit.grid_um, 3)
    with pytest.raises(LayoutError, match=rf"^width = {below} um is below the least {least} um"):
        path(top, "A.VSS", "VSS", metal, below)
    path(top, "A.VSS", "VSS", metal, least)


@pytest.mark.parametrize("width", [0.201, 0.2025, "0.2", None])
def test_path_refuses_a_garbled_width(two, width):
    with pytest.raises(LayoutError, match=r"^width "):
        path(two, "A.DA", "B.DA", "Metal3", width)


@pytest.mark.parametrize("bend", ["hh", "HV", "", None])
def test_path_refuses_a_bend(two, bend):
    with pytest.raises(LayoutError, match=r"^bend = .* must be hv .* or vh"):
        path(two, "A.DA", "B.DA", "Metal3", 0.2, bend=bend)


@pytest.mark.parametrize("through, text", [
    ([(4.4, 6.001)], r"through\[0\] = 6.001 um is off the 0.005 um grid"),
    ([("4.4", 6.0)], r"through\[0\] must be a number in um"),
    ([(4.4, 6.0), (24.4, 6.0, 0.0)], r"through\[1\] = \(24.4, 6.0, 0.0\) must be an \(x, y\) point in um"),
    ([], r"through = \[\] must list \(x, y\) corners"),
    ("4.4, 6.0", r"through = '4.4, 6.0' must list \(x, y\) corners"),
])
def test_path_refuses_a_garbled_through(two, through, text):
    with pytest.raises(LayoutError, match=rf"^{text}"):
        path(two, "A.DA", "B.DA", "Metal3", 0.2, through=through)
    assert not two.marks.get("paths")


def test_path_refuses_corners_on_a_slant(two):
    with pytest.raises(LayoutError, match=r"^through\[1\] and through\[2\] share neither x nor y"):
        path(two, "A.DA", "B.DA", "Metal3", 0.2, through=[(4.4, 6.0), (24.4, 6.0), (26.0, 8.0)])
    assert two.top.shapes(two.index("Metal3.drawing")).size() == 0


def test_path_refuses_a_name_used_twice(two):
    path(two, "A.DA", "B.DA", "Metal3", 0.2, name="d")
    with pytest.raises(LayoutError, match=r"^name = 'd': top already has a path"):
        path(two, "A.DA", "B.DA", "Metal4", 0.2, name="d")


# wire shape

def test_bend_hv_goes_across_first(two):
    # DA of A ends at x = 7.185 at y = 2.2 and DA of B starts at x = 21.615 at y = 12.2. Each wire end sits
    # 0.145 um inside the pin, where a Via2 with its 0.05 um endcaps fits.
    record = path(two, "A.DA", "B.DA", "Metal3", 0.2, bend="hv")
    assert layer_boxes(record, "Metal3")[:2] == [(6.94, 2.1, 21.86, 2.3), (21.66, 2.1, 21.86, 12.3)]


def test_bend_vh_goes_up_first(two):
    record = path(two, "A.DA", "B.DA", "Metal3", 0.2, bend="vh")
    assert layer_boxes(record, "Metal3")[:2] == [(6.94, 2.1, 7.14, 12.3), (6.94, 12.1, 21.86, 12.3)]


def test_bend_is_the_same_from_either_end(two):
    forward = path(two, "A.DA", "B.DA", "Metal3", 0.2, bend="hv", name="forward")
    backward = path(two, "B.DA", "A.DA", "Metal3", 0.2, bend="vh", name="backward")
    assert sorted(layer_boxes(forward, "Metal3")[:2]) == sorted(layer_boxes(backward, "Metal3")[:2])


def test_aligned_pins_take_a_straight_wire(kit, layout, top):
    cell = ringed(kit, layout)
    place(top, "A", cell, 0.0, 0.0, PAIR)
    place(top, "B", cell, 2.0, 10.0, PAIR)
    for bend in ("hv", "vh"):
        record = path(top, "A.DA", "B.DA", "Metal3", 0.2, name=bend, bend=bend)
        # centre of the overlap of the centre ranges 3.715 .. 7.085
        assert layer_boxes(record, "Metal3")[0] == (5.3, 2.1, 5.5, 12.3)
        assert len([box for box in layer_boxes(record, "Metal3") if box[3] - box[1] > 1.0]) == 1


def test_path_runs_through_its_corners(two):
    record = path(two, "A.DA", "B.DA", "Metal3", 0.2, through=[(4.4, 6.0), (24.4, 6.0)])
    assert record["wire"] == [("Metal3.drawing", box) for box in [(4.3, 2.1, 4.5, 6.1), (4.3, 5.9, 24.5, 6.1), (24.3, 5.9, 24.5, 12.3)]]

    # each end lands inside its pin, DA of A and then DA of B
    pins = [(1.615, 2.09, 7.185, 2.31), (21.615, 12.09, 27.185, 12.31)]
    cuts = layer_boxes(record, "Via2")
    for pin, (_, leg) in zip(pins, (record["wire"][0], record["wire"][-1])):
        assert touches(leg, pin)
        assert [cut for cut in cuts if inside(cut, pin)]
    assert all(any(inside(cut, pin) for pin in pins) for cut in cuts)


@pytest.mark.parametrize("bend, legs", [
    ("hv", [(6.94, 2.1, 12.1, 2.3), (11.9, 2.1, 12.1, 6.1), (11.9, 5.9, 21.86, 6.1), (21.66, 5.9, 21.86, 12.3)]),
    ("vh", [(6.94, 2.1, 7.14, 6.1), (6.94, 5.9, 12.1, 6.1), (11.9, 5.9, 12.1, 12.3), (11.9, 12.1, 21.86, 12.3)]),
])
def test_through_adds_an_elbow_at_each_end(two, bend, legs):
    # the corner lies beyond both pins, so each end sits at the pin's nearest point, 7.04 and 21.76
    record = path(two, "A.DA", "B.DA", "Metal3", 0.2, bend=bend, through=[(12.0, 6.0)])
    assert [box for _, box in record["wire"]] == legs


def test_path_through_corners_refuses_a_pin_of_another_net(two):
    # the leg up from A.DA at x = 4.4 crosses GA of A on Metal2
    with pytest.raises(LayoutError, match=r"^name = .* would touch the pin of GA at \(4.1, 2.6, 4.7, 2.9\)"):
        path(two, "A.DA", "B.DA", "Metal2", 0.2, through=[(4.4, 6.0), (24.4, 6.0)])
    assert two.top.shapes(two.index("Metal2.drawing")).size() == 0
    path(two, "A.DA", "B.DA", "Metal3", 0.2, through=[(4.4, 6.0), (24.4, 6.0)])


def test_path_refuses_to_cross_a_pin_of_another_net(kit, layout, top):
    cell = ringed(kit, layout)
    place(top, "A", cell, 0.0, 0.0, PAIR)
    place(top, "B", cell, 0.0, -10.0, PAIR)
    with pytest.raises(LayoutError, match=r"^name = .* would touch the pin of (DB|S|GB)"):
        path(top, "A.DA", "B.DA", "Metal2", 0.2)
    assert top.top.shapes(top.index("Metal2.drawing")).size() == 0
    path(top, "A.DA", "B.DA", "Metal3", 0.2)


def test_paths_to_one_pin_share_their_cuts_or_keep_apart(two):
    path(two, "A.DA", "B.DA", "Metal3", 0.2, name="first")
    path(two, "A.DA", "B.DA", "Metal4", 0.2, name="same_cuts")
    assert db.Region(two.top.shapes(two.index("Via2.drawing"))).merged().count() == 2
    with pytest.raises(LayoutError, match=r"^start: a Via2 cut at .* would lie within 0.22 um of the Via2"):
        path(two, "A.DA", "B.DA", "Metal4", 0.3, name="moved_cuts")
    assert "moved_cuts" not in two.marks["paths"]


def test_path_refuses_to_cross_a_path_of_another_net(two):
    path(two, "A.DA", "B.DA", "Metal4", 0.2, name="drains")
    with pytest.raises(LayoutError, match=r"^name = 'sources': Metal4 .* would touch the path drains of D"):
        path(two, "A.S", "B.S", "Metal4", 0.3, name="sources", bend="vh")
    path(two, "A.S", "B.S", "Metal5", 0.3, name="sources", bend="vh")


def test_path_records_what_it_draws(two):
    record = path(two, "A.DA", "B.DA", "Metal3", 0.3, name="d")
    assert two.marks["paths"]["d"] is record
    assert record["net"] == "D" and record["metal"] == "Metal3" and record["width"] == 0.3
    drawn = db.Region(two.top.shapes(two.index("Metal3.drawing")))
    recorded = db.Region()
    for box in layer_boxes(record, "Metal3"):
        recorded.insert(db.Box(*(round(value * 1000) for value in box)))
    assert (drawn ^ recorded).is_empty()


# via stacks

def test_path_climbs_from_metal2_and_drops_from_metal5(kit, layout, top):
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    place(top, "C", mim_array(kit, layout, 5.0, 5.0, 1, 1), 20.0, -10.0, {"PLUS": "P", "MINUS": "D"})
    path(top, "A.DA", "C.MINUS", "Metal3", 0.3)
    assert cut_counts(top) == {"Via1": 0, "Via2": 1, "Via3": 1, "Via4": 1, "TopVia1": 0}


def test_path_drops_from_metal5_to_metal1(kit, layout, top):
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    place(top, "C", mim_array(kit, layout, 5.0, 5.0, 1, 1), 0.0, -10.0, {"PLUS": "P", "MINUS": "VSS"})
    path(top, "C.MINUS", "A.VSS", "Metal1", 0.5)
    # 0.5 um of wire holds one cut of 0.19 um with 0.05 um each side, and a second needs 0.29 um more
    assert cut_counts(top) == {"Via1": 1, "Via2": 1, "Via3": 1, "Via4": 1, "TopVia1": 0}


@pytest.mark.parametrize("width, counts", [
    (1.645, (3, 3, 3, 3, 1)),
    (1.65, (4, 3, 3, 3, 1)),
    (1.725, (4, 3, 3, 3, 1)),
    (1.73, (4, 4, 4, 4, 1)),
    (2.095, (4, 4, 4, 4, 1)),
    (2.1, (4, 4, 4, 4, 2)),
])
def test_stack_through_every_level(kit, layout, top, width, counts):
    # The ring's Metal1 pin is 0.36 um high, so each level holds one row. Four cuts of 0.19 um at 0.29 um need
    # 1.63 um, with 0.01 um of Metal1 at the row's ends (V1.c, the endcaps lie above and below) and 0.05 um
    # of metal each side on the free pads above. Two TopVia1 of 0.42 um at 0.42 um with 0.42 um each side need 2.1 um.
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    rail(top, "VSS", "TopMetal1", -1.0, -8.0, 10.0, -5.0)
    path(top, "A.VSS", "VSS", "TopMetal1", width)
    assert cut_counts(top) == dict(zip(CUTS, counts))
    cuts = db.Region(top.top.shapes(top.index("Via1.drawing")))
    ring = db.Region(db.Box(-1180, -1030, 9980, -670))
    assert (cuts - ring).is_empty()


@pytest.mark.parametrize("rail_bottom, lands", [(-8.0, "Metal1"), (10.0, "Metal2")])
@pytest.mark.parametrize("forward", [True, False])
def test_stack_lands_on_the_nearest_pin_shape(kit, layout, top, rail_bottom, lands, forward):
    # VSS of a ringed mirror is its ring on Metal1 below the row and its source track on Metal2 above it
    place(top, "A", ringed_mirror(kit, layout, "unit_mirror", "nmos", [1]), 0.0, 0.0, {"IN": "IN", "OUT1": "OUT", "VSS": "VSS"})
    rail(top, "VSS", "TopMetal1", 0.0, rail_bottom, 10.0, rail_bottom + 3.0)
    ends = ("A.VSS", "VSS") if forward else ("VSS", "A.VSS")
    record = path(top, *ends, "TopMetal1", 1.64)
    assert bool(layer_boxes(record, "Via1")) == (lands == "Metal1")
    assert layer_boxes(record, "Via2")


def test_stack_refuses_to_pierce_a_bottom_plate(kit, layout, top):
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    place(top, "C", mim_array(kit, layout, 5.0, 5.0, 1, 1), 0.0, -10.0, {"PLUS": "D", "MINUS": "VSS"})
    with pytest.raises(LayoutError, match=r"^end: the via stack's Metal5 pad .* would touch Metal5"):
        path(top, "A.DA", "C.PLUS", "Metal3", 0.3)
    assert cut_counts(top) == dict.fromkeys(CUTS, 0)
    path(top, "A.DA", "C.PLUS", "TopMetal1", 1.64)


@pytest.mark.parametrize("pin, cuts", [
    ((0.0, 0.0, 0.22, 2.0), [(0.015, 1.165, 0.205, 1.355), (0.015, 1.645, 0.205, 1.835)]),
    ((0.0, 0.0, 2.0, 0.22), [(1.165, 0.015, 1.355, 0.205), (1.645, 0.015, 1.835, 0.205)]),
])
def test_stack_puts_the_endcaps_along_a_narrow_pin(kit, layout, top, pin, cuts):
    # A 0.22 um track holds a 0.19 um cut only with the side enclosure across it and the endcaps along it.
    # The 1 um wire ends in the last 1 um of the pin, towards A.
    top.pin("Metal2", "D", *pin)
    place(top, "A", ringed(kit, layout), 20.0, 20.0, PAIR)
    record = path(top, "D", "A.DA", "Metal3", 1.0)
    assert [box for box in layer_boxes(record, "Via2") if box[0] < 5.0] == cuts


def test_stack_refuses_a_pin_too_small_for_a_cut(kit, layout, top):
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    top.pin("Metal2", "D", 20.0, 0.0, 20.2, 0.2)
    with pytest.raises(LayoutError, match=r"^end: the pin .* on Metal2 holds no Via2 cut"):
        path(top, "A.DA", "D", "Metal3", 0.2)


# rails

def test_rail_is_a_port_and_a_pin(top):
    rail(top, "VDD", "Metal3", 0.0, 0.0, 10.0, 0.2)
    assert top.ports == ["VDD"]
    assert top.pins["VDD"] == [("Metal3", (0.0, 0.0, 10.0, 0.2))]
    texts = top.top.shapes(top.index("Metal3.pin")).each(db.Shapes.STexts)
    assert [text.text_string for text in texts] == ["VDD"]


def test_rail_without_a_port_is_a_pin_to_land_on(kit, layout, top):
    rail(top, "VDD", "Metal3", 0.0, 0.0, 10.0, 0.6, port=False)
    assert top.ports == []
    assert top.pins["VDD"] == [("Metal3", (0.0, 0.0, 10.0, 0.6))]
    assert top.top.shapes(top.index("Metal3.pin")).is_empty()
    assert top.top.shapes(top.index("Metal3.drawing")).size() == 1
    label(top, "VDD", "Metal3", 5.0, 0.3)
    assert top.ports == ["VDD"]


def test_rail_without_a_port_still_refuses_a_pin_of_another_net(kit, layout, top):
    rail(top, "VDD", "Metal3", 0.0, 0.0, 10.0, 0.6, port=False)
    with pytest.raises(LayoutError, match="would touch the pin of VDD"):
        rail(top, "VSS", "Metal3", 9.0, 0.0, 12.0, 0.6, port=False)


@pytest.mark.parametrize("metal, least", [("Metal1", "M1_a"), ("Metal5", "Mn_a"), ("TopMetal1", "TM1_a")])
def test_rail_width_least(kit, top, metal, least):
    least = kit.rule(least)
    below = round(least - kit.grid_um, 3)
    with pytest.raises(LayoutError, match=rf"^rail VDD: width {below} um .* below the least {least} um of {metal}"):
        rail(top, "VDD", metal, 0.0, 0.0, 20.0, below)
    with pytest.raises(LayoutError, match=rf"^rail VDD: width {below} um"):
        rail(top, "VDD", metal, 0.0, 0.0, below, 20.0)
    rail(top, "VDD", metal, 0.0, 0.0, 20.0, least)


def test_rail_area_least(kit, top):
    # Metal1 needs 0.09 um2 (M1.d), so a rail of the least width 0.16 um must be 0.565 um long
    assert kit.rule("M1_d") == 0.09 and kit.rule("M1_a") == 0.16
    with pytest.raises(LayoutError, match=r"^rail VDD: 0.0896 um2 between its edges is below the least area 0.09 um2 of Metal1"):
        rail(top, "VDD", "Metal1", 0.0, 0.0, 0.56, 0.16)
    rail(top, "VDD", "Metal1", 0.0, 0.0, 0.565, 0.16)


@pytest.mark.parametrize("argument", ["left", "bottom", "right", "top_edge"])
def test_rail_refuses_an_edge_off_grid(top, argument):
    edges = {"left": 0.0, "bottom": 0.0, "right": 10.0, "top_edge": 1.0}
    edges[argument] += 0.001
    with pytest.raises(LayoutError, match=rf"^{argument} = .* off the 0.005 um grid"):
        rail(top, "VDD", "Metal2", *edges.values())
    assert not top.ports


def test_rail_refuses_edges_in_the_wrong_order(top):
    with pytest.raises(LayoutError, match=r"^right = 0.0 um must lie right of left = 10.0 um"):
        rail(top, "VDD", "Metal2", 10.0, 0.0, 0.0, 1.0)
    with pytest.raises(LayoutError, match=r"^top_edge = 1.0 um must lie above bottom = 1.0 um"):
        rail(top, "VDD", "Metal2", 0.0, 1.0, 10.0, 1.0)


def test_rail_refuses_a_metal(kit, layout, top):
    with pytest.raises(LayoutError, match=r"^metal = 'Metal9' is not a metal"):
        rail(top, "VDD", "Metal9", 0.0, 0.0, 10.0, 1.0)
    lacking = Cell("lacking", without_layer(kit, "Metal4.drawing"), layout)
    with pytest.raises(LayoutError, match=r"^metal = 'Metal4': ihp-sg13g2 has no Metal4.drawing"):
        rail(lacking, "VDD", "Metal4", 0.0, 0.0, 10.0, 1.0)


def test_rail_refuses_a_pin_of_another_net(kit, layout, top):
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    with pytest.raises(LayoutError, match=r"^net = 'VDD': Metal2 .* would touch the pin of S"):
        rail(top, "VDD", "Metal2", 0.0, 1.0, 10.0, 1.3)


# labels

def test_label_is_a_port(kit, layout, top):
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    label(top, "VSS", "Metal1", 4.0, -0.85)
    assert top.ports == ["VSS"]
    for layer in ("Metal1.pin", "Metal1.text"):
        texts = top.top.shapes(top.index(layer)).each(db.Shapes.STexts)
        assert [(text.text_string, text.text_pos.x, text.text_pos.y) for text in texts] == [("VSS", 4000, -850)]
    record = path(top, "VSS", "A.VSS", "Metal1", 0.2)
    assert record["net"] == "VSS"


def test_a_probe_label_is_no_port(kit, layout, top):
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    label(top, "S", "Metal2", 4.0, 1.3, port=False)
    assert top.ports == []
    texts = top.top.shapes(top.index("Metal2.text")).each(db.Shapes.STexts)
    assert [text.text_string for text in texts] == ["S"]
    label(top, "VSS", "Metal1", 4.0, -0.85)
    assert top.ports == ["VSS"]
    assert ".subckt top VSS" in spice(top).splitlines()


def test_label_needs_metal_under_it(kit, layout, top):
    # the ring's Metal1 ends 0.02 um inside its 0.5 um tap, at y = -1.08
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    label(top, "VSS", "Metal1", 4.0, -1.08)
    with pytest.raises(LayoutError, match=r"^x, y = \(4.0, -1.085\) um: no Metal1 of top"):
        label(top, "VSS", "Metal1", 4.0, -1.085)
    with pytest.raises(LayoutError, match=r"^x, y = .* no Metal2 of top"):
        label(top, "VSS", "Metal2", 4.0, -0.85)


@pytest.mark.parametrize("argument", ["x", "y"])
def test_label_refuses_a_point_off_grid(kit, layout, top, argument):
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    point = {"x": 4.0, "y": -0.85}
    point[argument] += 0.001
    with pytest.raises(LayoutError, match=rf"^{argument} = .* off the 0.005 um grid"):
        label(top, "VSS", "Metal1", point["x"], point["y"])


def test_label_refuses_a_metal(kit, layout, top):
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    with pytest.raises(LayoutError, match=r"^metal = 'TopMetal2' is no routing metal"):
        label(top, "VSS", "TopMetal2", 4.0, -0.85)
    lacking = Cell("lacking", without_layer(kit, "Metal1.drawing"), layout)
    place(lacking, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    with pytest.raises(LayoutError, match=r"^metal = 'Metal1': ihp-sg13g2 has no Metal1.drawing"):
        label(lacking, "VSS", "Metal1", 4.0, -0.85)


def test_label_refuses_a_net_of_another_pin(kit, layout, top):
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    with pytest.raises(LayoutError, match=r"^net = 'S': the point \(4.0, -0.85\) lies on the pin of VSS"):
        label(top, "S", "Metal1", 4.0, -0.85)


def test_label_refuses_an_unknown_net(kit, layout, top):
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    with pytest.raises(LayoutError, match=r"^net = 'GND' is no net of top"):
        label(top, "GND", "Metal1", 4.0, -0.85)
    assert not top.ports


# netlist

def flatten(text, name, nets, prefix):
    """(instance path, model, sizes, nets) of every device under subcircuit name"""
    blocks, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = blocks[words[1]] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        else:
            current[1].append(words)

    def walk(name, nets, prefix):
        ports, lines = blocks[name]
        local = dict(zip(ports, nets))
        for words in lines:
            sizes = tuple(sorted(word for word in words[1:] if "=" in word))
            rest = [word for word in words[1:] if "=" not in word]
            model, terminals = rest[-1], [local.get(net, f"{prefix}{net}") for net in rest[:-1]]
            if model in blocks:
                yield from walk(model, terminals, f"{prefix}{words[0]}/")
            else:
                yield (f"{prefix}{words[0]}", model, sizes, tuple(terminals))

    return sorted(walk(name, nets, prefix))


@pytest.fixture(scope="module")
def joined(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    return joined_arrays(kit, layout, "joined")


def test_top_ports_are_its_labels(joined, tmp_path):
    assert joined.ports == ["INN", "INP", "OUT", "VSS", "VDD"]
    write_spice(joined, tmp_path / "joined.spice")
    lines = (tmp_path / "joined.spice").read_text().splitlines()
    assert ".subckt joined INN INP OUT VSS VDD" in lines
    assert [line for line in lines if line.startswith("XN ") or line.startswith("XP ") or line.startswith("XC ")] == [
        "XN INN OUT VSS joined_n", "XP INP OUT VDD joined_p", "XC OUT VSS mim_2x2_w10_l10"]


def test_top_netlist_is_its_cells_joined(joined):
    flat = flatten(spice(joined), joined.name, joined.ports, "")
    placed = []
    for instance in joined.instances:
        cell = instance.cell
        placed += flatten(spice(cell), cell.name, [instance.nets[port] for port in cell.ports], f"X{instance.name}/")
    assert flat == sorted(placed)
    assert len(flat) == 4 + 4 + 4
    assert ("XC/XC0_0", "cap_cmim", ("l=10u", "w=10u"), ("OUT", "VSS")) in flat
    assert ("XP/XX0/XMOUT1", "sg13_lv_pmos", ("l=2u", "ng=8", "w=32u"), ("OUT", "INP", "VDD", "VDD")) in flat


def test_top_paths_use_every_via_level(joined):
    counts = cut_counts(joined)
    assert all(counts[cut] for cut in CUTS), counts
    assert sorted(joined.marks["paths"]) == ["minus", "out", "plus"]
    assert {name: record["net"] for name, record in joined.marks["paths"].items()} == {"minus": "VSS", "out": "OUT", "plus": "OUT"}


# rings of placed cells

def test_placed_rings_are_moved_by_their_placement(joined):
    assert rings_record(joined)["rings"] == []
    record = placed_rings(joined)
    assert [entry["tap"] for entry in record["rings"]] == ["ptap", "ntap"]
    assert record["rings"][1]["box"][0] == round(rings_record(joined.instances[1].cell)["rings"][0]["box"][0] + 60.0, 3)


def test_placed_rings_find_a_gate_outside_every_ring(kit, layout, top, tmp_path):
    bare = mirror(kit, layout, "nmos", 4.0, 4.0, [1])
    place(top, "A", ringed(kit, layout), 0.0, 0.0, PAIR)
    place(top, "M", bare, 0.0, 20.0, {"IN": "IN", "OUT1": "OUT", "S": "VSS", "B": "VSS"})
    top.write(tmp_path / "top.gds")
    for record in (rings_record(top), placed_rings(top)):
        (tmp_path / "top.rings.json").write_text(json.dumps(record))
        found = [violation.line() for violation in rings.check(tmp_path / "top.gds", kit).violations]
        assert found and all("lies in no closed ptap ring" in line for line in found)


def test_write_views_writes_every_view(kit, tmp_path):
    cell = write_views(kit, lambda kit, layout: ringed_pair(kit, layout, "unit", 4), tmp_path, "unit")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["unit.cdl", "unit.gds", "unit.rings.json", "unit.spice"]
    assert json.loads((tmp_path / "unit.rings.json").read_text()) == placed_rings(cell)
