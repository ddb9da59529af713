import json
import sys
from pathlib import Path

from olotiler import load_kit
from olotiler.arrays import ringed
from olotiler.capacitors import mim_array
from olotiler.cell import Cell, LayoutError, snap
from olotiler.resistors import resistor_string, rl_bank
from olotiler.route import cut, cut_rules
from olotiler.top import label, path, place, placed_instance, rail, write_views
from olotiler.transistors import TRUNK, stack, transistor

from sizing import MIMS, MOS, RESISTORS

RING_GAP = 1.0


def nets_of(name):
    kind, finger, length, fingers, drain, gate, source, bulk = MOS[name]
    return {"D": drain, "G": gate, "S": source, "B": bulk}


def size_of(name):
    kind, finger, length, fingers = MOS[name][:4]
    return kind, (finger, length, fingers)


def device_cell(kit, layout, name, rows=1):
    """one device of the list, its dummies on B"""
    kind, (finger, length, fingers) = size_of(name)
    return transistor(kit, layout, kind, finger, length, fingers, rows, dummy="B", device=name)


def ringed_transistor(kit, layout, cell_name, name, rows=1, ties=("B",)):
    """one device of the list in its own ring, its dummies on the ring's bulk"""
    return ringed(kit, layout, cell_name, [(device_cell(kit, layout, name, rows), nets_of(name), list(ties))])


def string(kit, layout, name):
    width, length, series, parallel = RESISTORS[name][:4]
    return resistor_string(kit, layout, width, length, series, parallel, device=name)


def string_nets(name):
    plus, minus = RESISTORS[name][4:]
    return {"PLUS": plus, "MINUS": minus, "B": "VSS"}


def identity(cell):
    return {port: port for port in cell.ports}


def right_of(cell, x):
    """x at which cell's left edge lies RING_GAP right of x"""
    return snap(x + RING_GAP - cell.extent()[0])


def moved(top, name, box):
    """a box of a placed cell in the top cell's coordinates"""
    x, y = top.marks["placements"][name]
    return snap(box[0] + x), snap(box[1] + y), snap(box[2] + x), snap(box[3] + y)


def port_box(top, name, port, metal="Metal2"):
    for shape_metal, box in placed_instance(top, name).cell.pins[port]:
        if shape_metal == metal:
            return moved(top, name, box)
    raise LayoutError(f"{top.name}: {name}.{port} has no {metal} pin")


