from pathlib import Path

import pytest

from lna_blocks.straps import StrapError, main, read, strap_ohm

CASES = Path(__file__).resolve().parent / "cases" / "straps"


def figure(case, cell, net, gate):
    _, resistors, fingers = read((CASES / case).read_text(), cell)
    return strap_ohm(resistors, fingers, net, gate)


def test_ladder_by_hand():
    # 1.0 through 0.2 ohm, then 0.5 through 0.4 ohm; the dummy draws nothing
    assert figure("ladder.spice", "row", "VDD", "GP") == pytest.approx(0.2 + 0.5 * 0.4)


@pytest.mark.parametrize("case", ["branches.spice", "branches_turned.spice"])
def test_the_farthest_source_sets_the_figure(case):
    assert figure(case, "pair", "VSS", "GN") == pytest.approx(1.0)


def test_a_source_without_wiring_fails():
    with pytest.raises(StrapError, match="no wiring path"):
        figure("open.spice", "pair", "VSS", "GN")


def test_a_garbled_line_fails():
    with pytest.raises(StrapError, match="line 4"):
        figure("garbled.spice", "pair", "VSS", "GN")


def test_a_gate_without_fingers_fails():
    with pytest.raises(StrapError, match="no finger"):
        figure("ladder.spice", "row", "VDD", "GN")


def test_a_missing_cell_fails():
    with pytest.raises(StrapError, match="no subcircuit"):
        figure("ladder.spice", "pair", "VDD", "GP")


def test_main_prints_each_figure(capsys):
    assert main(["straps.py", str(CASES / "ladder.spice"), "row", "vdd=VDD:GP"]) == 0
    assert capsys.readouterr().out == "vdd_ohm = 0.4\n"


@pytest.mark.parametrize("argv, text", [
    ([str(CASES / "absent.spice"), "row", "vdd=VDD:GP"], "absent.spice"),
    ([str(CASES / "ladder.spice"), "row", "vdd=VSS:GP"], "VSS is no port"),
    ([str(CASES / "ladder.spice"), "row", "vdd"], "not NAME=NET:GATE"),
    ([str(CASES / "ladder.spice"), "row"], "usage"),
])
def test_main_fails_on_bad_input(capsys, argv, text):
    assert main(["straps.py"] + argv) == 1
    assert text in capsys.readouterr().err
