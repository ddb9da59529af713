from dataclasses import dataclass, field

import klayout.db as db


DBU_UM = 0.001


class LayoutError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    model: str
    nets: dict
    params: dict
    dummy: bool = False


@dataclass
class Instance:
    name: str
    cell: "Cell"
    nets: dict


@dataclass
class Cell:
    name: str
    kit: object
    layout: db.Layout
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    marks: dict = field(default_factory=dict)
    labels: bool = True
    pins: dict = field(default_factory=dict)

    def __post_init__(self):
        check_layout(self.layout)
        if self.layout.has_cell(self.name):
            raise LayoutError(f"cell {self.name} is drawn twice")
        self.top = self.layout.create_cell(self.name)

    def dbu(self, value):
        grid = round(self.kit.grid_um * 1000)
        units = round(value * 1000)
        if units % grid:
            raise LayoutError(f"{self.name}: {value} um is off the {self.kit.grid_um} um grid")
        return units

    def index(self, layer):
        number, datatype = self.kit.layer(layer)
        return self.layout.layer(number, datatype)

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise LayoutError(f"{self.name}: empty box on {layer} at ({left}, {bottom})")
        shape = db.Box(self.dbu(left), self.dbu(bottom), self.dbu(right), self.dbu(top))
        self.top.shapes(self.index(layer)).insert(shape)
        return (left, bottom, right, top)

    def pin(self, metal, net, left, bottom, right, top):
        self.box(f"{metal}.drawing", left, bottom, right, top)
        self.pins.setdefault(net, []).append((metal, (left, bottom, right, top)))
        if net not in self.ports:
            self.ports.append(net)
        if not self.labels:
            return
        self.box(f"{metal}.pin", left, bottom, right, top)
        centre = db.Trans(self.dbu(snap((left + right) / 2)), self.dbu(snap((bottom + top) / 2)))
        self.top.shapes(self.index(f"{metal}.pin")).insert(db.Text(net, centre))
        self.top.shapes(self.index(f"{metal}.text")).insert(db.Text(net, centre))

    def place(self, name, child, x, y, nets):
        missing = [port for port in child.ports if port not in nets]
        if missing:
            raise LayoutError(f"{self.name}: instance {name} leaves {', '.join(missing)} unconnected")
        self.top.insert(db.CellInstArray(child.top.cell_index(), db.Trans(self.dbu(x), self.dbu(y))))
        self.instances.append(Instance(name, child, dict(nets)))
        if child.labels:
            return
        for port, shapes in child.pins.items():
            for metal, (left, bottom, right, top) in shapes:
                self.pin(metal, nets[port], snap(left + x), snap(bottom + y), snap(right + x), snap(top + y))

    def extent(self):
        region = db.Region()
        for index in self.layout.layer_indexes():
            region.insert(self.top.begin_shapes_rec(index))
        box = region.bbox()
        return tuple(value / 1000 for value in (box.left, box.bottom, box.right, box.top))

    def write(self, path):
        self.layout.write(str(path))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def check_layout(layout):
    if not isinstance(layout, db.Layout):
        raise LayoutError(f"layout must be a klayout.db.Layout, not {type(layout).__name__}")
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise LayoutError(f"layout dbu is {layout.dbu:g} um; olotiler draws in {DBU_UM:g} um database units")


def whole(name, value, least=1):
    """a count given as int or as a float with a whole value"""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value or int(value) != value:
        raise LayoutError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise LayoutError(f"{name} must be at least {least}, not {value!r}")
    return int(value)


def device_name(argument, value):
    """a device name for the netlist: letters, digits and underscores, starting with a letter"""
    if not isinstance(value, str) or not value or not value[0].isalpha() or not all(character.isalnum() or character == "_" for character in value):
        raise LayoutError(f"{argument} = {value!r} must be a device name of letters, digits and underscores, starting with a letter")
    return value


def on_grid(name, value, grid, least=None):
    """a size in um on the kit's grid"""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise LayoutError(f"{name} must be a number in um, not {value!r}")
    if abs(value / grid - round(value / grid)) > 1e-6:
        raise LayoutError(f"{name} = {value} um is off the {grid} um grid")
    if least is not None and value < least - 1e-9:
        raise LayoutError(f"{name} = {value} um is below the least {least} um")
    return snap(value, grid)


_DRAWN = {}


def drawn(layout, name, key):
    """the cell already drawn under name with the same parameters, or None"""
    entry = _DRAWN.get(id(layout))
    if entry is None or entry[0] is not layout:
        return None
    found = entry[1].get(name)
    if found is None:
        return None
    if found[0] != key:
        raise LayoutError(f"cell {name} is already drawn in this layout with other parameters")
    return found[1]


def remember(layout, name, key, cell):
    entry = _DRAWN.get(id(layout))
    if entry is None or entry[0] is not layout:
        entry = _DRAWN[id(layout)] = (layout, {})
    entry[1][name] = (key, cell)
    return cell
