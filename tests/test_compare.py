import re
from pathlib import Path

import pytest

from olotiler import LayoutError
from olotiler.compare import compare, flatten, join, main, pin_nets, read

CASES = Path(__file__).resolve().parent / "cases" / "compare"
SCHEMATIC = CASES / "two_stage.spice"
LAYOUT = CASES / "two_stage_layout.spice"
DIVIDER = CASES / "divider.spice"
DIVIDER_SCHEMATIC = CASES / "divider_schematic.spice"
HALVES = [("upper", {"PLUS": "VDD", "MINUS": "TAP"}), ("lower", {"PLUS": "TAP", "MINUS": "VSS"})]


def edit(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def insert(text, before, line):
    lines = text.splitlines()
    index = lines.index(before)
    lines.insert(index, line)
    return "\n".join(lines) + "\n", index + 1


def differences(layout=None, schematic=None):
    parts = [(layout or LAYOUT.read_text(), "two_stage", {})]
    wanted = flatten(read(schematic or SCHEMATIC.read_text()), "two_stage")
    return compare(join(parts), wanted, pin_nets(parts))


def test_pair_agrees():
    assert differences() == []


def test_read_gives_sizes_in_um():
    cells = read(SCHEMATIC.read_text())
    assert list(cells) == ["two_stage"]
    assert cells["two_stage"].ports == ("VDD", "VSS", "IN", "OUT", "BIAS")
    devices = {record.name: record for record in flatten(cells, "two_stage")}
    assert devices["MP"].model == "sg13_lv_pmos"
    assert devices["MP"].sizes == {"w": 20.0, "l": 0.13, "ng": 10}
    assert devices["MP"].nets == {"d": "OUT", "g": "N1", "s": "VDD", "b": "VDD"}
    assert devices["R_0"].sizes == {"w": 1.0, "l": 4.0, "b": 0}
    assert devices["CC"].nets == {"plus": "N1", "minus": "OUT"}


def test_continuation_lines_are_joined():
    layout = edit(LAYOUT.read_text(), "XCC N1 OUT cap_cmim w=5u l=5u", "XCC N1 OUT\n* plates\n+ cap_cmim\n+ w=5u l=5u")
    assert differences(layout) == []


def test_lengths_in_metres_agree():
    layout = edit(LAYOUT.read_text(), "XCC N1 OUT cap_cmim w=5u l=5u", "XCC N1 OUT cap_cmim w=5e-6 l=0.005m")
    assert differences(layout) == []


def test_flatten_names_inner_nets_by_path():
    devices = {record.name: record for record in flatten(read(LAYOUT.read_text()), "two_stage", {"OUT": "VOUT"})}
    assert devices["R_1"].nets == {"plus": "X0/X1/m1", "minus": "X0/X1/m2", "b": "VSS"}
    assert devices["R_1"].path == "X0/X1"
    assert devices["MP"].nets == {"d": "VOUT", "g": "N1", "s": "VDD", "b": "VDD"}
    assert devices["CC"].nets == {"plus": "N1", "minus": "VOUT"}


@pytest.mark.parametrize("old, new, expected", [
    ("XM1 D1 G1 S B sg13_lv_nmos w=10u", "XM1 D1 G1 S B sg13_lv_nmos w=12u", "M1: w is 12 in the layout and 10 in the schematic"),
    ("w=20u l=0.13u ng=10", "w=20u l=0.13u ng=8", "MP: ng is 8 in the layout and 10 in the schematic"),
    ("XR_1 m1 m2 B rppd w=1u l=4u", "XR_1 m1 m2 B rppd w=1u l=3u", "R_1: l is 3 in the layout and 4 in the schematic"),
])
def test_changed_size_fails(old, new, expected):
    assert differences(edit(LAYOUT.read_text(), old, new)) == [expected]


def test_other_model_fails():
    layout = edit(LAYOUT.read_text(), "XMP OUT X VDD VDD sg13_lv_pmos", "XMP OUT X VDD VDD sg13_hv_pmos")
    assert differences(layout) == ["MP: model is sg13_hv_pmos in the layout and sg13_lv_pmos in the schematic"]


@pytest.mark.parametrize("line, name", [
    ("XMP OUT X VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10\n", "MP"),
    ("XR_1 m1 m2 B rppd w=1u l=4u b=0\n", "R_1"),
])
def test_dropped_device_fails(line, name):
    assert differences(edit(LAYOUT.read_text(), line, "")) == [f"{name}: missing from the layout"]


def test_gate_and_drain_swapped_fails():
    layout = edit(LAYOUT.read_text(), "XMP OUT X VDD VDD", "XMP X OUT VDD VDD")
    assert differences(layout) == [
        "MP: net of d is two_stage/N1 in the layout, OUT in the schematic",
        "MP: net of g is OUT in the layout, N1 in the schematic",
    ]


def test_internal_nets_swapped_fails():
    schematic = edit(SCHEMATIC.read_text(), "XM1 N1 IN", "XM1 NR1 IN")
    schematic = edit(schematic, "XR_1 NR1 NR2", "XR_1 N1 NR2")
    found = differences(schematic=schematic)
    assert found
    assert all("already matches" in line for line in found)


def test_mim_plates_swapped_fails():
    layout = edit(LAYOUT.read_text(), "XCC N1 OUT", "XCC OUT N1")
    assert differences(layout) == [
        "CC: net of plus is OUT in the layout, N1 in the schematic",
        "CC: net of minus is two_stage/N1 in the layout, OUT in the schematic",
    ]


def test_resistor_turned_over_agrees():
    assert differences(schematic=edit(SCHEMATIC.read_text(), "XR_1 NR1 NR2", "XR_1 NR2 NR1")) == []


def test_resistor_on_the_wrong_net_fails():
    layout = edit(LAYOUT.read_text(), "XR_0 m2 MINUS B", "XR_0 m2 B B")
    assert differences(layout) == ["R_0: net of plus is VSS in the layout, N1 in the schematic (the layout's minus, the resistor being turned)"]


@pytest.mark.parametrize("line", [
    "XMQ OUT BIAS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1",
    "XMQ VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1",
])
def test_extra_device_fails(line):
    layout = edit(LAYOUT.read_text(), "XCC N1 OUT cap_cmim w=5u l=5u", f"XCC N1 OUT cap_cmim w=5u l=5u\n{line}")
    assert differences(layout) == ["MQ: in the layout only, and no dummy"]


@pytest.mark.parametrize("old, new, expected", [
    ("XMDL S S S B", "XMDL S G1 S B", "MDL: in the layout only, and a dummy that is not inert (g on IN, s on VSS)"),
    ("XR_DL B B B", "XR_DL PLUS B B", "R_DL: in the layout only, and a dummy that is not inert (plus on VDD, minus on VSS)"),
])
def test_live_dummy_fails(old, new, expected):
    assert differences(edit(LAYOUT.read_text(), old, new)) == [expected]


def test_dummies_may_share_a_name():
    layout = edit(LAYOUT.read_text(), "XCC N1 OUT cap_cmim w=5u l=5u",
                  "XCC N1 OUT cap_cmim w=5u l=5u\nXMDL VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1")
    assert differences(layout) == []


def test_two_devices_of_one_name_fail():
    layout = edit(LAYOUT.read_text(), "XCC N1 OUT cap_cmim w=5u l=5u",
                  "XCC N1 OUT cap_cmim w=5u l=5u\nXM1 N1 IN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=5")
    with pytest.raises(LayoutError, match="two devices are named M1, in X0/X0 and in the top cell"):
        differences(layout)


@pytest.mark.parametrize("line", [
    ".param gain=2",
    "MM2 OUT N1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1",
    "R1 OUT VSS 1k",
    ".end",
    ".subckt inner A B",
    "XMP OUT X VDD VDD sg13_lv_pmos w=20u l=0.13u ng",
])
def test_unread_line_fails_with_its_number(line):
    layout, number = insert(LAYOUT.read_text(), ".ends core", line)
    with pytest.raises(LayoutError, match=rf"^line {number}: "):
        read(layout)


@pytest.mark.parametrize("model", ["sg13_lv_pmos_x", "pmos", "rhigh"])
def test_model_outside_the_kit_fails(model):
    layout = edit(LAYOUT.read_text(), "VDD sg13_lv_pmos w=20u", f"VDD {model} w=20u")
    with pytest.raises(LayoutError, match=rf"^line 20: {model} is neither a ihp-sg13g2 model nor a subcircuit"):
        read(layout)


@pytest.mark.parametrize("old, new, message", [
    ("XX0 VDD VSS IN OUT BIAS N1 core", "XX0 VDD VSS IN OUT N1 core", "line 24: instance X0 has 5 nets, and core has 6 ports"),
    ("XX1 VDD X VSS load_string", "XX1 VDD X VSS VSS load_string", "line 19: instance X1 has 4 nets, and load_string has 3 ports"),
    ("XCC N1 OUT cap_cmim", "XCC N1 OUT VSS cap_cmim", "line 25: CC has 3 nets, and cap_cmim takes 2 (plus minus)"),
    ("w=20u l=0.13u ng=10", "w=20u l=0.13u", "line 20: MP has no ng"),
    ("w=20u l=0.13u ng=10", "w=20u l=0.13u ng=10 m=2", "line 20: MP gives m, which sg13_lv_pmos does not take"),
    ("w=20u l=0.13u ng=10", "w=20u l=0.13uu ng=10", "line 20: cannot read l=0.13uu"),
    ("XX0 VDD VSS IN OUT BIAS N1 core", "XX0 VDD VSS IN OUT BIAS N1 core w=1u", "line 24: instance X0 of core cannot take sizes"),
    (".ends two_stage", "", "line 23: .subckt two_stage is never closed"),
    (".subckt core", ".subckt row_n", "line 17: subcircuit row_n is defined twice (first on line 3)"),
    (".ends core", ".ends row_n", "line 21: .ends row_n does not close core"),
])
def test_unsound_netlist_fails(old, new, message):
    with pytest.raises(LayoutError, match=f"^{re.escape(message)}$"):
        read(edit(LAYOUT.read_text(), old, new))


def test_join_keeps_inner_nets_apart():
    text = DIVIDER.read_text()
    devices = {record.name: record for record in join([(text, cell, nets) for cell, nets in HALVES])}
    assert devices["RU_0"].nets["minus"] == "upper/mid"
    assert devices["RL_0"].nets["minus"] == "lower/mid"
    assert pin_nets([(text, cell, nets) for cell, nets in HALVES]) == {"VDD", "TAP", "VSS", "B"}


@pytest.mark.parametrize("merged, agrees", [(False, True), (True, False)])
def test_joined_halves_against_the_schematic(merged, agrees):
    schematic = DIVIDER_SCHEMATIC.read_text()
    if merged:
        schematic = schematic.replace(" ML ", " MU ")
    parts = [(DIVIDER.read_text(), cell, nets) for cell, nets in HALVES]
    assert (compare(join(parts), flatten(read(schematic), "divider"), pin_nets(parts)) == []) is agrees


def test_string_known_from_its_far_end_only():
    layout = DIVIDER.read_text()
    for old, new in [("XRU_0 PLUS mid", "XRU_0 mid PLUS"), ("XRU_1 mid MINUS", "XRU_1 MINUS mid"),
                     ("XRL_0 PLUS mid", "XRL_0 mid PLUS"), ("XRL_1 mid MINUS", "XRL_1 MINUS mid")]:
        layout = edit(layout, old, new)
    parts = [(layout, cell, nets) for cell, nets in HALVES]
    assert compare(join(parts), flatten(read(DIVIDER_SCHEMATIC.read_text()), "divider"), {"VSS", "B"}) == []


def test_string_with_no_known_end_is_taken_as_written():
    parts = [(DIVIDER.read_text(), cell, nets) for cell, nets in HALVES]
    assert compare(join(parts), flatten(read(DIVIDER_SCHEMATIC.read_text()), "divider"), set()) == []


def test_string_listed_out_of_order_agrees():
    schematic = edit(SCHEMATIC.read_text(), "XR_1 NR1 NR2 VSS rppd w=1u l=4u b=0\n", "")
    schematic = edit(schematic, "XCC N1 OUT cap_cmim w=5u l=5u", "XCC N1 OUT cap_cmim w=5u l=5u\nXR_1 NR1 NR2 VSS rppd w=1u l=4u b=0")
    assert differences(schematic=schematic) == []


def test_main_reports_a_match(capsys):
    assert main([str(SCHEMATIC), "two_stage", f"{LAYOUT}:two_stage"]) == 0
    assert capsys.readouterr().out == "7 devices match\n"


def test_main_maps_ports_to_nets(capsys):
    parts = [f"{DIVIDER}:upper:PLUS=VDD,MINUS=TAP,B", f"{DIVIDER}:lower:PLUS=TAP,MINUS=VSS"]
    assert main([str(DIVIDER_SCHEMATIC), "divider", *parts]) == 0
    assert capsys.readouterr().out == "4 devices match\n"


def test_main_lists_differences(tmp_path, capsys):
    layout = tmp_path / "layout.spice"
    layout.write_text(edit(LAYOUT.read_text(), "XCC N1 OUT", "XCC OUT N1"))
    assert main([str(SCHEMATIC), "two_stage", f"{layout}:two_stage"]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "CC: net of plus is OUT in the layout, N1 in the schematic",
        "CC: net of minus is two_stage/N1 in the layout, OUT in the schematic",
    ]


@pytest.mark.parametrize("missing", ["schematic", "layout"])
def test_main_fails_on_a_missing_file(tmp_path, capsys, missing):
    absent = tmp_path / "absent.spice"
    schematic = absent if missing == "schematic" else SCHEMATIC
    layout = absent if missing == "layout" else LAYOUT
    assert main([str(schematic), "two_stage", f"{layout}:two_stage"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == [f"compare: {absent}: cannot be read (No such file or directory)"]


def test_main_fails_on_a_parse_error(tmp_path, capsys):
    layout = tmp_path / "layout.spice"
    layout.write_text(edit(LAYOUT.read_text(), "sg13_lv_pmos", "pmos"))
    assert main([str(SCHEMATIC), "two_stage", f"{layout}:two_stage"]) == 1
    assert capsys.readouterr().err.splitlines() == [f"compare: {layout}: line 20: pmos is neither a ihp-sg13g2 model nor a subcircuit of this netlist"]
