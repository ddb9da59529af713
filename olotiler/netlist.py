import os
from dataclasses import dataclass, field

from olotiler.cell import LayoutError
from olotiler.primitives import MOS_KINDS

TERMINALS = {kind: ("d", "g", "s", "b") for kind in MOS_KINDS}
TERMINALS.update(poly_resistor=("plus", "minus", "b"), mim=("plus", "minus"))
SIZES = {kind: ("w", "l", "ng") for kind in MOS_KINDS}
SIZES.update(poly_resistor=("w", "l", "b"), mim=("w", "l"))
LENGTHS = ("w", "l")
CDL_LETTERS = {kind: "M" for kind in MOS_KINDS}
CDL_LETTERS.update(poly_resistor="R", mim="C")
FORMS = ("spice", "cdl")


@dataclass
class Schematic:
    """a circuit listed device by device before its layout is drawn"""
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)


def number(value):
    return f"{value:.6g}"


def device_line(device, form="spice"):
    # the kit's own lvs reader builds devices from M, R and C lines only and reads w as total width
    if device.kind not in TERMINALS:
        raise LayoutError(f"device {device.name}: no netlist form for kind {device.kind!r}")
    letter = CDL_LETTERS[device.kind] if form == "cdl" else "X"
    nets = " ".join(device.nets[terminal] for terminal in TERMINALS[device.kind])
    sizes = " ".join(f"{key}={number(device.params[key])}u" if key in LENGTHS else f"{key}={device.params[key]}" for key in SIZES[device.kind])
    return f"{letter}{device.name} {nets} {device.model} {sizes}"


def subckt(cell, form="spice"):
    for port in cell.ports:
        if cell.ports.count(port) > 1:
            raise LayoutError(f"{cell.name}: port {port} is listed twice")
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [device_line(device, form) for device in cell.devices]
    for instance in cell.instances:
        nets = " ".join(instance.nets[port] for port in instance.cell.ports)
        lines.append(f"X{instance.name} {nets} {instance.cell.name}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines)


def hierarchy(cell, seen=None):
    seen = seen if seen is not None else []
    for instance in cell.instances:
        hierarchy(instance.cell, seen)
    if cell not in seen:
        seen.append(cell)
    return seen


def netlist(cell, form):
    if form not in FORMS:
        raise LayoutError(f"{cell.name}: unknown netlist form {form!r}, expected one of {', '.join(FORMS)}")
    title = "" if form == "spice" else f" in {form.upper()} form"
    origin = "device list" if isinstance(cell, Schematic) else "placement records"
    blocks = [f"* {cell.name}{title}, written by the olotiler netlister from its {origin}"]
    blocks += [subckt(each, form) for each in hierarchy(cell)]
    return "\n\n".join(blocks) + "\n"


def spice(cell):
    return netlist(cell, "spice")


def cdl(cell):
    return netlist(cell, "cdl")


def write_spice(cell, path, form="spice"):
    text = netlist(cell, form)

    # written beside the target and renamed into place to avoid a partial netlist at path
    path = os.fspath(path)
    partial = f"{path}.{os.getpid()}.partial"
    try:
        with open(partial, "w") as handle:
            handle.write(text)
        os.replace(partial, path)
    except BaseException:
        if os.path.exists(partial):
            os.remove(partial)
        raise
