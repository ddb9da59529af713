import sys
from pathlib import Path

from olotiler import load_kit
from olotiler.cell import Cell, snap
from olotiler.netlist import write_spice
from olotiler.top import label, path, place, placed_instance, rail, write_views

import blocks
from sizing import schematic

GAP = 3.0
TM1 = 1.64

# the channel between the rf row and the bias block, heights above the rf row in um
CHANNEL = 9.0
VDD_RAIL = (1.5, 4.5)
VSS_RAIL = (5.5, 7.0)

# the space under the rf row, down to the coupling arrays' top edges
UNDER_VSS = (-3.0, -1.5)

# the input rail on the coupling arrays' top plates, depths below their top edge in um
RFIN_RAIL = (1.5, 5.0)
ARRAYS_TOP = -6.7


def centre(cell, port, metal):
    """centre of a port's pin in the cell's own coordinates"""
    for shape_metal, box in cell.pins[port]:
        if shape_metal == metal:
            return blocks.middle(box)
    raise KeyError(f"{cell.name}.{port} has no {metal} pin")


def put(top, name, cell, left, bottom):
    """a block placed with the lower left corner of its extent at (left, bottom)"""
    extent = cell.extent()
    place(top, name, cell, snap(left - extent[0]), snap(bottom - extent[1]), blocks.join_nets(cell.name, cell))
    return placed_box(top, name)


def placed_box(top, name):
    return blocks.moved(top, name, placed_instance(top, name).cell.extent())


