from olotiler.cell import LayoutError

TERMINALS = ("d", "g", "s", "b")


def number(value):
    return f"{value:.6g}"


def device_line(device):
    nets = " ".join(device.nets[terminal] for terminal in TERMINALS)
    sizes = f"w={number(device.params['w'])}u l={number(device.params['l'])}u ng={device.params['ng']}"
    return f"X{device.name} {nets} {device.model} {sizes}"


def subckt(cell):
    for port in cell.ports:
        if cell.ports.count(port) > 1:
            raise LayoutError(f"{cell.name}: port {port} is listed twice")
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [device_line(device) for device in cell.devices]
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


def spice(cell):
    blocks = [f"* {cell.name}, written by the olotiler netlister from its placement records"]
    blocks += [subckt(each) for each in hierarchy(cell)]
    return "\n\n".join(blocks) + "\n"


def write_spice(cell, path):
    with open(path, "w") as handle:
        handle.write(spice(cell))
