import math

from olotiler.cell import LayoutError, snap


def via1(cell, x, y):
    half = cell.kit.draw.via / 2
    cell.box("Via1.drawing", snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def pin_top(draw):
    """top of a bottom-head gate pin, from the bottom of the diffusion"""
    return -(draw.contact_lift + draw.contact / 2) + draw.gate_pin_height / 2


def least_width(draw, count, pin_below=False):
    """least finger width that holds count Metal2 tracks over its strips"""
    drop = draw.track_margin + (count - 1) * draw.track_pitch
    need = drop + draw.via / 2 + draw.strip_inset + draw.via_endcap
    if pin_below:
        need = max(need, drop + draw.track / 2 + draw.metal2_space + pin_top(draw))
    need = max(need, draw.finger_min_width)
    return snap(math.ceil(need / draw.grid - 1e-6) * draw.grid, draw.grid)


def track_y(row, index, count, pin_below=False):
    draw = row.draw
    least = least_width(draw, count, pin_below)
    if row.w < least - 1e-9:
        raise LayoutError(f"w = {row.w} um holds no {count} Metal2 tracks; this array accepts w >= {least} um")
    return snap(row.y + row.w - draw.track_margin - index * draw.track_pitch)


def strap_strips(cell, row, nets, reach=None, pin_below=False):
    """one Metal2 track a net over the diffusion, a via on every strip of that net"""
    draw = cell.kit.draw
    reach = reach or {}
    tracks = {}
    for index, net in enumerate(nets):
        y = track_y(row, index, len(nets), pin_below)
        columns = [row.strip_x(k) for k, strip in enumerate(row.strips) if strip == net]
        if not columns:
            raise LayoutError(f"{cell.name}: no strip carries {net}")
        for x in columns:
            via1(cell, x, y)
        end = draw.via / 2 + draw.via_endcap
        left = min(columns + [reach.get(net, (columns[0],))[0]]) - end
        right = max(columns + [reach.get(net, (None, columns[-1]))[-1]]) + end
        if right - left < draw.track_min_length:
            middle = (left + right) / 2
            left, right = middle - draw.track_min_length / 2, middle + draw.track_min_length / 2
        cell.box("Metal2.drawing", snap(left), snap(y - draw.track / 2), snap(right), snap(y + draw.track / 2))
        tracks[net] = (snap(left), y, snap(right))
    return tracks


def strap_gates(cell, row, net, head):
    draw = cell.kit.draw
    columns = [row.gate_x(k) for k, finger in enumerate(row.fingers) if finger.gate == net and finger.head == head]
    if not columns:
        raise LayoutError(f"{cell.name}: no gate of {net} has its head at the {head}")
    low, high = row.pad_y(head)
    left = min(columns) - draw.pad / 2
    right = max(columns) + draw.pad / 2
    least = max(draw.head, cell.kit.rule("M1_d") / (high - low))
    if right - left < least:
        middle = (left + right) / 2
        half = math.ceil(least / 2 / draw.grid - 1e-6) * draw.grid
        left, right = middle - half, middle + half
    cell.box("Metal1.drawing", snap(left), low, snap(right), high)
    return snap(left), snap((low + high) / 2), snap(right)


def tie_dummy(cell, row, index, outer):
    """join a dummy gate to its outer strip on Metal1"""
    draw = cell.kit.draw
    finger = row.fingers[index]
    centre = row.gate_x(index)
    strip = row.strip_x(outer)
    low, high = row.pad_y(finger.head)
    strip_low, strip_high = row.strip_span()
    half = draw.strip / 2
    overlap = draw.metal1_endcap
    cell.box("Metal1.drawing", snap(min(strip - half, centre - draw.pad / 2)), low, snap(max(strip + half, centre + draw.pad / 2)), high)
    if finger.head == "top":
        cell.box("Metal1.drawing", snap(strip - half), snap(strip_high - overlap), snap(strip + half), snap(low + overlap))
    else:
        cell.box("Metal1.drawing", snap(strip - half), snap(high - overlap), snap(strip + half), snap(strip_low + overlap))


def source_bus(cell, row, net):
    """a Metal1 bus under the row, on every strip of net, for the ring to join"""
    draw = cell.kit.draw
    strip_low, _ = row.strip_span()
    _, high = row.pad_y("bottom")
    low = row.y - draw.head_gap - draw.head
    half = draw.strip / 2
    overlap = draw.metal1_endcap
    left = snap(row.strip_x(0) - half)
    right = snap(row.strip_x(len(row.strips) - 1) + half)
    for index, strip in enumerate(row.strips):
        if strip == net:
            x = row.strip_x(index)
            cell.box("Metal1.drawing", snap(x - half), snap(high - overlap), snap(x + half), snap(strip_low + overlap))
    cell.box("Metal1.drawing", left, snap(low), right, high)
    return left, snap(low), right, high


def gate_pin(cell, net, x, y):
    draw = cell.kit.draw
    via1(cell, x, y)
    width, height = draw.gate_pin_width / 2, draw.gate_pin_height / 2
    cell.pin("Metal2", net, snap(x - width), snap(y - height), snap(x + width), snap(y + height))


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")


def metal_level(kit, metal, argument="metal"):
    if metal not in METALS:
        raise LayoutError(f"{argument} = {metal!r} is not a metal of {kit.name} (expected one of {', '.join(METALS)})")
    if f"{metal}.drawing" not in kit.layers:
        raise LayoutError(f"{argument} = {metal!r}: {kit.name} has no {metal}.drawing layer")
    return METALS.index(metal)


def metal_rules(kit, metal):
    """least width and least area of a metal, from the kit's rule table"""
    if metal == "Metal1":
        return kit.rule("M1_a"), kit.rule("M1_d")
    if metal == "TopMetal1":
        return kit.rule("TM1_a"), 0.0
    return kit.rule("Mn_a"), kit.rule("Mn_d")


def cut_rules(kit, level):
    """size, space, and the enclosures by the metal below and above, of the cut above metal level"""
    if level == 0:
        enclosure = max(kit.rule("V1_c"), kit.rule("V1_c1"))
        return kit.rule("V1_a"), kit.rule("V1_b1"), enclosure, enclosure
    if level < 4:
        enclosure = max(kit.rule("Vn_c"), kit.rule("Vn_c1"))
        return kit.rule("Vn_a"), kit.rule("Vn_b1"), enclosure, enclosure
    return kit.rule("TV1_a"), kit.rule("TV1_b"), kit.rule("TV1_c"), kit.rule("TV1_d")


def cut_count(length, size, space, enclosure):
    return max(1, math.floor((length - 2 * enclosure + space) / (size + space) + 1e-9))


def grow_pad(kit, metal, left, bottom, right, top):
    """widen a landing pad to the metal's least width and area, about its centre"""
    least, area = metal_rules(kit, metal)
    grid = kit.grid_um
    width, height = right - left, top - bottom
    if width < least:
        grow = math.ceil((least - width) / 2 / grid - 1e-6) * grid
        left, right, width = left - grow, right + grow, width + 2 * grow
    if height < least:
        grow = math.ceil((least - height) / 2 / grid - 1e-6) * grid
        bottom, top, height = bottom - grow, top + grow, height + 2 * grow
    if width * height < area - 1e-9:
        if width >= height:
            grow = math.ceil((area / width - height) / 2 / grid - 1e-6) * grid
            bottom, top = bottom - grow, top + grow
        else:
            grow = math.ceil((area / height - width) / 2 / grid - 1e-6) * grid
            left, right = left - grow, right + grow
    return snap(left), snap(bottom), snap(right), snap(top)


def via_stack(cell, x, y, low, high, width=0.0, height=0.0):
    """cuts from metal low up to metal high about (x, y), as many a level as fit in width x height, with a pad on every metal"""
    kit = cell.kit
    first, last = metal_level(kit, low, "low"), metal_level(kit, high, "high")
    if last <= first:
        raise LayoutError(f"{cell.name}: a via stack from {low} to {high} must go up")
    pads = {}
    for level in range(first, last):
        size, space, below, above = cut_rules(kit, level)
        enclosure = max(below, above)
        columns = cut_count(width, size, space, enclosure)
        rows = cut_count(height, size, space, enclosure)
        pitch = size + space
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        left = snap(x - span_x / 2)
        bottom = snap(y - span_y / 2)
        for row in range(rows):
            for column in range(columns):
                cut_left = snap(left + column * pitch)
                cut_bottom = snap(bottom + row * pitch)
                cell.box(f"{CUTS[level]}.drawing", cut_left, cut_bottom, snap(cut_left + size), snap(cut_bottom + size))
        right, top = snap(left + span_x), snap(bottom + span_y)
        for metal, margin in ((METALS[level], below), (METALS[level + 1], above)):
            box = grow_pad(kit, metal, left - margin, bottom - margin, right + margin, top + margin)
            if metal in pads:
                old = pads[metal]
                box = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3]))
            pads[metal] = box
    for metal, box in pads.items():
        cell.box(f"{metal}.drawing", *box)
    return pads


def cut(cell, level, x, y):
    """one cut above metal level, on shapes that already enclose it"""
    size = cut_rules(cell.kit, level)[0]
    cell.box(f"{CUTS[level]}.drawing", snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))
