import math
from pathlib import Path

import pytest

from lna_blocks import straps
from parasitics import ParasiticError, added_ff, main, node_ff, read

CASES = Path(__file__).resolve().parent / "cases" / "parasitics"


def run(capsys, case, cell, *figures):
    status = main(["parasitics.py", str(CASES / case), cell, *figures])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(capsys, case, cell, *specs):
    status, out, err = run(capsys, case, cell, *specs)
    assert status == 0, err
    return {name: float(number) for name, _, number in (line.partition(" = ") for line in out.splitlines())}


# capacitance
def test_capacitance_of_a_net_by_hand(capsys):
    # 10 + 2.5 + 1 + 0.5 fF, and 0.2 fF to RFIN_b, a net of its own; the 5 fF inside RFIN does not count
    values = figures(capsys, "feed.spice", "feed", "rfin=cap:RFIN", "vss=cap:RFIN:VSS", "gn=cap:RFIN:GN",
                     "near=cap:RFIN:RFIN_b")
    assert values["rfin_ff"] == pytest.approx(14.2)
    assert values["vss_ff"] == pytest.approx(12.5)
    assert values["gn_ff"] == pytest.approx(1.0)
    assert values["near_ff"] == pytest.approx(0.2)


def test_no_capacitance_to_a_net_is_a_figure(capsys):
    assert figures(capsys, "feed.spice", "feed", "gp=cap:RFIN:GP") == {"gp_ff": 0.0}


def test_a_capacitance_a_hair_past_its_budget_prints_past_it(capsys):
    # 2 + 1.5 + 2.5 + 4.0001 fF against the 10 fF of RFOUT from the load and stage
    status, out, _ = run(capsys, "stage.spice", "stage", "rfout=cap:RFOUT", "sub=cap:RFOUT:untied_substrate")
    assert status == 0
    assert out == "rfout_ff = 10.0001\nsub_ff = 4.0001\n"


# resistance
@pytest.mark.parametrize("case", ["stage.spice", "stage_turned.spice"])
def test_the_farthest_finger_sets_the_figure(capsys, case):
    # every finger draws I/3, so 0.3 * 2/3 + 0.6/3 on one branch against 0.9/3, or 0.3 * 2/3 + 0.3/3 against 1.2/3
    assert figures(capsys, case, "stage", "m1=ohm:RFIN:G1")["m1_ohm"] == pytest.approx(0.4)


@pytest.mark.parametrize("case", ["feed.spice", "feed_turned.spice"])
def test_the_farthest_plate_sets_the_figure(capsys, case):
    # each CN plate draws I/2 along 0.1 and then 0.3 ohm
    assert figures(capsys, case, "feed", "feed=ohm:RFIN:cap=GN")["feed_ohm"] == pytest.approx(0.1 + 0.3 / 2)


def test_resistor_and_single_plate_paths_by_hand(capsys):
    values = figures(capsys, "feed.spice", "feed", "cp=ohm:RFIN:cap=GP", "rd=ohm:RFIN:rppd=VSS", "bulk=ohm:VSS:rppd=RFIN")
    assert values["cp_ohm"] == pytest.approx(0.500001)
    assert values["rd_ohm"] == pytest.approx(0.700001)
    assert values["bulk_ohm"] == pytest.approx(2.0)
    assert figures(capsys, "stage.spice", "stage", "rd=ohm:RFIN:rppd=VSS")["rd_ohm"] == pytest.approx(0.9 + 1.5)


def test_a_resistance_a_hair_past_its_budget_prints_past_it(capsys):
    status, out, _ = run(capsys, "feed.spice", "feed", "cp=ohm:RFIN:cap=GP")
    assert status == 0
    assert out == "cp_ohm = 0.500001\n"


def test_straps_reads_a_stage_with_its_resistor():
    ports, resistors, fingers = straps.read((CASES / "stage.spice").read_text(), "stage")
    assert len(fingers) == 5
    assert straps.strap_ohm(resistors, fingers, "RFIN", "G1") == pytest.approx(0.4)


