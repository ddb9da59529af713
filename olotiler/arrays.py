from olotiler.cell import Cell, Device, LayoutError, snap
from olotiler.primitives import Finger, guard_ring, mos_row, tap
from olotiler.route import TRACK_HALF, VIA_HALF, gate_pin, source_bus, strap_gates, strap_strips, tie_dummy, via1


def size_name(value):
    return f"{value:g}".replace(".", "p")


def placed_devices(cell, row, source, bulk, order=()):
    """one record a device, summed over the fingers that the row drew"""
    model = cell.kit.model(row.kind)
    devices = {}
    for finger in row.fingers:
        if source not in (finger.left, finger.right):
            raise LayoutError(f"{cell.name}: finger of {finger.device} has no strip on {source}")
        drain = finger.right if finger.left == source else finger.left
        nets = {"d": drain, "g": finger.gate, "s": source, "b": bulk}
        device = devices.get(finger.device)
        if device is None:
            devices[finger.device] = Device(finger.device, row.kind, model, nets, {"w": row.w, "l": row.l, "ng": 1}, dummy=finger.device.startswith("MD"))
        elif device.nets != nets:
            raise LayoutError(f"{cell.name}: fingers of {finger.device} sit on different nets")
        else:
            device.params["ng"] += 1
            device.params["w"] = snap(row.w * device.params["ng"])
    rank = {name: index for index, name in enumerate(order)}
    return sorted(devices.values(), key=lambda device: (device.dummy, rank.get(device.name, len(rank))))


def dummies(fingers, source, head="bottom"):
    left = Finger("MDL", source, source, fingers[0].left, head)
    right = Finger("MDR", source, fingers[-1].right, source, head)
    return [left] + fingers + [right]


