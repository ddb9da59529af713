import math
from dataclasses import dataclass

from olotiler.cell import Cell, Device, LayoutError, check_layout, device_name, drawn, on_grid, remember, snap, whole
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


def nm(value):
    return round(value * 1000)


def rule_label(name):
    return name.replace("_", ".", 1)


def gap_rules(kit):
    """the gaps between neighbouring segments that each rule allows, as (rule, spans in nm)"""
    draw = kit.draw
    implant = nm(segment_rules(kit)["implant_margin"])
    salicide = nm(kit.rule("Sal_c"))
    widest = max(implant, salicide)

    def merged_or_apart(merged, apart):
        return [(None, merged), (apart, None)]

    # extblock is drawn wider over the body (Sal.c) than over the heads, so its boxes merge without a notch
    # only where the heads merge. once the bodies merge, the one extblock shape overlaps every pSD box and
    # the deck no longer measures EXTB.c between them
    return [
        ("Gat_b", [(nm(kit.rule("Gat_b")), None)]),
        ("M1_b", [(nm(kit.rule("M1_b")) - 2 * nm(draw.tap_metal_inset), None)]),
        ("pSD_b", merged_or_apart(2 * implant, 2 * implant + nm(kit.rule("pSD_b")))),
        ("EXTB_b", merged_or_apart(2 * implant, 2 * widest + nm(kit.rule("EXTB_b")))),
        ("EXTB_c", merged_or_apart(2 * widest, implant + widest + nm(kit.rule("EXTB_c")))),
        ("Sal_b", merged_or_apart(2 * salicide, 2 * salicide + nm(kit.rule("Sal_b")))),
        ("Sal_d", merged_or_apart(2 * salicide, salicide + nm(kit.rule("Sal_d")))),
    ]


def inside(value, spans):
    return any((low is None or value >= low) and (high is None or value <= high) for low, high in spans)


def intersect(first, second):
    spans = []
    for low, high in first:
        for other_low, other_high in second:
            lows = [value for value in (low, other_low) if value is not None]
            highs = [value for value in (high, other_high) if value is not None]
            start = max(lows) if lows else None
            end = min(highs) if highs else None
            if start is None or end is None or start <= end:
                spans.append((start, end))
    return spans


