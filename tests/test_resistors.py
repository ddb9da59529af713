import re
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

import build
from olotiler import LayoutError
from olotiler.arrays import rings_record
from olotiler.kits import sg13g2
from olotiler.netlist import spice
from olotiler.resistors import gap_limits, resistor_string, rl_bank, strap_length
from support import edit_rules, schematic_run
from worst import read_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tiles" / "rlbank.sp"
BANKS = ["rlbank_s4", "rlbank_p3"]
FIGURES = ["rlbank_s4_r1_ohm", "rlbank_p3_r1_ohm", "rlbank_s4_hm_err_pct", "rlbank_s4_ml_err_pct", "rlbank_p3_hm_err_pct", "rlbank_p3_ml_err_pct"]


def region(layout, cell, kit, name):
    return db.Region(cell.top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def resistance(devices, driven, floating=()):
    """unit-free resistance from OUT to the driven ports, by nodal analysis in exact fractions"""
    nodes = sorted({device.nets[end] for device in devices if not device.dummy for end in ("plus", "minus")} - {"OUT"} - set(driven))
    index = {node: number for number, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[Fraction(0)] * (size + 1) for _ in range(size)]
    for device in devices:
        if device.dummy:
            continue
        ends = [device.nets["plus"], device.nets["minus"]]
        potentials = [1 if net in driven else 0 if net == "OUT" else None for net in ends]
        for this, other, known in ((0, 1, potentials[1]), (1, 0, potentials[0])):
            if potentials[this] is not None:
                continue
            row = index[ends[this]]
            matrix[row][row] += 1
            if known is None:
                matrix[row][index[ends[other]]] -= 1
            else:
                matrix[row][size] += known
    for column in range(size):
        pivot = next(row for row in range(column, size) if matrix[row][column] != 0)
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column and matrix[row][column] != 0:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
    voltage = {node: matrix[index[node]][size] / matrix[index[node]][index[node]] for node in nodes}
    current = Fraction(0)
    for device in devices:
        if device.dummy or "OUT" not in (device.nets["plus"], device.nets["minus"]):
            continue
        other = device.nets["minus"] if device.nets["plus"] == "OUT" else device.nets["plus"]
        current += 1 if other in driven else voltage[other]
    return 1 / current


@pytest.mark.parametrize("branches", [[(4, 1), (4, 1), (2, 1)], [(3, 1), (3, 1), (3, 2)], [(5, 1), (2, 3)], [(1, 1), (1, 1), (1, 1), (1, 2)]])
def test_branches_give_their_values(kit, layout, branches):
    cell = rl_bank(kit, layout, 1.0, 2.0, branches)
    ports = cell.ports[1:-1]
    assert cell.ports[0] == "OUT" and cell.ports[-1] == "B"
    assert ports == ["FIX"] + [f"SW{index}" for index in range(1, len(branches))]
    for port, (series, parallel) in zip(ports, branches):
        assert resistance(cell.devices, {port}) == Fraction(series, parallel)
    conductance = sum(Fraction(parallel, series) for series, parallel in branches)
    assert resistance(cell.devices, set(ports)) == 1 / conductance


def test_device_count_and_dummies(kit, layout):
    cell = rl_bank(kit, layout, 1.0, 2.0, [(4, 1), (4, 1), (3, 2)])
    working = [device for device in cell.devices if not device.dummy]
    dummies = [device for device in cell.devices if device.dummy]
    assert len(working) == 14
    assert len(dummies) == 2
    assert all(set(device.nets.values()) == {"B"} for device in dummies)
    text = spice(cell)
    assert "m=" not in text
    assert len(re.findall(r"^XR\S+ \S+ \S+ B rppd w=1u l=2u b=0$", text, re.M)) == 16


def test_drawn_segments(kit, layout):
    cell = rl_bank(kit, layout, 1.0, 2.0, [(2, 1), (2, 1)])
    bodies = region(layout, cell, kit, "PolyRes.drawing")
    assert bodies.count() == 6
    for body in bodies.each():
        box = body.bbox()
        assert (box.width(), box.height()) == (1000, 2000)
    contacts = region(layout, cell, kit, "Cont.drawing")
    salicide = region(layout, cell, kit, "SalBlock.drawing")
    poly = region(layout, cell, kit, "GatPoly.drawing")
    gap = round(kit.rule("Rppd_c") * 1000)
    head_contacts = contacts & poly
    assert head_contacts.count() > 0
    assert (head_contacts.sized(gap - 1) & salicide).is_empty()
    assert not (head_contacts.sized(gap + 1) & salicide).is_empty()
    implant = round(kit.rule("Rppd_b") * 1000)
    assert (poly.sized(implant) - region(layout, cell, kit, "pSD.drawing")).is_empty()
    assert (poly.sized(round(kit.rule("Rppd_d") * 1000)) - region(layout, cell, kit, "EXTBlock.drawing")).is_empty()


@pytest.mark.parametrize("arguments, words", [
    ((0.495, 2.0, [(2, 1), (2, 1)]), "w = 0.495"),
    ((1.0, 0.495, [(2, 1), (2, 1)]), "l = 0.495"),
    ((1.002, 2.0, [(2, 1), (2, 1)]), "grid"),
    ((1.0, 2.0, [(2, 1)]), "switched branch"),
    ((1.0, 2.0, [(2, 1), (0, 1)]), "branches[1] series"),
    ((1.0, 2.0, [(2, 1), (2, 1.5)]), "branches[1] parallel"),
    ((1.0, 2.0, "22"), "branches"),
    ((1.0, 2.0, [(2, 1), (2, 1, 1)]), "branches[1]"),
])
def test_bad_arguments(kit, layout, arguments, words):
    with pytest.raises(LayoutError, match=re.escape(words)):
        rl_bank(kit, layout, *arguments)
    assert not list(layout.each_cell())


def test_gap_limits(kit):
    assert gap_limits(kit) == [(0.18, 0.36), (0.82, None)]


def test_gap_limits_follow_the_implant_margin(kit, tmp_path):
    # implant margin wider than the salicide margin, the other order from the kit's
    edit_rules(kit, tmp_path, lambda rules: rules.update(Rppd_b=0.25, Rppd_d=0.22))
    assert gap_limits(sg13g2.load(tmp_path)) == [(0.18, 0.4), (0.82, None)]


# 0.4 was accepted before, and fails pSD.b and EXTB.b in the kit's deck
@pytest.mark.parametrize("gap, rule", [(0.175, "Gat.b"), (0.365, "pSD.b"), (0.4, "EXTB.b"), (0.45, "Sal.b"), (0.815, "Sal.b")])
def test_gap_refused(kit, layout, gap, rule):
    for draw in (lambda: rl_bank(kit, layout, 1.0, 2.0, [(2, 1), (2, 1)], gap=gap),
                 lambda: resistor_string(kit, layout, 1.0, 2.0, 2, gap=gap)):
        with pytest.raises(LayoutError, match=re.escape(f"gap = {gap} um") + ".*" + re.escape(rule)):
            draw()
    assert not list(layout.each_cell())


@pytest.mark.parametrize("gap", [0.18, 0.36, 0.82])
def test_gap_accepted(kit, layout, gap):
    bank = rl_bank(kit, layout, 1.0, 2.0, [(2, 1), (2, 1)], gap=gap)
    string = resistor_string(kit, layout, 1.0, 2.0, 2, gap=gap)
    for cell in (bank, string):
        bodies = sorted(box.bbox().left for box in region(layout, cell, kit, "PolyRes.drawing").each())
        assert bodies[1] - bodies[0] == round((1.0 + gap) * 1000)


def test_least_width(kit, layout):
    with pytest.raises(LayoutError, match="w = 0.495"):
        rl_bank(kit, layout, 0.495, 4.0, [(4, 1), (4, 1), (2, 1)])
    with pytest.raises(LayoutError, match="w = 0.495"):
        resistor_string(kit, layout, 0.495, 4.0, 1)
    assert not list(layout.each_cell())
    assert rl_bank(kit, layout, 0.5, 4.0, [(4, 1), (4, 1), (2, 1)])
    assert resistor_string(kit, layout, 0.5, 4.0, 1)


def test_strap_length(kit):
    assert strap_length(kit, 0.3) == 0.48
    assert strap_length(kit, 1.0) == 0.29


@pytest.mark.parametrize("w, branches", [(0.5, [(3, 1), (1, 1), (1, 1)]), (0.5, [(2, 1), (2, 1)]), (2.0, [(4, 1), (4, 1), (2, 1)])])
def test_end_straps_keep_metal2_rules(kit, layout, w, branches):
    cell = rl_bank(kit, layout, w, 4.0, branches)
    metal2 = region(layout, cell, kit, "Metal2.drawing")
    assert metal2.space_check(round(kit.rule("Mn_b") * 1000)).is_empty()
    assert all(strap.area() >= round(kit.rule("Mn_d") * 1e6) for strap in metal2.each())


def test_end_straps_too_close(kit, layout):
    # ends of different branches in neighbouring columns, 0.85 um apart
    with pytest.raises(LayoutError, match=r"track = 0.22 um.*M2.b"):
        rl_bank(kit, layout, 0.5, 4.0, [(3, 1), (1, 1), (1, 1)], track=0.22)
    assert not list(layout.each_cell())
    assert rl_bank(kit, layout, 0.5, 4.0, [(3, 1), (1, 1), (1, 1)], track=0.225)


def test_repeated_call(kit, layout):
    first = rl_bank(kit, layout, 1.0, 2.0, [(2, 1), (2, 1)], name="bank")
    assert rl_bank(kit, layout, 1.0, 2.0, [(2, 1), (2, 1)], name="bank") is first
    with pytest.raises(LayoutError, match="other parameters"):
        rl_bank(kit, layout, 1.0, 2.0, [(2, 1), (3, 1)], name="bank")


def hand_segment(w, l):
    """rppd at tt from the model card: body rsh l / (w + xw) and a head of rzspec / w at each end"""
    return 260.0 * l / (w + 0.006) + 2 * 35e-6 / (w * 1e-6)


def test_schematic_banks_match_hand_values(kit, tiles, tmp_path):
    output = schematic_run(kit, tmp_path, "rl bank bench on the schematic at tt", [("cornerRES.lib", "res_typ")], ["r3_cmc.osdi"],
                           [tiles / f"{name}.spice" for name in BANKS], DECK)
    figures = read_figures(output, FIGURES)
    layout = db.Layout()
    layout.dbu = 0.001
    for name in BANKS:
        cell = build.TILES[name](kit, layout)
        w, l = cell.marks["unit"]
        series, parallel = cell.marks["branches"][0]
        assert figures[f"{name}_r1_ohm"] == pytest.approx(hand_segment(w, l) * series / parallel, rel=0.01)
        assert abs(figures[f"{name}_hm_err_pct"]) < 0.05
        assert abs(figures[f"{name}_ml_err_pct"]) < 0.05


def string_lines(cell):
    return [line for line in spice(cell).splitlines() if line.startswith("X")]


def test_string_netlist(kit, layout):
    cell = resistor_string(kit, layout, 2.0, 8.0, 3, parallel=2, name="rs")
    assert cell.ports == ["PLUS", "MINUS", "B"]
    assert ".subckt rs PLUS MINUS B" in spice(cell)
    assert string_lines(cell) == [
        "XR0_0 PLUS n0_1 B rppd w=2u l=8u b=0",
        "XR0_1 n0_1 n0_2 B rppd w=2u l=8u b=0",
        "XR0_2 n0_2 MINUS B rppd w=2u l=8u b=0",
        "XR1_0 PLUS n1_1 B rppd w=2u l=8u b=0",
        "XR1_1 n1_1 n1_2 B rppd w=2u l=8u b=0",
        "XR1_2 n1_2 MINUS B rppd w=2u l=8u b=0",
        "XRDL B B B rppd w=2u l=8u b=0",
        "XRDR B B B rppd w=2u l=8u b=0",
    ]
    assert [device.dummy for device in cell.devices] == [False] * 6 + [True] * 2


def test_single_segment_string(kit, layout):
    cell = resistor_string(kit, layout, 0.5, 40.0, 1)
    assert string_lines(cell)[0] == "XR0_0 PLUS MINUS B rppd w=0.5u l=40u b=0"
    assert region(layout, cell, kit, "PolyRes.drawing").count() == 3


@pytest.mark.parametrize("series, below", [(1, True), (2, False), (3, True), (20, False)])
def test_minus_side(kit, layout, series, below):
    cell = resistor_string(kit, layout, 2.0, 8.0, series)
    (_, plus), = cell.pins["PLUS"]
    (_, minus), = cell.pins["MINUS"]
    assert plus[1] > 8.0
    assert (minus[3] < 0) == below and (minus[1] > plus[3]) != below


def test_fold(kit, layout):
    cell = resistor_string(kit, layout, 0.5, 40.0, 1, fold=10.0, name="string_rb")
    assert string_lines(cell) == [
        "XR0_0 PLUS n0_1 B rppd w=0.5u l=10u b=0",
        "XR0_1 n0_1 n0_2 B rppd w=0.5u l=10u b=0",
        "XR0_2 n0_2 n0_3 B rppd w=0.5u l=10u b=0",
        "XR0_3 n0_3 MINUS B rppd w=0.5u l=10u b=0",
        "XRDL B B B rppd w=0.5u l=10u b=0",
        "XRDR B B B rppd w=0.5u l=10u b=0",
    ]
    bodies = [body.bbox() for body in region(layout, cell, kit, "PolyRes.drawing").each()]
    assert len(bodies) == 6 and all(body.height() == 10000 for body in bodies)
    assert sum(device.params["l"] for device in cell.devices if not device.dummy) == 40.0
    assert cell.marks["columns"] == 4


@pytest.mark.parametrize("l, fold, columns", [(10.0, 10.0, 1), (10.0, 9.995, 2), (10.0, 20.0, 1), (7.5, 2.5, 3), (1.0, 0.5, 2)])
def test_fold_columns(kit, layout, l, fold, columns):
    cell = resistor_string(kit, layout, 1.0, l, 2, fold=fold)
    assert cell.marks["columns"] == columns
    assert len([device for device in cell.devices if not device.dummy]) == 2 * columns
    assert {device.params["l"] for device in cell.devices} == {round(l / columns, 3)}


@pytest.mark.parametrize("arguments, options, words", [
    ((0.5, 20.005, 1), {"fold": 10.0}, "l = 20.005"),
    ((0.5, 0.6, 1), {"fold": 0.5}, "fold = 0.5"),
    ((0.5, 40.0, 1), {"fold": 0.495}, "fold = 0.495"),
    ((0.5, 40.0, 1), {"fold": 10.002}, "fold = 10.002"),
    ((0.5, 40.0, 1), {"fold": "10"}, "fold must be a number"),
    ((0.5, 40.0, 0), {}, "series must be at least 1"),
    ((0.5, 40.0, 1.5), {}, "series must be a whole number"),
    ((0.5, 40.0, None), {}, "series must be a whole number"),
    ((0.5, 40.0, 1), {"parallel": 0}, "parallel must be at least 1"),
    ((0.5, 40.0, 1), {"parallel": 2.5}, "parallel must be a whole number"),
    ((0.5, 0.495, 1), {}, "l = 0.495"),
    (("0.5", 40.0, 1), {}, "w must be a number"),
    ((0.5, 40.0, 1), {"gap": "0.35"}, "gap must be a number"),
    ((0.5, 40.0, 1), {"track": 0.205}, "track = 0.205"),
])
def test_string_bad_arguments(kit, layout, arguments, options, words):
    with pytest.raises(LayoutError, match=re.escape(words)):
        resistor_string(kit, layout, *arguments, **options)
    assert not list(layout.each_cell())


def test_string_needs_layout_and_series(kit):
    with pytest.raises(LayoutError, match="layout must be"):
        resistor_string(kit, None, 0.5, 40.0, 1)
    with pytest.raises(TypeError, match="series"):
        resistor_string(kit, db.Layout(), 0.5, 40.0)


def test_string_ring_record(kit, layout):
    cell = resistor_string(kit, layout, 2.0, 8.0, 20, name="string_rdr")
    tap, inner, width = cell.marks["ring"]
    record = rings_record(cell)
    assert record == {"cell": "string_rdr", "rings": [{"tap": "ptap", "box": list(inner), "width": width}], "tap_rows": []}
    box = region(layout, cell, kit, "Activ.drawing").bbox()
    assert (box.left, box.bottom, box.right, box.top) == tuple(round(value * 1000) for value in
                                                                (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width))


def test_string_repeated_call(kit, layout):
    first = resistor_string(kit, layout, 0.5, 40.0, 1, fold=10.0, name="rb")
    assert resistor_string(kit, layout, 0.5, 40.0, 1, fold=10.0, name="rb") is first
    with pytest.raises(LayoutError, match="other parameters"):
        resistor_string(kit, layout, 0.5, 40.0, 1, fold=20.0, name="rb")
