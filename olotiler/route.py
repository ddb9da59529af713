from olotiler.cell import LayoutError, snap
from olotiler.primitives import HEAD_GAP, HEAD_HEIGHT, STRIP_HALF

VIA_HALF = 0.095
TRACK_HALF = 0.11
TRACK_PITCH = 0.45
TRACK_MARGIN = 0.25
MIN_TRACK = 0.7


def via1(cell, x, y):
    cell.box("Via1.drawing", snap(x - VIA_HALF), snap(y - VIA_HALF), snap(x + VIA_HALF), snap(y + VIA_HALF))


def track_y(row, index, count):
    low, high = row.strip_span()
    centre = snap(row.y + row.w - TRACK_MARGIN - index * TRACK_PITCH)
    if centre - VIA_HALF < low + 0.05 or centre + VIA_HALF > high - 0.05:
        raise LayoutError(f"finger width {row.w} um holds no {count} Metal2 tracks; widen the fingers")
    return centre


def strap_strips(cell, row, nets, reach=None):
    """one Metal2 track a net over the diffusion, a via on every strip of that net"""
    reach = reach or {}
    tracks = {}
    for index, net in enumerate(nets):
        y = track_y(row, index, len(nets))
        columns = [row.strip_x(k) for k, strip in enumerate(row.strips) if strip == net]
        if not columns:
            raise LayoutError(f"{cell.name}: no strip carries {net}")
        for x in columns:
            via1(cell, x, y)
        left = min(columns + [reach.get(net, (columns[0],))[0]]) - VIA_HALF - 0.05
        right = max(columns + [reach.get(net, (None, columns[-1]))[-1]]) + VIA_HALF + 0.05
        if right - left < MIN_TRACK:
            middle = (left + right) / 2
            left, right = middle - MIN_TRACK / 2, middle + MIN_TRACK / 2
        cell.box("Metal2.drawing", snap(left), snap(y - TRACK_HALF), snap(right), snap(y + TRACK_HALF))
        tracks[net] = (snap(left), y, snap(right))
    return tracks


def strap_gates(cell, row, net, head):
    columns = [row.gate_x(k) for k, finger in enumerate(row.fingers) if finger.gate == net and finger.head == head]
    if not columns:
        raise LayoutError(f"{cell.name}: no gate of {net} has its head at the {head}")
    low, high = row.pad_y(head)
    left = min(columns) - 0.08
    right = max(columns) + 0.08
    if right - left < 0.3:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    cell.box("Metal1.drawing", snap(left), snap(low), snap(right), snap(high))
    return snap(left), snap((low + high) / 2), snap(right)


def tie_dummy(cell, row, index, outer):
    """join a dummy gate to its outer strip on Metal1"""
    finger = row.fingers[index]
    centre = row.gate_x(index)
    strip = row.strip_x(outer)
    low, high = row.pad_y(finger.head)
    strip_low, strip_high = row.strip_span()
    cell.box("Metal1.drawing", snap(min(strip - STRIP_HALF, centre - 0.08)), snap(low), snap(max(strip + STRIP_HALF, centre + 0.08)), snap(high))
    if finger.head == "top":
        cell.box("Metal1.drawing", snap(strip - STRIP_HALF), snap(strip_high - 0.05), snap(strip + STRIP_HALF), snap(low + 0.05))
    else:
        cell.box("Metal1.drawing", snap(strip - STRIP_HALF), snap(high - 0.05), snap(strip + STRIP_HALF), snap(strip_low + 0.05))


def source_bus(cell, row, net):
    """a Metal1 bus under the row, on every strip of net, for the ring to join"""
    strip_low, _ = row.strip_span()
    _, high = row.pad_y("bottom")
    low = row.y - HEAD_GAP - HEAD_HEIGHT
    left = snap(row.strip_x(0) - STRIP_HALF)
    right = snap(row.strip_x(len(row.strips) - 1) + STRIP_HALF)
    for index, strip in enumerate(row.strips):
        if strip == net:
            x = row.strip_x(index)
            cell.box("Metal1.drawing", snap(x - STRIP_HALF), snap(high - 0.05), snap(x + STRIP_HALF), snap(strip_low + 0.05))
    cell.box("Metal1.drawing", left, snap(low), right, snap(high))
    return left, snap(low), right, snap(high)


def gate_pin(cell, net, x, y):
    via1(cell, x, y)
    cell.pin("Metal2", net, snap(x - 0.3), snap(y - 0.15), snap(x + 0.3), snap(y + 0.15))
