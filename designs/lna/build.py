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


def centre(cell, port, metal=None):
    """centre of a port's pin in the cell's own coordinates"""
    for shape_metal, box in cell.pins[port]:
        if metal is None or shape_metal == metal:
            return blocks.middle(box)
    raise KeyError(f"{cell.name}.{port} has no {metal} pin")


def put(top, name, cell, left, bottom):
    """a block placed with the lower left corner of its extent at (left, bottom)"""
    extent = cell.extent()
    place(top, name, cell, snap(left - extent[0]), snap(bottom - extent[1]), blocks.join_nets(cell.name, cell))
    return placed_box(top, name)


def placed_box(top, name):
    return blocks.moved(top, name, placed_instance(top, name).cell.extent())


def pin(top, name, port, metal=None):
    x, y = top.marks["placements"][name]
    cx, cy = centre(placed_instance(top, name).cell, port, metal)
    return snap(cx + x), snap(cy + y)


def lna(kit, layout):
    top = Cell("lna", kit, layout)
    cells = {name: make(kit, layout) for name, make in blocks.BLOCKS.items()}
    width = lambda name: cells[name].extent()[2] - cells[name].extent()[0]
    height = lambda name: cells[name].extent()[3] - cells[name].extent()[1]

    # rf row: the inverter sits under the bias block's GP pin, the gate array left of it,
    # the stage right of it with its RFOUT level with the load's OUT
    bias_gp = centre(cells["lna_bias"], "GP")[0] - cells["lna_bias"].extent()[0]
    inverter_left = snap(bias_gp - centre(cells["lna_inverter"], "GP")[0] + cells["lna_inverter"].extent()[0])
    inverter = put(top, "INV", cells["lna_inverter"], inverter_left, 0.0)
    put(top, "CG", cells["lna_cg"], snap(inverter[0] - GAP - width("lna_cg")), 0.0)
    load_out = centre(cells["lna_load"], "RFOUT")[1] - cells["lna_load"].extent()[1]
    stage_out = centre(cells["lna_stage"], "RFOUT")[1] - cells["lna_stage"].extent()[1]
    stage = put(top, "STAGE", cells["lna_stage"], snap(inverter[2] + GAP), snap(load_out - stage_out))
    load = put(top, "LOAD", cells["lna_load"], snap(stage[2] + 1.0), 0.0)

    # bias and decoupling above a channel for the supply rails
    row = max(placed_box(top, name)[3] for name in ("INV", "CG", "STAGE", "LOAD"))
    high = snap(row + 9.0)
    bias = put(top, "BIAS", cells["lna_bias"], 0.0, high)
    put(top, "CR", cells["lna_cr"], snap(bias[2] + GAP), high)

    # coupling arrays below, each under its inverter gate
    gn = pin(top, "INV", "GN")[0]
    low = -6.7
    cn = put(top, "CN", cells["lna_cn"], snap(gn + 2.0 - width("lna_cn")), snap(low - height("lna_cn")))
    cp = put(top, "CP", cells["lna_cp"], snap(cn[2] + GAP), snap(low - height("lna_cp")))

    # ports in the pin table's order; each supply is labelled once, on the inverter's own bus,
    # so that the port node lies next to the largest current and the rails carry the rest
    label(top, "VDD", "Metal5", *pin(top, "INV", "VDD"))
    label(top, "VSS", "Metal5", *pin(top, "INV", "VSS"))
    right = snap(load[2] + 1.5)
    g1 = pin(top, "BIAS", "G1")[0]
    rail(top, "VDD", "TopMetal1", snap(g1 + 3.0), snap(row + 1.5), right, snap(row + 4.5), port=False)
    rail(top, "VSS", "Metal3", 0.0, snap(row + 5.5), snap(right + 1.5), snap(row + 7.0), port=False)
    rail(top, "VSS", "Metal3", snap(inverter[0] - GAP), -3.0, snap(right + 1.5), -1.5, port=False)
    rail(top, "VSS", "Metal3", right, -3.0, snap(right + 1.5), snap(row + 7.0), port=False)
    rail(top, "RFIN", "Metal5", cn[0], -7.0, cp[2], -4.0)

    # output and input of the stage
    path(top, "STAGE.RFOUT", "LOAD.RFOUT", "Metal3", 0.5, name="rfout")
    path(top, "STAGE.RFIN", "RFIN", "Metal5", 3.0, name="rfin")

    # M1's gate: bias from above across the inverter, coupling from the gate array
    stage_g1 = pin(top, "STAGE", "G1")[0]
    across = snap(placed_instance(top, "INV").cell.pins["GP"][0][1][1] + top.marks["placements"]["INV"][1] + 4.8)
    path(top, "BIAS.G1", "STAGE.G1", "TopMetal1", TM1, name="g1", through=[(g1, across), (stage_g1, across)])
    path(top, "CG.PLUS", "g1", "TopMetal1", TM1, name="gate")

    # inverter gates: bias from above, coupling arrays from below
    path(top, "BIAS.GN", "INV.GN", "Metal5", 0.5, name="gn", bend="vh")
    path(top, "BIAS.GP", "INV.GP", "Metal5", 0.5, name="gp")
    path(top, "CN.PLUS", "INV.GN", "TopMetal1", TM1, name="gn_coupling")
    path(top, "CP.PLUS", "INV.GP", "TopMetal1", TM1, name="gp_coupling")

    # inverter output to the gate array and round the bias block's left edge to RA
    path(top, "INV.VA", "CG.MINUS", "Metal5", 1.0, name="va", bend="vh")
    va_x, va_top = pin(top, "BIAS", "VA")[0], snap(high + cells["lna_bias"].pins["VA"][0][1][3] - cells["lna_bias"].extent()[1] + 1.0)
    va_left = snap(inverter[0] - 1.5)
    va_end = snap(placed_instance(top, "INV").cell.pins["VA"][0][1][3] + top.marks["placements"]["INV"][1] - 0.5)
    path(top, "BIAS.VA", "INV.VA", "Metal5", 0.5, name="va_bias", through=[(va_x, va_top), (va_left, va_top), (va_left, va_end)])
    path(top, "BIAS.VR", "CR.PLUS", "TopMetal1", TM1, name="vr", bend="vh")

    # supplies
    rail_y = snap(row + 3.0)
    path(top, "INV.VDD", "VDD", "TopMetal1", 3.0, name="vdd_inverter", through=[(pin(top, "INV", "VDD")[0], rail_y)])
    path(top, "STAGE.VDD", "VDD", "TopMetal1", TM1, name="vdd_stage", through=[(pin(top, "STAGE", "VDD")[0], rail_y)])
    path(top, "LOAD.VDD", "VDD", "TopMetal1", 2.0, name="vdd_load", through=[(snap(load[0] + 62.3), rail_y)])
    path(top, "BIAS.VDD", "VDD", "TopMetal1", TM1, name="vdd_bias", through=[(snap(bias[0] + 39.5), rail_y)])
    path(top, "INV.VSS", "VSS", "Metal5", 3.0, name="vss_inverter", through=[(pin(top, "INV", "VSS")[0], snap(row + 6.25))])
    path(top, "STAGE.VSS", "VSS", "Metal3", 1.0, name="vss_stage", through=[(snap(stage[0] + 21.7), -2.25)])
    path(top, "LOAD.VSS", "VSS", "Metal3", 1.0, name="vss_load", through=[(snap(load[0] + 21.7), -2.25)])
    path(top, "BIAS.VSS", "VSS", "Metal3", 1.0, name="vss_bias", through=[(snap(bias[0] + 3.0), snap(row + 6.25))])
    path(top, "CR.MINUS", "VSS", "Metal3", 1.0, name="vss_decoupling", through=[(snap(placed_box(top, "CR")[0] + 10.0), snap(row + 6.25))])

    # ports and the probe of the inverter output
    label(top, "RFOUT", "Metal3", *blocks.middle(top.marks["paths"]["rfout"]["wire"][0][1]))
    for net, name in (("IBIAS", "BIAS"), ("ITUNE", "BIAS"), ("SEL1", "LOAD"), ("SEL2", "LOAD")):
        label(top, net, "Metal2", *pin(top, name, net))
    label(top, "VA", "Metal3", *pin(top, "INV", "VA"), port=False)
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
