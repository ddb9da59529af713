import math
import sys

import klayout.db as db

from layout_input import Figure, Report, Violation, box_text, read_top, region, run, to_dbu

RULE = "LU.b"
BISECTION_STEPS = 64


def quadrant(radius):
    # enough vertices that no chord strays more than 1 dbu inside the circle
    steps = 1 if radius < 2 else math.ceil(math.pi / 2 / math.acos(1 - 1 / radius))
    points = []
    for step in range(steps + 1):
        angle = math.pi / 2 * step / steps
        point = (math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle)))
        if not points or point != points[-1]:
            points.append(point)
    return points


def turned(arc, turns):
    for _ in range(turns):
        arc = [(-y, x) for x, y in arc]
    return arc


def grown(pieces, radius):
    # diagonals use an inscribed polygon truncated inward, so reach falls short by under 3 dbu (strict side)
    arc = quadrant(radius)
    arcs = [turned(arc, turns) for turns in (3, 0, 1, 2)]
    reach = db.Region()
    disc = None
    for piece in pieces:
        if piece.is_box():
            box = piece.bbox()
            corners = [(box.right, box.bottom), (box.right, box.top), (box.left, box.top), (box.left, box.bottom)]
            reach.insert(db.Polygon([db.Point(x + dx, y + dy) for (x, y), quarter in zip(corners, arcs) for dx, dy in quarter]))
            continue
        if disc is None:
            disc = db.Polygon([db.Point(x, y) for quarter in arcs for x, y in quarter[1:]])
        reach.insert(piece.minkowski_sum(disc, False))
    return reach


def uncovered(nplus, pieces, radius):
    return nplus - grown(pieces, radius)


def worst_distance(nplus, ties, pieces):
    span = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(span.width(), span.height())) + 4
    if not uncovered(nplus, pieces, high).is_empty():
        raise RuntimeError(f"{RULE}: bisection start {high} dbu does not cover the N+ area")

    for _ in range(BISECTION_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if uncovered(nplus, pieces, middle).is_empty():
            high = middle
        else:
            low = middle
    if high - low > 1:
        raise RuntimeError(f"{RULE}: bisection did not settle in {BISECTION_STEPS} steps")
    return high


def check(path, kit):
    layout, top = read_top(path)
    limit = kit.rule("LU_b")
    activ, psd, nwell, cont = (region(layout, top, kit, name)
                               for name in ("Activ.drawing", "pSD.drawing", "NWell.drawing", "Cont.drawing"))

    # n+ area and contacted ties in the substrate
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).overlapping(cont).merged()
    pieces = list(ties.decompose_convex_to_region().each())
    report = Report(path, top.name)

    for polygon in uncovered(nplus, pieces, to_dbu(layout, limit)).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        detail = f"N+ {box_text(box)} is more than {limit:g} um from a substrate tie"
        report.violations.append(Violation(RULE, top.name, box, detail))

    label = f"{RULE} worst"
    if nplus.is_empty():
        report.figures.append(Figure(label, top.name, note="no N+ area"))
    elif ties.is_empty():
        report.figures.append(Figure(label, top.name, note="no substrate tie"))
    else:
        distance = worst_distance(nplus, ties, pieces)
        report.figures.append(Figure(label, top.name, round(distance * layout.dbu, 6)))
    return report


def main(argv):
    return run(argv, "latchup.py", RULE, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
