import math
from dataclasses import dataclass

from olotiler.cell import LayoutError, snap

STRIP_HALF = 0.105
STRIP_INSET = 0.02
HEAD_HALF = 0.15
PAD_HALF = 0.08
HEAD_GAP = 0.15
HEAD_HEIGHT = 0.30
CONTACT_LIFT = 0.22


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

    def strip_x(self, index):
        return snap(self.x + index * self.pitch)

    def gate_x(self, index):
        return snap(self.x + (index + 0.5) * self.pitch)

    def pad_y(self, head):
        if head == "top":
            return self.y + self.w + CONTACT_LIFT - 0.05, self.y + self.w + CONTACT_LIFT + 0.21
        return self.y - CONTACT_LIFT - 0.21, self.y - CONTACT_LIFT + 0.05

    def strip_span(self):
        return snap(self.y + STRIP_INSET), snap(self.y + self.w - STRIP_INSET)


def contact_column(length, size=0.16, space=0.18, margin=0.07):
    count = math.floor((length - 2 * margin - size) / (size + space) + 1e-9) + 1
    if count < 1:
        raise LayoutError(f"{length} um leaves no room for a contact")
    span = count * size + (count - 1) * space
    low = math.floor((length - span) / 2 / 0.005 + 1e-9) * 0.005
    return snap(low), snap(low + span)


def contacts(cell, axis, centre, low, high, size=0.16, space=0.18):
    count = round((high - low + space) / (size + space))
    for index in range(count):
        start = snap(low + index * (size + space))
        if axis == "y":
            cell.box("Cont.drawing", snap(centre - size / 2), start, snap(centre + size / 2), snap(start + size))
        else:
            cell.box("Cont.drawing", start, snap(centre - size / 2), snap(start + size), snap(centre + size / 2))


def mos_finger(cell, row, index):
    finger = row.fingers[index]
    centre = row.gate_x(index)
    half = row.l / 2
    top = row.y + row.w
    if finger.head == "top":
        cell.box("GatPoly.drawing", snap(centre - half), row.y - 0.18, snap(centre + half), top + HEAD_GAP + HEAD_HEIGHT)
        head_low = top + HEAD_GAP
    else:
        cell.box("GatPoly.drawing", snap(centre - half), row.y - HEAD_GAP - HEAD_HEIGHT, snap(centre + half), top + 0.18)
        head_low = row.y - HEAD_GAP - HEAD_HEIGHT
    head = max(HEAD_HALF, half)
    cell.box("GatPoly.drawing", snap(centre - head), snap(head_low), snap(centre + head), snap(head_low + HEAD_HEIGHT))
    contact_low = snap(head_low + 0.07)
    cell.box("Cont.drawing", snap(centre - 0.08), contact_low, snap(centre + 0.08), snap(contact_low + 0.16))
    pad_low, pad_high = row.pad_y(finger.head)
    cell.box("Metal1.drawing", snap(centre - PAD_HALF), snap(pad_low), snap(centre + PAD_HALF), snap(pad_high))


def sd_strip(cell, row, index):
    centre = row.strip_x(index)
    low, high = contact_column(row.w)
    contacts(cell, "y", centre, snap(row.y + low), snap(row.y + high))
    bottom, top = row.strip_span()
    cell.box("Metal1.drawing", snap(centre - STRIP_HALF), bottom, snap(centre + STRIP_HALF), top)


def mos_row(cell, kind, w, l, fingers, x=0.0, y=0.0):
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"no MOS finger for kind {kind!r}")
    if not fingers:
        raise LayoutError(f"{cell.name}: a MOS row needs at least one finger")
    if w < 0.5:
        raise LayoutError(f"{cell.name}: finger width {w} um is below 0.5 um")
    if round(l * 1000) % 10 or l < cell.kit.rule("Gat_a"):
        raise LayoutError(f"{cell.name}: gate length {l} um must be a multiple of 0.01 um and at least {cell.kit.rule('Gat_a')} um")
    cell.kit.model(kind)
    for left, right in zip(fingers, fingers[1:]):
        if left.right != right.left:
            raise LayoutError(f"{cell.name}: fingers {left.device} and {right.device} meet on {left.right} and {right.left}")
    strips = [fingers[0].left] + [finger.right for finger in fingers]
    pitch = snap(l + 2 * cell.kit.rule("Cnt_f") + cell.kit.rule("Cnt_a"))
    row = Row(kind, w, l, x, y, pitch, list(fingers), strips)
    edge = cell.kit.rule("Cnt_a") / 2 + cell.kit.rule("Cnt_c")
    cell.box("Activ.drawing", snap(x - edge), y, snap(row.strip_x(len(fingers)) + edge), snap(y + w))
    for index in range(len(fingers)):
        mos_finger(cell, row, index)
    for index in range(len(strips)):
        sd_strip(cell, row, index)
    if kind == "pmos":
        cell.box("pSD.drawing", snap(x - edge - 0.18), snap(y - 0.63), snap(row.strip_x(len(fingers)) + edge + 0.18), snap(y + w + 0.63))
    return row


def tap(cell, kind, left, bottom, right, top):
    cell.box("Activ.drawing", left, bottom, right, top)
    if kind == "ptap":
        cell.box("pSD.drawing", snap(left - 0.03), snap(bottom - 0.03), snap(right + 0.03), snap(top + 0.03))
    elif kind != "ntap":
        raise LayoutError(f"no tap of kind {kind!r}")
    inset = 0.07
    if right - left >= top - bottom:
        centre = snap((bottom + top) / 2)
        low, high = contact_column(right - left)
        contacts(cell, "x", centre, snap(left + low), snap(left + high))
    else:
        centre = snap((left + right) / 2)
        low, high = contact_column(top - bottom)
        contacts(cell, "y", centre, snap(bottom + low), snap(bottom + high))
    cell.box("Metal1.drawing", snap(left + inset - 0.05), snap(bottom + inset - 0.05), snap(right - inset + 0.05), snap(top - inset + 0.05))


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
    for side in sides:
        ring_edge(cell, kind, side, inner, width)
    left, bottom, right, top = inner
    for side_left, side_right in ((left - width, left), (right, right + width)):
        cell.box("Metal1.drawing", snap(side_left + 0.02), snap(bottom - width + 0.02), snap(side_right - 0.02), snap(top + width - 0.02))
    cell.pin("Metal1", net, snap(left - width + 0.07), snap(bottom - width + 0.07), snap(right + width - 0.07), snap(bottom - 0.07))