def gap_limits(kit):
    """the gaps every rule allows, as (least, greatest or None) in um on the grid"""
    grid = nm(kit.draw.grid)
    spans = [(None, None)]
    for _, allowed in gap_rules(kit):
        spans = intersect(spans, allowed)
    limits = []
    for low, high in sorted(spans, key=lambda span: -math.inf if span[0] is None else span[0]):
        low = -(-max(low or 0, 0) // grid) * grid
        high = math.inf if high is None else high // grid * grid
        if low > high:
            continue
        if limits and low <= limits[-1][1] + grid:
            limits[-1][1] = max(limits[-1][1], high)
        else:
            limits.append([low, high])
    return [(low / 1000, None if high == math.inf else high / 1000) for low, high in limits]


def describe_limits(limits):
    return " or ".join(f"{low:g} to {high:g} um" if high is not None else f"{low:g} um and more" for low, high in limits)


def check_gap(kit, gap):
    gap = on_grid("gap", gap, kit.draw.grid)
    failed = [rule_label(rule) for rule, allowed in gap_rules(kit) if not inside(nm(gap), allowed)]
    if failed:
        raise LayoutError(f"gap = {gap} um between neighbouring segments fails {', '.join(failed)}; "
                          f"{kit.name} takes a gap of {describe_limits(gap_limits(kit))}")
    return gap


def strap_length(kit, track):
    """least length of a Metal2 branch-end strap that is track um tall"""
    draw = kit.draw
    grid = nm(draw.grid)
    cover = nm(draw.via) + 2 * nm(draw.via_endcap)
    area = math.ceil(round(kit.rule("Mn_d") * 1e6) / nm(track))
    least = max(cover, area)
    return -(-least // grid) * grid / 1000


def check_fold(kit, l, fold):
    """columns a segment of l um is drawn in, and their length"""
    if fold is None:
        return 1, l
    draw = kit.draw
    least = segment_rules(kit)["least_length"]
    fold = on_grid("fold", fold, draw.grid, least=least)
    count = -(-nm(l) // nm(fold))
    column = nm(l) // count
    if column * count != nm(l) or column % nm(draw.grid):
        raise LayoutError(f"l = {l} um folded at fold = {fold} um needs {count} equal columns, "
                          f"which do not lie on the {draw.grid} um grid")
    if column < nm(least):
        raise LayoutError(f"l = {l} um folded at fold = {fold} um gives columns of {column / 1000:g} um, "
                          f"below the least {least} um (Rppd.e)")
    return count, column / 1000


@dataclass
class String:
    first: str
    last: str
    columns: int
    device: str
    node: str
    names: list = None

    def name(self, step):
        return self.names[step] if self.names else f"{self.device}{step}"


@dataclass
class RowPlan:
    pitch: float
    slots: list
    ends: list
    straps: list


def plan_row(kit, w, strings, gap, track, dummies):
    """columns, branch ends and Metal2 straps of a row of strings, checked before anything is drawn"""
    draw = kit.draw
    pitch = snap(w + gap)
    slots = [None] if dummies else []
    for number, string in enumerate(strings):
        slots += [(number, step) for step in range(string.columns)]
    if dummies:
        slots.append(None)

    ends = []
    for column, slot in enumerate(slots):
        if slot is None:
            continue
        number, step = slot
        string = strings[number]
        x = snap(column * pitch)
        centre = snap((snap(x + draw.tap_metal_inset) + snap(x + w - draw.tap_metal_inset)) / 2)
        if step == 0:
            ends.append((string.first, "out", column, "top", centre))
        if step + 1 == string.columns:
            head = "bottom" if step % 2 == 0 else "top"
            ends.append((string.last, head, column, head, centre))

    # metal2 straps
    reach = snap(draw.via / 2 + draw.via_endcap)
    least = strap_length(kit, track)
    spans = {}
    for net, row, _, _, centre in ends:
        spans.setdefault((net, row), []).append(centre)
    straps = []
    for (net, row), centres in spans.items():
        left, right = snap(min(centres) - reach), snap(max(centres) + reach)
        if right - left < least - 1e-9:
            middle = (left + right) / 2
            left, right = snap(middle - least / 2), snap(middle + least / 2)
        straps.append((net, row, left, right))
    space = kit.rule("Mn_b")
    for row in ("out", "top", "bottom"):
        placed = sorted((left, right, net) for net, strap_row, left, right in straps if strap_row == row)
        for (_, right, net), (left, _, other) in zip(placed, placed[1:]):
            if left - right < space - 1e-9:
                raise LayoutError(f"track = {track} um needs Metal2 straps of at least {least:g} um (M2.d), which leave "
                                  f"{left - right:.3f} um between {net} and {other}, below M2.b {space} um; take a wider track or gap")
    return RowPlan(pitch, slots, ends, straps)


def draw_row(cell, plan, strings, w, l, track, clearance, ring, rows, dummies=("RDL", "RDR")):
    """segments, jumpers, straps, ring and dummies of a planned row; rows names the strap rows the ring must hold"""
    kit = cell.kit
    draw = kit.draw
    model = kit.model("poly_resistor")
    rules = segment_rules(kit)
    segments = [rppd_segment(cell, snap(column * plan.pitch), 0.0, w, l) for column in range(len(plan.slots))]

    # series jumpers
    for column, slot in enumerate(plan.slots):
        if slot is None:
            continue
        number, step = slot
        string = strings[number]
        if step + 1 < string.columns:
            head = "bottom" if step % 2 == 0 else "top"
            left = getattr(segments[column], head)
            right = getattr(segments[column + 1], head)
            cell.box("Metal1.drawing", left[0], left[1], right[2], right[3])
        plus = string.first if step == 0 else f"{string.node}{step}"
        minus = string.last if step + 1 == string.columns else f"{string.node}{step + 1}"
        cell.devices.append(Device(string.name(step), "poly_resistor", model, {"plus": plus, "minus": minus, "b": "B"},
                                   {"w": w, "l": l, "b": 0}))

    # metal2 straps
    head_top = segments[0].top[3]
    head_bottom = segments[0].bottom[1]
    space = 0.4
    out_y = snap(head_top + space + track / 2)
    levels = {"out": out_y, "top": snap(out_y + track + space), "bottom": snap(head_bottom - space - track / 2)}
    reach = snap(draw.via / 2 + draw.via_endcap)
    for net, row, column, head, centre in plan.ends:
        metal = getattr(segments[column], head)
        y = levels[row]
        cell.box("Metal1.drawing", metal[0], min(metal[1], snap(y - reach)), metal[2], max(metal[3], snap(y + reach)))
        via1(cell, centre, y)
    for net, row, left, right in plan.straps:
        y = levels[row]
        cell.pin("Metal2", net, left, snap(y - track / 2), right, snap(y + track / 2))

    # ring and dummies
    right_edge = segments[-1].x + w
    low = levels["bottom"] - track / 2 if "bottom" in rows else head_bottom
    high = levels["top"] + track / 2 if "top" in rows else out_y + track / 2
    inner = (snap(-rules["salicide_margin"] - clearance), snap(low - clearance),
             snap(right_edge + rules["salicide_margin"] + clearance), snap(high + clearance))
    guard_ring(cell, "ptap", inner, ring, "B")
    if plan.slots[0] is None:
        for dummy, segment, outward in ((dummies[0], segments[0], inner[0]), (dummies[1], segments[-1], inner[2])):
            for metal in (segment.top, segment.bottom):
                if outward < metal[0]:
                    cell.box("Metal1.drawing", snap(outward - draw.tap_metal_inset), metal[1], metal[2], metal[3])
                else:
                    cell.box("Metal1.drawing", metal[0], metal[1], snap(outward + draw.tap_metal_inset), metal[3])
            cell.devices.append(Device(dummy, "poly_resistor", model, {"plus": "B", "minus": "B", "b": "B"},
                                       {"w": w, "l": l, "b": 0}, dummy=True))
    return inner


def check_row(kit, clearance, ring, track):
    draw = kit.draw
    clearance = on_grid("clearance", clearance, draw.grid, least=1.0)
    ring = on_grid("ring", ring, draw.grid, least=draw.finger_min_width)
    track = on_grid("track", track, draw.grid, least=draw.strip)
    return clearance, ring, track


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


def branch_names(devices, branches):
    if devices is None:
        return None
    if isinstance(devices, (str, bytes)) or not hasattr(devices, "__len__") or len(devices) != len(branches):
        raise LayoutError(f"devices must name each of the {len(branches)} branches, not {devices!r}")
    devices = [device_name(f"devices[{index}]", value) for index, value in enumerate(devices)]
    for value in devices:
        if devices.count(value) > 1:
            raise LayoutError(f"devices names two branches {value}")
    return devices


def rl_bank(kit, layout, w, l, branches, name=None, gap=0.35, clearance=1.0, ring=0.5, track=0.5, dummies=True, devices=None):
    """branches: (series, parallel) unit counts, the fixed branch first; every branch runs from OUT to its own port

    devices names each branch in the netlist. Its segments are then NAME_STRING_STEP, STEP counted from
    the branch's port, as a schematic writes a string from its supply end, and the dummies RL_DL and RL_DR.
    Unnamed segments are R{branch}_{string}_{step} from OUT, and the dummies RDL and RDR.
    """
    check_layout(layout)
    w, l = check_segment(kit, w, l)
    branches = check_branches(branches)
    devices = branch_names(devices, branches)
    gap = check_gap(kit, gap)
    clearance, ring, track = check_row(kit, clearance, ring, track)
    ports = branch_ports(len(branches))
    strings = []
    order = []
    for index, (series, parallel) in enumerate(branches):
        for string in range(parallel):
            names = [f"{devices[index]}_{string}_{series - 1 - step}" for step in range(series)] if devices else None
            strings.append(String("OUT", ports[index], series, f"R{index}_{string}_", f"n{index}_{string}_", names))
            order += [(index, string, step) for step in range(series)]
    plan = plan_row(kit, w, strings, gap, track, dummies)
    shape = "_".join(f"{series}x{parallel}" for series, parallel in branches)
    name = name or f"rlbank_w{w:g}_l{l:g}_{shape}".replace(".", "p") + ("_" + "_".join(devices) if devices else "")
    key = ("rl_bank", kit.name, w, l, tuple(branches), gap, clearance, ring, track, dummies, tuple(devices or ()))
    found = drawn(layout, name, key)
    if found:
        return found

    cell = Cell(name, kit, layout)
    inner = draw_row(cell, plan, strings, w, l, track, clearance, ring, ("top", "bottom"), ("RL_DL", "RL_DR") if devices else ("RDL", "RDR"))
    if dummies:
        order = [None] + order + [None]
    cell.ports = ["OUT"] + ports + ["B"]
    cell.marks.update(branches=branches, unit=(w, l), order=order, ring=("ptap", inner, ring), tap_rows=[])
    return remember(layout, name, key, cell)


def resistor_string(kit, layout, w, l, series, parallel=1, fold=None, name=None, gap=0.35, clearance=1.0, ring=0.5, track=0.5, device=None):
    """parallel strings of series rppd segments of w x l um from PLUS to MINUS, in one row in a p+ ring on B

    Each string starts at the top head of its first segment and its segments are joined head to head on
    Metal1, alternately at the bottom and the top, so MINUS is a strap below the row for an odd number of
    columns and above it for an even number. PLUS is always above. A shorted dummy segment at each end
    has its heads on the ring.

    fold (um) bounds the drawn length of a segment. A segment longer than fold is drawn as the fewest
    equal columns of at most fold um, k = ceil(l / fold), joined head to head like series segments, and
    each column is its own rppd line of w x l/k in the netlist, so a string holds series * k devices
    R{string}_{column} and the dummies RDL and RDR are w x l/k too. l/k must lie on the grid and be at
    least the least segment length, otherwise LayoutError names l and fold. Note that every column adds
    two heads, so a folded segment is not worth exactly one segment of l.

    device names the string in the netlist: its columns are then DEVICE_{string}_{column}, or DEVICE
    alone where there is one, and the dummies DEVICE_DL and DEVICE_DR.
    """
    check_layout(layout)
    device = None if device is None else device_name("device", device)
    w, l = check_segment(kit, w, l)
    series = whole("series", series)
    parallel = whole("parallel", parallel)
    count, column = check_fold(kit, l, fold)
    gap = check_gap(kit, gap)
    clearance, ring, track = check_row(kit, clearance, ring, track)
    columns = series * count
    strings = []
    for string in range(parallel):
        names = None
        if device:
            names = [device] if columns * parallel == 1 else [f"{device}_{string}_{step}" for step in range(columns)]
        strings.append(String("PLUS", "MINUS", columns, f"R{string}_", f"n{string}_", names))
    plan = plan_row(kit, w, strings, gap, track, True)
    folded = f"_f{count}" if count > 1 else ""
    name = name or f"rstring_w{w:g}_l{l:g}_{series}x{parallel}{folded}".replace(".", "p") + (f"_{device}" if device else "")
    key = ("resistor_string", kit.name, w, l, series, parallel, count, gap, clearance, ring, track, device)
    found = drawn(layout, name, key)
    if found:
        return found

    cell = Cell(name, kit, layout)
    minus = "bottom" if columns % 2 else "top"
    dummies = (f"{device}_DL", f"{device}_DR") if device else ("RDL", "RDR")
    inner = draw_row(cell, plan, strings, w, column, track, clearance, ring, (minus,), dummies)
    order = [None] + [(string, step) for string in range(parallel) for step in range(columns)] + [None]
    cell.ports = ["PLUS", "MINUS", "B"]
    cell.marks.update(series=series, parallel=parallel, unit=(w, l), column=(w, column), columns=count, order=order,
                      ring=("ptap", inner, ring), tap_rows=[])
    return remember(layout, name, key, cell)
