import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from olotiler import load_kit

DBU = 0.001
TIE = 1.0
CONTACT = 0.16
METALS = {"M1": "Metal1.drawing", "M2": "Metal2.drawing", "M3": "Metal3.drawing", "M4": "Metal4.drawing",
          "M5": "Metal5.drawing", "TM2": "TopMetal2.drawing"}


@dataclass(frozen=True)
class Latchup:
    """distance runs from the farthest point of the checked N+ area to its nearest tie"""

    name: str
    fails: bool
    distance: float
    nplus: tuple
    ties: tuple = ()
    bare: tuple = ()
    nwell: tuple = ()
    where: tuple = None

    script = "latchup"
    rule = "LU.b"
    figure = "LU.b worst"

    def draw(self, layout, top, kit):
        def put(cell, name, box):
            cell.shapes(layout.layer(*kit.layer(name))).insert(db.DBox(*box))

        tie = layout.create_cell("tie")
        for name in ("Activ.drawing", "pSD.drawing"):
            put(tie, name, (0, 0, TIE, TIE))
        middle = TIE / 2
        put(tie, "Cont.drawing", (middle - CONTACT / 2, middle - CONTACT / 2, middle + CONTACT / 2, middle + CONTACT / 2))
        for x, y in self.ties:
            top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(x, y))))

        for box in self.nplus:
            put(top, "Activ.drawing", box)
        for box in self.bare:
            put(top, "Activ.drawing", box)
            put(top, "pSD.drawing", box)
        for box in self.nwell:
            put(top, "NWell.drawing", box)


@dataclass(frozen=True)
class Spacing:
    """a line of the given width with neighbours at gaps (left, right) over the given run"""

    name: str
    rule: str
    fails: bool
    width: float
    run: float
    gaps: tuple
    side: float
    distance: float = None
    inductor: bool = False

    script = "wide_metal"

    @property
    def figure(self):
        return f"{self.rule} least"

    @property
    def layer(self):
        return METALS[self.rule.split(".")[0]]

    @property
    def length(self):
        return round(self.run + 2.0, 3)

    @property
    def where(self):
        if not self.fails:
            return None
        left, right = self.gaps
        if right is None or (left is not None and left < right):
            return (-left, 0.0, 0.0, self.length)
        return (self.width, 0.0, round(self.width + right, 3), self.length)

    def draw(self, layout, top, kit):
        layer = layout.layer(*kit.layer(self.layer))
        top.shapes(layer).insert(db.DBox(0, 0, self.width, self.length))
        if self.inductor:
            top.shapes(layout.layer(*kit.layer("IND.drawing"))).insert(db.DBox(-1, -1, self.width + 1, self.length + 1))

        side = layout.create_cell("side")
        side.shapes(layer).insert(db.DBox(0, 0, self.side, self.run))
        left, right = self.gaps
        if left is not None:
            top.insert(db.DCellInstArray(side.cell_index(), db.DTrans(db.DVector(-left - self.side, 0))))
        if right is not None:
            top.insert(db.DCellInstArray(side.cell_index(), db.DTrans(db.DVector(self.width + right, 0))))


def beside(left, right):
    return ((-TIE - left, 0.0), (1.0 + right, 0.0))


