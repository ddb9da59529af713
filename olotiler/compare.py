import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

from olotiler.cell import LayoutError
from olotiler.kits import KitError, load_kit
from olotiler.netlist import LENGTHS, SIZES, TERMINALS, number
from olotiler.primitives import MOS_KINDS

KIT = "ihp-sg13g2"
DUMMY_NAMES = ("MDL", "MDR", "RDL", "RDR")
DUMMY_ENDINGS = ("_DL", "_DR")
TOLERANCE = 1e-6
SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
STRAIGHT = (("plus", "plus"), ("minus", "minus"))
TURNED = (("plus", "minus"), ("minus", "plus"))


@dataclass
class Record:
    """one device of a flat list, lengths in um"""
    name: str
    model: str
    kind: str
    sizes: dict
    nets: dict
    path: str = ""


@dataclass
class Instance:
    name: str
    cell: str
    nets: tuple
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    line: int
    elements: list = field(default_factory=list)


@cache
def models():
    kit = load_kit(KIT)
    return {kit.model(kind): kind for kind in TERMINALS}


def value(text, key, line):
    match = VALUE.fullmatch(text)
    if not match:
        raise LayoutError(f"line {line}: cannot read {key}={text}")
    exponent = SCALES[match.group(2).lower()] if match.group(2) else 0
    if key in LENGTHS:
        exponent += 6
    result = float(match.group(1)) * 10.0 ** exponent if exponent else float(match.group(1))
    if not math.isfinite(result):
        raise LayoutError(f"line {line}: cannot read {key}={text}")
    if key in LENGTHS:
        return result
    return int(result) if result.is_integer() else result


def statements(text):
    """logical lines with their first line number, continuations joined"""
    joined = []
    for line, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise LayoutError(f"line {line}: a continuation with nothing to continue")
            joined[-1][1].extend(stripped[1:].split())
            continue
        joined.append((line, stripped.split()))
    return joined


