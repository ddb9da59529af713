import argparse
import json
import math
import re
import sys
from pathlib import Path

SHORT_OHM = "1e-6"
WIRE = re.compile(r"([RC]w\S*)\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
LINE = re.compile(r"(\w+) (\w+)(?: [^:]*)?: (.*)")

# (column, bench, corner, figure)
COLUMNS = [
    ("gain 1 GHz tt", "ac", "tt", "gain_1g_db"),
    ("NF 1 GHz ss_hot", "noise", "ss_hot", "nf_1g_db"),
    ("step_hm 2.2 GHz tt", "steps", "tt", "step_hm_2g2_db"),
    ("step_ml 2.2 GHz tt", "steps", "tt", "step_ml_2g2_db"),
    ("step_hm 2.2 GHz ss_hot", "steps", "ss_hot", "step_hm_2g2_db"),
    ("step_ml 2.2 GHz ss_hot", "steps", "ss_hot", "step_ml_2g2_db"),
]
BENCHES = {bench for _, bench, _, _ in COLUMNS}


class StudyError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise StudyError(f"{path} is not text") from None


def subcircuits(lines):
    """(name, ports, first line, last line) of every .subckt"""
    found, start, header, continued = [], None, "", False
    for index, line in enumerate(lines):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            if start is not None:
                raise StudyError(f"line {index + 1} opens a .subckt inside another")
            start, header, continued = index, line, True
            continue
        continued = continued and line.startswith("+")
        if continued:
            header += " " + line[1:]
        elif first == ".ends":
            if start is None:
                raise StudyError(f"line {index + 1} closes a .subckt that was never opened")
            name, *rest = header.split()[1:]
            ports = [word for word in rest if "=" not in word and word.lower() != "params:"]
            found.append((name, ports, start, index))
            start = None
    if start is not None:
        raise StudyError(f".subckt {header.split()[1]} has no .ends")
    return found


def definition(lines, cell, where):
    matches = [part for part in subcircuits(lines) if part[0].lower() == cell.lower()]
    if not matches:
        raise StudyError(f"{where} has no .subckt {cell}")
    if len(matches) > 1:
        raise StudyError(f"{where} defines {cell} {len(matches)} times")
    return matches[0]


def replace(schematic, cell, extracted, where="the extracted netlist"):
    """the schematic's text with the definition of cell taken from the extracted text"""
    lines, theirs = schematic.splitlines(), extracted.splitlines()
    _, own_ports, start, end = definition(lines, cell, "the schematic")
    _, ports, first, last = definition(theirs, cell, where)
    if len(subcircuits(theirs)) > 1:
        raise StudyError(f"{where} holds more than the flat .subckt {cell}")
    if [port.lower() for port in ports] != [port.lower() for port in own_ports]:
        raise StudyError(f"the ports of {cell} differ: {' '.join(own_ports)} in the schematic, {' '.join(ports)} in {where}")
    result = lines[:start] + theirs[first:last + 1] + lines[end + 1:]

    names = [part[0].lower() for part in subcircuits(result)]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise StudyError(f"the schematic defines {', '.join(twice)} twice")
    return "\n".join(result) + "\n"


def net(node):
    return node.split("__", 1)[0].lower()


def group_of(nodes, groups):
    # a capacitor goes to the first group that holds one of its nets, and "*" holds every net named in no group
    named = {name for _, nets in groups for name in nets}
    for group, nets in groups:
        if any(net(node) in nets or "*" in nets and net(node) not in named for node in nodes):
            return group
    raise StudyError(f"no group holds the nets of {' '.join(nodes)}")


def wiring(extracted, cell, groups, keep, short):
    """the extracted cell with only the wiring capacitors of the kept groups, and its wiring resistors shorted if asked"""
    lines = extracted.splitlines()
    _, _, start, end = definition(lines, cell, "the extracted netlist")
    nodes = {net(word) for line in lines[start + 1:end] for word in line.split()[1:] if "=" not in word}
    for group, nets in groups:
        if missing := sorted(name for name in nets - {"*"} if name not in nodes):
            raise StudyError(f"the extracted {cell} has no net {', '.join(missing)} of group {group}")
    if unknown := sorted(set(keep) - {group for group, _ in groups}):
        raise StudyError(f"no group is named {', '.join(unknown)}")

    kept, counts, resistors = [], {group: 0 for group in keep}, 0
    for index, line in enumerate(lines):
        if not start < index < end or line.lstrip()[:2].lower() not in ("rw", "cw"):
            kept.append(line)
            continue
        match = WIRE.fullmatch(line.strip())
        if not match:
            raise StudyError(f"line {index + 1} of the extracted {cell} is not a wire element: {line.strip()!r}")
        name, plus, minus, _ = match.groups()
        if name[0] in "Rr":
            kept.append(f"{name} {plus} {minus} {SHORT_OHM}" if short else line)
            resistors += 1
            continue
        group = group_of((plus, minus), groups) if counts else None
        if group in counts:
            kept.append(line)
            counts[group] += 1
    if short and not resistors:
        raise StudyError(f"the extracted {cell} has no wiring resistor to short")
    if empty := [group for group, count in counts.items() if not count]:
        raise StudyError(f"the extracted {cell} has no wiring capacitor in group {', '.join(empty)}")
    return "\n".join(kept) + "\n"


def parse_groups(texts):
    groups = []
    for text in texts:
        group, equals, nets = text.partition("=")
        if not equals or not group or not nets:
            raise StudyError(f"a group reads NAME=NET,NET or NAME=*, not {text!r}")
        groups.append((group, {name.lower() for name in nets.split(",") if name}))
    return groups


def figures(path):
    """{(bench, corner): {name: text}, or the fault that signoff sim printed in place of the figures}"""
    found = {}
    for line in read(path).splitlines():
        match = LINE.fullmatch(line.strip())
        if not match or match[1] not in BENCHES:
            continue
        bench, corner, fields = match.groups()
        pairs = [field.partition("=") for field in fields.split(", ")]
        if all(equals and re.fullmatch(r"\w+", name) for name, equals, _ in pairs):
            found[bench, corner] = {name: text for name, _, text in pairs}
        else:
            found[bench, corner] = fields
    return found


def value(runs, case, bench, corner, name):
    path = Path(runs) / case / f"{bench}.log"
    printed = figures(path).get((bench, corner), {})
    if isinstance(printed, str):
        raise StudyError(f"the {case} run of {bench} at {corner} failed: {printed}")
    if name not in printed:
        raise StudyError(f"the {case} run of {bench} at {corner} printed no {name}, see {path}")
    try:
        number = float(printed[name])
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise StudyError(f"the {case} run of {bench} at {corner} printed {name} = {printed[name]}, see {path}")
    return number


def table(runs, cases):
    """markdown, a line for each (case, label), the first case being the reference"""
    rows = [(label, [value(runs, case, *column[1:]) for column in COLUMNS]) for case, label in cases]
    reference = rows[0][1]
    lines = ["| case | " + " | ".join(column[0] for column in COLUMNS) + " |",
             "|---|" + "---:|" * len(COLUMNS)]
    for number, (label, values) in enumerate(rows):
        cells = [f"{one:.2f}" if not number else f"{one:.2f} ({one - base:+.2f})" for one, base in zip(values, reference)]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def blocks(path):
    try:
        join = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise StudyError(f"{path} is not JSON: {error}") from None
    if not isinstance(join, dict) or not join:
        raise StudyError(f"{path} names no block")
    return list(join)


def main(argv):
    parser = argparse.ArgumentParser(prog="lna_block_parasitics.py")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("blocks")
    command.add_argument("join")

    command = commands.add_parser("replace")
    command.add_argument("schematic")
    command.add_argument("out")
    command.add_argument("cells", nargs="+", metavar="CELL=NETLIST")

    command = commands.add_parser("wiring")
    command.add_argument("extracted")
    command.add_argument("cell")
    command.add_argument("out")
    command.add_argument("--group", action="append", default=[], metavar="NAME=NETS")
    command.add_argument("--keep", action="append", default=[], metavar="GROUP")
    command.add_argument("--short", action="store_true")

    command = commands.add_parser("table")
    command.add_argument("runs")
    command.add_argument("cases", nargs="+", metavar="CASE=LABEL")

    options = parser.parse_args(argv)
    if options.command == "blocks":
        print("\n".join(blocks(options.join)))
    elif options.command == "replace":
        text = read(options.schematic)
        for pair in options.cells:
            cell, equals, path = pair.partition("=")
            if not equals:
                raise StudyError(f"a replacement reads CELL=NETLIST, not {pair!r}")
            text = replace(text, cell, read(path), path)
        Path(options.out).write_text(text)
    elif options.command == "wiring":
        text = wiring(read(options.extracted), options.cell, parse_groups(options.group), options.keep, options.short)
        Path(options.out).write_text(text)
    else:
        print(table(options.runs, [tuple(pair.split("=", 1)) if "=" in pair else (pair, pair) for pair in options.cases]))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except StudyError as error:
        print(f"lna_block_parasitics.py: {error}", file=sys.stderr)
        sys.exit(1)
