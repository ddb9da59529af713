import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from olotiler import KitError, load_kit

KIT = "ihp-sg13g2"
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    cell: str
    place: object
    detail: str

    def line(self):
        return f"{self.rule}: {self.cell}: {self.detail}"


@dataclass
class Figure:
    label: str
    cell: str
    value: float = None
    note: str = ""

    def line(self):
        if self.value is None:
            return f"{self.label} {self.cell}: {self.note}"
        return f"{self.label} {self.cell} = {self.value:.3f} um"


@dataclass
class Report:
    path: Path
    cell: str
    violations: list = field(default_factory=list)
    figures: list = field(default_factory=list)


def read_top(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise InputError("no such file") from None
    except OSError as error:
        raise InputError(f"cannot be read: {error.strerror}") from None
    if not head:
        raise InputError("file is empty")
    if head != GDS_HEADER:
        raise InputError("not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot be read: {error}") from None

    tops = layout.top_cells()
    if not tops:
        raise InputError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise InputError(f"{len(tops)} top cells ({names}), expected one")
    if tops[0].bbox().empty():
        raise InputError(f"top cell {tops[0].name} is empty")
    return layout, tops[0]


def region(layout, cell, kit, name):
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, value):
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise InputError(f"{value:g} um is not a whole number of database units ({layout.dbu:g} um)")
    return round(units)


def box_text(box):
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


def edge_text(edge):
    return f"({edge.x1:.3f}, {edge.y1:.3f}; {edge.x2:.3f}, {edge.y2:.3f})"


def run(argv, name, summary, check):
    program = Path(argv[0]).name if argv else name
    if len(argv) < 2:
        print(f"usage: python rules/{program} GDS [GDS ...]", file=sys.stderr)
        return 2

    try:
        kit = load_kit(KIT)
    except KitError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 2

    failed = 0
    violations = 0
    for path in argv[1:]:
        try:
            report = check(path, kit)
        except (InputError, KitError, RuntimeError) as error:
            print(f"{program}: {path}: {error}", file=sys.stderr)
            failed += 1
            continue
        for violation in report.violations:
            print(violation.line())
        for figure in report.figures:
            print(figure.line())
        violations += len(report.violations)

    files = len(argv) - 1
    print(f"{summary} summary: {files} files, {files - failed} read, {failed} not read, {violations} violations")
    if failed:
        return 2
    return 1 if violations else 0
