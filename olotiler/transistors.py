from olotiler.arrays import check_kind, size_name
from olotiler.cell import Cell, Device, LayoutError, check_layout, device_name, drawn, remember, snap, whole
from olotiler.primitives import Finger, Row, check_length, check_width, finger_pitch, implants, mos_finger, sd_strip
from olotiler.route import cut, gate_pin, least_width, strap_gates, strap_strips, tie_dummy, via_stack

DUMMY_NETS = ("S", "B")
TRUNK = 0.3
TRUNK_SPACE = 0.5


class Joined:
    """strips of several rows that share their end strips, seen as one row for the Metal2 tracks"""

    def __init__(self, rows, draw):
        self.draw = draw
        self.y = rows[0].y
        self.w = min(row.w for row in rows)
        self.strips, self.positions = [], []
        for index, row in enumerate(rows):
            first = 1 if index else 0
            self.strips += row.strips[first:]
            self.positions += [row.strip_x(k) for k in range(first, len(row.strips))]

    def strip_x(self, index):
        return self.positions[index]


def check_dummy(dummy):
    if dummy not in DUMMY_NETS:
        raise LayoutError(f"dummy must be one of {', '.join(DUMMY_NETS)}, not {dummy!r}")
    return dummy


def section(kind, w, l, fingers, x, y, draw):
    strips = [fingers[0].left] + [finger.right for finger in fingers]
    return Row(kind, w, l, x, y, finger_pitch(draw, l), list(fingers), strips, draw)


def draw_section(cell, row):
    for index in range(len(row.fingers)):
        mos_finger(cell, row, index)
    for index in range(len(row.strips)):
        sd_strip(cell, row, index)


def records(cell, rows, sources, dummy, bulk="B", names=None):
    """one device record a device, summed over its fingers; a dummy's inner strip is its drain

    names maps the drawn fingers' device names (M, ML, MU, MDL, MDR) to the netlist's names.
    """
    model = cell.kit.model(rows[0].kind)
    names = names or {}
    devices = {}
    for row in rows:
        for finger in row.fingers:
            if finger.device in ("MDL", "MDR"):
                inner = finger.right if finger.device == "MDL" else finger.left
                nets = {"d": inner, "g": finger.gate, "s": dummy, "b": bulk}
            else:
                source = sources[finger.device]
                drain = finger.right if finger.left == source else finger.left
                nets = {"d": drain, "g": finger.gate, "s": source, "b": bulk}
            device = devices.get(finger.device)
            if device is None:
                devices[finger.device] = Device(names.get(finger.device, finger.device), row.kind, model, nets,
                                                {"w": row.w, "l": row.l, "ng": 1}, dummy=finger.device in ("MDL", "MDR"))
            elif device.nets != nets or device.params["l"] != row.l:
                raise LayoutError(f"{cell.name}: fingers of {finger.device} sit on different nets")
            else:
                device.params["ng"] += 1
                device.params["w"] = snap(row.w * device.params["ng"])
    return sorted(devices.values(), key=lambda device: device.dummy)


def tracks_pins(cell, row, tracks):
    draw = cell.kit.draw
    for net, (left, y, right) in tracks.items():
        cell.pin("Metal2", net, left, snap(y - draw.track / 2), right, snap(y + draw.track / 2))


