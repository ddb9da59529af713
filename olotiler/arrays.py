from olotiler.cell import Cell, Device, LayoutError, check_layout, drawn, remember, snap, whole
from olotiler.primitives import MOS_KINDS, Finger, check_length, check_width, guard_ring, is_pmos, mos_row, tap
from olotiler.route import gate_pin, least_width, source_bus, strap_gates, strap_strips, tie_dummy, via1

def size_name(value):
    return f"{value:g}".replace(".", "p")


def check_kind(kit, kind):
    if kind not in MOS_KINDS:
        raise LayoutError(f"kind must be one of {', '.join(MOS_KINDS)}, not {kind!r}")
    kit.model(kind)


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


def centroid_offsets(row):
    """each device's finger centroid less the row's centre, in um"""
    centre = row.centre_x()
    gates = {}
    for index, finger in enumerate(row.fingers):
        if not finger.device.startswith("MD"):
            gates.setdefault(finger.device, []).append(row.gate_x(index))
    return {device: round(sum(xs) / len(xs) - centre, 6) for device, xs in gates.items()}


def junctions(row):
    """gate edges that touch each strip net, dummies included"""
    count = {}
    for finger in row.fingers:
        for net in (finger.left, finger.right):
            count[net] = count.get(net, 0) + 1
    return count


def dummies(fingers, source, head="bottom"):
    left = Finger("MDL", source, source, fingers[0].left, head)
    right = Finger("MDR", source, fingers[-1].right, source, head)
    return [left] + fingers + [right]


def centred_slots(counts):
    """drain strips for devices of two-finger groups, each centroid on the row's centre where the counts allow

    counts: (device, groups) in order of priority. Returns (drain_ends, slots), one device a drain strip
    from left to right. With drain_ends the outer strips are drains of one finger each.
    """
    total = sum(groups for _, groups in counts)
    odd = [device for device, groups in counts if groups % 2]
    drain_ends = total % 2 == 0 and bool(odd)
    size = total + 1 if drain_ends else total
    middle = size // 2
    singles = []
    if size % 2:
        singles.append((middle,))
    if drain_ends:
        singles.append((0, size - 1))
        pairs = [(middle - k, middle + k) for k in range(1, middle)]
    elif size % 2:
        pairs = [(middle - k, middle + k) for k in range(1, middle + 1)]
    else:
        pairs = [(middle - 1 - k, middle + k) for k in range(middle)]
    slots = [None] * size
    left = dict(counts)
    order = [device for device, _ in counts]

    for device in odd:
        if singles:
            for index in singles.pop(0):
                slots[index] = device
            left[device] -= 1

    stray = [device for device in order if left[device] % 2]
    for first, second in zip(stray[::2], stray[1::2]):
        low, high = pairs.pop(0)
        slots[low], slots[high] = first, second
        left[first] -= 1
        left[second] -= 1

    while pairs:
        for device in order:
            if left[device] >= 2 and pairs:
                low, high = pairs.pop(0)
                slots[low] = slots[high] = device
                left[device] -= 2
    return drain_ends, slots


def slot_fingers(drain_ends, slots, drains, source, gates, heads):
    fingers = []
    last = len(slots) - 1
    for index, device in enumerate(slots):
        drain = drains[device]
        if not (drain_ends and index == 0):
            fingers.append(Finger(device, gates[device], source, drain, heads[device]))
        if not (drain_ends and index == last):
            fingers.append(Finger(device, gates[device], drain, source, heads[device]))
    return fingers


def pair_least_width(kit):
    return least_width(kit.draw, 3, pin_below=True)


def mirror_least_width(kit, outputs=1):
    return least_width(kit.draw, outputs + 2)