def test_every_device_is_read():
    _, resistors, capacitors, devices = read((CASES / "feed.spice").read_text(), "feed")
    assert [part["model"] for part in devices] == ["cap_cmim"] * 3 + ["rppd"]
    assert devices[3] == {"name": "X3", "model": "rppd", "plus": "VSS__t", "minus": "RFIN__d", "bulk": "VSS"}
    assert len(resistors) == 8
    assert len(capacitors) == 8


# failures
@pytest.mark.parametrize("case, cell, spec, text", [
    ("absent.spice", "stage", "m1=ohm:RFIN:G1", "cannot read"),
    ("stage.spice", "pair", "m1=ohm:RFIN:G1", "no subcircuit pair"),
    ("stage.spice", "stage", "m1=ohm:RFIN:GP", "GP is no port of stage and has no piece in it"),
    ("stage.spice", "stage", "out=cap:VA", "VA is no port of stage"),
    ("stage.spice", "stage", "out=cap:RFOUT:VA", "VA is no port of stage"),
    ("garbled.spice", "stage", "out=cap:RFOUT", "line 4: cannot read 'Cw0 RFOUT__d VSS'"),
    ("open.spice", "stage", "m1=ohm:RFIN:G1", "RFIN__s3 has no wiring path to the port RFIN"),
    ("stage.spice", "stage", "d1=ohm:D1:G1", "has no wiring path to the port D1"),
    ("feed.spice", "feed", "feed=ohm:RFIN:cap=VSS", "no cap_cmim has one terminal on RFIN and the other on VSS"),
    ("feed.spice", "feed", "feed=ohm:RFIN:rppd=GN", "no rppd has one terminal on RFIN and the other on GN"),
    ("feed.spice", "feed", "feed=ohm:RFIN:GN", "no finger has its gate on GN and a terminal on RFIN"),
    ("stage.spice", "stage", "mc=ohm:RFIN:VDD", "finger X3 on VDD has 0 terminals on RFIN"),
    ("stage.spice", "stage", "m1=ohm:RFIN", "is not cap:NET"),
    ("stage.spice", "stage", "m1=res:RFIN:G1", "is not cap:NET"),
    ("stage.spice", "stage", "m1=ohm:RFIN:rnone=VSS", "names rnone"),
    ("stage.spice", "stage", "m1", "is not NAME=FIGURE"),
])
def test_bad_input_fails(capsys, case, cell, spec, text):
    status, out, err = run(capsys, case, cell, spec)
    assert status == 1
    assert out == ""
    assert text in err


@pytest.mark.parametrize("line", [
    "X0 RFIN GN VSS cap_cmim l=10u w=10u",
    "X0 RFIN VSS rppd l=8u w=2u",
    "X0 D G S sg13_lv_nmos w=2u l=0.13u",
    "X0 RFIN GN cap_nothing l=10u",
    "X0 l=10u",
    "+ w=2u",
])
def test_a_garbled_device_line_fails(line):
    with pytest.raises(ParasiticError, match="line 3: cannot read"):
        read(f"* one device\n.subckt feed RFIN GN VSS\n{line}\n.ends feed\n", "feed")


def test_a_missing_netlist_is_named(capsys):
    _, _, err = run(capsys, "absent.spice", "stage", "m1=ohm:RFIN:G1")
    assert "absent.spice" in err


# output pole
def pole_ghz(ohm, farad):
    return 1 / (2 * math.pi * ohm * farad) / 1e9


BARE, LOADED = pole_ghz(2.5e3, 200e-15), pole_ghz(2.5e3, 220e-15)


def test_added_capacitance_of_an_rc_pole():
    # 2.5 kohm on 200 fF, calibrated with 20 fF, extracted with 24 fF
    assert BARE == pytest.approx(0.31831, rel=1e-5)
    assert LOADED == pytest.approx(0.28937, rel=1e-4)
    assert node_ff(BARE, LOADED, 20) == pytest.approx(200)
    assert added_ff(BARE, LOADED, 20, pole_ghz(2.5e3, 224e-15)) == pytest.approx(24)
    assert added_ff(BARE, LOADED, 20, BARE) == pytest.approx(0, abs=1e-9)