def pair(kit, layout, kind, w, l, fingers, name=None):
    if fingers < 2 or fingers % 2:
        raise LayoutError(f"an ABBA pair needs an even number of fingers a side, not {fingers}")
    name = name or f"pair_{kind}_w{size_name(w)}_l{size_name(l)}_f{fingers}"
    cell = Cell(name, kit, layout, labels=False)
    order = "ABBA" * (fingers // 2)
    drains = {"A": "DA", "B": "DB"}
    sequence = []
    for index, side in enumerate(order):
        drain = drains[side]
        left, right = (drain, "S") if index % 2 == 0 else ("S", drain)
        sequence.append(Finger(f"M{side}", f"G{side}", left, right, "top" if side == "A" else "bottom"))
    row = mos_row(cell, kind, w, l, dummies(sequence, "S"))
    tie_dummy(cell, row, 0, 0)
    tie_dummy(cell, row, len(row.fingers) - 1, len(row.strips) - 1)
    tracks = strap_strips(cell, row, ["DA", "DB", "S"])
    for net, head in (("GA", "top"), ("GB", "bottom")):
        left, y, right = strap_gates(cell, row, net, head)
        gate_pin(cell, net, snap((left + right) / 2), y)
    for net in ("DA", "DB", "S"):
        left, y, right = tracks[net]
        cell.pin("Metal2", net, left, snap(y - TRACK_HALF), right, snap(y + TRACK_HALF))
    cell.ports = ["DA", "DB", "GA", "GB", "S", "B"]
    cell.devices = placed_devices(cell, row, "S", "B")
    cell.marks.update(row=row, tracks=tracks, order=[finger.device for finger in row.fingers])
    return cell


def centroid_units(counts):
    """units of each device spread symmetrically about the middle of the row"""
    half = []
    middle = []
    for device, count in counts:
        half.extend([device] * (count // 2))
        if count % 2:
            middle.append(device)
    spread = []
    names = [device for device, _ in counts]
    pools = {device: half.count(device) for device in names}
    while any(pools.values()):
        for device in names:
            if pools[device]:
                spread.append(device)
                pools[device] -= 1
    return spread[::-1] + middle + spread


def mirror(kit, layout, kind, w, l, ratios, unit_fingers=2, name=None):
    if not ratios or any(ratio < 1 or int(ratio) != ratio for ratio in ratios):
        raise LayoutError(f"a mirror needs whole output ratios of 1 or more, not {ratios}")
    if unit_fingers < 2 or unit_fingers % 2:
        raise LayoutError(f"a mirror unit needs an even number of fingers, not {unit_fingers}")
    name = name or f"mirror_{kind}_w{size_name(w)}_l{size_name(l)}_{'x'.join(str(int(r)) for r in ratios)}"
    cell = Cell(name, kit, layout, labels=False)
    outputs = [f"OUT{index + 1}" for index in range(len(ratios))]
    counts = [("MREF", 1)] + [(f"MOUT{index + 1}", int(ratio)) for index, ratio in enumerate(ratios)]
    drains = {"MREF": "IN", **{f"MOUT{index + 1}": net for index, net in enumerate(outputs)}}
    sequence = []
    for device in centroid_units(counts):
        for _ in range(unit_fingers // 2):
            sequence.append(Finger(device, "IN", "S", drains[device], "top"))
            sequence.append(Finger(device, "IN", drains[device], "S", "top"))
    row = mos_row(cell, kind, w, l, dummies(sequence, "S"))
    tie_dummy(cell, row, 0, 0)
    tie_dummy(cell, row, len(row.fingers) - 1, len(row.strips) - 1)
    buses = {"S": source_bus(cell, row, "S")}
    last = row.strip_x(len(row.strips) - 1)
    connector = snap(last + 0.6)
    tracks = strap_strips(cell, row, ["IN"] + outputs + ["S"], reach={"IN": (connector, connector)})
    left, y_gate, right = strap_gates(cell, row, "IN", "top")
    cell.box("Metal1.drawing", left, snap(y_gate - 0.13), snap(connector + VIA_HALF + 0.05), snap(y_gate + 0.13))
    via1(cell, connector, y_gate)
    y_in = tracks["IN"][1]
    cell.box("Metal2.drawing", snap(connector - TRACK_HALF), snap(y_in - TRACK_HALF), snap(connector + TRACK_HALF), snap(y_gate + VIA_HALF + 0.05))
    for net in ["IN"] + outputs + ["S"]:
        left, y, right = tracks[net]
        cell.pin("Metal2", net, left, snap(y - TRACK_HALF), right, snap(y + TRACK_HALF))
    cell.ports = ["IN"] + outputs + ["S", "B"]
    cell.devices = placed_devices(cell, row, "S", "B", order=[device for device, _ in counts])
    cell.marks.update(row=row, tracks=tracks, buses=buses, order=[finger.device for finger in row.fingers])
    return cell


RING_TAPS = {"nmos": ("ptap", "VSS"), "pmos": ("ntap", "VDD")}


def ringed(kit, layout, name, arrays, clearance=0.6, width=0.5, bulk=None):
    """arrays: (cell, nets, ties) stacked bottom up; ties are the ports joined to the ring, on a Metal1 bus where the array has one and on Metal2"""
    if not arrays:
        raise LayoutError(f"{name}: a ringed array needs at least one array")
    kinds = {array.marks["row"].kind for array, _, _ in arrays}
    if len(kinds) != 1:
        raise LayoutError(f"{name}: one ring cannot hold {' and '.join(sorted(kinds))}")
    kind = kinds.pop()
    tap_kind, default_bulk = RING_TAPS[kind]
    bulk = bulk or default_bulk
    cell = Cell(name, kit, layout)
    extents = [array.extent() for array, _, _ in arrays]
    inner_left = min(extent[0] for extent in extents) - clearance
    inner_right = max(extent[2] for extent in extents) + clearance
    y = 0.0
    placed = []
    tap_rows = []
    for index, ((array, nets, ties), extent) in enumerate(zip(arrays, extents)):
        if index:
            tap_rows.append((snap(y + clearance), snap(y + clearance + width)))
            y += 2 * clearance + width
        offset = snap(y - extent[1])
        cell.place(f"X{index}", array, 0, offset, nets)
        placed.append((array, nets, ties, offset))
        y += extent[3] - extent[1]
    inner = (snap(inner_left), snap(-clearance), snap(inner_right), snap(y + clearance))
    for bottom, top in tap_rows:
        tap(cell, tap_kind, inner[0], bottom, inner[2], top)
        cell.box("Metal1.drawing", snap(inner[0] - width + 0.02), snap(bottom + 0.02), snap(inner[2] + width - 0.02), snap(top - 0.02))
    guard_ring(cell, tap_kind, inner, width, bulk)
    ring_x = snap(inner[0] - width / 2)
    floors = [inner[1]] + [top for _, top in tap_rows]
    for (array, nets, ties, offset), floor in zip(placed, floors):
        for port in ties:
            if port in array.marks.get("buses", {}):
                left, bottom, right, _ = array.marks["buses"][port]
                cell.box("Metal1.drawing", left, snap(floor - 0.05), right, snap(offset + bottom + 0.05))
            left, track_y, right = array.marks["tracks"][port]
            cell.box("Metal2.drawing", snap(ring_x - VIA_HALF - 0.05), snap(offset + track_y - TRACK_HALF), left, snap(offset + track_y + TRACK_HALF))
            via1(cell, ring_x, snap(offset + track_y))
    if kind == "pmos":
        well = 0.31
        cell.box("NWell.drawing", snap(inner[0] - width - well), snap(inner[1] - width - well), snap(inner[2] + width + well), snap(inner[3] + width + well))
    ports = []
    for array, nets, _, _ in placed:
        ports += [nets[port] for port in array.ports if nets[port] not in ports and nets[port] != bulk]
    cell.ports = ports + [bulk]
    cell.marks.update(ring=(tap_kind, inner, width), tap_rows=tap_rows)
    return cell
