import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "studies" / "lna_block_parasitics.py"
spec = importlib.util.spec_from_file_location("lna_block_parasitics", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

SCHEMATIC = """\
* top, written by hand for the test
.subckt leg D S
XR D S S rppd w=2u l=2.4u b=0
.ends leg
.subckt load OUT SEL
+ VDD VSS
XLEG OUT VDD leg
XS T1 SEL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends load
.subckt top OUT SEL VDD VSS
XLOAD OUT SEL VDD VSS load
.ends top
"""

EXTRACTED = """\
* load, extracted by Magic
.subckt load OUT SEL VDD VSS
X0 OUT__label0xt0 net_1_0 VSS rppd l=2.4u w=2u postsim=1
X1 t1__a_1t0 SEL VDD VDD sg13_lv_pmos w=2u l=0.13u
Rw0 OUT OUT__label0xt0 2.5
Rw1 t1 t1__a_1t0 0.7
Cw0 OUT__label0xt0 VSS 1e-15
Cw1 OUT t1__a_1t0 2e-16
Cw2 t1 VDD 3e-16
Cw3 net_1_0 VSS 4e-16
Cw4 VDD VSS 5e-16
Rfloat0 net_1_0 0 1e15
.ends load
"""

GROUPS = [("rfout", {"out"}), ("switch", {"t1"}), ("branch", {"*"}), ("supply", {"vdd", "vss", "sel"})]


def names(text):
    return [part[0] for part in study.subcircuits(text.splitlines())]


def test_replace_puts_the_extracted_definition_in_place():
    text = study.replace(SCHEMATIC, "load", EXTRACTED)
    assert names(text) == ["leg", "load", "top"]
    assert "Cw4 VDD VSS 5e-16" in text
    assert "XLEG OUT VDD leg" not in text and "+ VDD VSS" not in text
    assert text.index(".subckt load") < text.index(".subckt top")


def test_replace_takes_ports_over_continuation_lines():
    ports = {part[0]: part[1] for part in study.subcircuits(SCHEMATIC.splitlines())}
    assert ports["load"] == ["OUT", "SEL", "VDD", "VSS"]


def test_a_missing_subcircuit_fails():
    with pytest.raises(study.StudyError, match="the schematic has no .subckt bias"):
        study.replace(SCHEMATIC, "bias", EXTRACTED.replace("load", "bias"))
    with pytest.raises(study.StudyError, match="has no .subckt load"):
        study.replace(SCHEMATIC, "load", EXTRACTED.replace("load", "lead"), "lead.spice")


def test_a_port_order_mismatch_fails():
    swapped = EXTRACTED.replace(".subckt load OUT SEL VDD VSS", ".subckt load OUT SEL VSS VDD")
    with pytest.raises(study.StudyError, match="the ports of load differ: OUT SEL VDD VSS in the schematic, OUT SEL VSS VDD"):
        study.replace(SCHEMATIC, "load", swapped)


def test_a_second_definition_fails():
    with pytest.raises(study.StudyError, match="holds more than the flat .subckt load"):
        study.replace(SCHEMATIC, "load", EXTRACTED + ".subckt leg D S\n.ends leg\n")
    with pytest.raises(study.StudyError, match="the schematic defines leg twice"):
        study.replace(SCHEMATIC + ".subckt leg D S\n.ends leg\n", "load", EXTRACTED)


def test_a_missing_file_fails(tmp_path):
    (tmp_path / "lna.spice").write_text(SCHEMATIC)
    result = subprocess.run([sys.executable, str(SCRIPT), "replace", str(tmp_path / "lna.spice"), str(tmp_path / "out.spice"),
                             f"load={tmp_path / 'load.spice'}"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr and "load.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_wiring_keeps_one_group_and_shorts_the_resistors():
    text = study.wiring(EXTRACTED, "load", GROUPS, ["switch"], short=True)
    assert "Cw2 t1 VDD 3e-16" in text
    # the capacitor from OUT to T1 is OUT's
    assert "Cw1" not in text and "Cw0" not in text and "Cw3" not in text and "Cw4" not in text
    assert f"Rw0 OUT OUT__label0xt0 {study.SHORT_OHM}" in text
    assert "Rfloat0 net_1_0 0 1e15" in text


def test_wiring_without_groups_drops_every_capacitor():
    text = study.wiring(EXTRACTED, "load", GROUPS, [], short=False)
    assert "Cw" not in text and "Rw1 t1 t1__a_1t0 0.7" in text


def test_wiring_fails_on_a_net_that_is_not_there():
    with pytest.raises(study.StudyError, match="no net t2 of group switch"):
        study.wiring(EXTRACTED, "load", [("switch", {"t1", "t2"})], ["switch"], short=True)


def write_runs(folder, case, gain="27.9", fault=None):
    (folder / case).mkdir(parents=True)
    (folder / case / "ac.log").write_text(fault or f"ac tt mode=0.0: rfin_v=0.2, gain_1g_db={gain}\n")
    (folder / case / "noise.log").write_text("noise ss_hot mode=0.0: rfin_v=0.17, nf_1g_db=3.7\n")
    (folder / case / "steps.log").write_text("".join(
        f"steps {corner}: step_hm_2g2_db=6.0, step_ml_2g2_db=5.9\n" for corner in ("tt", "ss_hot")))


def test_table_gives_the_change_from_the_first_case(tmp_path):
    write_runs(tmp_path, "schematic")
    write_runs(tmp_path, "load", gain="26.4")
    lines = study.table(tmp_path, [("schematic", "schematic"), ("load", "load extracted")]).splitlines()
    assert lines[2].startswith("| schematic | 27.90 | 3.70 |")
    assert lines[3].startswith("| load extracted | 26.40 (-1.50) | 3.70 (+0.00) |")


def test_table_fails_on_a_run_with_no_figure(tmp_path):
    write_runs(tmp_path, "schematic", fault="ac tt mode=0.0: ngspice stopped: singular matrix; see run.log\n")
    with pytest.raises(study.StudyError, match="the schematic run of ac at tt failed: ngspice stopped"):
        study.table(tmp_path, [("schematic", "schematic")])
    (tmp_path / "schematic" / "ac.log").write_text("SIGNOFF ERROR\n")
    with pytest.raises(study.StudyError, match="printed no gain_1g_db"):
        study.table(tmp_path, [("schematic", "schematic")])