def test_poles_in_the_wrong_order_fail():
    with pytest.raises(ParasiticError, match="lower pole"):
        node_ff(LOADED, BARE, 20)
    with pytest.raises(ParasiticError, match="lower pole"):
        added_ff(LOADED, BARE, 20, pole_ghz(2.5e3, 224e-15))
    with pytest.raises(ParasiticError, match="lower pole"):
        node_ff(BARE, BARE, 20)


@pytest.mark.parametrize("extracted", [0.0, -0.3, math.inf, math.nan])
def test_an_unreadable_extracted_pole_fails(extracted):
    with pytest.raises(ParasiticError, match="cannot be read"):
        added_ff(BARE, LOADED, 20, extracted)


def pole_command(capsys, bare, loaded, loaded_ff="20", extracted=None, netlist=CASES / "stage.spice", cell="stage"):
    extracted = f"{pole_ghz(2.5e3, 215e-15):.12g}" if extracted is None else extracted
    status = main(["parasitics.py", "rfout-from-pole", bare, loaded, loaded_ff, extracted, str(netlist), cell])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def poles(node_farad=200e-15):
    return f"{pole_ghz(2.5e3, node_farad):.12g}", f"{pole_ghz(2.5e3, node_farad + 20e-15):.12g}"


def test_the_command_prints_the_node_the_added_and_the_wiring_capacitance(capsys):
    # 15 fF worked from the pole against the 10.0001 fF of RFOUT in the stage
    status, out, err = pole_command(capsys, *poles())
    assert status == 0, err
    values = {name: float(number) for name, _, number in (line.partition(" = ") for line in out.splitlines())}
    assert values["rfout_pole_ghz"] == pytest.approx(BARE)
    assert values["rfout_extracted_pole_ghz"] == pytest.approx(pole_ghz(2.5e3, 215e-15))
    assert values["rfout_node_ff"] == pytest.approx(200)
    assert values["rfout_added_ff"] == pytest.approx(15)
    assert values["rfout_wiring_ff"] == pytest.approx(10.0001)
    assert values["rfout_ratio"] == pytest.approx(15 / 10.0001, rel=1e-3)


def test_swapped_poles_fail_the_command(capsys):
    bare, loaded = poles()
    status, _, err = pole_command(capsys, loaded, bare)
    assert status == 1
    assert "must have the lower pole" in err


@pytest.mark.parametrize("loaded_ff", ["10", "40"])
def test_an_added_capacitance_off_by_2_fails(capsys, loaded_ff):
    status, out, err = pole_command(capsys, *poles(), loaded_ff=loaded_ff)
    assert status == 1
    assert "rfout_added_ff" not in out
    assert "so the added capacitance is not" in err


@pytest.mark.parametrize("node_farad, passes", [(299e-15, True), (301e-15, False), (151e-15, True), (149e-15, False)])
def test_a_node_outside_its_range_fails(capsys, node_farad, passes):
    status, out, err = pole_command(capsys, *poles(node_farad), extracted="0.2")
    assert status == (0 if passes else 1)
    assert "rfout_node_ff" in out
    assert passes or "outside 150 to 300 fF" in err


@pytest.mark.parametrize("position", [0, 1, 2, 3])
@pytest.mark.parametrize("word", ["", "0.25e", "pole_ghz=0.25", "nan", "-0.25", "0"])
def test_a_missing_or_garbled_figure_fails(capsys, position, word):
    words = [*poles(), "20", "0.3"]
    words[position] = word
    status, out, err = pole_command(capsys, *words)
    assert status == 1
    assert out == ""
    assert f"{word!r} is not a positive number" in err


@pytest.mark.parametrize("netlist, cell, text", [
    (CASES / "absent.spice", "stage", "cannot read"),
    (CASES / "stage.spice", "lna", "no subcircuit lna"),
    (CASES / "feed.spice", "feed", "holds no wiring capacitance on RFOUT"),
])
def test_a_missing_wiring_figure_fails(capsys, netlist, cell, text):
    status, out, err = pole_command(capsys, *poles(), netlist=netlist, cell=cell)
    assert status == 1
    assert "rfout_wiring_ff" not in out
    assert text in err


def test_a_short_pole_command_fails(capsys):
    assert main(["parasitics.py", "rfout-from-pole", *poles(), "20", "0.3"]) == 1
    assert "usage" in capsys.readouterr().err
