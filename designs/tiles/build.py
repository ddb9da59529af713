import sys
from pathlib import Path

from olotiler import load_kit
from olotiler.arrays import mirror, pair, pair_least_width, ringed
from olotiler.capacitors import mim_array
from olotiler.cell import Cell
from olotiler.resistors import resistor_string, rl_bank
from olotiler.top import label, path, place, write_views
from olotiler.transistors import stack, transistor

MIRROR_LENGTH = {"nmos": 4.0, "pmos": 2.0}
RAIL = {"nmos": "VSS", "pmos": "VDD", "nmos_hv": "VSS", "pmos_hv": "VDD"}


def ringed_pair(kit, layout, name, fingers, w=2.0, l=0.5, kind="nmos"):
    nets = {"DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "S": "S", "B": RAIL[kind]}
    return ringed(kit, layout, name, [(pair(kit, layout, kind, w, l, fingers), nets, [])])


def narrowest_pair(kit, layout, name, kind):
    return ringed_pair(kit, layout, name, 4, pair_least_width(kit), 0.13, kind)


def ringed_mirror(kit, layout, name, kind, ratios):
    rail = RAIL[kind]
    array = mirror(kit, layout, kind, 4.0, MIRROR_LENGTH[kind], ratios)
    nets = {port: port for port in array.ports}
    nets.update(S=rail, B=rail)
    return ringed(kit, layout, name, [(array, nets, ["S"])])


def ringed_source_pair(kit, layout, name):
    nets = {"DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "S": "VSS", "B": "VSS"}
    return ringed(kit, layout, name, [(pair(kit, layout, "nmos", 2.0, 0.5, 4), nets, ["S"])])


def ringed_transistor(kit, layout, name, kind, w, l, fingers, rows, dummy):
    device = transistor(kit, layout, kind, w, l, fingers, rows, dummy)
    nets = {"D": "D", "G": "G", "S": "S", "B": RAIL[kind]}
    return ringed(kit, layout, name, [(device, nets, ["B"] if dummy == "B" else [])])


def ringed_stack(kit, layout, name):
    device = stack(kit, layout, "nmos", (2.25, 0.13, 20), (2.0, 0.13, 5))
    nets = {"D": "D", "GU": "GU", "GL": "GL", "S": "S", "B": "VSS"}
    return ringed(kit, layout, name, [(device, nets, [])])


def stacked_mirrors(kit, layout, name):
    lower = mirror(kit, layout, "nmos", 4.0, MIRROR_LENGTH["nmos"], [2, 4])
    upper = mirror(kit, layout, "nmos", 4.0, MIRROR_LENGTH["nmos"], [1], unit_fingers=4)
    return ringed(kit, layout, name, [
        (lower, {"IN": "IN1", "OUT1": "OUT1", "OUT2": "OUT2", "S": "VSS", "B": "VSS"}, ["S"]),
        (upper, {"IN": "IN2", "OUT1": "OUT3", "S": "VSS", "B": "VSS"}, ["S"]),
    ])


def joined_arrays(kit, layout, name):
    top = Cell(name, kit, layout)
    sink = ringed_mirror(kit, layout, f"{name}_n", "nmos", [4])
    source = ringed_mirror(kit, layout, f"{name}_p", "pmos", [4])
    capacitor = mim_array(kit, layout, 10.0, 10.0, 2, 2)
    place(top, "N", sink, 0.0, 0.0, {"IN": "INN", "OUT1": "OUT", "VSS": "VSS"})
    place(top, "P", source, 60.0, 0.0, {"IN": "INP", "OUT1": "OUT", "VDD": "VDD"})
    place(top, "C", capacitor, 0.0, -30.0, {"PLUS": "OUT", "MINUS": "VSS"})

    # outputs joined on Metal3, then up to the top plate, and the bottom plate down to the ring
    path(top, "N.OUT1", "P.OUT1", "Metal3", 0.3, name="out")
    path(top, "N.OUT1", "C.PLUS", "TopMetal1", 1.64, name="plus")
    path(top, "C.MINUS", "N.VSS", "Metal5", 1.0, name="minus")

    for net, metal, x, y in (("INN", "Metal2", 40.0, 4.2), ("INP", "Metal2", 80.0, 4.38), ("OUT", "Metal2", 30.0, 3.75),
                             ("VSS", "Metal1", 30.0, -0.85), ("VDD", "Metal1", 70.0, -0.85)):
        label(top, net, metal, x, y)
    return top


TILES = {
    "pair_n4": lambda kit, layout: ringed_pair(kit, layout, "pair_n4", 4),
    "pair_n8": lambda kit, layout: ringed_pair(kit, layout, "pair_n8", 8),
    "pair_nmin": lambda kit, layout: narrowest_pair(kit, layout, "pair_nmin", "nmos"),
    "pair_pmin": lambda kit, layout: narrowest_pair(kit, layout, "pair_pmin", "pmos"),
    "mirror_n4": lambda kit, layout: ringed_mirror(kit, layout, "mirror_n4", "nmos", [4]),
    "mirror_n8": lambda kit, layout: ringed_mirror(kit, layout, "mirror_n8", "nmos", [8]),
    "mirror_n3": lambda kit, layout: ringed_mirror(kit, layout, "mirror_n3", "nmos", [3]),
    "mirror_n23": lambda kit, layout: ringed_mirror(kit, layout, "mirror_n23", "nmos", [2, 3]),
    "mirror_p4": lambda kit, layout: ringed_mirror(kit, layout, "mirror_p4", "pmos", [4]),
    "mirror_p8": lambda kit, layout: ringed_mirror(kit, layout, "mirror_p8", "pmos", [8]),
    "stack_n": lambda kit, layout: stacked_mirrors(kit, layout, "stack_n"),
    "pair_n4s": lambda kit, layout: ringed_source_pair(kit, layout, "pair_n4s"),
    "mos_n15r3": lambda kit, layout: ringed_transistor(kit, layout, "mos_n15r3", "nmos", 2.0, 0.13, 15, 3, "S"),
    "mos_p16r2": lambda kit, layout: ringed_transistor(kit, layout, "mos_p16r2", "pmos", 2.0, 0.13, 16, 2, "B"),
    "stack_m1mc": lambda kit, layout: ringed_stack(kit, layout, "stack_m1mc"),
    "pair_hvn4": lambda kit, layout: ringed_pair(kit, layout, "pair_hvn4", 4, 2.0, 0.45, "nmos_hv"),
    "pair_hvp4": lambda kit, layout: ringed_pair(kit, layout, "pair_hvp4", 4, 2.0, 0.4, "pmos_hv"),
    "rlbank_s4": lambda kit, layout: rl_bank(kit, layout, 2.0, 10.0, [(4, 1), (4, 1), (2, 1)], name="rlbank_s4"),
    "rlbank_p3": lambda kit, layout: rl_bank(kit, layout, 3.0, 6.0, [(3, 1), (3, 1), (3, 2)], name="rlbank_p3"),
    "rlbank_min": lambda kit, layout: rl_bank(kit, layout, 0.5, 4.0, [(4, 1), (4, 1), (2, 1)], name="rlbank_min"),
    "string_rb": lambda kit, layout: resistor_string(kit, layout, 0.5, 40.0, 1, fold=10.0, name="string_rb"),
    "string_rdr": lambda kit, layout: resistor_string(kit, layout, 2.0, 8.0, 20, name="string_rdr"),
    "mim_2x2": lambda kit, layout: mim_array(kit, layout, 10.0, 10.0, 2, 2, name="mim_2x2"),
    "mim_3x4": lambda kit, layout: mim_array(kit, layout, 10.0, 10.0, 3, 4, name="mim_3x4"),
    "top_join": lambda kit, layout: joined_arrays(kit, layout, "top_join"),
}


def build(out):
    kit = load_kit("ihp-sg13g2")
    out.mkdir(parents=True, exist_ok=True)
    for name, make in TILES.items():
        write_views(kit, make, out, name)


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/tiles"))