CASES = [
    Latchup("lu_x_19990", False, 19.99, nplus=((18.99, 0, 19.99, 1),), ties=((-TIE, 0),)),
    Latchup("lu_x_20010", True, 20.01, nplus=((19.01, 0, 20.01, 1),), ties=((-TIE, 0),), where=(20.0, 0, 20.01, 1)),
    Latchup("lu_y_19990", False, 19.99, nplus=((0, 18.99, 1, 19.99),), ties=((0, -TIE),)),
    Latchup("lu_y_20010", True, 20.01, nplus=((0, 19.01, 1, 20.01),), ties=((0, -TIE),), where=(0, 20.0, 1, 20.01)),
    Latchup("lu_diagonal_19990", False, 19.9899, nplus=((13.135, 13.135, 14.135, 14.135),), ties=((-TIE, -TIE),)),
    Latchup("lu_diagonal_20010", True, 20.0097, nplus=((13.149, 13.149, 14.149, 14.149),), ties=((-TIE, -TIE),),
            where=(14.1, 14.1, 14.149, 14.149)),
    Latchup("lu_strip", True, 30.0, nplus=((19, 0, 30, 1),), ties=((-TIE, 0),), where=(20, 0, 30, 1)),
    Latchup("lu_ties_left_near", False, 12.0, nplus=((0, 0, 1, 1),), ties=beside(11, 24)),
    Latchup("lu_ties_right_near", False, 12.0, nplus=((0, 0, 1, 1),), ties=beside(24, 11)),
    Latchup("lu_ties_left_near_beyond", True, 20.5, nplus=((0, 0, 1, 1),), ties=beside(19.5, 25), where=(0.5, 0, 1, 1)),
    Latchup("lu_ties_right_near_beyond", True, 20.5, nplus=((0, 0, 1, 1),), ties=beside(25, 19.5), where=(0, 0, 0.5, 1)),
    Latchup("lu_nwell", False, 4.0, nplus=((3, 0, 4, 1), (30, 0, 31, 1)), ties=((-TIE, 0),), nwell=((29, -1, 32, 2),)),
    Latchup("lu_tie_without_contact", True, 25.0, nplus=((0, 0, 1, 1),), ties=((25, 0),), bare=((-5, 0, -4, 1),),
            where=(0, 0, 1, 1)),
    Latchup("lu_tie_in_nwell", True, 25.0, nplus=((0, 0, 1, 1),), ties=((-5, 0), (25, 0)), nwell=((-6, -1, -3, 2),),
            where=(0, 0, 1, 1)),

    Spacing("m1e_gap_0219", "M1.e", True, 0.31, 1.01, (None, 0.219), 0.2, 0.219),
    Spacing("m1e_gap_0221", "M1.e", False, 0.31, 1.01, (None, 0.221), 0.2, 0.221),
    Spacing("m1e_run_099", "M1.e", False, 0.31, 0.99, (None, 0.219), 0.2),
    Spacing("m1e_narrow_029", "M1.e", False, 0.29, 1.01, (None, 0.219), 0.2),
    Spacing("m1e_two_wide", "M1.e", True, 0.31, 1.01, (None, 0.219), 0.31, 0.219),
    Spacing("m1e_sides_left_near", "M1.e", True, 0.31, 1.01, (0.21, 0.23), 0.2, 0.21),
    Spacing("m1e_sides_right_near", "M1.e", True, 0.31, 1.01, (0.23, 0.21), 0.2, 0.21),
    Spacing("m2e_gap_0239", "M2.e", True, 0.40, 1.01, (None, 0.239), 0.2, 0.239),
    Spacing("m2e_gap_0241", "M2.e", False, 0.40, 1.01, (None, 0.241), 0.2, 0.241),
    Spacing("m4e_gap_0239", "M4.e", True, 0.40, 1.01, (0.239, None), 0.2, 0.239),
    Spacing("m4e_gap_0241", "M4.e", False, 0.40, 1.01, (0.241, None), 0.2, 0.241),
    Spacing("m1f_gap_0599", "M1.f", True, 10.01, 10.01, (None, 0.599), 0.2, 0.599),
    Spacing("m1f_gap_0601", "M1.f", False, 10.01, 10.01, (None, 0.601), 0.2, 0.601),
    Spacing("m1f_narrow_999", "M1.f", False, 9.99, 10.01, (None, 0.3), 0.2),
    Spacing("m1f_run_999", "M1.f", False, 10.01, 9.99, (None, 0.3), 0.2),
    Spacing("m3f_gap_0599", "M3.f", True, 10.01, 10.01, (None, 0.599), 0.2, 0.599),
    Spacing("m3f_gap_0601", "M3.f", False, 10.01, 10.01, (None, 0.601), 0.2, 0.601),
    Spacing("tm2_gap_499", "TM2.bR", True, 5.01, 50.01, (None, 4.99), 2.0, 4.99),
    Spacing("tm2_gap_501", "TM2.bR", False, 5.01, 50.01, (None, 5.01), 2.0, 5.01),
    Spacing("tm2_run_4999", "TM2.bR", False, 5.01, 49.99, (None, 4.99), 2.0),
    Spacing("tm2_inductor", "TM2.bR", False, 5.01, 50.01, (None, 4.99), 2.0, inductor=True),
]


def build(folder, kit=None):
    kit = kit or load_kit("ihp-sg13g2")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for case in CASES:
        layout = db.Layout()
        layout.dbu = DBU
        top = layout.create_cell(case.name)
        case.draw(layout, top, kit)
        paths[case.name] = folder / f"{case.name}.gds"
        layout.write(str(paths[case.name]))
    return paths


if __name__ == "__main__":
    for name, path in build(sys.argv[1] if len(sys.argv) > 1 else "build/rule_cases").items():
        case = next(case for case in CASES if case.name == name)
        print(f"{path} {case.rule} {'fail' if case.fails else 'pass'} {case.distance}")
