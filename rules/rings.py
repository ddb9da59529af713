import json
import sys
from pathlib import Path

import klayout.db as db

from layout_input import InputError, Report, Violation, box_text, read_top, region, run

RULE = "rings"
TAP_KINDS = ("ptap", "ntap")


def valid_box(box):
    return isinstance(box, list) and len(box) == 4 and all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in box) and box[0] < box[2] and box[1] < box[3]


def read_record(path):
    record_path = Path(path).with_suffix(".rings.json")
    try:
        record = json.loads(record_path.read_text())
    except OSError as error:
        raise InputError(f"{record_path}: cannot be read: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{record_path}: not JSON: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("rings"), list) or not isinstance(record.get("tap_rows"), list):
        raise InputError(f"{record_path}: needs lists 'rings' and 'tap_rows'")
    for entry in record["rings"] + record["tap_rows"]:
        if not isinstance(entry, dict) or entry.get("tap") not in TAP_KINDS or not valid_box(entry.get("box")):
            raise InputError(f"{record_path}: entry {entry!r} needs a tap of {' or '.join(TAP_KINDS)} and a box of four numbers")
    for entry in record["rings"]:
        width = entry.get("width")
        if isinstance(width, bool) or not isinstance(width, (int, float)) or width <= 0:
            raise InputError(f"{record_path}: ring {entry!r} needs a positive width")
    return record


def um_box(box, dbu):
    return db.Box(*(round(value / dbu) for value in box))


def place(box, dbu):
    return box_text(box.to_dtype(dbu))


def check(path, kit):
    layout, top = read_top(path)
    record = read_record(path)
    dbu = layout.dbu
    activ = region(layout, top, kit, "Activ.drawing")
    psd = region(layout, top, kit, "pSD.drawing")
    nwell = region(layout, top, kit, "NWell.drawing")
    contact = region(layout, top, kit, "Cont.drawing")
    poly = region(layout, top, kit, "GatPoly.drawing")
    taps = {"ptap": ((activ & psd) - nwell).merged(), "ntap": ((activ - psd) & nwell).merged()}
    report = Report(Path(path), top.name)

    def flag(box, detail):
        report.violations.append(Violation(RULE, top.name, box, detail))

    # every gate inside a closed ring of its own type, the rings of placed cells included
    closed = {kind: taps[kind].holes() for kind in TAP_KINDS}
    for gate in (poly & activ).merged().each():
        tap = "ntap" if not (db.Region(gate) & nwell).is_empty() else "ptap"
        if not (db.Region(gate) - closed[tap]).is_empty():
            flag(gate.bbox(), f"gate {place(gate.bbox(), dbu)} lies in no closed {tap} ring")

    # every ring and tap row the generator placed
    for entry in record["rings"]:
        inner = um_box(entry["box"], dbu)
        width = round(entry["width"] / dbu)
        outer = inner.enlarged(width, width)
        ring = db.Region(outer) - db.Region(inner)
        missing = ring - taps[entry["tap"]]
        if not missing.is_empty():
            flag(outer, f"{entry['tap']} ring {place(outer, dbu)} is open at {place(missing.bbox(), dbu)}")
        elif (contact & ring).is_empty():
            flag(outer, f"{entry['tap']} ring {place(outer, dbu)} has no contact")
    for entry in record["tap_rows"]:
        row = um_box(entry["box"], dbu)
        missing = db.Region(row) - taps[entry["tap"]]
        if not missing.is_empty():
            flag(row, f"{entry['tap']} tap row {place(row, dbu)} is missing at {place(missing.bbox(), dbu)}")
        elif (contact & db.Region(row)).is_empty():
            flag(row, f"{entry['tap']} tap row {place(row, dbu)} has no contact")
    return report


def main(argv):
    return run(argv, "rings.py", "rings", check)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
