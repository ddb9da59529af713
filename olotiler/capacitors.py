import math
from dataclasses import dataclass

from olotiler.cell import Cell, Device, LayoutError, check_layout, device_name, drawn, on_grid, remember, snap, whole

# Vmim space as the kit's own cmim draws it (twice TV1.b), because the rule table gives no Vmim pitch
VIA_SPACE = 0.84
# TopMetal1 inset from the MIM edge as in the kit's rfcmim, so that no plate edge lies on a MIM edge
TOP_INSET = 0.36


@dataclass
class MimUnit:
    name: str
    x: float
    y: float
    w: float
    l: float
    bottom: tuple
    top: tuple
    vias: int


def mim_rules(kit):
    top_width = max(kit.rule("TM1_a"), kit.rule("TV1_a") + 2 * kit.rule("TV1_d"))
    return {
        "least_width": max(kit.rule("Mim_a"), snap(top_width + 2 * TOP_INSET)),
        "least_area": kit.rule("Mim_f"),
        "largest_area": kit.rule("Mim_g"),
        "largest_total": kit.rule("Mim_gR"),
        "space": kit.rule("Mim_b"),
        "bottom_margin": kit.rule("Mim_c"),
        "via": kit.rule("TV1_a"),
        "via_margin": max(kit.rule("Mim_d"), snap(TOP_INSET + kit.rule("TV1_d"))),
    }


def mim_least_width(kit):
    return mim_rules(kit)["least_width"]


def check_mim(kit, w, l):
    rules = mim_rules(kit)
    least = rules["least_width"]
    w = on_grid("w", w, kit.grid_um, least=least)
    l = on_grid("l", l, kit.grid_um, least=least)
    area = round(w * l, 6)
    if area < rules["least_area"] - 1e-9:
        raise LayoutError(f"w x l = {w} x {l} um = {area:g} um2 is below the least MIM area {rules['least_area']:g} um2 (MIM.f)")
    if area > rules["largest_area"] + 1e-9:
        raise LayoutError(f"w x l = {w} x {l} um = {area:g} um2 is above the largest MIM area {rules['largest_area']:g} um2 (MIM.g)")
    return w, l


def via_span(rules, length, grid):
    """first via offset and via count along one side of a MIM"""
    via, margin = rules["via"], rules["via_margin"]
    count = math.floor((length - 2 * margin - via) / (via + VIA_SPACE) + 1e-9) + 1
    if count < 1:
        raise LayoutError(f"{length} um of MIM holds no Vmim")
    used = count * via + (count - 1) * VIA_SPACE
    low = math.floor((length - used) / 2 / grid + 1e-9) * grid
    return snap(low, grid), count


def mim_unit(cell, x, y, w, l, plus, minus, name):
    """one cap_cmim with its lower left MIM corner at (x, y)"""
    kit = cell.kit
    w, l = check_mim(kit, w, l)
    rules = mim_rules(kit)
    right, top = snap(x + w), snap(y + l)

    margin = rules["bottom_margin"]
    bottom = cell.box("Metal5.drawing", snap(x - margin), snap(y - margin), snap(right + margin), snap(top + margin))
    cell.box("MIM.drawing", x, y, right, top)

    # vias
    via = rules["via"]
    pitch = snap(via + VIA_SPACE)
    x_low, columns = via_span(rules, w, kit.grid_um)
    y_low, rows = via_span(rules, l, kit.grid_um)
    for row in range(rows):
        for column in range(columns):
            left = snap(x + x_low + column * pitch)
            low = snap(y + y_low + row * pitch)
            cell.box("Vmim.drawing", left, low, snap(left + via), snap(low + via))

    plate = cell.box("TopMetal1.drawing", snap(x + TOP_INSET), snap(y + TOP_INSET), snap(right - TOP_INSET), snap(top - TOP_INSET))
    cell.devices.append(Device(name, "mim", kit.model("mim"), {"plus": plus, "minus": minus}, {"w": w, "l": l}))
    return MimUnit(name, x, y, w, l, bottom, plate, rows * columns)


def mim_array(kit, layout, w, l, rows, columns, name=None, device="C"):
    """rows x columns cap_cmim units on one Metal5 bottom plate, their top plates joined on TopMetal1

    device names the units in the netlist, C{row}_{column} by default and DEVICE_{row}_{column} otherwise.
    """
    check_layout(layout)
    device = device_name("device", device)
    rows = whole("rows", rows)
    columns = whole("columns", columns)
    w, l = check_mim(kit, w, l)
    rules = mim_rules(kit)
    units = rows * columns
    total = round(units * w * l, 6)
    if total > rules["largest_total"] + 1e-9:
        raise LayoutError(f"rows x columns = {rows} x {columns} units hold {total:g} um2 of MIM, above the {rules['largest_total']:g} um2 that a chip may hold (MIM.gR)")
    name = name or f"mim_{rows}x{columns}_w{w:g}_l{l:g}".replace(".", "p") + (f"_{device}" if device != "C" else "")
    key = ("mim_array", kit.name, w, l, rows, columns, device)
    found = drawn(layout, name, key)
    if found:
        return found

    cell = Cell(name, kit, layout)
    space = rules["space"]
    pitch_x, pitch_y = snap(w + space), snap(l + space)
    placed = []
    for row in range(rows):
        for column in range(columns):
            x, y = snap(column * pitch_x), snap(row * pitch_y)
            placed.append(mim_unit(cell, x, y, w, l, "PLUS", "MINUS", f"C{row}_{column}" if device == "C" else f"{device}_{row}_{column}"))

    # plates
    margin = rules["bottom_margin"]
    right, top = snap((columns - 1) * pitch_x + w), snap((rows - 1) * pitch_y + l)
    bottom = cell.box("Metal5.drawing", -margin, -margin, snap(right + margin), snap(top + margin))
    sheet = (placed[0].top[0], placed[0].top[1], placed[-1].top[2], placed[-1].top[3])
    cell.box("TopMetal1.drawing", *sheet)

    # keep the MINUS label on the Metal5 margin below the MIMs. Magic reads Metal5 under a MIM
    # as the top plate and would give the label to PLUS.
    cell.pin("TopMetal1", "PLUS", *sheet)
    cell.pin("Metal5", "MINUS", -margin, -margin, snap(right + margin), 0.0)
    cell.ports = ["PLUS", "MINUS"]
    cell.marks.update(units=units, unit=(w, l), rows=rows, columns=columns, pitch=(pitch_x, pitch_y),
                      bottom=bottom, top=sheet, placed=placed)
    return remember(layout, name, key, cell)
