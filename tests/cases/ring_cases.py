import json
import sys
from pathlib import Path

import klayout.db as db

from olotiler import load_kit

# name: (drawing steps, record, expected violations by kind)
CASES = {
    "nmos_ringed": (["nmos", "ptap_ring"], "ring", []),
    "nmos_ring_gap": (["nmos", "ptap_ring_gap"], "ring", ["ring open", "gate outside"]),
    "nmos_no_ring": (["nmos"], "ring", ["ring open", "gate outside"]),
    "nmos_ntap_ring": (["nmos", "ntap_ring_band"], "ring", ["ring open", "gate outside"]),
    "pmos_ringed": (["pmos", "ntap_ring"], "pmos_ring", []),
    "pmos_ptap_ring": (["pmos", "ptap_ring"], "pmos_ring", ["ring open", "gate outside"]),
    "ring_no_contact": (["nmos", "ptap_ring_bare"], "ring", ["ring bare"]),
    "tap_row": (["nmos", "ptap_ring", "ptap_row"], "ring_row", []),
    "tap_row_missing": (["nmos", "ptap_ring"], "ring_row", ["row missing"]),
    "tap_row_short": (["nmos", "ptap_ring", "ptap_row_short"], "ring_row", ["row missing"]),
    "unringed": (["nmos"], "none", ["gate outside"]),
}

INNER = (0.0, 0.0, 6.0, 6.0)
WIDTH = 0.5
ROW = (0.0, 4.0, 6.0, 4.5)


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*load_kit("ihp-sg13g2").layer(f"{layer}.drawing"))
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def tap(cell, layout, kind, left, bottom, right, top, contacted=True):
    box(cell, layout, "Activ", left, bottom, right, top)
    if kind == "ptap":
        box(cell, layout, "pSD", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
    if contacted:
        x, y = (left + right) / 2, (bottom + top) / 2
        box(cell, layout, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def ring(cell, layout, kind, gap=False, contacted=True, well="full"):
    left, bottom, right, top = INNER
    w = WIDTH
    tap(cell, layout, kind, left - w, bottom - w, right + w, bottom, contacted)
    tap(cell, layout, kind, left - w, top, right + w, top + w, contacted)
    tap(cell, layout, kind, left - w, bottom, left, top, contacted)
    if gap:
        tap(cell, layout, kind, right, bottom, right + w, 2.0, contacted)
        tap(cell, layout, kind, right, 2.5, right + w, top, contacted)
    else:
        tap(cell, layout, kind, right, bottom, right + w, top, contacted)
    if kind == "ntap" and well == "full":
        box(cell, layout, "NWell", left - w - 0.31, bottom - w - 0.31, right + w + 0.31, top + w + 0.31)
    elif kind == "ntap":
        margin = w + 0.31
        for band in ((left - margin, bottom - margin, right + margin, bottom + 0.31), (left - margin, top - 0.31, right + margin, top + margin),
                     (left - margin, bottom, left + 0.31, top), (right - 0.31, bottom, right + margin, top)):
            box(cell, layout, "NWell", *band)


def transistor(cell, layout, kind):
    box(cell, layout, "Activ", 1.0, 1.0, 3.0, 3.0)
    box(cell, layout, "GatPoly", 1.8, 0.8, 2.2, 3.2)
    if kind == "pmos":
        box(cell, layout, "pSD", 0.8, 0.6, 3.2, 3.4)
        box(cell, layout, "NWell", 0.6, 0.6, 3.4, 3.4)


STEPS = {
    "nmos": lambda cell, layout: transistor(cell, layout, "nmos"),
    "pmos": lambda cell, layout: transistor(cell, layout, "pmos"),
    "ptap_ring": lambda cell, layout: ring(cell, layout, "ptap"),
    "ptap_ring_gap": lambda cell, layout: ring(cell, layout, "ptap", gap=True),
    "ptap_ring_bare": lambda cell, layout: ring(cell, layout, "ptap", contacted=False),
    "ntap_ring": lambda cell, layout: ring(cell, layout, "ntap"),
    "ntap_ring_band": lambda cell, layout: ring(cell, layout, "ntap", well="band"),
    "ptap_row": lambda cell, layout: tap(cell, layout, "ptap", *ROW),
    "ptap_row_short": lambda cell, layout: tap(cell, layout, "ptap", ROW[0], ROW[1], 5.0, ROW[3]),
}

RECORDS = {
    "none": {"rings": [], "tap_rows": []},
    "ring": {"rings": [{"tap": "ptap", "box": list(INNER), "width": WIDTH}], "tap_rows": []},
    "pmos_ring": {"rings": [{"tap": "ntap", "box": list(INNER), "width": WIDTH}], "tap_rows": []},
    "ring_row": {"rings": [{"tap": "ptap", "box": list(INNER), "width": WIDTH}], "tap_rows": [{"tap": "ptap", "box": list(ROW)}]},
}


def draw(name, folder):
    steps, record, _ = CASES[name]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for step in steps:
        STEPS[step](cell, layout)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    path.with_suffix(".rings.json").write_text(json.dumps({"cell": name, **RECORDS[record]}) + "\n")
    return path


def draw_all(folder):
    return {name: draw(name, folder) for name in CASES}


if __name__ == "__main__":
    draw_all(sys.argv[1] if len(sys.argv) > 1 else ".")
