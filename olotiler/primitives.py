import math
from dataclasses import dataclass

from olotiler.cell import LayoutError, on_grid, snap


@dataclass
class Finger:
    device: str
    gate: str
    left: str
    right: str
    head: str = "top"


@dataclass
class Row:
    kind: str
    w: float
    l: float
    x: float
    y: float
    pitch: float
    fingers: list
    strips: list
    draw: object

    def strip_x(self, index):
        return snap(self.x + index * self.pitch)

    def gate_x(self, index):
        return snap(self.x + (index + 0.5) * self.pitch)

    def centre_x(self):
        return snap((self.strip_x(0) + self.strip_x(len(self.strips) - 1)) / 2)

    def pad_y(self, head):
        draw = self.draw
        if head == "top":
            low = self.y + self.w + draw.contact_lift
        else:
            low = self.y - draw.contact_lift - draw.contact
        return snap(low - draw.metal1_endcap), snap(low + draw.contact + draw.metal1_endcap)

    def strip_span(self):
        return snap(self.y + self.draw.strip_inset), snap(self.y + self.w - self.draw.strip_inset)


def contact_column(draw, length):
    size, space, margin = draw.contact, draw.contact_space, draw.contact_margin
    count = math.floor((length - 2 * margin - size) / (size + space) + 1e-9) + 1
    if count < 1:
        raise LayoutError(f"{length} um leaves no room for a contact")
    span = count * size + (count - 1) * space
    low = math.floor((length - span) / 2 / draw.grid + 1e-9) * draw.grid
    return snap(low), snap(low + span)


def contacts(cell, axis, centre, low, high):
    draw = cell.kit.draw
    size, space = draw.contact, draw.contact_space
    count = round((high - low + space) / (size + space))
    for index in range(count):
        start = snap(low + index * (size + space))
        if axis == "y":
            cell.box("Cont.drawing", snap(centre - size / 2), start, snap(centre + size / 2), snap(start + size))
        else:
            cell.box("Cont.drawing", start, snap(centre - size / 2), snap(start + size), snap(centre + size / 2))


def mos_finger(cell, row, index):
    draw = cell.kit.draw
    finger = row.fingers[index]
    centre = row.gate_x(index)
    half = row.l / 2
    top = row.y + row.w
    if finger.head == "top":
        head_low = top + draw.head_gap
        cell.box("GatPoly.drawing", snap(centre - half), snap(row.y - draw.gate_endcap), snap(centre + half), snap(head_low + draw.head))
    else:
        head_low = row.y - draw.head_gap - draw.head
        cell.box("GatPoly.drawing", snap(centre - half), snap(head_low), snap(centre + half), snap(top + draw.gate_endcap))
    head = max(draw.head / 2, half)
    cell.box("GatPoly.drawing", snap(centre - head), snap(head_low), snap(centre + head), snap(head_low + draw.head))
    contact_low = snap(head_low + draw.poly_contact_margin)
    cell.box("Cont.drawing", snap(centre - draw.contact / 2), contact_low, snap(centre + draw.contact / 2), snap(contact_low + draw.contact))
    pad_low, pad_high = row.pad_y(finger.head)
    cell.box("Metal1.drawing", snap(centre - draw.pad / 2), pad_low, snap(centre + draw.pad / 2), pad_high)


def sd_strip(cell, row, index):
    draw = cell.kit.draw
    centre = row.strip_x(index)
    low, high = contact_column(draw, row.w)
    contacts(cell, "y", centre, snap(row.y + low), snap(row.y + high))
    bottom, top = row.strip_span()
    cell.box("Metal1.drawing", snap(centre - draw.strip / 2), bottom, snap(centre + draw.strip / 2), top)


MOS_KINDS = ("nmos", "pmos", "nmos_hv", "pmos_hv")


def is_pmos(kind):
    return kind.startswith("pmos")


def is_thick(kind):
    return kind.endswith("_hv")


def check_length(draw, l, kind="nmos"):
    on_grid("l", l, draw.grid)
    least = getattr(draw, f"{kind}_min_length") if is_thick(kind) else draw.gate_min_length
    steps = l / draw.gate_length_step
    if abs(steps - round(steps)) > 1e-6 or l < least - 1e-9:
        raise LayoutError(f"l = {l} um must be a multiple of {draw.gate_length_step} um and at least {least} um for {kind}")
    return snap(l, draw.grid)


def check_width(draw, w):
    return on_grid("w", w, draw.grid, least=draw.finger_min_width)