def middle(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def pin_centre(top, name, port, metal="Metal2"):
    return middle(port_box(top, name, port, metal))


def ring_pin(top, name, net):
    """a point on the ring of a placed cell, for a label"""
    return pin_centre(top, name, net, "Metal1")


# stage

def stage(kit, layout):
    lower, upper = MOS["M1"], MOS["MC"]
    if lower[4] != upper[6]:
        raise LayoutError("stage: M1's drain and MC's source must be one net to share a strip")
    kind, m1 = size_of("M1")
    _, mc = size_of("MC")
    pair = stack(kit, layout, kind, m1, mc, dummy="B", devices=("M1", "MC"))
    nets = {"D": upper[4], "GU": upper[5], "GL": lower[5], "S": lower[6], "B": lower[7]}
    core = ringed(kit, layout, "lna_stage_core", [(pair, nets, ["B"])])
    resistor = string(kit, layout, "RD")

    top = Cell("lna_stage", kit, layout)
    place(top, "RD", resistor, 0.0, 0.0, string_nets("RD"))
    place(top, "M", core, right_of(core, resistor.extent()[2]), 0.0, identity(core))

    # m1 straps, rfin across, rings joined, rd to ground
    source, gate = m1_straps(top, "M")
    label(top, "RFIN", "Metal4", *source)
    label(top, lower[5], "Metal3", *gate)
    path(top, "RD.PLUS", "RFIN", "Metal3", 0.5, name="rfin")
    path(top, "RD.MINUS", "RD.B", "Metal2", 0.3, name="rd_vss")
    bridge(top, "RD", "M")

    for net in ("RFOUT", upper[5]):
        label(top, net, "Metal2", *pin_centre(top, "M", net))
    label(top, "VSS", "Metal1", *ring_pin(top, "M", "VSS"))
    return top


SOURCE_STRAP = (0.6, 1.6)
GATE_STRAP = 1.3


def m1_straps(top, name):
    """M1's sources and gates strapped again along the row, on Metal3 and Metal4 over the source track
    and on Metal2 and Metal3 over the gate heads, for the low resistance that the input path needs

    Returns a point near the left end of the source strap's Metal4 and near the right end of the gate
    strap's Metal3, so that the top cell's lines to the two land apart even when M1 is short.
    """
    x, y = top.marks["placements"][name]
    dx, dy = inner_offset(placed_instance(top, name).cell)
    device = placed_instance(top, name).cell.instances[0].cell
    x, y = x + dx, y + dy
    row = device.marks["rows"][0]
    draw = top.kit.draw

    # sources: Via2 all along the track, then Metal3 and Metal4 over it
    start, track, stop = device.marks["tracks"]["S"]
    track = snap(y + track)
    cut_line(top, 1, snap(x + start), snap(x + stop), track)
    strips = [snap(x + row.strip_x(index)) for index, strip in enumerate(row.strips) if strip == "S"]
    left, right = snap(strips[0] - 0.3), snap(strips[-1] + 0.3)
    narrow, wide = SOURCE_STRAP
    top.box("Metal3.drawing", left, snap(track - narrow / 2), right, snap(track + narrow / 2))
    top.box("Metal4.drawing", left, snap(track - wide / 2), right, snap(track + wide / 2))
    cut_line(top, 2, left, right, track)
    source_left = snap(left + 1.0)

    # gates: Metal2 over the Metal1 heads with a Via1 at each gate clear of the pin's own, then Metal3 below
    low, high = row.pad_y("bottom")
    low, high = snap(y + low), snap(y + high)
    middle_y = snap((low + high) / 2)
    gates = [snap(x + row.gate_x(index)) for index, finger in enumerate(row.fingers) if finger.gate == "GL"]
    pin = next(box for metal, box in device.pins["GL"] if metal == "Metal2")
    pin_x = snap(x + (pin[0] + pin[2]) / 2)
    clear = cut_rules(top.kit, 0)[0] + top.kit.rule("V1_b")
    left, right = snap(gates[0] - 0.25), snap(gates[-1] + 0.25)
    top.box("Metal2.drawing", left, snap(y + pin[1]), right, snap(y + pin[3]))
    # the end heads are too short to enclose a Via1
    for column in gates[1:-1]:
        if abs(column - pin_x) >= clear:
            cut(top, 0, column, middle_y)
    strap_top = snap(middle_y + draw.via / 2 + draw.via_endcap)
    top.box("Metal3.drawing", left, snap(strap_top - GATE_STRAP), right, strap_top)
    cut_line(top, 1, left, right, middle_y)
    return (source_left, track), (snap(right - 1.0), snap(strap_top - GATE_STRAP / 2))


# inverter

STRAP_MARGIN = 0.3
BUS = 4.0
CUT_PITCH = 0.48
ISLAND = (0.05, 0.29)


def inner_offset(cell):
    """where a ringed cell placed its first array"""
    instance = next(cell.top.each_inst())
    return instance.trans.disp.x / 1000, instance.trans.disp.y / 1000


def cut_line(top, level, left, right, y, pitch=CUT_PITCH):
    """cuts above metal level along a track from left to right, kept 0.05 um plus half a cut from its ends"""
    size = cut_rules(top.kit, level)[0]
    start, stop = left + 0.05 + size / 2, right - 0.05 - size / 2
    count = max(1, int((stop - start) / pitch + 1e-9) + 1)
    step = (stop - start) / (count - 1) if count > 1 else 0.0
    for index in range(count):
        cut(top, level, snap(start + index * step), y)


def cut_field(top, level, left, bottom, right, top_edge, pitch=CUT_PITCH):
    size, _, below, above = cut_rules(top.kit, level)
    margin = max(below, above) + size / 2
    columns = max(1, int((right - left - 2 * margin) / pitch + 1e-9) + 1)
    rows = max(1, int((top_edge - bottom - 2 * margin) / pitch + 1e-9) + 1)
    x0 = (left + right) / 2 - (columns - 1) * pitch / 2
    y0 = (bottom + top_edge) / 2 - (rows - 1) * pitch / 2
    for row in range(rows):
        for column in range(columns):
            cut(top, level, snap(x0 + column * pitch), snap(y0 + row * pitch))


def source_straps(top, name):
    """Metal3 and Metal4 over every row's source track, into a Metal4 and Metal5 bus over the source trunk

    The transistor's own tracks and trunk are 0.22 and 0.3 um wide, far too narrow for the
    inverter's milliamps, so the sources are strapped again above the rows.
    """
    instance = placed_instance(top, name)
    x, y = top.marks["placements"][name]
    dx, dy = inner_offset(instance.cell)
    device = instance.cell.instances[0].cell
    x, y = x + dx, y + dy
    trunk_x = device.marks["trunks"]["S"][0]
    trunk_right = snap(x + trunk_x + TRUNK / 2)
    bus_left = snap(trunk_right - BUS)
    straps = []
    for row, tracks in zip(device.marks["rows"], device.marks["row_tracks"]):
        left, track, right = tracks["S"]
        cut_line(top, 1, snap(x + left), snap(x + right), snap(y + track))

        # a second via on every source strip, below the tracks
        island = snap(y + row.y + ISLAND[0] + ISLAND[1] / 2)
        for index, strip in enumerate(row.strips):
            if strip == "S":
                centre = snap(x + row.strip_x(index))
                top.box("Metal2.drawing", snap(centre - 0.25), snap(island - ISLAND[1] / 2), snap(centre + 0.25), snap(island + ISLAND[1] / 2))
                cut(top, 0, centre, island)
                cut(top, 1, centre, island)
        box = (snap(x + left), snap(y + row.y - STRAP_MARGIN), trunk_right, snap(y + row.y + row.w + STRAP_MARGIN))
        for metal in ("Metal3", "Metal4"):
            top.box(f"{metal}.drawing", *box)
        cut_field(top, 2, *box)
        straps.append(box)
    bottom, top_edge = straps[0][1], straps[-1][3]
    for metal in ("Metal4", "Metal5"):
        top.box(f"{metal}.drawing", bus_left, bottom, trunk_right, top_edge)
    cut_field(top, 3, bus_left, bottom, trunk_right, top_edge)
    return snap((bus_left + trunk_right) / 2), snap((bottom + top_edge) / 2)


def inverter(kit, layout):
    rows = {"MN": 4, "MP": 5}
    lower = ringed_transistor(kit, layout, "lna_inverter_n", "MN", rows["MN"], ties=["B", "S"])
    upper = ringed_transistor(kit, layout, "lna_inverter_p", "MP", rows["MP"], ties=["B", "S"])

    top = Cell("lna_inverter", kit, layout)
    place(top, "N", lower, 0.0, 0.0, identity(lower))
    place(top, "P", upper, 0.0, snap(lower.extent()[3] + 2 * RING_GAP - upper.extent()[1]), identity(upper))

    # output, supplies
    path(top, "N.VA", "P.VA", "Metal3", 0.5, name="va")
    for name, net in (("N", "VSS"), ("P", "VDD")):
        x, y = source_straps(top, name)
        label(top, net, "Metal5", x, y)
    label(top, "VA", "Metal3", *pin_centre(top, "N", "VA", "Metal3"))
    label(top, "GN", "Metal3", *pin_centre(top, "N", "GN", "Metal3"))
    label(top, "GP", "Metal3", *pin_centre(top, "P", "GP", "Metal3"))
    return top


# load

def capacitor(kit, layout, name, cell_name=None):
    side, rows, columns = MIMS[name][:3]
    return mim_array(kit, layout, side, side, rows, columns, name=cell_name, device=name)


def capacitor_nets(name):
    plus, minus = MIMS[name][3:]
    return {"PLUS": plus, "MINUS": minus}


def bank_nets():
    """the fixed branch first, each branch from its supply end to the bank's OUT"""
    branches = ("RLF", "RL1", "RL2")
    outs = {RESISTORS[name][5] for name in branches}
    if len(outs) != 1:
        raise LayoutError(f"load: the branches {', '.join(branches)} must end on one net, not {', '.join(sorted(outs))}")
    nets = {"OUT": outs.pop(), "B": "VSS"}
    for port, name in zip(("FIX", "SW1", "SW2"), branches):
        nets[port] = RESISTORS[name][4]
    return branches, nets


def load(kit, layout):
    branches, nets = bank_nets()
    width, length = RESISTORS[branches[0]][:2]
    counts = [RESISTORS[name][2:4] for name in branches]
    if any(RESISTORS[name][:2] != (width, length) for name in branches):
        raise LayoutError("load: the bank's branches must share one segment size")
    bank = rl_bank(kit, layout, width, length, counts, name="lna_load_bank", devices=branches)
    first = ringed_transistor(kit, layout, "lna_load_ms1", "MS1", ties=["B", "S"])
    second = ringed_transistor(kit, layout, "lna_load_ms2", "MS2", ties=["B", "S"])
    small = capacitor(kit, layout, "CL1")
    large = capacitor(kit, layout, "CL2")

    # both switches past the bank's end at its foot, their capacitors above them
    top = Cell("lna_load", kit, layout)
    place(top, "BANK", bank, 0.0, 0.0, nets)
    edge = bank.extent()
    x = right_of(second, edge[2] + RING_GAP)
    place(top, "S2", second, x, snap(edge[1] - second.extent()[1]), identity(second))
    x = snap(right_of(first, x + second.extent()[2]) + RING_GAP)
    place(top, "S1", first, x, snap(edge[1] - first.extent()[1]), identity(first))
    switches = max(second.extent()[3] - second.extent()[1], first.extent()[3] - first.extent()[1])
    above = snap(edge[1] + switches + 2 * RING_GAP)
    x = snap(top.marks["placements"]["S2"][0] + second.extent()[0] - large.extent()[0])
    place(top, "C2", large, x, snap(above - large.extent()[1]), capacitor_nets("CL2"))
    x = snap(x + large.extent()[2] + 2 * RING_GAP - small.extent()[0])
    place(top, "C1", small, x, snap(above - small.extent()[1]), capacitor_nets("CL1"))

    # switch nodes, output, supply; T2 is left at its middle and joined to CL2 at its right end,
    # because via stacks at one end would break the Metal3 space to each other and to vdd_fix
    node = port_box(top, "S2", "T2")
    path(top, "S2.T2", "BANK.SW2", "Metal3", 0.5, name="t2", through=[(middle(node)[0], snap(pin_centre(top, "BANK", "SW2")[1]))])
    path(top, "C2.MINUS", "S2.T2", "Metal5", 1.0, name="cl2_t2", through=[(snap(node[2] - 0.6), middle(node)[1])])
    path(top, "S1.T1", "BANK.SW1", "Metal4", 0.5, name="t1", bend="vh")
    path(top, "C1.MINUS", "S1.T1", "Metal5", 1.0, name="cl1_t1")
    path(top, "C2.PLUS", "BANK.OUT", "TopMetal1", 1.64, name="cl2_out")
    path(top, "C1.PLUS", "C2.PLUS", "TopMetal1", 1.64, name="cl1_out")
    path(top, "S2.VDD", "S1.VDD", "Metal2", 1.0, name="vdd_switches")
    # the fixed string's supply runs round the bank's end and over its top edge, never across the bank
    fix = pin_centre(top, "BANK", "FIX")
    gap = snap((edge[2] + moved(top, "S2", second.extent())[0]) / 2)
    over = snap(edge[3] + RING_GAP)
    path(top, "BANK.FIX", "S2.VDD", "Metal5", 1.0, name="vdd_fix", through=[(fix[0], over), (gap, over), (gap, pin_centre(top, "S2", "VDD")[1])])

    out = next(box for metal, box in bank.pins["OUT"])
    label(top, "RFOUT", "Metal2", snap(out[0] + 0.3), snap((out[1] + out[3]) / 2))
    label(top, "SEL1", "Metal2", *pin_centre(top, "S1", "SEL1"))
    label(top, "SEL2", "Metal2", *pin_centre(top, "S2", "SEL2"))
    # VDD is pinned on the fixed string's Metal5 line, where the top cell can land without a via stack
    wire = next(box for _, box in top.marks["paths"]["vdd_fix"]["wire"] if box[0] <= fix[0] <= box[2] and box[3] - box[1] > box[2] - box[0])
    label(top, "VDD", "Metal5", *middle(wire))
    label(top, "VSS", "Metal1", *ring_pin(top, "BANK", "B"))
    return top


# bias

CHAIN = sorted((name for name in MOS if name.startswith("MNB")), key=lambda name: int(name[3:]))


def chained():
    """the diode copy of MN as drawn bottom up, with the net that each device shares with the one above"""
    devices = list(reversed(CHAIN))
    links = []
    for lower, upper in zip(devices, devices[1:]):
        if MOS[lower][4] != MOS[upper][6]:
            raise LayoutError(f"bias: {lower}'s drain and {upper}'s source must be one net")
        links.append((lower, upper))
    gates = {MOS[name][5] for name in devices}
    if len(gates) != 1 or MOS[CHAIN[0]][4] != MOS[CHAIN[0]][5]:
        raise LayoutError("bias: the chain's gates must share one net with the first drain")
    return devices, links


def ring_ports(name, bulk):
    """ports of one device inside a shared ring, named apart so that no two devices share a net there"""
    nets = nets_of(name)
    ports, ties = {}, ["B"]
    for terminal in ("D", "G", "S"):
        if nets[terminal] == bulk:
            ports[terminal] = bulk
            ties.append(terminal)
        else:
            ports[terminal] = f"{name}_{terminal}"
    ports["B"] = bulk
    return ports, ties


def bias_nmos(kit, layout):
    devices, _ = chained()
    arrays = []
    for name in ["MNR"] + devices + ["M1R"]:
        ports, ties = ring_ports(name, "VSS")
        arrays.append((device_cell(kit, layout, name), ports, ties))
    return ringed(kit, layout, "lna_bias_n", arrays)


def block_nets(cell):
    """the sizing's net for each port NAME_TERMINAL of a shared ring"""
    nets = {}
    for port in cell.ports:
        name, _, terminal = port.rpartition("_")
        nets[port] = nets_of(name)[terminal] if name in MOS else port
    return nets


def bar(top, x, low, high, width=0.3):
    """a Metal3 bar from a Via2 at low to a Via2 at high"""
    reach = 0.05 + cut_rules(top.kit, 1)[0] / 2
    top.box("Metal3.drawing", snap(x - width / 2), snap(low - reach), snap(x + width / 2), snap(high + reach))
    cut(top, 1, x, low)
    cut(top, 1, x, high)


def link(top, low, high, width=0.3):
    """a Metal3 dogleg from a Via2 at the right end of a low pin to a Via2 at the left end of a high one,
    so that the cuts stay clear of the stacks that land in the middle of the pins"""
    reach = 0.05 + cut_rules(top.kit, 1)[0] / 2
    start = snap(low[2] - reach)
    end = snap(high[0] + reach)
    start_y, end_y = middle(low)[1], middle(high)[1]
    turn = snap((start_y + end_y) / 2)
    half = width / 2
    top.box("Metal3.drawing", snap(start - half), snap(start_y - reach), snap(start + half), snap(turn + half))
    top.box("Metal3.drawing", snap(min(start, end) - half), snap(turn - half), snap(max(start, end) + half), snap(turn + half))
    top.box("Metal3.drawing", snap(end - half), snap(turn - half), snap(end + half), snap(end_y + reach))
    cut(top, 1, start, start_y)
    cut(top, 1, end, end_y)


def placed_ring(top, name):
    """outer edge of a placed cell's ring"""
    _, inner, width = placed_instance(top, name).cell.marks["ring"]
    return moved(top, name, (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width))


def bridge(top, first, second, span=1.0):
    """two neighbouring rings of one net joined on Metal1 across the gap between them"""
    one, two = placed_ring(top, first), placed_ring(top, second)
    inset = top.kit.draw.tap_metal_inset
    if one[2] <= two[0] or two[2] <= one[0]:
        left, right = (one, two) if one[2] <= two[0] else (two, one)
        low, high = max(one[1], two[1]), min(one[3], two[3])
        centre = snap((low + high) / 2)
        top.box("Metal1.drawing", snap(left[2] - inset - 0.1), snap(centre - span / 2), snap(right[0] + inset + 0.1), snap(centre + span / 2))
    else:
        lower, upper = (one, two) if one[3] <= two[1] else (two, one)
        low, high = max(one[0], two[0]), min(one[2], two[2])
        centre = snap((low + high) / 2)
        top.box("Metal1.drawing", snap(centre - span / 2), snap(lower[3] - inset - 0.1), snap(centre + span / 2), snap(upper[1] + inset + 0.1))


def chain_links(top, name):
    """drain of each chain device up to the source of the next, the gates on one spine, and MNR's gate below it"""
    devices, links = chained()
    for index, (lower, upper) in enumerate(reversed(links)):
        drain = port_box(top, name, f"{lower}_D")
        source = port_box(top, name, f"{upper}_S")
        x = max(drain[0], source[0]) + 0.25 if index % 2 == 0 else min(drain[2], source[2]) - 0.25
        bar(top, snap(x), middle(drain)[1], middle(source)[1])
    gate = middle(port_box(top, name, "MNR_G"))
    gates = [middle(port_box(top, name, f"{device}_G")) for device in devices]
    x = gates[0][0]
    bar(top, x, gates[0][1], gates[-1][1])
    top.box("Metal3.drawing", snap(x - 0.15), snap(gate[1] - 0.15), snap(x + 0.15), gates[0][1])
    for _, y in gates[1:-1]:
        cut(top, 1, x, y)
    first = port_box(top, name, f"{devices[-1]}_D")
    cut(top, 1, x, middle(first)[1])

    # MNR's gate pin drawn on along Metal2 to the spine
    reach = 0.05 + cut_rules(top.kit, 1)[0] / 2
    pin = port_box(top, name, "MNR_G")
    top.box("Metal2.drawing", pin[0], pin[1], snap(x + reach), pin[3])
    cut(top, 1, x, gate[1])
    return x


def diode(top, name, device):
    """a device's gate pin onto its drain track, on Metal2 across the gap between them"""
    gate = port_box(top, name, f"{device}_G")
    drain = port_box(top, name, f"{device}_D")
    top.box("Metal2.drawing", max(gate[0], drain[0]), drain[1], min(gate[2], drain[2]), gate[3])


def cascode_bias(kit, layout):
    """the cascode gate's diodes in one ring, the lower one first"""
    arrays = []
    for name in ("MCB", "MCA"):
        ports, ties = ring_ports(name, "VSS")
        arrays.append((device_cell(kit, layout, name), ports, ties))
    return ringed(kit, layout, "lna_bias_c", arrays)


def bias(kit, layout):
    nmos = bias_nmos(kit, layout)
    mpr, ties = ring_ports("MPR", "VDD")
    pmos = ringed(kit, layout, "lna_bias_p", [(device_cell(kit, layout, "MPR"), mpr, ties)])
    diodes = cascode_bias(kit, layout)
    strings = {name: string(kit, layout, name) for name in ("RBN", "RB1", "RBP", "RA", "RDR", "RCA", "RCB")}

    # nmos copies on the left, the long resistors beside them, the replica string over all
    top = Cell("lna_bias", kit, layout)
    place(top, "N", nmos, 0.0, 0.0, block_nets(nmos))
    x = nmos.extent()[2]
    for name in ("RB1", "RBN", "RBP"):
        cell = strings[name]
        place(top, name, cell, right_of(cell, x), snap(-cell.extent()[1]), string_nets(name))
        x = snap(right_of(cell, x) + cell.extent()[2])
    ra = strings["RA"]
    place(top, "RA", ra, right_of(ra, x), snap(-ra.extent()[1]), string_nets("RA"))
    x = snap(right_of(ra, x) + ra.extent()[2])
    place(top, "P", pmos, right_of(pmos, x), snap(-pmos.extent()[1]), block_nets(pmos))
    x = snap(right_of(pmos, x) + pmos.extent()[2])

    # cascode gate bias right of MPR
    place(top, "C", diodes, right_of(diodes, x), snap(-diodes.extent()[1]), block_nets(diodes))
    x = snap(right_of(diodes, x) + diodes.extent()[2])
    for name in ("RCA", "RCB"):
        cell = strings[name]
        place(top, name, cell, right_of(cell, x), snap(-cell.extent()[1]), string_nets(name))
        x = snap(right_of(cell, x) + cell.extent()[2])
    rdr = strings["RDR"]
    high = max(top.extent()[3], nmos.extent()[3])
    place(top, "RDR", rdr, 0.0, snap(high + RING_GAP - rdr.extent()[1]), string_nets("RDR"))

    # devices' own joins
    chain_links(top, "N")
    diode(top, "N", "M1R")
    diode(top, "P", "MPR")
    diode(top, "C", "MCA")
    diode(top, "C", "MCB")
    link(top, port_box(top, "C", "MCB_D"), port_box(top, "C", "MCA_S"))

    # nets between cells
    # from the left end of M1R's source, clear of the stack on its drain
    source, plus = port_box(top, "N", "M1R_S"), pin_centre(top, "RDR", "PLUS")
    path(top, "N.M1R_S", "RDR.PLUS", "Metal4", 0.3, name="sr", through=[(snap(source[0] + 0.25), plus[1])])
    path(top, "N.M1R_D", "RB1.PLUS", "Metal4", 0.3, name="ibias")
    path(top, "N.MNB0_D", "RBN.PLUS", "Metal5", 0.5, name="itune", bend="vh")
    ra_box, p_box = moved(top, "RA", ra.extent()), moved(top, "P", pmos.extent())
    rail(top, "VR", "Metal4", ra_box[0], snap(-2 * RING_GAP), p_box[2], snap(-RING_GAP))
    for start in ("N.MNR_D", "RA.MINUS", "P.MPR_D"):
        path(top, start, "VR", "Metal4", 0.3, name=f"vr_{start.split('.')[0]}", bend="vh")
    path(top, "RA.PLUS", "RBP.PLUS", "Metal5", 0.5, name="va", bend="vh")
    path(top, "RDR.MINUS", "RDR.B", "Metal2", 0.3, name="rdr_vss")
    path(top, "RCA.MINUS", "C.MCA_D", "Metal5", 0.5, name="vc", bend="vh")
    source = port_box(top, "C", "MCB_S")
    path(top, "C.MCB_S", "RCB.PLUS", "Metal4", 0.3, name="vcb", through=[(snap(source[0] + 0.25), middle(source)[1])])
    # onto the left end of MPR's source strip, clear of the vr wire that leaves its drain
    strip = max((box for metal, box in placed_instance(top, "P").cell.pins["VDD"] if metal == "Metal2"), key=lambda box: box[2] - box[0])
    strip = moved(top, "P", strip)
    plus = pin_centre(top, "RCA", "PLUS")
    land = (snap(strip[0] + 0.25), middle(strip)[1])
    path(top, "RCA.PLUS", "P.VDD", "Metal5", 0.5, name="vdd_divider", through=[(land[0], plus[1]), land])
    path(top, "RCB.MINUS", "RCB.B", "Metal2", 0.3, name="rcb_vss")
    for first, second in (("N", "RB1"), ("RB1", "RBN"), ("RBN", "RBP"), ("RBP", "RA"), ("N", "RDR"),
                          ("C", "RCA"), ("RCA", "RCB"), ("C", "RDR")):
        bridge(top, first, second)

    for net, name, port in (("GN", "RBN", "MINUS"), ("G1", "RB1", "MINUS"), ("GP", "RBP", "MINUS"),
                            ("IBIAS", "RB1", "PLUS"), ("ITUNE", "RBN", "PLUS")):
        label(top, net, "Metal2", *pin_centre(top, name, port))

    # VA is pinned on its Metal5 wire, where the top cell can land without a via stack
    wire = max((box for _, box in top.marks["paths"]["va"]["wire"]), key=lambda box: box[3] - box[1])
    label(top, "VA", "Metal5", *middle(wire))
    wire = max((box for _, box in top.marks["paths"]["vc"]["wire"]), key=lambda box: box[2] - box[0])
    label(top, "VC", "Metal5", *middle(wire))
    label(top, "VDD", "Metal1", *ring_pin(top, "P", "VDD"))
    label(top, "VSS", "Metal1", *ring_pin(top, "N", "VSS"))
    return top


# the coupling and decoupling arrays, placed by the top cell
ARRAYS = ("CN", "CP", "CG", "CR", "CC")

BLOCKS = {
    "lna_stage": stage,
    "lna_inverter": inverter,
    "lna_load": load,
    "lna_bias": bias,
}
BLOCKS.update({f"lna_{name.lower()}": lambda kit, layout, name=name: capacitor(kit, layout, name, f"lna_{name.lower()}") for name in ARRAYS})


def join_nets(name, cell):
    """the LNA's net on each port of a block or array"""
    if name.removeprefix("lna_").upper() in ARRAYS:
        return capacitor_nets(name.removeprefix("lna_").upper())
    return identity(cell)


def build(out):
    kit = load_kit("ihp-sg13g2")
    out.mkdir(parents=True, exist_ok=True)
    ports = {}
    for name, make in BLOCKS.items():
        cell = write_views(kit, make, out, name)
        ports[name] = join_nets(name, cell)
    (out / "join.json").write_text(json.dumps(ports, indent=1) + "\n")


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/lna/blocks"))
