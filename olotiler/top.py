import json
from pathlib import Path

import klayout.db as db

from olotiler.arrays import rings_record
from olotiler.cell import Cell, LayoutError, on_grid
from olotiler.netlist import write_spice
from olotiler.route import CUTS, METALS, cut_rules, grow_pad, metal_level, metal_rules, via_stack

BENDS = ("hv", "vh")


def units(value):
    return round(value * 1000)


def microns(value):
    return round(value / 1000, 3)


def box_text(box):
    return "(" + ", ".join(f"{microns(value):g}" for value in box) + ")"


def check_name(argument, value):
    if not isinstance(value, str) or not value or any(character.isspace() for character in value) or "." in value:
        raise LayoutError(f"{argument} = {value!r} must be a name without spaces or dots")
    return value


def routing_metal(kit, metal, argument="metal"):
    if isinstance(metal, str) and metal not in METALS and f"{metal}.drawing" in kit.layers:
        raise LayoutError(f"{argument} = {metal!r} is no routing metal (expected one of {', '.join(METALS)})")
    return metal_level(kit, metal, argument)


class Sketch:
    """stands in for a Cell so that via_stack() lists its boxes instead of drawing them"""

    def __init__(self, kit, name):
        self.kit = kit
        self.name = name
        self.boxes = []

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise LayoutError(f"{self.name}: empty box on {layer} at ({left}, {bottom})")
        self.boxes.append((layer, (left, bottom, right, top)))
        return (left, bottom, right, top)


# placement

def place(top, name, cell, x, y, nets):
    check_name("name", name)
    placed = top.marks.setdefault("placements", {})
    if name in placed or any(instance.name == name for instance in top.instances):
        raise LayoutError(f"name = {name!r} is already placed in {top.name}")
    if not isinstance(cell, Cell):
        raise LayoutError(f"cell must be an olotiler Cell, not {type(cell).__name__}")
    if cell is top or cell.layout is not top.layout:
        raise LayoutError(f"cell = {cell.name} is not a cell of the layout that {top.name} is drawn in")
    if not isinstance(nets, dict):
        raise LayoutError(f"nets must map every port of {cell.name} to a net, not {nets!r}")
    for port in cell.ports:
        if port not in nets:
            raise LayoutError(f"nets leaves port {port} of {cell.name} unmapped")
    for port, net in nets.items():
        if port not in cell.ports:
            raise LayoutError(f"nets maps {port!r}, which is no port of {cell.name} (its ports are {' '.join(cell.ports)})")
        check_name(f"nets[{port!r}]", net)
    grid = top.kit.grid_um
    x, y = on_grid("x", x, grid), on_grid("y", y, grid)
    top.place(name, cell, x, y, nets)
    placed[name] = (x, y)
    return top.instances[-1]


# pins

def placed_instance(top, name):
    if name not in top.marks.get("placements", {}):
        return None
    return next(instance for instance in top.instances if instance.name == name)


def pin_shapes(top, pin, argument):
    """the net of a named pin and its (metal, box) shapes in the top cell, boxes in nm"""
    if not isinstance(pin, str) or not pin:
        raise LayoutError(f"{argument} = {pin!r} must name a pin as INSTANCE.PORT or as a net of {top.name}")
    if "." in pin and pin not in top.marks.get("paths", {}):
        name, _, port = pin.partition(".")
        instance = placed_instance(top, name)
        if instance is None:
            raise LayoutError(f"{argument} = {pin!r}: {top.name} places no {name}")
        if port not in instance.cell.ports:
            raise LayoutError(f"{argument} = {pin!r}: {instance.cell.name} has no port {port}")
        shapes = instance.cell.pins.get(port, [])
        if not shapes:
            raise LayoutError(f"{argument} = {pin!r}: port {port} of {instance.cell.name} has no pin shape")
        x, y = top.marks["placements"][name]
        moved = [(metal, (units(left + x), units(bottom + y), units(right + x), units(top_edge + y)))
                 for metal, (left, bottom, right, top_edge) in shapes]
        return instance.nets[port], moved
    shapes = top.pins.get(pin, [])
    if shapes:
        return pin, [(metal, tuple(units(value) for value in box)) for metal, box in shapes]

    # a path already drawn, where a branch may land on its wire
    record = top.marks.get("paths", {}).get(pin)
    if record is None:
        raise LayoutError(f"{argument} = {pin!r}: {top.name} has no pin or path of that name")
    wire = f"{record['metal']}.drawing"
    return record["net"], [(record["metal"], tuple(units(value) for value in box)) for layer, box in record["wire"] if layer == wire]


