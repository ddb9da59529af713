import re
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

import build
from olotiler import LayoutError
from olotiler.netlist import spice
from olotiler.resistors import rl_bank
from support import schematic_run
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


def test_salicide_gap(kit, layout):
    with pytest.raises(LayoutError, match="gap = 0.45"):
        rl_bank(kit, layout, 1.0, 2.0, [(2, 1), (2, 1)], gap=0.45)
    assert rl_bank(kit, layout, 1.0, 2.0, [(2, 1), (2, 1)], gap=0.4)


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
