import sys
from dataclasses import dataclass

import klayout.db as db

from layout_input import Figure, Report, Violation, edge_text, read_top, region, run, to_dbu

SUMMARY = "wide metal"


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    key: str
    exclude: str = None


# the kit runs TM2.bR only as a recommended rule, it is always checked here
RULES = [
    Rule("M1.e", "Metal1.drawing", "M1_e"),
    Rule("M1.f", "Metal1.drawing", "M1_f"),
    *(Rule(f"M{number}.e", f"Metal{number}.drawing", "Mn_e") for number in range(2, 6)),
    *(Rule(f"M{number}.f", f"Metal{number}.drawing", "Mn_f") for number in range(2, 6)),
    Rule("TM2.bR", "TopMetal2.drawing", "TM2_bR", exclude="IND.drawing"),
]


def pair_key(pair):
    edges = []
    for edge in (pair.first, pair.second):
        ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
        edges.append(tuple(ends))
    return tuple(sorted(edges))


def beside(metal, wide, distance, longer):
    # two wide lines face each other with coincident metal and wide edges, which shield
    # the pair in the kit's sep() check, so wide-to-wide spaces are checked on their own
    pairs = metal.separation_check(wide, distance, False, db.Region.Euclidian, None, longer, None)
    pairs += wide.space_check(distance, False, db.Region.Euclidian, None, longer, None)
    unique = {}
    for pair in pairs.each():
        unique.setdefault(pair_key(pair), pair)
    return list(unique.values())


def check_rule(rule, layout, top, kit, metal, report):
    space = kit.rule(rule.key)
    width = kit.rule(f"{rule.key}_w")
    length = kit.rule(f"{rule.key}_cr")

    excluded = region(layout, top, kit, rule.exclude) if rule.exclude else db.Region()
    if metal.is_empty():
        return

    # wide parts, as the kit opens them
    body = metal - excluded
    half = to_dbu(layout, width / 2)
    wide = body.sized(-half).sized(half)
    if wide.is_empty():
        return

    # spaces over a run longer than the limit
    longer = to_dbu(layout, length) + 1
    line = rule.layer.split(".")[0]
    for pair in beside(metal, wide, to_dbu(layout, space), longer):
        place = pair.to_dtype(layout.dbu)
        detail = (f"space {place.distance():.3f} um at {edge_text(place.first)} / {edge_text(place.second)}"
                  f" is below {space:g} um beside a {line} line wider than {width:g} um over a run above {length:g} um")
        report.violations.append(Violation(rule.name, top.name, place, detail))

    # least space, looked for up to twice the rule
    nearby = beside(metal, wide, to_dbu(layout, 2 * space), longer)
    if nearby:
        least = min(pair.distance() for pair in nearby)
        report.figures.append(Figure(f"{rule.name} least", top.name, round(least * layout.dbu, 6)))


def check(path, kit):
    layout, top = read_top(path)
    report = Report(path, top.name)
    metals = {}
    for rule in RULES:
        if rule.layer not in metals:
            metals[rule.layer] = region(layout, top, kit, rule.layer).merged()
        check_rule(rule, layout, top, kit, metals[rule.layer], report)
    return report


def main(argv):
    return run(argv, "wide_metal.py", SUMMARY, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