def transistor(kit, layout, kind, w, l, fingers, rows=1, dummy="S", name=None, device=None):
    """one device of fingers fingers in rows equal rows, each row ending in a dummy at each end

    device names the device in the netlist (M by default), and its dummies DEVICE_DL and DEVICE_DR.
    """
    check_layout(layout)
    device = None if device is None else device_name("device", device)
    check_kind(kit, kind)
    draw = kit.draw
    fingers = whole("fingers", fingers)
    rows = whole("rows", rows)
    if fingers % rows:
        raise LayoutError(f"rows = {rows} cannot share fingers = {fingers} evenly")
    dummy = check_dummy(dummy)
    w, l = check_width(draw, w), check_length(draw, l, kind)
    nets = ["D", "S"] + (["B"] if dummy == "B" else [])
    least = least_width(draw, len(nets))
    if w < least:
        raise LayoutError(f"w = {w} um holds no {len(nets)} Metal2 tracks; this transistor accepts w >= {least} um")
    shape = f"f{fingers}" + (f"_r{rows}" if rows > 1 else "") + ("_db" if dummy == "B" else "")
    name = name or f"mos_{kind}_w{size_name(w)}_l{size_name(l)}_{shape}" + (f"_{device}" if device else "")
    key = ("transistor", kit.name, kind, w, l, fingers, rows, dummy, device)
    found = drawn(layout, name, key)
    if found:
        return found

    cell = Cell(name, kit, layout, labels=False)
    per_row = fingers // rows
    strips = ["S" if index % 2 == 0 else "D" for index in range(per_row + 1)]
    sequence = [Finger("M", "G", strips[index], strips[index + 1], "top") for index in range(per_row)]
    sequence = [Finger("MDL", dummy, dummy, strips[0], "bottom")] + sequence + [Finger("MDR", dummy, strips[-1], dummy, "bottom")]

    # rows, bottom up
    gap = snap(2 * (draw.head_gap + draw.head) + max(kit.rule("Gat_b"), kit.rule("M1_b"), kit.rule("Mn_b")))
    edge = draw.contact / 2 + draw.contact_margin
    placed = []
    all_tracks = []
    gate_pins = []
    for index in range(rows):
        y = snap(index * (w + gap))
        row = section(kind, w, l, sequence, 0.0, y, draw)
        cell.box("Activ.drawing", snap(-edge), y, snap(row.strip_x(len(row.strips) - 1) + edge), snap(y + w))
        draw_section(cell, row)
        tie_dummy(cell, row, 0, 0)
        tie_dummy(cell, row, len(row.fingers) - 1, len(row.strips) - 1)
        tracks = strap_strips(cell, row, nets)
        left, y_gate, right = strap_gates(cell, row, "G", "top")
        x_gate = snap((left + right) / 2)
        gate_pin(cell, "G", x_gate, y_gate)
        tracks_pins(cell, row, tracks)
        placed.append(row)
        all_tracks.append(tracks)
        gate_pins.append((y_gate, right))
    first, last = placed[0], placed[-1]
    implants(cell, kind, snap(-edge), first.y, snap(first.strip_x(len(first.strips) - 1) + edge), snap(last.y + w))

    if rows > 1:
        join_rows(cell, placed, all_tracks, gate_pins, nets)
    cell.ports = ["D", "G", "S", "B"]
    names = {"M": device, "MDL": f"{device}_DL", "MDR": f"{device}_DR"} if device else {}
    cell.devices = records(cell, placed, {"M": "S"}, dummy, names=names)
    cell.marks.update(row=first, rows=placed, tracks=all_tracks[0], row_tracks=all_tracks, order=[finger.device for finger in first.fingers])
    return remember(layout, name, key, cell)


def join_rows(cell, rows, all_tracks, gate_pins, nets):
    """Metal3 trunks beyond the row ends: D and B on the left, S and then G on the right"""
    draw = cell.kit.draw
    end = draw.via / 2 + draw.via_endcap
    left_edge = min(tracks[net][0] for tracks in all_tracks for net in nets)
    right_edge = max(tracks[net][2] for tracks in all_tracks for net in nets)
    pitch = TRUNK + TRUNK_SPACE
    sides = {"D": ("left", 0), "B": ("left", 1), "S": ("right", 0)}
    trunks = {}
    for net in nets:
        side, order = sides[net]
        x = snap(left_edge - TRUNK_SPACE - TRUNK / 2 - order * pitch) if side == "left" else snap(right_edge + TRUNK_SPACE + TRUNK / 2 + order * pitch)
        ys = []
        for tracks in all_tracks:
            left, y, right = tracks[net]
            cell.box("Metal2.drawing", snap(min(left, x - end)), snap(y - draw.track / 2), snap(max(right, x + end)), snap(y + draw.track / 2))
            cut(cell, 1, x, y)
            ys.append(y)
        trunks[net] = (x, min(ys), max(ys))

    # gate: Metal1 strap out to a Via1 and Via2 stack beyond the S trunk
    x = snap(right_edge + TRUNK_SPACE + TRUNK / 2 + pitch)
    ys = []
    for row, (y_gate, right) in zip(rows, gate_pins):
        low, high = row.pad_y("top")
        cell.box("Metal1.drawing", right, low, snap(x + end), high)
        via_stack(cell, x, y_gate, "Metal1", "Metal3")
        ys.append(y_gate)
    trunks["G"] = (x, min(ys), max(ys))
    for net, (x, low, high) in trunks.items():
        cell.pin("Metal3", net, snap(x - TRUNK / 2), snap(low - end), snap(x + TRUNK / 2), snap(high + end))
    cell.marks["trunks"] = trunks


def check_size(kit, kind, argument, size):
    if isinstance(size, (str, bytes)) or not hasattr(size, "__len__") or len(size) != 3:
        raise LayoutError(f"{argument} must be a (w, l, fingers) triple, not {size!r}")
    draw = kit.draw
    w, l, fingers = size
    try:
        return check_width(draw, w), check_length(draw, l, kind), whole("fingers", fingers)
    except LayoutError as error:
        raise LayoutError(f"{argument}: {error}") from None


