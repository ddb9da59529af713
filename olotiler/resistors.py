from dataclasses import dataclass

from olotiler.cell import Cell, Device, LayoutError, check_layout, drawn, on_grid, remember, snap, whole
from olotiler.primitives import contact_column, contacts, guard_ring
from olotiler.route import via1


@dataclass
class Segment:
    x: float
    y: float
    w: float
    l: float
    top: tuple
    bottom: tuple


def segment_rules(kit):
    draw = kit.draw
    salicide_gap = kit.rule("Rppd_c")
    head = snap(salicide_gap + draw.contact + draw.poly_contact_margin)
    return {
        "least_width": kit.rule("Rppd_a"),
        "least_length": kit.rule("Rppd_e"),
        "salicide_gap": salicide_gap,
        "salicide_margin": kit.rule("Sal_c"),
        "implant_margin": max(kit.rule("Rppd_b"), kit.rule("Rppd_d")),
        "head": head,
    }


def check_segment(kit, w, l):
    rules = segment_rules(kit)
    w = on_grid("w", w, kit.draw.grid, least=rules["least_width"])
    l = on_grid("l", l, kit.draw.grid, least=rules["least_length"])
    return w, l


def rppd_segment(cell, x, y, w, l):
    """one rppd body from (x, y) up, with a contacted head at each end; returns its head metal"""
    kit = cell.kit
    draw = kit.draw
    rules = segment_rules(kit)
    w, l = check_segment(kit, w, l)
    head = rules["head"]
    top = snap(y + l)
    cell.box("GatPoly.drawing", x, snap(y - head), snap(x + w), snap(top + head))
    cell.box("PolyRes.drawing", x, y, snap(x + w), top)
    salicide = rules["salicide_margin"]
    cell.box("SalBlock.drawing", snap(x - salicide), y, snap(x + w + salicide), top)
    implant = rules["implant_margin"]
    for layer in ("pSD.drawing", "EXTBlock.drawing"):
        cell.box(layer, snap(x - implant), snap(y - head - implant), snap(x + w + implant), snap(top + head + implant))
    cell.box("EXTBlock.drawing", snap(x - salicide), y, snap(x + w + salicide), top)

    # heads
    low, high = contact_column(draw, w)
    inset = draw.tap_metal_inset
    metals = []
    for contact_low in (snap(top + rules["salicide_gap"]), snap(y - rules["salicide_gap"] - draw.contact)):
        centre = snap(contact_low + draw.contact / 2)
        contacts(cell, "x", centre, snap(x + low), snap(x + high))
        metals.append(cell.box("Metal1.drawing", snap(x + inset), snap(contact_low - draw.poly_contact_margin), snap(x + w - inset), snap(contact_low + draw.contact + draw.poly_contact_margin)))
    return Segment(x, y, w, l, metals[0], metals[1])


def check_branches(branches):
    if isinstance(branches, (str, bytes)) or not hasattr(branches, "__iter__"):
        raise LayoutError(f"branches must list (series, parallel) counts, not {branches!r}")
    branches = list(branches)
    if len(branches) < 2:
        raise LayoutError(f"branches must hold a fixed branch and at least one switched branch, not {branches!r}")
    checked = []
    for index, branch in enumerate(branches):
        if isinstance(branch, (str, bytes)) or not hasattr(branch, "__len__") or len(branch) != 2:
            raise LayoutError(f"branches[{index}] must be a (series, parallel) pair, not {branch!r}")
        checked.append((whole(f"branches[{index}] series", branch[0]), whole(f"branches[{index}] parallel", branch[1])))
    return checked


def branch_ports(count):
    return ["FIX"] + [f"SW{index}" for index in range(1, count)]