def pair(kit, layout, kind, w, l, fingers, name=None):
    check_layout(layout)
    check_kind(kit, kind)
    draw = kit.draw
    fingers = whole("fingers", fingers, least=4)
    if fingers % 4:
        raise LayoutError(f"fingers = {fingers}: a pair needs a multiple of 4 fingers a side, so that both centroids lie on the row's centre and the dummies touch only S")
    w, l = check_width(draw, w), check_length(draw, l, kind)
    least = pair_least_width(kit)
    if w < least:
        raise LayoutError(f"w = {w} um holds no 3 Metal2 tracks; a pair accepts w >= {least} um")
    name = name or f"pair_{kind}_w{size_name(w)}_l{size_name(l)}_f{fingers}"
    key = ("pair", kit.name, kind, w, l, fingers)
    found = drawn(layout, name, key)
    if found:
        return found

    cell = Cell(name, kit, layout, labels=False)
    slots = list("ABBA" * (fingers // 4))
    sequence = slot_fingers(False, slots, {"A": "DA", "B": "DB"}, "S", {"A": "GA", "B": "GB"}, {"A": "top", "B": "bottom"})
    for finger in sequence:
        finger.device = f"M{finger.device}"
    row = mos_row(cell, kind, w, l, dummies(sequence, "S"))
    tie_dummy(cell, row, 0, 0)
    tie_dummy(cell, row, len(row.fingers) - 1, len(row.strips) - 1)
    tracks = strap_strips(cell, row, ["DA", "DB", "S"], pin_below=True)
    for net, head in (("GA", "top"), ("GB", "bottom")):
        left, y, right = strap_gates(cell, row, net, head)
        gate_pin(cell, net, snap((left + right) / 2), y)
    for net in ("DA", "DB", "S"):
        left, y, right = tracks[net]
        cell.pin("Metal2", net, left, snap(y - draw.track / 2), right, snap(y + draw.track / 2))
    cell.ports = ["DA", "DB", "GA", "GB", "S", "B"]
    cell.devices = placed_devices(cell, row, "S", "B")
    cell.marks.update(row=row, tracks=tracks, order=[finger.device for finger in row.fingers],
                      centroid_offset=centroid_offsets(row), junctions=junctions(row))
    return remember(layout, name, key, cell)


def mirror(kit, layout, kind, w, l, ratios, unit_fingers=2, name=None):
    check_layout(layout)
    check_kind(kit, kind)
    draw = kit.draw
    if isinstance(ratios, (str, bytes)) or not hasattr(ratios, "__iter__") or not list(ratios):
        raise LayoutError(f"ratios must list the whole output ratios, not {ratios!r}")
    ratios = [whole(f"ratios[{index}]", ratio) for index, ratio in enumerate(ratios)]
    unit_fingers = whole("unit_fingers", unit_fingers, least=2)
    if unit_fingers % 2:
        raise LayoutError(f"unit_fingers = {unit_fingers}: a mirror unit needs an even number of fingers")
    w, l = check_width(draw, w), check_length(draw, l, kind)
    outputs = [f"OUT{index + 1}" for index in range(len(ratios))]
    least = mirror_least_width(kit, len(outputs))
    if w < least:
        raise LayoutError(f"w = {w} um holds no {len(outputs) + 2} Metal2 tracks; this mirror accepts w >= {least} um")
    unit = "" if unit_fingers == 2 else f"_u{unit_fingers}"
    name = name or f"mirror_{kind}_w{size_name(w)}_l{size_name(l)}_{'x'.join(str(r) for r in ratios)}{unit}"
    key = ("mirror", kit.name, kind, w, l, tuple(ratios), unit_fingers)
    found = drawn(layout, name, key)
    if found:
        return found

    cell = Cell(name, kit, layout, labels=False)
    groups = unit_fingers // 2
    counts = [("MREF", groups)] + [(f"MOUT{index + 1}", ratio * groups) for index, ratio in enumerate(ratios)]
    drains = {"MREF": "IN", **{f"MOUT{index + 1}": net for index, net in enumerate(outputs)}}
    drain_ends, slots = centred_slots(counts)
    names = [device for device, _ in counts]
    sequence = slot_fingers(drain_ends, slots, drains, "S", dict.fromkeys(names, "IN"), dict.fromkeys(names, "top"))
    row = mos_row(cell, kind, w, l, dummies(sequence, "S"))
    tie_dummy(cell, row, 0, 0)
    tie_dummy(cell, row, len(row.fingers) - 1, len(row.strips) - 1)
    buses = {"S": source_bus(cell, row, "S")}

    # gate connector beyond the last strip
    half_via = draw.via / 2
    last = row.strip_x(len(row.strips) - 1)
    connector = snap(last + 0.6)
    tracks = strap_strips(cell, row, ["IN"] + outputs + ["S"], reach={"IN": (connector, connector)})
    left, y_gate, right = strap_gates(cell, row, "IN", "top")
    cell.box("Metal1.drawing", left, snap(y_gate - 0.13), snap(connector + half_via + draw.via_endcap), snap(y_gate + 0.13))
    via1(cell, connector, y_gate)
    y_in = tracks["IN"][1]
    cell.box("Metal2.drawing", snap(connector - draw.track / 2), snap(y_in - draw.track / 2), snap(connector + draw.track / 2), snap(y_gate + half_via + draw.via_endcap))

    for net in ["IN"] + outputs + ["S"]:
        left, y, right = tracks[net]
        cell.pin("Metal2", net, left, snap(y - draw.track / 2), right, snap(y + draw.track / 2))
    cell.ports = ["IN"] + outputs + ["S", "B"]
    cell.devices = placed_devices(cell, row, "S", "B", order=names)
    offsets = centroid_offsets(row)
    cell.marks.update(row=row, tracks=tracks, buses=buses, order=[finger.device for finger in row.fingers],
                      centroid_offset=offsets, centred=all(abs(value) < 1e-6 for value in offsets.values()),
                      junctions=junctions(row))
    return remember(layout, name, key, cell)


RING_TAPS = {kind: ("ntap", "VDD") if is_pmos(kind) else ("ptap", "VSS") for kind in MOS_KINDS}


def check_ring_nets(name, array, nets, ties, bulk):
    if not isinstance(nets, dict):
        raise LayoutError(f"{name}: nets of {array.name} must map each port to a net")
    missing = [port for port in array.ports if port not in nets]
    if missing:
        raise LayoutError(f"{name}: nets of {array.name} leave {', '.join(missing)} unconnected")
    extra = [port for port in nets if port not in array.ports]
    if extra:
        raise LayoutError(f"{name}: nets of {array.name} map {', '.join(extra)}, which {array.name} has no port for")
    if nets["B"] != bulk:
        raise LayoutError(f"{name}: B of {array.name} is mapped to {nets['B']}, not to the ring's bulk {bulk}")
    seen = {}
    for port in array.ports:
        if port == "B":
            continue
        net = nets[port]
        if net in seen:
            raise LayoutError(f"{name}: nets of {array.name} map both {seen[net]} and {port} to {net}")
        seen[net] = port
    for port in ties:
        if port not in array.marks.get("tracks", {}):
            raise LayoutError(f"{name}: ties of {array.name} name {port}, which has no track to join the ring")
        if nets[port] != bulk:
            raise LayoutError(f"{name}: ties of {array.name} join {port} to the ring, so it must be mapped to {bulk}, not {nets[port]}")
    for port in array.ports:
        if port != "B" and nets[port] == bulk and port not in ties:
            raise LayoutError(f"{name}: {port} of {array.name} is mapped to the ring's bulk {bulk} but not listed in ties")


def ringed(kit, layout, name, arrays, clearance=0.6, width=0.5, bulk=None):
    """arrays: (cell, nets, ties) stacked bottom up; ties are the ports joined to the ring, on a Metal1 bus where the array has one and on Metal2"""
    check_layout(layout)
    draw = kit.draw
    if not arrays:
        raise LayoutError(f"{name}: arrays must hold at least one array")
    kinds = {array.marks["row"].kind for array, _, _ in arrays}
    if len(kinds) != 1:
        raise LayoutError(f"{name}: one ring cannot hold {' and '.join(sorted(kinds))}")
    kind = kinds.pop()
    tap_kind, default_bulk = RING_TAPS[kind]
    bulk = bulk or default_bulk
    owners = {}
    for index, (array, nets, ties) in enumerate(arrays):
        check_ring_nets(name, array, nets, list(ties), bulk)
        for port in array.ports:
            net = nets[port]
            if net != bulk and net in owners:
                raise LayoutError(f"{name}: net {net} is mapped to ports of arrays {owners[net]} and {index}, which the ring does not join; join them in the cell that places the ring")
            owners.setdefault(net, index)
    key = ("ringed", kit.name, tuple((array.name, tuple(sorted(nets.items())), tuple(ties)) for array, nets, ties in arrays), clearance, width, bulk)
    found = drawn(layout, name, key)
    if found:
        return found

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

    # tap rows and ring
    inset = draw.tap_metal_inset
    for bottom, top in tap_rows:
        tap(cell, tap_kind, inner[0], bottom, inner[2], top)
        cell.box("Metal1.drawing", snap(inner[0] - width + inset), snap(bottom + inset), snap(inner[2] + width - inset), snap(top - inset))
    guard_ring(cell, tap_kind, inner, width, bulk)

    # ties to the ring
    ring_x = snap(inner[0] - width / 2)
    floors = [inner[1]] + [top for _, top in tap_rows]
    overlap = draw.metal1_endcap
    for (array, nets, ties, offset), floor in zip(placed, floors):
        for port in ties:
            if port in array.marks.get("buses", {}):
                left, bottom, right, _ = array.marks["buses"][port]
                cell.box("Metal1.drawing", left, snap(floor - overlap), right, snap(offset + bottom + overlap))
            left, track_y, right = array.marks["tracks"][port]
            cell.box("Metal2.drawing", snap(ring_x - draw.via / 2 - draw.via_endcap), snap(offset + track_y - draw.track / 2), left, snap(offset + track_y + draw.track / 2))
            via1(cell, ring_x, snap(offset + track_y))

    if is_pmos(kind):
        well = draw.nwell_margin
        cell.box("NWell.drawing", snap(inner[0] - width - well), snap(inner[1] - width - well), snap(inner[2] + width + well), snap(inner[3] + width + well))
    ports = []
    for array, nets, _, _ in placed:
        ports += [nets[port] for port in array.ports if nets[port] not in ports and nets[port] != bulk]
    cell.ports = ports + [bulk]
    cell.marks.update(ring=(tap_kind, inner, width), tap_rows=tap_rows)
    return remember(layout, name, key, cell)


def rings_record(cell):
    """the rings and tap rows that the generator placed, for rules/rings.py"""
    record = {"cell": cell.name, "rings": [], "tap_rows": []}
    if "ring" in cell.marks:
        tap_kind, inner, width = cell.marks["ring"]
        record["rings"].append({"tap": tap_kind, "box": list(inner), "width": width})
        for bottom, top in cell.marks.get("tap_rows", []):
            record["tap_rows"].append({"tap": tap_kind, "box": [inner[0], bottom, inner[2], top]})
    return record

