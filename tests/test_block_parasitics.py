import os
from pathlib import Path

import pytest

from lna_blocks.parasitics import main

ROOT = Path(__file__).resolve().parent
CASES = ROOT / "cases" / "block_parasitics"
FIXTURE = ROOT / "fixtures" / "block_parasitics" / "strip_and_plates.spice"


def run(capsys, *words):
    status = main(["parasitics.py", *(str(word) for word in words)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(capsys, *words):
    status, out, err = run(capsys, *words)
    assert status == 0, err
    return {name: float(number) for name, _, number in (line.partition(" = ") for line in out.splitlines())}


def source(case, cell):
    return f"{CASES / case}:{cell}"


# capacitance
@pytest.mark.parametrize("case", ["stage.spice", "stage_turned.spice"])
def test_capacitance_of_a_net_by_hand(capsys, case):
    # 1.5 + 0.25 + 0.75 fF; the 4 fF between two pieces of RFOUT does not count
    values = figures(capsys, source(case, "stage"), "rfout=cap:RFOUT", "vss=cap:RFOUT:VSS", "vc=cap:RFOUT:VC")
    assert values == pytest.approx({"rfout_ff": 2.5, "vss_ff": 1.5, "vc_ff": 0.25})


@pytest.mark.parametrize("order", [("load.spice", "load", "stage.spice", "stage"), ("stage.spice", "stage", "load.spice", "load")])
def test_two_netlists_sum(capsys, order):
    # 10 fF in the load and 2.5 fF in the stage, 6 and 1.5 fF of them to VSS
    values = figures(capsys, source(*order[:2]), source(*order[2:]), "rfout=cap:RFOUT", "vss=cap:RFOUT:VSS")
    assert values == pytest.approx({"rfout_ff": 12.5, "vss_ff": 7.5})


# resistance
@pytest.mark.parametrize("case", ["stage.spice", "stage_turned.spice"])
def test_gate_ladder_by_hand(capsys, case):
    # Every gate draws I/4: 2 * 3/4 + 4 * 2/4 + 6 * 1/4 to the end of the ladder, against 5 * 1/4 on
    # the side branch.
    values = figures(capsys, source(case, "stage"), "m1_gate=gate:G1", "m1_source=ohm:RFIN:G1")
    assert values["m1_gate_ohm"] == pytest.approx(5.0)

    # 0.5 for the whole current, then 1 for the half that the fingers at s2 draw
    assert values["m1_source_ohm"] == pytest.approx(1.0)


# failures
@pytest.mark.parametrize("words, text", [
    ([source("load.spice", "load"), "va=cap:VA"], "has no net VA"),
    ([source("load.spice", "load"), source("stage.spice", "stage"), "g1=cap:G1"], "has no net G1"),
    ([source("load.spice", "load"), "sel2=cap:SEL2"], "SEL2 is a port of load in"),
    ([source("load.spice", "load"), "sel2=cap:RFOUT:SEL2"], "SEL2 is a port of load in"),
    ([source("load.spice", "load"), source("absent.spice", "stage"), "rfout=cap:RFOUT"], "cannot read"),
    ([source("load.spice", "load"), source("absent.spice", "stage"), "rfout=cap:RFOUT"], "absent.spice"),
    ([source("load.spice", "load"), source("load.spice", "stage"), "rfout=cap:RFOUT"], "no subcircuit stage"),
    ([source("garbled.spice", "load"), "rfout=cap:RFOUT"], "line 4: cannot read 'Cw0 RFOUT__t1 VSS'"),
    ([source("stage.spice", "stage"), "g1=cap:RFOUT:G1"], "no wiring capacitance from RFOUT to G1"),
    ([source("unwired.spice", "stage"), "m1_gate=gate:G1"], "no wiring resistance from G1"),
    ([source("unwired.spice", "stage"), "m1_source=ohm:RFIN:G1"], "no wiring resistance from RFIN"),
    ([source("stage.spice", "stage"), "d1=ohm:D1:G1"], "D1 is no port of stage"),
    ([source("stage.spice", "stage"), "m1=ohm:RFIN:GP"], "has no net GP"),
    ([source("load.spice", "load"), "vdd=gate:VDD"], "no finger has its gate on VDD"),
    ([source("load.spice", "load"), source("stage.spice", "stage"), "m1=gate:G1"], "read from one netlist, not 2"),
    ([source("load.spice", "load"), source("load.spice", "load"), "rfout=cap:RFOUT"], "given twice"),
    ([str(CASES / "load.spice"), "rfout=cap:RFOUT"], "is not NETLIST:CELL"),
    ([source("load.spice", "load"), "rfout=res:RFOUT"], "is not cap:NET"),
    ([source("load.spice", "load"), "rfout=gate:RFOUT:G1"], "is not cap:NET"),
    ([source("load.spice", "load")], "usage"),
    (["rfout=cap:RFOUT"], "usage"),
])
def test_bad_input_fails(capsys, words, text):
    status, out, err = run(capsys, *words)
    assert status == 1
    assert out == ""
    assert text in err


# hand check on a drawn strip and plates
def extraction_value(*words):
    """a value of the kit's Magic extraction rules, whose nominal variants come first in the file"""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:len(words)] == list(words):
            return float(fields[len(words)])
    raise AssertionError(f"{path} has no line {' '.join(words)}")


def test_strip_resistance_by_hand(capsys):
    values = figures(capsys, f"{FIXTURE}:strip_and_plates", "strip=ohm:A:G")

    # 1 um of Metal3 with 98 um between the centres of its Via2 arrays of 2 x 5 cuts, then 8 x 8 Via1
    # and 11 x 11 contacts down to the drain, as studies/parasitics_strip.py draws them
    metal3 = extraction_value("resist", "(allm3)/metal3") / 1e3
    via1, via2, contact = (extraction_value("contact", name) / 1e3 for name in ("via1", "via2", "alldiffcont"))
    hand = 98 * metal3 + 2 * via2 / 10 + via1 / 64 + contact / 121
    assert hand == pytest.approx(10.7, abs=0.01)
    assert values["strip_ohm"] == pytest.approx(hand, rel=0.25)


def test_strip_and_plate_capacitance_by_hand(capsys):
    values = figures(capsys, f"{FIXTURE}:strip_and_plates", "strip=cap:A:VSS", "coupling=cap:TOP:BOT", "top=cap:TOP",
                     "bottom=cap:BOT", "lone=cap:SUB")

    def area(*layers):
        return extraction_value("defaultareacap", *layers) / 1e3

    def fringe(*layers):
        return extraction_value("defaultperimeter", *layers) / 1e3

    overlap = extraction_value("defaultoverlap", "allm4", "metal4", "allm3", "metal3") / 1e3
    over_edge = extraction_value("defaultsideoverlap", "allm4", "metal4", "allm3", "metal3") / 1e3

    # Metal3 strip of 1 x 100 um over the substrate. The drain's Metal1 and Metal2 pads add about
    # 1 fF of fringe, which the strip alone leaves out.
    strip = 100 * area("allm3", "metal3") + 202 * fringe("allm3", "metal3")
    assert strip == pytest.approx(7.53, abs=0.01)
    assert values["strip_ff"] == pytest.approx(strip, rel=0.25)

    # Metal4 plate of 20 x 20 um over the middle of a Metal3 plate of 30 x 30 um, and a lone one over
    # the substrate
    coupling = 400 * overlap + 80 * over_edge
    bottom = coupling + 900 * area("allm3", "metal3") + 120 * fringe("allm3", "metal3")
    lone = 400 * area("allm4", "metal4") + 80 * fringe("allm4", "metal4")
    assert (coupling, bottom, lone) == pytest.approx((30.85, 45.41, 5.91), abs=0.01)
    assert values["lone_ff"] == pytest.approx(lone, rel=0.25)
    assert values["bottom_ff"] == pytest.approx(bottom, rel=0.25)
    assert values["coupling_ff"] == pytest.approx(coupling, rel=0.25)

    # Magic spreads an edge's fringe over its sidehalo of 8 um, of which the Metal3 plate covers 5 um
    # around the top plate. So 3.6 of the 4.0 fF of fringe onto it is found, and 1.2 fF goes to the
    # substrate past its edge, which the hand figure takes as shielded.
    assert values["top_ff"] == pytest.approx(coupling, rel=0.25)