def rl_bank(kit, layout, w, l, branches, name=None, gap=0.35, clearance=1.0, ring=0.5, track=0.5, dummies=True):
    """branches: (series, parallel) unit counts, the fixed branch first; every branch runs from OUT to its own port"""
    check_layout(layout)
    draw = kit.draw
    w, l = check_segment(kit, w, l)
    branches = check_branches(branches)
    gap = on_grid("gap", gap, draw.grid, least=draw.metal1_endcap)
    salicide_reach = 2 * kit.rule("Sal_c")
    if gap > salicide_reach and gap < salicide_reach + kit.rule("Sal_b"):
        raise LayoutError(f"gap = {gap} um leaves the salicide blocks of neighbouring segments closer than {kit.rule('Sal_b')} um; take gap <= {salicide_reach} um so that they merge")
    clearance = on_grid("clearance", clearance, draw.grid, least=1.0)
    ring = on_grid("ring", ring, draw.grid, least=draw.finger_min_width)
    track = on_grid("track", track, draw.grid, least=draw.strip)
    shape = "_".join(f"{series}x{parallel}" for series, parallel in branches)
    name = name or f"rlbank_w{w:g}_l{l:g}_{shape}".replace(".", "p")
    key = ("rl_bank", kit.name, w, l, tuple(branches), gap, clearance, ring, track, dummies)
    found = drawn(layout, name, key)
    if found:
        return found

    cell = Cell(name, kit, layout)
    model = kit.model("poly_resistor")
    ports = branch_ports(len(branches))
    pitch = snap(w + gap)
    rules = segment_rules(kit)

    # segments, one row
    slots = []
    if dummies:
        slots.append(None)
    for index, (series, parallel) in enumerate(branches):
        for string in range(parallel):
            for step in range(series):
                slots.append((index, string, step))
    if dummies:
        slots.append(None)
    segments = [rppd_segment(cell, snap(column * pitch), 0.0, w, l) for column in range(len(slots))]

    # series jumpers and ends
    ends = {}
    for column, slot in enumerate(slots):
        if slot is None:
            continue
        index, string, step = slot
        series = branches[index][0]
        segment = segments[column]
        if step == 0:
            ends.setdefault(index, []).append(("OUT", segment.top))
        head = "bottom" if step % 2 == 0 else "top"
        if step + 1 < series:
            left = getattr(segment, head)
            right = getattr(segments[column + 1], head)
            cell.box("Metal1.drawing", left[0], left[1], right[2], right[3])
        else:
            ends.setdefault(index, []).append((ports[index], getattr(segment, head)))
        plus = "OUT" if step == 0 else f"n{index}_{string}_{step}"
        minus = ports[index] if step + 1 == series else f"n{index}_{string}_{step + 1}"
        cell.devices.append(Device(f"R{index}_{string}_{step}", "poly_resistor", model, {"plus": plus, "minus": minus, "b": "B"},
                                   {"w": w, "l": l, "b": 0}))

    # metal2 tracks
    head_top = segments[0].top[3]
    head_bottom = segments[0].bottom[1]
    space = 0.4
    out_y = snap(head_top + space + track / 2)
    top_y = snap(out_y + track + space)
    bottom_y = snap(head_bottom - space - track / 2)
    reach = snap(draw.via / 2 + draw.via_endcap)
    spans = {}
    for index, heads in ends.items():
        for net, metal in heads:
            centre = snap((metal[0] + metal[2]) / 2)
            if net == "OUT":
                y = out_y
            else:
                y = top_y if metal[1] > 0 else bottom_y
            cell.box("Metal1.drawing", metal[0], min(metal[1], snap(y - reach)), metal[2], max(metal[3], snap(y + reach)))
            via1(cell, centre, y)
            spans.setdefault((net, y), []).append(centre)
    for (net, y), centres in spans.items():
        left, right = snap(min(centres) - reach), snap(max(centres) + reach)
        if right - left < draw.track_min_length:
            middle = (left + right) / 2
            left, right = snap(middle - draw.track_min_length / 2), snap(middle + draw.track_min_length / 2)
        cell.pin("Metal2", net, left, snap(y - track / 2), right, snap(y + track / 2))

    # ring and dummies
    right_edge = segments[-1].x + w
    inner = (snap(-rules["salicide_margin"] - clearance), snap(bottom_y - track / 2 - clearance),
             snap(right_edge + rules["salicide_margin"] + clearance), snap(top_y + track / 2 + clearance))
    guard_ring(cell, "ptap", inner, ring, "B")
    if dummies:
        for side, segment, outward in (("L", segments[0], inner[0]), ("R", segments[-1], inner[2])):
            for metal in (segment.top, segment.bottom):
                if outward < metal[0]:
                    cell.box("Metal1.drawing", snap(outward - draw.tap_metal_inset), metal[1], metal[2], metal[3])
                else:
                    cell.box("Metal1.drawing", metal[0], metal[1], snap(outward + draw.tap_metal_inset), metal[3])
            cell.devices.append(Device(f"RD{side}", "poly_resistor", model, {"plus": "B", "minus": "B", "b": "B"},
                                       {"w": w, "l": l, "b": 0}, dummy=True))
    cell.ports = ["OUT"] + ports + ["B"]
    cell.marks.update(branches=branches, unit=(w, l), order=slots, ring=("ptap", inner, ring), tap_rows=[])
    return remember(layout, name, key, cell)