def every_pin(top):
    """(net, metal, box in nm) of the top cell's own pins and of every placed cell's pins"""
    for net, shapes in top.pins.items():
        for metal, box in shapes:
            yield net, metal, tuple(units(value) for value in box)
    for name in top.marks.get("placements", {}):
        instance = placed_instance(top, name)
        for port in instance.cell.ports:
            net, shapes = instance.nets[port], instance.cell.pins.get(port, [])
            if shapes:
                for metal, box in pin_shapes(top, f"{name}.{port}", "pin")[1]:
                    yield net, metal, box


def touch(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def check_shorts(top, net, boxes, argument):
    """refuse a new box on a metal that touches a pin or a path of another net on that metal"""
    known = [(other, metal, box, "pin") for other, metal, box in every_pin(top)]
    for name, record in top.marks.get("paths", {}).items():
        for layer, box in record["boxes"]:
            known.append((record["net"], layer.split(".")[0], tuple(units(value) for value in box), f"path {name}"))
    for layer, box in boxes:
        metal = layer.split(".")[0]
        for other, known_metal, known_box, kind in known:
            if other != net and known_metal == metal and touch(box, known_box):
                raise LayoutError(f"{argument}: {metal} at {box_text(box)} of net {net} would touch the {kind} of {other} at {box_text(known_box)}")


def layer_region(top, layer):
    return db.Region(top.top.begin_shapes_rec(top.index(layer)))


def own_net_region(top, net, metal):
    region = db.Region()
    for other, pin_metal, box in every_pin(top):
        if other == net and pin_metal == metal:
            region.insert(db.Box(*box))
    for record in top.marks.get("paths", {}).values():
        if record["net"] == net:
            for layer, box in record["boxes"]:
                if layer == f"{metal}.drawing":
                    region.insert(db.Box(*(units(value) for value in box)))
    return region


# wires

def centre_range(low, high, wide, grid):
    """where the centre of a footprint of wide nm may sit inside [low, high], and the footprint's size"""
    size = min(wide, high - low)
    half = size // 2 // grid * grid
    return (low + half, high - size + half), size, half


def nearest(own, other):
    if own[1] < other[0]:
        return own[1]
    if own[0] > other[1]:
        return own[0]
    return None


def overlap(first, second, grid):
    low, high = max(first[0], second[0]), min(first[1], second[1])
    if low > high:
        return None
    return low + ((high - low) // 2) // grid * grid


def cut_space(kit, cut):
    if cut == 0:
        return kit.rule("V1_b")
    return kit.rule("TV1_b") if cut == 4 else kit.rule("Vn_b")


def fit(length, size, space, margin):
    return max(0, (length - 2 * margin + space) // (size + space))


def pin_enclosure(kit, cut, pin_below):
    """side and endcap enclosure of a cut by the pin's metal, in nm"""
    if cut == 4:
        enclosure = units(kit.rule("TV1_c") if pin_below else kit.rule("TV1_d"))
        return enclosure, enclosure
    if pin_below:
        side = kit.rule("V1_c") if cut == 0 else kit.rule("Vn_c")
    else:
        side = kit.rule("Mn_c")
    # the table has no endcap rule for the metal above a cut (M2.c1 to M5.c1 in the deck), which equals the cut's own
    endcap = kit.rule("V1_c1") if cut == 0 else kit.rule("Vn_c1")
    return units(side), units(endcap)


def reach(kit, pin_metal, level, wide):
    """the footprint side at a pin, the wire's width or at least one cut of the first level with its endcaps"""
    pin_level = METALS.index(pin_metal)
    if pin_level == level:
        return wide
    cut = pin_level if pin_level < level else pin_level - 1
    _, endcap = pin_enclosure(kit, cut, pin_level < level)
    return max(wide, units(cut_rules(kit, cut)[0]) + 2 * endcap)


def land(kit, name, centre, footprint, pin_metal, metal, argument):
    """the cuts from a pin's metal to the wire's metal, the first level inside the pin's own shape"""
    sketch = Sketch(kit, name)
    pin_level, level = METALS.index(pin_metal), METALS.index(metal)
    if pin_level == level:
        return sketch.boxes
    upward = pin_level < level
    cut = pin_level if upward else pin_level - 1
    size, space, below, above = (units(value) for value in cut_rules(kit, cut))
    side, endcap = pin_enclosure(kit, cut, upward)
    left, bottom, right, top = footprint
    best = None
    for margin_x, margin_y in ((endcap, side), (side, endcap)):
        columns = fit(right - left, size, space, margin_x)
        rows = fit(top - bottom, size, space, margin_y)
        if columns and rows and (best is None or columns * rows > best[0] * best[1]):
            best = (columns, rows)
    if best is None:
        raise LayoutError(f"{argument}: the pin {box_text(footprint)} on {pin_metal} holds no {CUTS[cut]} cut with its enclosure")

    # first level, centred in the footprint
    grid = units(kit.grid_um)
    columns, rows = best
    span_x, span_y = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
    cut_left = left + (right - left - span_x) // 2 // grid * grid
    cut_bottom = bottom + (top - bottom - span_y) // 2 // grid * grid
    for row in range(rows):
        for column in range(columns):
            x, y = cut_left + column * (size + space), cut_bottom + row * (size + space)
            sketch.box(f"{CUTS[cut]}.drawing", microns(x), microns(y), microns(x + size), microns(y + size))
    far_metal = METALS[cut + 1] if upward else METALS[cut]
    margin = above if upward else below
    pad = grow_pad(kit, far_metal, microns(cut_left - margin), microns(cut_bottom - margin),
                   microns(cut_left + span_x + margin), microns(cut_bottom + span_y + margin))
    sketch.box(f"{far_metal}.drawing", *pad)

    # remaining levels
    x, y = microns(centre[0]), microns(centre[1])
    width, height = microns(right - left), microns(top - bottom)
    if far_metal != metal:
        if upward:
            via_stack(sketch, x, y, far_metal, metal, width, height)
        else:
            via_stack(sketch, x, y, metal, far_metal, width, height)
    return sketch.boxes


def wire_boxes(points, wide, grid):
    """a box of width wide for each leg between successive centres, each end covered by a square"""
    half = wide // 2 // grid * grid
    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        boxes.append((min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) - half + wide, max(y0, y1) - half + wide))
    if len(points) == 1:
        x, y = points[0]
        boxes.append((x - half, y - half, x - half + wide, y - half + wide))
    return boxes


def gap(first, second):
    return max(0, second[0] - first[2], first[0] - second[2]) + max(0, second[1] - first[3], first[1] - second[3])


def check_pads(top, net, stacks, metal):
    """refuse a via stack pad on a metal between the pin's and the wire's that touches metal of another net"""
    for argument, pin_metal, stack in stacks:
        for layer, box in stack:
            pad_metal = layer.split(".")[0]
            if pad_metal in METALS and pad_metal not in (pin_metal, metal):
                pad = db.Box(*(units(value) for value in box))
                foreign = layer_region(top, layer).interacting(db.Region(pad)) - own_net_region(top, net, pad_metal)
                if not foreign.is_empty():
                    hit = foreign.bbox()
                    raise LayoutError(f"{argument}: the via stack's {pad_metal} pad at {box_text((pad.left, pad.bottom, pad.right, pad.top))} would touch {pad_metal} drawn at {box_text((hit.left, hit.bottom, hit.right, hit.top))}")


def check_cuts(top, stacks):
    """refuse a cut that overlaps a cut already drawn, or lies nearer to it than the via space"""
    kit = top.kit
    for argument, _, stack in stacks:
        for layer, box in stack:
            cut = layer.split(".")[0]
            if cut not in CUTS:
                continue
            space = units(cut_space(kit, CUTS.index(cut)))
            own = db.Box(*(units(value) for value in box))
            near = layer_region(top, layer).interacting(db.Region(own.enlarged(space - 1, space - 1)))
            for polygon in near.each():
                if polygon.bbox() != own or not polygon.is_box():
                    hit = polygon.bbox()
                    raise LayoutError(f"{argument}: a {cut} cut at {box_text((own.left, own.bottom, own.right, own.top))} would lie within {microns(space)} um of the {cut} at {box_text((hit.left, hit.bottom, hit.right, hit.top))}")


def check_levels(kit, argument, pin, shapes, metal, level):
    for pin_metal, _ in shapes:
        if pin_metal not in METALS:
            raise LayoutError(f"{argument} = {pin!r} lies on {pin_metal}, which is no routing metal")
        low, high = sorted((METALS.index(pin_metal), level))
        for between in METALS[low:high + 1]:
            if f"{between}.drawing" not in kit.layers:
                raise LayoutError(f"{argument} = {pin!r}: a via stack from {pin_metal} to {metal} passes {between}, which {kit.name} lacks")


def end_range(kit, pin_metal, box, level, wide):
    """where the centre of a wire end may sit in a pin box, and the footprint about it"""
    grid = units(kit.grid_um)
    side = reach(kit, pin_metal, level, wide)
    x, width, half_x = centre_range(box[0], box[2], side, grid)
    y, height, half_y = centre_range(box[1], box[3], side, grid)
    return x, y, lambda centre: (centre[0] - half_x, centre[1] - half_y, centre[0] - half_x + width, centre[1] - half_y + height)


def clamp(value, low, high):
    return min(max(value, low), high)


def elbow(first, second, bend):
    """the corner between two points that share neither coordinate, or none"""
    if first[0] == second[0] or first[1] == second[1]:
        return []
    return [(second[0], first[1])] if bend == "hv" else [(first[0], second[1])]


def corners(kit, through):
    """the through points in nm, each leg between two of them horizontal or vertical"""
    if not isinstance(through, (list, tuple)) or not through:
        raise LayoutError(f"through = {through!r} must list (x, y) corners in um")
    points = []
    for index, point in enumerate(through):
        if not isinstance(point, (list, tuple)) or len(point) != 2:
            raise LayoutError(f"through[{index}] = {point!r} must be an (x, y) point in um")
        x, y = (on_grid(f"through[{index}]", value, kit.grid_um) for value in point)
        points.append((units(x), units(y)))
    for index, (first, second) in enumerate(zip(points, points[1:])):
        if first[0] != second[0] and first[1] != second[1]:
            raise LayoutError(f"through[{index}] and through[{index + 1}] share neither x nor y, so the leg between them would not be straight")
    return points


def path(top, start, end, metal, width, name=None, bend="hv", through=None):
    kit = top.kit
    grid = units(kit.grid_um)
    start_net, start_shapes = pin_shapes(top, start, "start")
    end_net, end_shapes = pin_shapes(top, end, "end")
    level = routing_metal(kit, metal)
    width = on_grid("width", width, kit.grid_um, least=metal_rules(kit, metal)[0])
    if bend not in BENDS:
        raise LayoutError(f"bend = {bend!r} must be hv (horizontal first) or vh (vertical first)")
    middle = corners(kit, through) if through is not None else None
    if start_net != end_net:
        raise LayoutError(f"start = {start!r} sits on net {start_net} and end = {end!r} on net {end_net}")
    paths = top.marks.setdefault("paths", {})
    name = f"{start}-{end}" if name is None else name
    if not isinstance(name, str) or not name:
        raise LayoutError(f"name = {name!r} must be a name")
    if name in paths:
        raise LayoutError(f"name = {name!r}: {top.name} already has a path of that name")
    check_levels(kit, "start", start, start_shapes, metal, level)
    check_levels(kit, "end", end, end_shapes, metal, level)

    # the two pin shapes nearest each other, then the fewest via levels
    wide = units(width)
    climb = lambda shape: abs(METALS.index(shape[0]) - level)
    if middle is None:
        pairs = [(first, second) for first in start_shapes for second in end_shapes]
        (start_metal, start_box), (end_metal, end_box) = min(pairs, key=lambda pair: (gap(pair[0][1], pair[1][1]), climb(pair[0]) + climb(pair[1])))
    else:
        point = lambda corner: (corner[0], corner[1], corner[0], corner[1])
        start_metal, start_box = min(start_shapes, key=lambda shape: (gap(shape[1], point(middle[0])), climb(shape)))
        end_metal, end_box = min(end_shapes, key=lambda shape: (gap(shape[1], point(middle[-1])), climb(shape)))

    # centres of both ends, straight where the ranges overlap
    start_x, start_y, start_footprint = end_range(kit, start_metal, start_box, level, wide)
    end_x, end_y, end_footprint = end_range(kit, end_metal, end_box, level, wide)
    column, row = overlap(start_x, end_x, grid), overlap(start_y, end_y, grid)
    if middle is not None:
        first = (clamp(middle[0][0], *start_x), clamp(middle[0][1], *start_y))
        last = (clamp(middle[-1][0], *end_x), clamp(middle[-1][1], *end_y))
        points = [first] + elbow(first, middle[0], bend) + middle + elbow(middle[-1], last, bend) + [last]
        points = [point for index, point in enumerate(points) if index == 0 or point != points[index - 1]]
    elif column is not None and row is not None:
        first = last = (column, row)
        points = [first]
    elif column is not None:
        first, last = (column, nearest(start_y, end_y)), (column, nearest(end_y, start_y))
        points = [first, last]
    elif row is not None:
        first, last = (nearest(start_x, end_x), row), (nearest(end_x, start_x), row)
        points = [first, last]
    else:
        first = (nearest(start_x, end_x), nearest(start_y, end_y))
        last = (nearest(end_x, start_x), nearest(end_y, start_y))
        corner = (last[0], first[1]) if bend == "hv" else (first[0], last[1])
        points = [first, corner, last]

    # wire and via stacks
    boxes = [(f"{metal}.drawing", tuple(microns(value) for value in box)) for box in wire_boxes(points, wide, grid)]
    stacks = [("start", start_metal, land(kit, top.name, first, start_footprint(first), start_metal, metal, "start")),
              ("end", end_metal, land(kit, top.name, last, end_footprint(last), end_metal, metal, "end"))]
    drawn = boxes + [entry for _, _, stack in stacks for entry in stack]
    metals = [(layer, tuple(units(value) for value in box)) for layer, box in drawn if layer.split(".")[0] in METALS]
    check_shorts(top, start_net, metals, f"name = {name!r}")
    check_pads(top, start_net, stacks, metal)
    check_cuts(top, stacks)

    paths[name] = {"start": start, "end": end, "net": start_net, "metal": metal, "width": width, "boxes": drawn, "wire": boxes}
    for layer, box in drawn:
        top.box(layer, *box)
    return paths[name]


# supplies and labels

def check_edges(kit, **edges):
    return [on_grid(argument, value, kit.grid_um) for argument, value in edges.items()]


def rail(top, net, metal, left, bottom, right, top_edge, port=True):
    kit = top.kit
    check_name("net", net)
    routing_metal(kit, metal)
    left, bottom, right, top_edge = check_edges(kit, left=left, bottom=bottom, right=right, top_edge=top_edge)
    if right <= left:
        raise LayoutError(f"right = {right} um must lie right of left = {left} um")
    if top_edge <= bottom:
        raise LayoutError(f"top_edge = {top_edge} um must lie above bottom = {bottom} um")
    least, area = metal_rules(kit, metal)
    width = round(min(right - left, top_edge - bottom), 3)
    if width < least - 1e-9:
        raise LayoutError(f"rail {net}: width {width} um between its edges is below the least {least} um of {metal}")
    if (right - left) * (top_edge - bottom) < area - 1e-9:
        raise LayoutError(f"rail {net}: {round((right - left) * (top_edge - bottom), 6):g} um2 between its edges is below the least area {area:g} um2 of {metal}")
    box = tuple(units(value) for value in (left, bottom, right, top_edge))
    check_shorts(top, net, [(f"{metal}.drawing", box)], f"net = {net!r}")
    if port:
        top.pin(metal, net, left, bottom, right, top_edge)
        return (left, bottom, right, top_edge)

    # a rail that paths land on, its net labelled once elsewhere, so the port node lies where the label says
    top.box(f"{metal}.drawing", left, bottom, right, top_edge)
    top.pins.setdefault(net, []).append((metal, (left, bottom, right, top_edge)))
    return (left, bottom, right, top_edge)


def label(top, net, metal, x, y, port=True):
    kit = top.kit
    check_name("net", net)
    routing_metal(kit, metal)
    x, y = check_edges(kit, x=x, y=y)
    point = (units(x), units(y))
    known = set(top.pins) | {mapped for instance in top.instances for mapped in instance.nets.values()}
    if net not in known:
        raise LayoutError(f"net = {net!r} is no net of {top.name}: no placed cell is mapped to it and no rail carries it")

    # the largest box of that metal under the point
    index = top.index(f"{metal}.drawing")
    under = None
    shapes = top.top.begin_shapes_rec(index)
    while not shapes.at_end():
        box = shapes.shape().bbox().transformed(shapes.trans())
        if shapes.shape().is_box() and box.contains(db.Point(*point)):
            if under is None or box.area() > under.area():
                under = box
        shapes.next()
    if under is None:
        raise LayoutError(f"x, y = ({x}, {y}) um: no {metal} of {top.name} or of its placed cells lies there to take the label {net}")
    for other, pin_metal, box in list(every_pin(top)):
        if other != net and pin_metal == metal and box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]:
            raise LayoutError(f"net = {net!r}: the point ({x}, {y}) lies on the pin of {other}")
    for record in top.marks.get("paths", {}).values():
        for layer, box in record["boxes"]:
            box = tuple(units(value) for value in box)
            if record["net"] != net and layer == f"{metal}.drawing" and box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]:
                raise LayoutError(f"net = {net!r}: the point ({x}, {y}) lies on the path of {record['net']}")

    # a pin square of the least width about the point, cut to the metal under it
    least = units(metal_rules(kit, metal)[0])
    grid = units(kit.grid_um)
    half = least // 2 // grid * grid
    square = db.Box(point[0] - half, point[1] - half, point[0] - half + least, point[1] - half + least) & under
    top.top.shapes(top.index(f"{metal}.pin")).insert(square)
    for layer in (f"{metal}.pin", f"{metal}.text"):
        top.top.shapes(top.index(layer)).insert(db.Text(net, db.Trans(*point)))
    # a probe label names its net for the benches and adds no port to the subcircuit
    top.pins.setdefault(net, []).append((metal, tuple(microns(value) for value in (under.left, under.bottom, under.right, under.top))))
    if port and net not in top.ports:
        top.ports.append(net)
    return (x, y)


def placed_rings(top):
    """the rings and tap rows of the top cell and of its placed cells, moved by their placement, for rules/rings.py"""
    record = rings_record(top)
    for name, (x, y) in top.marks.get("placements", {}).items():
        inner = placed_rings(placed_instance(top, name).cell)
        for kind in ("rings", "tap_rows"):
            for entry in inner[kind]:
                left, bottom, right, top_edge = entry["box"]
                box = [round(left + x, 3), round(bottom + y, 3), round(right + x, 3), round(top_edge + y, 3)]
                record[kind].append(dict(entry, box=box))
    return record


def write_views(kit, make, folder, name):
    """draw one cell in a layout of its own and write its GDS, SPICE, CDL and ring record"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = make(kit, layout)
    folder = Path(folder)
    cell.write(folder / f"{name}.gds")
    write_spice(cell, folder / f"{name}.spice")
    write_spice(cell, folder / f"{name}.cdl", form="cdl")
    (folder / f"{name}.rings.json").write_text(json.dumps(placed_rings(cell), indent=1) + "\n")
    return cell
