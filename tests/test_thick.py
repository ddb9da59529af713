import re

import klayout.db as db
import pytest

from olotiler import LayoutError, pair
from olotiler.netlist import spice


def region(layout, cell, kit, name):
    return db.Region(cell.top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


@pytest.mark.parametrize("kind, least", [("nmos_hv", 0.45), ("pmos_hv", 0.4)])
def test_least_length(kit, layout, kind, least):
    with pytest.raises(LayoutError, match=f"at least {least} um for {kind}"):
        pair(kit, layout, kind, 2.0, round(least - 0.01, 2), 4)
    assert pair(kit, layout, kind, 2.0, least, 4)


@pytest.mark.parametrize("kind, model", [("nmos_hv", "sg13_hv_nmos"), ("pmos_hv", "sg13_hv_pmos")])
def test_thick_oxide_covers_the_devices(kit, layout, kind, model):
    cell = pair(kit, layout, kind, 2.0, 0.5, 8)
    activ = region(layout, cell, kit, "Activ.drawing")
    gates = region(layout, cell, kit, "GatPoly.drawing") & activ
    oxide = region(layout, cell, kit, "ThickGateOx.drawing")
    assert oxide.count() == 1
    assert (activ.sized(round(kit.rule("TGO_a") * 1000)) - oxide).is_empty()
    assert (gates.sized(round(kit.rule("TGO_c") * 1000)) - oxide).is_empty()
    if kind == "pmos_hv":
        assert (activ.sized(round(kit.rule("NW_c1") * 1000)) - region(layout, cell, kit, "NWell.drawing")).is_empty()
    lines = [line for line in spice(cell).splitlines() if line.startswith("X")]
    assert lines and all(re.search(rf" {model} w=\S+ l=0.5u ng=\d+$", line) for line in lines)


def test_thin_oxide_has_none(kit, layout):
    cell = pair(kit, layout, "nmos", 2.0, 0.5, 4)
    assert region(layout, cell, kit, "ThickGateOx.drawing").is_empty()
