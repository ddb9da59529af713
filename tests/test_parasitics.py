import math
from pathlib import Path

import pytest

from lna_blocks import straps
from parasitics import ParasiticError, added_ff, extracted_bandwidth, main, node_ff, read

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


# bandwidth of the output pole
def pole_ghz(ohm, farad):
    return 1 / (2 * math.pi * ohm * farad) / 1e9


def test_added_capacitance_of_an_rc_pole():
    # 2 kohm on 100 fF, calibrated with 20 fF, extracted with 15 fF
    bandwidth, loaded, extracted = pole_ghz(2e3, 100e-15), pole_ghz(2e3, 120e-15), pole_ghz(2e3, 115e-15)
    assert bandwidth == pytest.approx(0.7958, rel=1e-4)
    assert node_ff(bandwidth, loaded, 20) == pytest.approx(100)
    assert added_ff(bandwidth, loaded, 20, extracted) == pytest.approx(15)
    assert added_ff(bandwidth, loaded, 20, bandwidth) == pytest.approx(0, abs=1e-9)


def test_bandwidths_in_the_wrong_order_fail():
    bandwidth, loaded = pole_ghz(2e3, 100e-15), pole_ghz(2e3, 120e-15)
    with pytest.raises(ParasiticError, match="lower bandwidth"):
        node_ff(loaded, bandwidth, 20)
    with pytest.raises(ParasiticError, match="lower bandwidth"):
        added_ff(loaded, bandwidth, 20, pole_ghz(2e3, 115e-15))


def bandwidth_command(capsys, node_farad, extracted):
    bandwidth, loaded = pole_ghz(2e3, node_farad), pole_ghz(2e3, node_farad + 20e-15)
    status = main(["parasitics.py", "rfout-from-bandwidth", f"{bandwidth:.12g}", f"{loaded:.12g}", "20", extracted])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_the_command_prints_the_node_and_the_added_capacitance(capsys):
    status, out, _ = bandwidth_command(capsys, 100e-15, f"{pole_ghz(2e3, 115e-15):.12g}")
    assert status == 0
    values = {name: float(number) for name, _, number in (line.partition(" = ") for line in out.splitlines())}
    assert values["rfout_node_ff"] == pytest.approx(100)
    assert values["rfout_added_ff"] == pytest.approx(15)


@pytest.mark.parametrize("node_farad, passes", [(299e-15, True), (301e-15, False), (51e-15, True), (49e-15, False)])
def test_a_node_outside_its_range_fails(capsys, node_farad, passes):
    status, out, err = bandwidth_command(capsys, node_farad, "0.2")
    assert status == (0 if passes else 1)
    assert "rfout_node_ff" in out
    assert passes or "not set by a single pole at RFOUT" in err


def write_run(root, rows, values):
    (root / "signoff").mkdir()
    (root / "signoff" / "lna.limits.toml").write_text(rows)
    (root / "signoff" / "lna.toml").write_text('include = "signoff/lna.limits.toml"\n')
    if values is not None:
        folder = root / "build" / "signoff" / "lna" / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + values)


BANDWIDTH_ROW = '[[spec]]\nname = "bw"\nfigure = "ac.bw3db_ghz"\nmin = 1\n'


def test_the_extracted_bandwidth_is_read_at_tt_in_high_gain(tmp_path, monkeypatch):
    write_run(tmp_path, BANDWIDTH_ROW, "bw,tt mode=0.0,1.41,GHz,schematic\nbw,tt mode=1.0,1.52,GHz,layout\n"
                                       "bw,ss_hot mode=0.0,1.2,GHz,layout\nbw,tt mode=0.0,1.38,GHz,layout\n")
    monkeypatch.chdir(tmp_path)
    assert extracted_bandwidth("signoff/lna.toml") == pytest.approx(1.38)


@pytest.mark.parametrize("rows, values, text", [
    (BANDWIDTH_ROW, None, "cannot read build/signoff/lna/spec/values.csv"),
    ('[[spec]]\nname = "gain"\nfigure = "ac.gain_1g_db"\n', "gain,tt mode=0.0,27.5,dB,layout\n", "no row of signoff/lna.toml reads ac.bw3db_ghz"),
    (BANDWIDTH_ROW, "bw,tt mode=0.0,1.41,GHz,schematic\n", "holds no extracted value of bw at tt in high-gain mode"),
])
def test_a_missing_extracted_bandwidth_fails(tmp_path, monkeypatch, capsys, rows, values, text):
    write_run(tmp_path, rows, values)
    monkeypatch.chdir(tmp_path)
    assert main(["parasitics.py", "rfout-from-bandwidth", "1.4203", "1.3955", "2", "signoff/lna.toml"]) == 1
    assert text in capsys.readouterr().err
