import re

import klayout.db as db
import pytest

from olotiler import LayoutError
from olotiler.arrays import pair
from olotiler.netlist import spice, subckt

import build

PORTS = {
    "pair_n4": "DA DB GA GB S VSS",
    "pair_n8": "DA DB GA GB S VSS",
    "pair_nmin": "DA DB GA GB S VSS",
    "pair_pmin": "DA DB GA GB S VDD",
    "mirror_n3": "IN OUT1 VSS",
    "mirror_n23": "IN OUT1 OUT2 VSS",
    "mirror_n4": "IN OUT1 VSS",
    "mirror_n8": "IN OUT1 VSS",
    "mirror_p4": "IN OUT1 VDD",
    "mirror_p8": "IN OUT1 VDD",
    "stack_n": "IN1 OUT1 OUT2 IN2 OUT3 VSS",
    "pair_n4s": "DA DB GA GB VSS",
    "mos_n15r3": "D G S VSS",
    "mos_p16r2": "D G S VDD",
    "stack_m1mc": "D GU GL S VSS",
    "pair_hvn4": "DA DB GA GB S VSS",
    "pair_hvp4": "DA DB GA GB S VDD",
    "rlbank_s4": "OUT FIX SW1 SW2 B",
    "rlbank_p3": "OUT FIX SW1 SW2 B",
    "rlbank_min": "OUT FIX SW1 SW2 B",
    "string_rb": "PLUS MINUS B",
    "string_rdr": "PLUS MINUS B",
    "mim_2x2": "PLUS MINUS",
    "mim_3x4": "PLUS MINUS",
    "top_join": "INN INP OUT VSS VDD",
}


def test_every_tile_is_listed():
    assert set(build.TILES) == set(PORTS)


@pytest.mark.parametrize("name", sorted(PORTS))
def test_top_ports_in_stated_order(tiles, name):
    text = (tiles / f"{name}.spice").read_text()
    assert re.search(rf"^\.subckt {name} (.*)$", text, re.M).group(1) == PORTS[name]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_no_multiplier_on_any_line(tiles, name):
    for line in (tiles / f"{name}.spice").read_text().splitlines():
        assert not re.search(r"\bm\s*=", line, re.I), line


def test_device_lines_follow_the_placement(kit, layout):
    cell = pair(kit, layout, "nmos", 2.0, 0.5, 8)
    lines = [line for line in subckt(cell).splitlines() if line.startswith("X")]
    assert len(lines) == len(cell.devices) == 4
    assert lines[0] == "XMA DA GA S B sg13_lv_nmos w=16u l=0.5u ng=8"
    assert lines[1] == "XMB DB GB S B sg13_lv_nmos w=16u l=0.5u ng=8"
    assert subckt(cell).splitlines()[0] == ".subckt pair_nmos_w2_l0p5_f8 DA DB GA GB S B"


@pytest.mark.parametrize("name", sorted(PORTS))
def test_drawn_gates_match_the_netlist(tiles, name, kit):
    layout = db.Layout()
    layout.read(str(tiles / f"{name}.gds"))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("GatPoly.drawing"))))
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Activ.drawing"))))
    gates = (poly & activ).merged().count()
    fingers = sum(int(value) for value in re.findall(r"\bng=(\d+)", (tiles / f"{name}.spice").read_text()))
    assert gates == fingers


def test_port_listed_twice_is_refused(kit, layout):
    cell = pair(kit, layout, "nmos", 2.0, 0.5, 4)
    cell.ports = ["DA", "DA", "GA", "GB", "S", "B"]
    with pytest.raises(LayoutError, match="twice"):
        spice(cell)


def test_instance_with_open_port_is_refused(kit, layout):
    from olotiler.cell import Cell

    child = pair(kit, layout, "nmos", 2.0, 0.5, 4)
    parent = Cell("parent", kit, layout)
    with pytest.raises(LayoutError, match="GB"):
        parent.place("X0", child, 0, 0, {"DA": "A", "DB": "B", "GA": "C", "S": "D", "B": "E"})


def test_records_are_summed_from_the_drawn_fingers(kit, layout):
    from olotiler.arrays import placed_devices
    from olotiler.primitives import Finger, Row

    fingers = [Finger("MDL", "S", "S", "D", "bottom"), Finger("MA", "G", "D", "S"), Finger("MA", "G", "S", "D"), Finger("MDR", "S", "D", "S", "bottom")]
    row = Row("nmos", 2.0, 0.5, 0.0, 0.0, 0.88, fingers, [], kit.draw)
    cell = pair(kit, layout, "nmos", 2.0, 0.5, 4)
    devices = placed_devices(cell, row, "S", "B")
    assert [(device.name, device.params["ng"], device.params["w"], device.nets["d"]) for device in devices] == [
        ("MA", 2, 4.0, "D"), ("MDL", 1, 2.0, "D"), ("MDR", 1, 2.0, "D")]
    row.fingers[2] = Finger("MA", "G", "S", "X")
    with pytest.raises(LayoutError, match="different nets"):
        placed_devices(cell, row, "S", "B")
    row.fingers[2] = Finger("MA", "G", "X", "Y")
    with pytest.raises(LayoutError, match="no strip on S"):
        placed_devices(cell, row, "S", "B")
