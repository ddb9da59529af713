import re
from pathlib import Path

import pytest

from olotiler.cell import LayoutError
from olotiler.compare import compare, flatten, read
from olotiler.netlist import netlist, spice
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
    for name in ("lna.spice", "lna_sizing.spice"):
        first = next(line for line in (lna / name).read_text().splitlines() if line.startswith(".subckt lna "))
        assert first.split()[1:] == ["lna", "VDD", "VSS", "RFIN", "RFOUT", "IBIAS", "ITUNE", "SEL1", "SEL2"], name


def test_every_element_is_a_kit_device_or_a_placed_block(lna):
    text = (lna / "lna.spice").read_text()
    blocks = {line.split()[1] for line in text.splitlines() if line.startswith(".subckt ")}
    for line in text.splitlines():
        if not line or line[0] in "*.":
            continue
        assert line[0] == "X", line
        assert MODELS & set(line.split()) or line.split()[-1] in blocks, line
        assert " m=" not in line


def test_placed_lna_holds_the_device_list(kit, lna):
    placed = flatten(read((lna / "lna.spice").read_text()), "lna")
    listed = flatten(read((lna / "lna_sizing.spice").read_text()), "lna")
    assert compare(placed, listed, sizing.PORTS + ["VA"]) == []
    extra = {device.name for device in placed} - {device.name for device in listed}
    assert extra and all(name.endswith(("_DL", "_DR")) for name in extra)


def test_placed_lna_fails_on_a_dropped_device(kit, lna):
    placed = flatten(read((lna / "lna.spice").read_text()), "lna")
    shorter = {name: row for name, row in sizing.MIMS.items() if name != "CG"}
    listed = flatten(read(spice(sizing.schematic(kit, mims=shorter))), "lna")
    assert compare(placed, listed, sizing.PORTS + ["VA"])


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


def rfin_voltage(kit, lna, folder, bench):
    folder.mkdir()
    output = schematic_run(kit, folder, f"{bench} bench on the schematic at tt", LIBRARIES, OSDI, [lna / "lna.spice"],
                           BENCHES / f"{bench}.sp", TT)
    return read_figures(output, ["rfin_v"])["rfin_v"]


def test_op_and_sp_benches_agree_on_rfin(kit, lna, tmp_path):
    op = rfin_voltage(kit, lna, tmp_path / "op", "op")
    sp = rfin_voltage(kit, lna, tmp_path / "sp", "sp")
    assert 0.1 < op < 0.4
    assert abs(sp / op - 1) < 0.01, f"op {op} V, sp {sp} V"


def test_every_rf_bench_reaches_rfin_through_a_dc_block():
    for bench in ("ac", "noise", "steps", "sp"):
        text = (BENCHES / f"{bench}.sp").read_text()
        assert re.search(r"^cblock\w* \w+ rfin 1$", text, re.M), bench
        assert "rfin_v" in text, bench


def test_signoff_benches_probe_only_pins_and_va():
    for bench in ("sp", "ac", "noise", "steps", "op"):
        text = (BENCHES / f"{bench}.sp").read_text()
        assert "@" not in text, bench
        assert set(re.findall(r"xdut\.(\w+)", text)) <= {"va"}, bench
