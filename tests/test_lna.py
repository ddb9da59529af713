import re
from pathlib import Path

import pytest

from olotiler.cell import LayoutError
from olotiler.netlist import netlist
from support import schematic_run
from worst import read_figures

import sizing

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "lna"
LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
TT = {"cload": "5e-14", "ibias": "1e-05", "itune": "1e-05", "mode": "0"}
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def test_ports_in_the_pin_table_order(lna):
    first = next(line for line in (lna / "lna.spice").read_text().splitlines() if line.startswith(".subckt"))
    assert first.split()[1:] == ["lna", "VDD", "VSS", "RFIN", "RFOUT", "IBIAS", "ITUNE", "SEL1", "SEL2"]


def test_every_element_is_a_kit_device(lna):
    for line in (lna / "lna.spice").read_text().splitlines():
        if not line or line[0] in "*.":
            continue
        assert line[0] == "X", line
        assert MODELS & set(line.split()), line
        assert " m=" not in line


def test_cdl_form_holds_the_same_devices(kit):
    circuit = sizing.schematic(kit)
    spice = [line for line in netlist(circuit, "spice").splitlines() if line.startswith("X")]
    cdl = [line for line in netlist(circuit, "cdl").splitlines() if line and line[0] in "MRC"]
    assert len(spice) == len(cdl)
    assert [line[1:] for line in spice] == [line[1:] for line in cdl]


def test_replica_ratio_follows_the_sizing(kit):
    circuit = sizing.schematic(kit)
    widths = {device.name: device.params["w"] for device in circuit.devices}
    strings = [device for device in circuit.devices if device.name.startswith("RDR_")]
    ratio = widths["M1"] / widths["M1R"]
    assert ratio == len(strings)


def test_duplicate_device_fails(kit):
    resistors = dict(sizing.RESISTORS)
    resistors["CN_0_0"] = (2.0, 7.0, 1, 1, "RFIN", "VSS")
    with pytest.raises(LayoutError, match="CN_0_0 is listed twice"):
        sizing.schematic(kit, resistors=resistors)


def m1_current(kit, lna, folder, bench):
    folder.mkdir()
    output = schematic_run(kit, folder, f"{bench} bench on the schematic at tt", LIBRARIES, OSDI, [lna / "lna.spice"],
                           BENCHES / f"{bench}.sp", TT)
    return read_figures(output, ["m1_current_ua"])["m1_current_ua"]


def test_op_and_sp_benches_agree_on_the_m1_current(kit, lna, tmp_path):
    op = m1_current(kit, lna, tmp_path / "op", "op")
    sp = m1_current(kit, lna, tmp_path / "sp", "sp")
    assert 100 < op < 400
    assert abs(sp / op - 1) < 0.01, f"op {op} uA, sp {sp} uA"


def test_every_rf_bench_reaches_rfin_through_a_dc_block():
    for bench in ("ac", "noise", "steps", "sp"):
        text = (BENCHES / f"{bench}.sp").read_text()
        assert re.search(r"^cblock\w* \w+ rfin 1$", text, re.M), bench
        assert "m1_current_ua" in text, bench