def mos_row(cell, kind, w, l, fingers, x=0.0, y=0.0):
    draw = cell.kit.draw
    if kind not in MOS_KINDS:
        raise LayoutError(f"no MOS finger for kind {kind!r}")
    if not fingers:
        raise LayoutError(f"{cell.name}: a MOS row needs at least one finger")
    w = check_width(draw, w)
    l = check_length(draw, l, kind)
    cell.kit.model(kind)
    for left, right in zip(fingers, fingers[1:]):
        if left.right != right.left:
            raise LayoutError(f"{cell.name}: fingers {left.device} and {right.device} meet on {left.right} and {right.left}")
    strips = [fingers[0].left] + [finger.right for finger in fingers]
    row = Row(kind, w, l, x, y, finger_pitch(draw, l), list(fingers), strips, draw)
    edge = draw.contact / 2 + draw.contact_margin
    left, right = snap(x - edge), snap(row.strip_x(len(fingers)) + edge)
    cell.box("Activ.drawing", left, y, right, snap(y + w))
    for index in range(len(fingers)):
        mos_finger(cell, row, index)
    for index in range(len(strips)):
        sd_strip(cell, row, index)
    implants(cell, kind, left, y, right, snap(y + w))
    return row


def finger_pitch(draw, l):
    return snap(l + 2 * draw.contact_to_gate + draw.contact)


def implants(cell, kind, left, bottom, right, top):
    """pSD, NWell and ThickGateOx about diffusion from bottom to top, with room for the gate heads"""
    draw = cell.kit.draw
    reach = draw.head_gap + draw.head
    if is_pmos(kind):
        margin = draw.psd_margin
        cell.box("pSD.drawing", snap(left - margin), snap(bottom - reach - margin), snap(right + margin), snap(top + reach + margin))
        well = draw.thick_nwell_margin if is_thick(kind) else draw.nwell_margin
        cell.box("NWell.drawing", snap(left - well), snap(bottom - well), snap(right + well), snap(top + well))
    if is_thick(kind):
        oxide = draw.thick_oxide_margin
        cell.box("ThickGateOx.drawing", snap(left - oxide), snap(bottom - reach - oxide), snap(right + oxide), snap(top + reach + oxide))


def tap(cell, kind, left, bottom, right, top):
    draw = cell.kit.draw
    cell.box("Activ.drawing", left, bottom, right, top)
    if kind == "ptap":
        margin = draw.tap_psd_margin
        cell.box("pSD.drawing", snap(left - margin), snap(bottom - margin), snap(right + margin), snap(top + margin))
    elif kind != "ntap":
        raise LayoutError(f"no tap of kind {kind!r}")
    if right - left >= top - bottom:
        centre = snap((bottom + top) / 2)
        low, high = contact_column(draw, right - left)
        contacts(cell, "x", centre, snap(left + low), snap(left + high))
    else:
        centre = snap((left + right) / 2)
        low, high = contact_column(draw, top - bottom)
        contacts(cell, "y", centre, snap(bottom + low), snap(bottom + high))
    inset = draw.tap_metal_inset
    cell.box("Metal1.drawing", snap(left + inset), snap(bottom + inset), snap(right - inset), snap(top - inset))


def ring_edge(cell, kind, side, inner, width):
    left, bottom, right, top = inner
    if side == "bottom":
        tap(cell, kind, snap(left - width), snap(bottom - width), snap(right + width), bottom)
    elif side == "top":
        tap(cell, kind, snap(left - width), top, snap(right + width), snap(top + width))
    elif side == "left":
        tap(cell, kind, snap(left - width), bottom, left, top)
    elif side == "right":
        tap(cell, kind, right, bottom, snap(right + width), top)
    else:
        raise LayoutError(f"no ring side {side!r}")


def guard_ring(cell, kind, inner, width, net, sides=("bottom", "top", "left", "right")):
    inset = cell.kit.draw.tap_metal_inset
    for side in sides:
        ring_edge(cell, kind, side, inner, width)
    left, bottom, right, top = inner
    for side_left, side_right in ((left - width, left), (right, right + width)):
        cell.box("Metal1.drawing", snap(side_left + inset), snap(bottom - width + inset), snap(side_right - inset), snap(top + width - inset))
    pin = inset + 0.05
    cell.pin("Metal1", net, snap(left - width + pin), snap(bottom - width + pin), snap(right + width - pin), snap(bottom - pin))
