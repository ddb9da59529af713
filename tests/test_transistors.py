import klayout.db as db
import pytest

from olotiler import LayoutError
from olotiler.arrays import ringed
from olotiler.route import least_width
from olotiler.transistors import stack, transistor


def region(cell, kit, layer):
    return db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*kit.layer(layer)))).merged()


def devices(cell):
    return {device.name: device for device in cell.devices}


@pytest.mark.parametrize("rows", [1, 2, 3, 4])
def test_folded_device_keeps_its_total_width(kit, layout, rows):
    cell = transistor(kit, layout, "nmos", 2.0, 0.13, 12, rows)
    device = devices(cell)["M"]
    assert (device.params["w"], device.params["ng"], device.params["l"]) == (24.0, 12, 0.13)
    assert device.nets == {"d": "D", "g": "G", "s": "S", "b": "B"}
    assert len(cell.marks["rows"]) == rows
    assert devices(cell)["MDL"].params["ng"] == rows


@pytest.mark.parametrize("fingers, rows", [(7, 2), (10, 3), (9, 4), (5, 6)])
def test_rows_must_share_the_fingers_evenly(kit, layout, fingers, rows):
    with pytest.raises(LayoutError, match=f"rows = {rows} cannot share fingers = {fingers}"):
        transistor(kit, layout, "nmos", 2.0, 0.13, fingers, rows)


@pytest.mark.parametrize("arguments, words", [
    ({"fingers": 0}, "fingers must be at least 1"),
    ({"fingers": 2.5}, "fingers must be a whole number"),
    ({"rows": 0}, "rows must be at least 1"),
    ({"rows": "2"}, "rows must be a whole number"),
    ({"dummy": "D"}, "dummy must be one of S, B"),
    ({"kind": "nfet"}, "kind must be one of"),
    ({"l": 0.12}, "l = 0.12 um"),
    ({"w": 2.001}, "w = 2.001 um is off"),
])
def test_bad_arguments_name_themselves(kit, layout, arguments, words):
    call = {"kind": "nmos", "w": 2.0, "l": 0.13, "fingers": 4, "rows": 1, "dummy": "S", **arguments}
    with pytest.raises(LayoutError, match=words):
        transistor(kit, layout, call["kind"], call["w"], call["l"], call["fingers"], call["rows"], call["dummy"])


@pytest.mark.parametrize("dummy, tracks", [("S", 2), ("B", 3)])
def test_least_width_one_grid_step_either_side(kit, layout, dummy, tracks):
    least = least_width(kit.draw, tracks)
    with pytest.raises(LayoutError, match=f"w = {least - 0.005:g} um holds no {tracks} Metal2 tracks"):
        transistor(kit, layout, "nmos", round(least - 0.005, 3), 0.13, 2, dummy=dummy)
    transistor(kit, layout, "nmos", least, 0.13, 2, dummy=dummy)


def test_even_rows_put_every_dummy_terminal_on_s(kit, layout):
    found = devices(transistor(kit, layout, "nmos", 2.0, 0.13, 8, 2))
    for name in ("MDL", "MDR"):
        assert found[name].nets == {"d": "S", "g": "S", "s": "S", "b": "B"}
        assert found[name].dummy


def test_odd_row_ends_its_right_dummy_on_d(kit, layout):
    found = devices(transistor(kit, layout, "nmos", 2.0, 0.13, 5))
    assert found["MDL"].nets == {"d": "S", "g": "S", "s": "S", "b": "B"}
    assert found["MDR"].nets == {"d": "D", "g": "S", "s": "S", "b": "B"}


def test_dummies_on_the_bulk_get_their_own_track(kit, layout):
    cell = transistor(kit, layout, "nmos", 2.0, 0.13, 4, 2, dummy="B")
    assert set(cell.marks["tracks"]) == {"D", "S", "B"}
    assert devices(cell)["MDL"].nets == {"d": "S", "g": "B", "s": "B", "b": "B"}
    assert set(cell.marks["trunks"]) == {"D", "S", "B", "G"}


