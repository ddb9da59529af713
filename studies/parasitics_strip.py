import sys
from pathlib import Path

import klayout.db as db

from olotiler import load_kit

# strip and via arrays, in um
STRIP = (0.0, 0.0, 100.0, 1.0)
PAD = 2.0
CUT, CUT_SPACE = 0.19, 0.22
VIA1_SPACE = 0.29

# the nmos at the east end, its drain under the strip's end
DRAIN = (96.0, -3.0, 100.0, 1.0)
GATE_LENGTH = 0.13
SOURCE_WIDTH = 0.57
CONTACT, CONTACT_SPACE, CONTACT_TO_GATE = 0.16, 0.18, 0.11

# plates, farther from the strip and from each other than Magic's sidehalo of 8 um
BOTTOM = (0.0, 12.0, 30.0, 42.0)
TOP = (5.0, 17.0, 25.0, 37.0)
LONE = (70.0, 17.0, 90.0, 37.0)

CELL = "strip_and_plates"
PORTS = "A G S VSS TOP BOT SUB"


class Drawing:
    def __init__(self, kit, name):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*self.kit.layer(name))

    def box(self, name, left, bottom, right, top):
        self.cell.shapes(self.layer(name)).insert(db.DBox(left, bottom, right, top))

    def label(self, metal, net, x, y):
        self.box(f"{metal}.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        for purpose in ("pin", "text"):
            self.cell.shapes(self.layer(f"{metal}.{purpose}")).insert(db.DText(net, db.DTrans(x, y)))

    def cuts(self, name, area, size, space):
        """as many cuts as fit in area, centred in it"""
        left, bottom, right, top = area
        columns = int((right - left + space) / (size + space) + 1e-9)
        rows = int((top - bottom + space) / (size + space) + 1e-9)
        x0 = left + (right - left - columns * size - (columns - 1) * space) / 2
        y0 = bottom + (top - bottom - rows * size - (rows - 1) * space) / 2
        for row in range(rows):
            for column in range(columns):
                x, y = x0 + column * (size + space), y0 + row * (size + space)
                self.box(name, snap(x), snap(y), snap(x + size), snap(y + size))
        return columns * rows

    def write(self, path):
        self.layout.write(str(path))


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def inset(box, margin):
    return (box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin)


# The cell is drawn for extraction only and is not checked against the kit's DRC deck.
def draw(kit):
    drawing = Drawing(kit, CELL)
    left, bottom, right, top = STRIP

    # Metal3 strip with a Via2 array onto a Metal2 pad at each end
    drawing.box("Metal3.drawing", *STRIP)
    for pad in ((left, bottom, left + PAD, top), (right - PAD, bottom, right, top)):
        drawing.box("Metal2.drawing", *pad)
        drawing.cuts("Via2.drawing", inset(pad, 0.05), CUT, CUT_SPACE)
    drawing.label("Metal2", "A", left + PAD / 2, (bottom + top) / 2)

    # drain: Metal2 and Metal1 pads over a diffusion, every level a full cut array
    drain_left, drain_bottom, drain_right, drain_top = DRAIN
    drawing.box("Metal2.drawing", *DRAIN)
    drawing.box("Metal1.drawing", drain_left + 0.05, drain_bottom, drain_right, drain_top)
    drawing.cuts("Via1.drawing", inset((drain_left + 0.05, drain_bottom, drain_right, drain_top), 0.05), CUT, VIA1_SPACE)
    drawing.cuts("Cont.drawing", (drain_left + CONTACT_TO_GATE, drain_bottom + 0.07, drain_right - 0.07, drain_top - 0.07), CONTACT, CONTACT_SPACE)

    # gate, source and diffusion
    gate_left = drain_left - GATE_LENGTH
    source_left = gate_left - SOURCE_WIDTH
    drawing.box("Activ.drawing", source_left, drain_bottom, drain_right, drain_top)
    drawing.box("GatPoly.drawing", gate_left, drain_bottom - 0.18, drain_left, drain_top + 0.55)
    drawing.box("GatPoly.drawing", gate_left - 0.085, drain_top + 0.25, drain_left + 0.085, drain_top + 0.55)
    drawing.box("Cont.drawing", gate_left - 0.015, drain_top + 0.32, drain_left + 0.015, drain_top + 0.48)
    drawing.box("Metal1.drawing", gate_left - 0.065, drain_top + 0.27, drain_left + 0.065, drain_top + 0.53)
    drawing.label("Metal1", "G", snap(gate_left + GATE_LENGTH / 2), drain_top + 0.4)
    contact_right = gate_left - CONTACT_TO_GATE
    drawing.cuts("Cont.drawing", (contact_right - CONTACT, drain_bottom + 0.07, contact_right, drain_top - 0.07), CONTACT, CONTACT_SPACE)
    drawing.box("Metal1.drawing", contact_right - CONTACT - 0.02, drain_bottom, contact_right + 0.02, drain_top)
    drawing.label("Metal1", "S", snap(contact_right - CONTACT / 2), drain_bottom + 1.0)

    # substrate tie
    tap = (90.0, -3.0, 91.0, -2.0)
    drawing.box("Activ.drawing", *tap)
    drawing.box("pSD.drawing", *inset(tap, -0.18))
    drawing.cuts("Cont.drawing", inset(tap, 0.07), CONTACT, CONTACT_SPACE)
    drawing.box("Metal1.drawing", *tap)
    drawing.label("Metal1", "VSS", 90.5, -2.5)

    # Metal4 plate over a Metal3 plate, and one over the substrate
    drawing.box("Metal3.drawing", *BOTTOM)
    drawing.box("Metal4.drawing", *TOP)
    drawing.box("Metal4.drawing", *LONE)
    drawing.label("Metal3", "BOT", BOTTOM[0] + 2.0, BOTTOM[1] + 2.0)
    drawing.label("Metal4", "TOP", (TOP[0] + TOP[2]) / 2, (TOP[1] + TOP[3]) / 2)
    drawing.label("Metal4", "SUB", (LONE[0] + LONE[2]) / 2, (LONE[1] + LONE[3]) / 2)
    return drawing


def build(out):
    out.mkdir(parents=True, exist_ok=True)
    draw(load_kit("ihp-sg13g2")).write(out / f"{CELL}.gds")
    lines = [f"* {CELL}, a strip and plates with one nmos, for a hand check of the extraction", f".subckt {CELL} {PORTS}",
             "XM1 A G S VSS sg13_lv_nmos w=4u l=0.13u ng=1", f".ends {CELL}"]
    (out / f"{CELL}.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/studies/parasitics_strip"))