def stack(kit, layout, kind, lower, upper, dummy="S", name=None, devices=None):
    """two devices in series in one row, sharing the diffusion strip N between them

    lower and upper are (w, l, fingers). The lower device runs from S to N with its gate GL, the upper
    one from N to D with its gate GU. Where the widths differ, the wider diffusion steps down just past
    the shared strip (Act.c beyond its last gate), and the shared strip's contacts keep to the narrower width.
    devices names the lower and the upper device in the netlist (ML and MU by default); the dummies
    are then LOWER_DL and UPPER_DR.
    """
    check_layout(layout)
    if devices is not None:
        if isinstance(devices, (str, bytes)) or not hasattr(devices, "__len__") or len(devices) != 2:
            raise LayoutError(f"devices must name the lower and the upper device, not {devices!r}")
        devices = tuple(device_name(f"devices[{index}]", value) for index, value in enumerate(devices))
        if devices[0] == devices[1]:
            raise LayoutError(f"devices names both devices {devices[0]}")
    check_kind(kit, kind)
    draw = kit.draw
    dummy = check_dummy(dummy)
    lower = check_size(kit, kind, "lower", lower)
    upper = check_size(kit, kind, "upper", upper)
    nets = ["S", "N", "D"] + (["B"] if dummy == "B" else [])
    least = least_width(draw, len(nets), pin_below=True)
    for argument, (w, _, _) in (("lower", lower), ("upper", upper)):
        if w < least:
            raise LayoutError(f"{argument}: w = {w} um holds no {len(nets)} Metal2 tracks; a stack accepts w >= {least} um")
    sizes = "_".join(f"w{size_name(w)}_l{size_name(l)}_f{f}" for w, l, f in (lower, upper))
    name = name or f"stack_{kind}_{sizes}" + ("_db" if dummy == "B" else "") + (f"_{devices[0]}_{devices[1]}" if devices else "")
    key = ("stack", kit.name, kind, lower, upper, dummy, devices)
    found = drawn(layout, name, key)
    if found:
        return found

    cell = Cell(name, kit, layout, labels=False)
    (w_low, l_low, f_low), (w_up, l_up, f_up) = lower, upper
    strips_low = ["N" if (f_low - index) % 2 == 0 else "S" for index in range(f_low + 1)]
    strips_up = ["N" if index % 2 == 0 else "D" for index in range(f_up + 1)]

    # the narrower device takes its gate heads below, away from the step in the diffusion
    head_low, head_up = ("top", "bottom") if w_low >= w_up else ("bottom", "top")
    fingers_low = [Finger("MDL", dummy, dummy, strips_low[0], head_up)]
    fingers_low += [Finger("ML", "GL", strips_low[index], strips_low[index + 1], head_low) for index in range(f_low)]
    fingers_up = [Finger("MU", "GU", strips_up[index], strips_up[index + 1], head_up) for index in range(f_up)]
    fingers_up += [Finger("MDR", dummy, strips_up[-1], dummy, head_low)]
    row_low = section(kind, w_low, l_low, fingers_low, 0.0, 0.0, draw)
    shared = row_low.strip_x(len(row_low.strips) - 1)
    row_up = section(kind, w_up, l_up, fingers_up, shared, 0.0, draw)

    # diffusion, stepping down beside the shared strip
    edge = draw.contact / 2 + draw.contact_margin
    narrow = min(w_low, w_up)
    left, right = snap(-edge), snap(row_up.strip_x(len(row_up.strips) - 1) + edge)
    cell.box("Activ.drawing", left, 0.0, right, narrow)
    extension = kit.rule("Act_c") - draw.contact / 2 - draw.contact_to_gate
    if w_low > narrow:
        cell.box("Activ.drawing", left, 0.0, snap(shared + extension), w_low)
    if w_up > narrow:
        cell.box("Activ.drawing", snap(shared - extension), 0.0, right, w_up)
    for row in (row_low, row_up):
        for index in range(len(row.fingers)):
            mos_finger(cell, row, index)
    for index in range(len(row_low.strips) - 1):
        sd_strip(cell, row_low, index)
    for index in range(1, len(row_up.strips)):
        sd_strip(cell, row_up, index)
    sd_strip(cell, section(kind, narrow, l_low, fingers_low, 0.0, 0.0, draw), len(row_low.strips) - 1)
    implants(cell, kind, left, 0.0, right, max(w_low, w_up))

    # dummies, tracks and gates
    tie_dummy(cell, row_low, 0, 0)
    tie_dummy(cell, row_up, len(row_up.fingers) - 1, len(row_up.strips) - 1)
    joined = Joined([row_low, row_up], draw)
    tracks = strap_strips(cell, joined, nets, pin_below=True)
    tracks_pins(cell, joined, {net: track for net, track in tracks.items() if net != "N"})
    for row, net, head in ((row_low, "GL", head_low), (row_up, "GU", head_up)):
        left, y, right = strap_gates(cell, row, net, head)
        gate_pin(cell, net, snap((left + right) / 2), y)
    cell.ports = ["D", "GU", "GL", "S", "B"]
    names = {}
    if devices:
        names = {"ML": devices[0], "MU": devices[1], "MDL": f"{devices[0]}_DL", "MDR": f"{devices[1]}_DR"}
    cell.devices = records(cell, [row_low, row_up], {"ML": "S", "MU": "N"}, dummy, names=names)
    cell.marks.update(row=row_low, rows=[row_low, row_up], tracks=tracks, order=[finger.device for finger in row_low.fingers + row_up.fingers])
    return remember(layout, name, key, cell)