def test_rows_are_joined_on_metal3_trunks(kit, layout):
    cell = transistor(kit, layout, "nmos", 2.0, 0.13, 12, 3)
    trunks = cell.marks["trunks"]
    assert set(trunks) == {"D", "S", "G"}
    xs = sorted(x for x, _, _ in trunks.values())
    assert all(right - left >= 0.3 + 0.21 for left, right in zip(xs, xs[1:]))
    cuts = region(cell, kit, "Via2.drawing")
    assert cuts.count() == 3 * 3
    for net, (x, low, high) in trunks.items():
        ys = [track[net][1] for track in cell.marks["row_tracks"]] if net != "G" else None
        if ys:
            assert low == min(ys) and high == max(ys)
    one_row = transistor(kit, layout, "nmos", 2.0, 0.13, 12)
    assert "trunks" not in one_row.marks
    assert region(one_row, kit, "Via2.drawing").is_empty()


def test_pmos_rows_share_one_well(kit, layout):
    cell = transistor(kit, layout, "pmos", 2.0, 0.13, 8, 2)
    wells = region(cell, kit, "NWell.drawing")
    assert wells.count() == 1
    assert (region(cell, kit, "Activ.drawing") - wells).is_empty()


def test_stack_shares_its_middle_strip(kit, layout):
    cell = stack(kit, layout, "nmos", (2.25, 0.13, 20), (2.0, 0.13, 5))
    found = devices(cell)
    assert found["ML"].nets == {"d": "N", "g": "GL", "s": "S", "b": "B"}
    assert found["MU"].nets == {"d": "D", "g": "GU", "s": "N", "b": "B"}
    assert (found["ML"].params["w"], found["ML"].params["ng"]) == (45.0, 20)
    assert (found["MU"].params["w"], found["MU"].params["ng"]) == (10.0, 5)
    assert cell.ports == ["D", "GU", "GL", "S", "B"]
    low, up = cell.marks["rows"]
    assert low.strip_x(len(low.strips) - 1) == up.strip_x(0)
    assert low.strips[-1] == up.strips[0] == "N"


@pytest.mark.parametrize("lower, upper", [((2.25, 0.13, 3), (2.0, 0.2, 2)), ((2.0, 0.2, 2), (2.25, 0.13, 3))])
def test_stack_contacts_keep_to_the_narrower_width(kit, layout, lower, upper):
    cell = stack(kit, layout, "nmos", lower, upper)
    low, _ = cell.marks["rows"]
    shared = low.strip_x(len(low.strips) - 1)
    column = region(cell, kit, "Cont.drawing") & db.Region(db.Box(round(shared * 1000) - 100, -1000, round(shared * 1000) + 100, 5000))
    assert not column.is_empty()
    assert column.bbox().top <= 2000 - 70
    assert region(cell, kit, "Activ.drawing").count() == 1


@pytest.mark.parametrize("lower, upper, words", [
    ((2.0, 0.13), (2.0, 0.13, 1), "lower must be a"),
    ((2.0, 0.13, 1), "2, 0.13, 1", "upper must be a"),
    ((2.0, 0.13, 0), (2.0, 0.13, 1), "lower: fingers must be at least 1"),
    ((2.0, 0.13, 1), (2.0, 0.11, 1), "upper: l = 0.11 um"),
])
def test_stack_bad_sizes_name_the_device(kit, layout, lower, upper, words):
    with pytest.raises(LayoutError, match=words):
        stack(kit, layout, "nmos", lower, upper)


def test_stack_least_width_one_grid_step_below(kit, layout):
    least = least_width(kit.draw, 3, pin_below=True)
    with pytest.raises(LayoutError, match=f"upper: w = {least - 0.005:g} um"):
        stack(kit, layout, "nmos", (2.0, 0.13, 1), (round(least - 0.005, 3), 0.13, 1))
    stack(kit, layout, "nmos", (2.0, 0.13, 1), (least, 0.13, 1))


def test_same_parameters_give_the_same_cell(kit, layout):
    first = transistor(kit, layout, "nmos", 2.0, 0.13, 4, name="m")
    assert transistor(kit, layout, "nmos", 2.0, 0.13, 4, name="m") is first
    with pytest.raises(LayoutError, match="other parameters"):
        transistor(kit, layout, "nmos", 2.0, 0.13, 8, name="m")


def test_folded_device_in_a_ring(kit, layout):
    cell = transistor(kit, layout, "nmos", 2.0, 0.13, 6, 3, dummy="B")
    top = ringed(kit, layout, "ring", [(cell, {"D": "D", "G": "G", "S": "S", "B": "VSS"}, ["B"])])
    assert top.ports == ["D", "G", "S", "VSS"]