def lna(kit, layout):
    top = Cell("lna", kit, layout)
    cells = {name: make(kit, layout) for name, make in blocks.BLOCKS.items()}
    size = lambda name, axis: cells[name].extent()[axis + 2] - cells[name].extent()[axis]
    local = lambda name, port, metal, axis: centre(cells[name], port, metal)[axis] - cells[name].extent()[axis]
    at = lambda name, port, metal: blocks.pin_centre(top, name, port, metal)
    edge = lambda name, port, metal, side: blocks.port_box(top, name, port, metal)[side]

    # rf row: the inverter under the bias block's GP pin, the gate array left of it,
    # the stage right of it with its RFOUT level with the load's OUT
    inverter_left = snap(local("lna_bias", "GP", "Metal2", 0) - local("lna_inverter", "GP", "Metal3", 0))
    inverter = put(top, "INV", cells["lna_inverter"], inverter_left, 0.0)
    put(top, "CG", cells["lna_cg"], snap(inverter[0] - GAP - size("lna_cg", 0)), 0.0)
    stage_bottom = snap(local("lna_load", "RFOUT", "Metal2", 1) - local("lna_stage", "RFOUT", "Metal2", 1))
    stage = put(top, "STAGE", cells["lna_stage"], snap(inverter[2] + GAP), stage_bottom)
    load = put(top, "LOAD", cells["lna_load"], snap(stage[2] + 1.0), 0.0)

    # bias and decoupling above a channel for the supply rails
    row = max(placed_box(top, name)[3] for name in ("INV", "CG", "STAGE", "LOAD"))
    high = snap(row + CHANNEL)
    bias = put(top, "BIAS", cells["lna_bias"], 0.0, high)
    decoupling = put(top, "CR", cells["lna_cr"], snap(bias[2] + GAP), high)
    cascode = put(top, "CC", cells["lna_cc"], snap(bias[0] - GAP - size("lna_cc", 0)), high)

    # coupling arrays below, each under the inverter gate it drives
    gn = at("INV", "GN", "Metal3")[0]
    cn = put(top, "CN", cells["lna_cn"], snap(gn + 2.0 - size("lna_cn", 0)), snap(ARRAYS_TOP - size("lna_cn", 1)))
    cp = put(top, "CP", cells["lna_cp"], snap(cn[2] + GAP), snap(ARRAYS_TOP - size("lna_cp", 1)))

    # ports in the pin table's order; each supply is labelled once, on the inverter's own bus,
    # so that the port node lies next to the largest current and the rails carry the rest
    label(top, "VDD", "Metal5", *at("INV", "VDD", "Metal5"))
    label(top, "VSS", "Metal5", *at("INV", "VSS", "Metal5"))
    right = snap(load[2] + 1.5)
    far = snap(right + 1.5)
    g1 = at("BIAS", "G1", "Metal2")[0]
    rail(top, "VDD", "TopMetal1", snap(g1 + 3.0), snap(row + VDD_RAIL[0]), right, snap(row + VDD_RAIL[1]), port=False)
    rail(top, "VSS", "Metal3", 0.0, snap(row + VSS_RAIL[0]), far, snap(row + VSS_RAIL[1]), port=False)
    rail(top, "VSS", "Metal3", snap(inverter[0] - GAP), UNDER_VSS[0], far, UNDER_VSS[1], port=False)
    rail(top, "VSS", "Metal3", right, UNDER_VSS[0], far, snap(row + VSS_RAIL[1]), port=False)
    rail(top, "RFIN", "TopMetal1", cn[0], snap(ARRAYS_TOP - RFIN_RAIL[1]), cp[2], snap(ARRAYS_TOP - RFIN_RAIL[0]))

    # output and input of the stage
    path(top, "STAGE.RFOUT", "LOAD.RFOUT", "Metal3", 0.5, name="rfout")
    # onto the left end of M1's source strap, where the stage labels RFIN, and clear of the gate's line
    rfin_x = snap(edge("STAGE", "RFIN", "Metal4", 0) + 1.0)
    path(top, "STAGE.RFIN", "RFIN", "TopMetal1", TM1, name="rfin", through=[(rfin_x, snap(ARRAYS_TOP - sum(RFIN_RAIL) / 2))])

    # M1's gate: bias from above across the inverter, above the end of gp_coupling, and coupling from the gate array
    across = snap(edge("INV", "GP", "Metal3", 1) + 4.8)
    stage_g1 = snap(edge("STAGE", "G1", "Metal3", 2) - 1.0)
    path(top, "BIAS.G1", "STAGE.G1", "TopMetal1", TM1, name="g1", through=[(g1, across), (stage_g1, across)])
    path(top, "CG.PLUS", "g1", "TopMetal1", TM1, name="gate")

    # inverter gates: bias from above, coupling arrays from below
    path(top, "BIAS.GN", "INV.GN", "Metal5", 0.5, name="gn", bend="vh")
    path(top, "BIAS.GP", "INV.GP", "Metal5", 0.5, name="gp")
    # each array's bottom plate is reached on a tab above its edge, under the inverter gate it drives
    for net, x in (("GN", gn), ("GP", at("INV", "GP", "Metal3")[0])):
        rail(top, net, "Metal5", snap(x - 2.0), snap(ARRAYS_TOP - 0.3), snap(x + 2.0), snap(ARRAYS_TOP + 4.5), port=False)
        path(top, net, f"INV.{net}", "TopMetal1", TM1, name=f"{net.lower()}_coupling")

    # inverter output to the gate array, and round the bias block's left edge to RA, because
    # the gn and gp lines lie between RA and the output trunk on Metal5
    path(top, "INV.VA", "CG.MINUS", "Metal5", 1.0, name="va", bend="vh")
    va_x = at("BIAS", "VA", "Metal5")[0]
    va_top = snap(edge("BIAS", "VA", "Metal5", 3) + 1.0)
    va_left = snap(inverter[0] - 1.5)
    va_end = snap(edge("INV", "VA", "Metal3", 3) - 0.5)
    path(top, "BIAS.VA", "INV.VA", "Metal5", 0.5, name="va_bias", through=[(va_x, va_top), (va_left, va_top), (va_left, va_end)])
    path(top, "BIAS.VR", "CR.PLUS", "TopMetal1", TM1, name="vr", bend="vh")

    # cascode gate: straight down from the bias block, decoupled left of it across the bias block's top metal
    path(top, "BIAS.VC", "STAGE.VC", "Metal5", 1.0, name="vc", bend="vh")
    vc_x, vc_y = at("BIAS", "VC", "Metal5")
    path(top, "CC.PLUS", "vc", "TopMetal1", TM1, name="vc_decoupling", through=[(vc_x, snap(vc_y - 0.5))])

    # supplies, the corners chosen clear of the blocks' own vias
    vdd_y = snap(row + (VDD_RAIL[0] + VDD_RAIL[1]) / 2)
    vss_y = snap(row + (VSS_RAIL[0] + VSS_RAIL[1]) / 2)
    under_y = snap((UNDER_VSS[0] + UNDER_VSS[1]) / 2)
    path(top, "INV.VDD", "VDD", "TopMetal1", 3.0, name="vdd_inverter", through=[(at("INV", "VDD", "Metal5")[0], vdd_y)])
    path(top, "LOAD.VDD", "VDD", "TopMetal1", 2.0, name="vdd_load", through=[(at("LOAD", "VDD", "Metal5")[0], vdd_y)])
    path(top, "BIAS.VDD", "VDD", "TopMetal1", TM1, name="vdd_bias", through=[(snap(bias[0] + 39.5), vdd_y)])
    path(top, "INV.VSS", "VSS", "Metal5", 3.0, name="vss_inverter", through=[(at("INV", "VSS", "Metal5")[0], vss_y)])
    path(top, "STAGE.VSS", "VSS", "Metal3", 1.0, name="vss_stage", through=[(snap(stage[0] + 26.5), under_y)])
    path(top, "LOAD.VSS", "VSS", "Metal3", 1.0, name="vss_load", through=[(snap(load[0] + 21.7), under_y)])
    path(top, "BIAS.VSS", "VSS", "Metal3", 1.0, name="vss_bias", through=[(snap(bias[0] + 3.0), vss_y)])
    path(top, "CR.MINUS", "VSS", "Metal3", 1.0, name="vss_decoupling", through=[(snap(decoupling[0] + 10.0), vss_y)])
    path(top, "CC.MINUS", "VSS", "Metal3", 1.0, name="vss_cascode", through=[(snap(cascode[0] + 10.0), vss_y)])

    # ports and the probe of the inverter output
    label(top, "RFOUT", "Metal3", *blocks.middle(top.marks["paths"]["rfout"]["wire"][0][1]))
    for net, name in (("IBIAS", "BIAS"), ("ITUNE", "BIAS"), ("SEL1", "LOAD"), ("SEL2", "LOAD")):
        label(top, net, "Metal2", *at(name, net, "Metal2"))
    label(top, "VA", "Metal3", *at("INV", "VA", "Metal3"), port=False)
    return top


def build(out):
    kit = load_kit("ihp-sg13g2")
    out.mkdir(parents=True, exist_ok=True)
    circuit = schematic(kit)
    write_spice(circuit, out / "lna_sizing.spice")
    blocks.build(out / "blocks")
    write_views(kit, lna, out, "lna")


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/lna"))