def read(text):
    subckts = {}
    pending = []
    current = None
    for line, words in statements(text):
        first = words[0].lower()

        if first == ".subckt":
            if current:
                raise LayoutError(f"line {line}: .subckt inside {current.name}, which is still open")
            if len(words) < 2:
                raise LayoutError(f"line {line}: .subckt without a name")
            name, ports = words[1], tuple(words[2:])
            if name in subckts:
                raise LayoutError(f"line {line}: subcircuit {name} is defined twice (first on line {subckts[name].line})")
            if name in models():
                raise LayoutError(f"line {line}: subcircuit {name} has the name of a kit model")
            repeated = sorted({port for port in ports if ports.count(port) > 1})
            if repeated:
                raise LayoutError(f"line {line}: {name} lists port {', '.join(repeated)} twice")
            current = subckts[name] = Subcircuit(name, ports, line)

        elif first == ".ends":
            if not current:
                raise LayoutError(f"line {line}: .ends without an open .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1] != current.name):
                raise LayoutError(f"line {line}: {' '.join(words)} does not close {current.name}")
            current = None

        elif first.startswith("x"):
            if not current:
                raise LayoutError(f"line {line}: {words[0]} is outside any .subckt")
            pending.append((current, line, words))

        else:
            raise LayoutError(f"line {line}: cannot read {' '.join(words)!r}")

    if current:
        raise LayoutError(f"line {current.line}: .subckt {current.name} is never closed")

    for cell, line, words in pending:
        element = resolve(subckts, line, words)
        if any(other.name == element.name for other in cell.elements):
            raise LayoutError(f"line {line}: {cell.name} holds two elements named X{element.name}")
        cell.elements.append(element)
    return subckts


def resolve(subckts, line, words):
    positional = []
    params = {}
    for word in words:
        if "=" in word:
            key, _, text = word.partition("=")
            if not key or key in params:
                raise LayoutError(f"line {line}: cannot read {word}")
            params[key] = text
        elif params:
            raise LayoutError(f"line {line}: {word} follows the sizes")
        else:
            positional.append(word)
    if len(positional) < 2 or len(positional[0]) < 2:
        raise LayoutError(f"line {line}: cannot read {' '.join(words)!r}")
    name, nets, model = positional[0][1:], tuple(positional[1:-1]), positional[-1]

    if model in models():
        kind = models()[model]
        terminals = TERMINALS[kind]
        if len(nets) != len(terminals):
            raise LayoutError(f"line {line}: {name} has {len(nets)} nets, and {model} takes {len(terminals)} ({' '.join(terminals)})")
        for key in params:
            if key not in SIZES[kind]:
                raise LayoutError(f"line {line}: {name} gives {key}, which {model} does not take")
        for key in SIZES[kind]:
            if key not in params:
                raise LayoutError(f"line {line}: {name} has no {key}")
        sizes = {key: value(params[key], key, line) for key in SIZES[kind]}
        return Record(name, model, kind, sizes, dict(zip(terminals, nets)))

    if model in subckts:
        ports = subckts[model].ports
        if params:
            raise LayoutError(f"line {line}: instance {name} of {model} cannot take sizes")
        if len(nets) != len(ports):
            raise LayoutError(f"line {line}: instance {name} has {len(nets)} nets, and {model} has {len(ports)} ports")
        return Instance(name, model, nets, line)

    raise LayoutError(f"line {line}: {model} is neither a {KIT} model nor a subcircuit of this netlist")


def flatten(subckts, top, nets=None):
    return expand(subckts, top, nets or {}, "")


def subcircuit(subckts, name):
    if name not in subckts:
        raise LayoutError(f"no subcircuit {name} (the netlist holds {', '.join(subckts) or 'none'})")
    return subckts[name]


def expand(subckts, top, nets, prefix):
    cell = subcircuit(subckts, top)
    for port in nets:
        if port not in cell.ports:
            raise LayoutError(f"{top} has no port {port}")
    devices = []
    walk(subckts, cell, {port: nets.get(port, port) for port in cell.ports}, prefix, "", (top,), devices)
    check_names(devices)
    return devices


def walk(subckts, cell, mapping, prefix, path, stack, devices):
    scope = "/".join(part for part in (prefix, path) if part)

    def outer(net):
        if net in mapping:
            return mapping[net]
        return f"{scope}/{net}" if scope else net

    for element in cell.elements:
        if isinstance(element, Record):
            nets = {terminal: outer(net) for terminal, net in element.nets.items()}
            devices.append(Record(element.name, element.model, element.kind, dict(element.sizes), nets, path))
            continue
        if element.cell in stack:
            raise LayoutError(f"line {element.line}: {element.cell} is placed inside itself")
        child = subckts[element.cell]
        inner = {port: outer(net) for port, net in zip(child.ports, element.nets)}
        walk(subckts, child, inner, prefix, f"{path}/{element.name}" if path else element.name, stack + (child.name,), devices)


def where(record):
    return record.path or "the top cell"


def check_names(devices):
    seen = {}
    for record in devices:
        if is_dummy(record):
            continue
        if record.name in seen:
            raise LayoutError(f"two devices are named {record.name}, in {where(seen[record.name])} and in {where(record)}")
        seen[record.name] = record


def dummy_name(name):
    return name in DUMMY_NAMES or name.endswith(DUMMY_ENDINGS)


def inert(record):
    if record.kind in MOS_KINDS:
        return record.nets["g"] == record.nets["s"]
    if record.kind == "poly_resistor":
        return record.nets["plus"] == record.nets["minus"]
    return False


def is_dummy(record):
    return dummy_name(record.name) and inert(record)


def join(parts):
    devices = []
    seen = {}
    for text, cell, nets in parts:
        # a cell given twice gets a numbered prefix to keep the internal nets of the two copies apart
        count = seen.get(cell, 0)
        seen[cell] = count + 1
        prefix = f"{cell}.{count}" if count else cell
        devices += expand(read(text), cell, nets or {}, prefix)
    check_names(devices)
    return devices


def pin_nets(parts):
    pins = set()
    for text, cell, nets in parts:
        ports = subcircuit(read(text), cell).ports
        pins.update((nets or {}).get(port, port) for port in ports)
    return pins


class Matching:
    """the pairing of non-pin nets, grown as devices are matched"""

    def __init__(self, pins):
        self.pins = set(pins)
        self.forward = {}
        self.backward = {}

    def known(self, layout, schematic):
        return layout in self.pins or schematic in self.pins or layout in self.forward or schematic in self.backward

    def agrees(self, layout, schematic):
        if layout in self.pins or schematic in self.pins:
            return layout == schematic
        return self.forward.get(layout, schematic) == schematic and self.backward.get(schematic, layout) == layout

    def pair(self, layout, schematic):
        if layout in self.pins or schematic in self.pins:
            return "" if layout == schematic else f"{layout} in the layout, {schematic} in the schematic"
        if self.agrees(layout, schematic):
            self.forward[layout] = schematic
            self.backward[schematic] = layout
            return ""
        if layout in self.forward:
            return f"{layout} in the layout, {schematic} in the schematic, but {layout} already matches {self.forward[layout]}"
        return f"{layout} in the layout, {schematic} in the schematic, but {schematic} already matches {self.backward[schematic]}"

    def check(self, placed, wanted, pairs):
        differences = []
        for own, other in pairs:
            problem = self.pair(placed.nets[own], wanted.nets[other])
            if problem:
                turned = "" if own == other else f" (the layout's {own}, the resistor being turned)"
                differences.append(f"{wanted.name}: net of {other} is {problem}{turned}")
        return differences

    def orient(self, placed, wanted):
        """STRAIGHT or TURNED for an rppd, or None while the known ends favour neither"""
        def score(pairs):
            total = 0
            for own, other in pairs:
                layout, schematic = placed.nets[own], wanted.nets[other]
                if self.known(layout, schematic):
                    total += 1 if self.agrees(layout, schematic) else -1
            return total

        straight, turned = score(STRAIGHT), score(TURNED)
        if straight == turned:
            return None
        return STRAIGHT if straight > turned else TURNED


def same(first, second):
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


def size_differences(placed, wanted):
    differences = []
    if placed.model != wanted.model:
        differences.append(f"{wanted.name}: model is {placed.model} in the layout and {wanted.model} in the schematic")
    for key in SIZES[wanted.kind]:
        if key in placed.sizes and not same(placed.sizes[key], wanted.sizes[key]):
            differences.append(f"{wanted.name}: {key} is {number(placed.sizes[key])} in the layout and {number(wanted.sizes[key])} in the schematic")
    return differences


def pick(candidates, matched):
    free = [record for record in candidates if id(record) not in matched]
    real = [record for record in free if not is_dummy(record)]
    return (real or free or [None])[0]


def extra(record):
    if not dummy_name(record.name):
        return f"{record.name}: in the layout only, and no dummy"
    if record.kind in MOS_KINDS:
        ends = f"g on {record.nets['g']}, s on {record.nets['s']}"
    elif record.kind == "poly_resistor":
        ends = f"plus on {record.nets['plus']}, minus on {record.nets['minus']}"
    else:
        ends = f"a {record.model} cannot be a dummy"
    return f"{record.name}: in the layout only, and a dummy that is not inert ({ends})"


def compare(placed, schematic, pins):
    by_name = {}
    for record in placed:
        by_name.setdefault(record.name, []).append(record)
    matched = set()
    matching = Matching(pins)
    differences = []
    waiting = []

    # devices in schematic order
    for wanted in schematic:
        found = pick(by_name.get(wanted.name, []), matched)
        if found is None:
            differences.append(f"{wanted.name}: missing from the layout")
            continue
        matched.add(id(found))
        differences += size_differences(found, wanted)
        if TERMINALS[found.kind] != TERMINALS[wanted.kind]:
            continue
        if wanted.kind != "poly_resistor":
            terminals = TERMINALS[wanted.kind]
            differences += matching.check(found, wanted, zip(terminals, terminals))
        elif order := matching.orient(found, wanted):
            differences += matching.check(found, wanted, order + (("b", "b"),))
        else:
            waiting.append((found, wanted))

    # resistors that their known ends could not orient
    while waiting:
        left = []
        for found, wanted in waiting:
            order = matching.orient(found, wanted)
            if order is None:
                left.append((found, wanted))
            else:
                differences += matching.check(found, wanted, order + (("b", "b"),))
        if len(left) == len(waiting):
            found, wanted = left.pop(0)
            differences += matching.check(found, wanted, STRAIGHT + (("b", "b"),))
        waiting = left

    # layout only
    for record in placed:
        if id(record) not in matched and not is_dummy(record):
            differences.append(extra(record))
    return differences


def load(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not a text file"
        raise LayoutError(f"{path}: cannot be read ({reason})") from None
    try:
        read(text)
    except LayoutError as error:
        raise LayoutError(f"{path}: {error}") from None
    return text


def part(spec):
    fields = spec.split(":")
    if len(fields) >= 3 and ("=" in fields[-1] or not fields[-1]):
        path, cell, pairs = ":".join(fields[:-2]), fields[-2], fields[-1]
    else:
        path, cell, pairs = ":".join(fields[:-1]), fields[-1], ""
    if not path or not cell:
        raise LayoutError(f"part {spec!r} is not FILE:CELL or FILE:CELL:PORT=NET,...")
    nets = {}
    for pair in filter(None, pairs.split(",")):
        port, equals, net = pair.partition("=")
        if not port or (equals and not net) or port in nets:
            raise LayoutError(f"part {spec!r}: cannot read {pair!r}")
        nets[port] = net or port
    return load(path), cell, nets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m olotiler.compare",
                                     description="compare a layout netlist with its schematic device by device")
    parser.add_argument("schematic", metavar="SCHEMATIC.spice")
    parser.add_argument("top", metavar="SCHEMATIC_TOP")
    parser.add_argument("parts", metavar="FILE:CELL[:PORT=NET,...]", nargs="+")
    args = parser.parse_args(argv)

    try:
        schematic = flatten(read(load(args.schematic)), args.top)
        parts = [part(spec) for spec in args.parts]
        placed = join(parts)
        pins = pin_nets(parts)
    except (LayoutError, KitError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    differences = compare(placed, schematic, pins)
    for line in differences:
        print(line)
    if not differences:
        print(f"{len(schematic)} devices match")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
