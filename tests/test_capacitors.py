import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from olotiler import LayoutError
from olotiler.capacitors import TOP_INSET, mim_array, mim_least_width, mim_unit
from olotiler.cell import Cell
from olotiler.netlist import device_line, write_spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tiles" / "mimarray.sp"


def region(cell, kit, layer):
    return db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*kit.layer(layer)))).merged()


def nm(value):
    return round(value * 1000)


def model_coefficients(kit):
    """area and perimeter capacitance of cap_cmim at cap_typ, in F/um2 and F/um"""
    models = kit.root / "libs.tech" / "ngspice" / "models"
    corners = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ", corners, re.M | re.S | re.I).group(1)
    area = float(re.search(r"cap_carea\s*=\s*(\S+)", typical).group(1))
    core = re.search(r"\.model cmim_core C \((.*?)\)", (models / "capacitors_mod.lib").read_text()).group(1)
    perimeter = float(re.search(r"CJSW=(\S+)", core).group(1))
    return area, perimeter


# argument errors

def test_least_width_holds_a_top_plate(kit):
    least = mim_least_width(kit)
    assert least >= kit.rule("Mim_a")
    assert least - 2 * TOP_INSET >= kit.rule("TM1_a") - 1e-9
    assert least * least >= kit.rule("Mim_f")


@pytest.mark.parametrize("argument", ["w", "l"])
def test_refuses_a_side_below_the_least(kit, layout, argument):
    sizes = {"w": 10.0, "l": 10.0}
    sizes[argument] = round(mim_least_width(kit) - 0.005, 3)
    with pytest.raises(LayoutError, match=rf"^{argument} = .* below the least"):
        mim_array(kit, layout, sizes["w"], sizes["l"], 2, 2)
    assert layout.cells() == 0
    sizes[argument] = kit.rule("Mim_a")
    with pytest.raises(LayoutError, match=rf"^{argument} = "):
        mim_array(kit, layout, sizes["w"], sizes["l"], 2, 2)


def test_accepts_the_least_and_the_largest(kit, layout):
    least = mim_least_width(kit)
    mim_array(kit, layout, least, least, 1, 1)
    side = 75.0
    assert side * side == kit.rule("Mim_g")
    mim_array(kit, layout, side, side, 1, 1)


def test_refuses_an_area_above_the_largest(kit, layout):
    with pytest.raises(LayoutError, match=r"w x l = 75.0 x 75.005 um .* above the largest MIM area 5625 um2 \(MIM.g\)"):
        mim_array(kit, layout, 75.0, 75.005, 1, 1)
    assert layout.cells() == 0


def test_refuses_more_mim_than_a_chip_holds(kit, layout):
    with pytest.raises(LayoutError, match=r"rows x columns = 4 x 8 .*MIM.gR"):
        mim_array(kit, layout, 75.0, 74.9, 4, 8)
    assert layout.cells() == 0


@pytest.mark.parametrize("argument", ["w", "l"])
def test_refuses_a_side_off_grid(kit, layout, argument):
    sizes = {"w": 10.0, "l": 10.0}
    sizes[argument] = 10.002
    with pytest.raises(LayoutError, match=rf"^{argument} = 10.002 um is off the 0.005 um grid"):
        mim_array(kit, layout, sizes["w"], sizes["l"], 2, 2)
    assert layout.cells() == 0


@pytest.mark.parametrize("rows, columns, argument", [(0, 2, "rows"), (2, 0, "columns"), (2.5, 2, "rows"), (2, "3", "columns"), (True, 2, "rows")])
def test_refuses_counts_that_are_not_whole(kit, layout, rows, columns, argument):
    with pytest.raises(LayoutError, match=rf"^{argument} must be"):
        mim_array(kit, layout, 10.0, 10.0, rows, columns)
    assert layout.cells() == 0


def test_refuses_a_layout_in_other_units(kit):
    layout = db.Layout()
    layout.dbu = 0.005
    with pytest.raises(LayoutError, match="dbu"):
        mim_array(kit, layout, 10.0, 10.0, 2, 2)


def test_unit_refuses_a_bad_side(kit, layout):
    cell = Cell("one", kit, layout)
    with pytest.raises(LayoutError, match="^l = "):
        mim_unit(cell, 0.0, 0.0, 10.0, 1.0, "PLUS", "MINUS", "C0")
    assert cell.devices == []


# records

@pytest.mark.parametrize("rows, columns", [(1, 1), (2, 2), (3, 4), (4, 3)])
def test_one_device_a_unit(kit, layout, rows, columns):
    cell = mim_array(kit, layout, 10.0, 10.0, rows, columns)
    assert len(cell.devices) == rows * columns
    assert cell.marks["units"] == rows * columns
    assert cell.marks["unit"] == (10.0, 10.0)
    assert region(cell, kit, "MIM.drawing").count() == rows * columns
    assert region(cell, kit, "Metal5.drawing").count() == 1
    assert region(cell, kit, "TopMetal1.drawing").count() == 1
    for device in cell.devices:
        assert device.kind == "mim" and device.model == kit.model("mim")
        assert device.params == {"w": 10.0, "l": 10.0}


def test_netlist_puts_the_top_plate_first(kit, layout, tmp_path):
    cell = mim_array(kit, layout, 10.0, 7.5, 2, 3)
    assert cell.name == "mim_2x3_w10_l7p5"
    assert cell.ports == ["PLUS", "MINUS"]
    assert device_line(cell.devices[0]) == "XC0_0 PLUS MINUS cap_cmim w=10u l=7.5u"
    write_spice(cell, tmp_path / "array.spice")
    text = (tmp_path / "array.spice").read_text()
    assert re.search(r"^\.subckt mim_2x3_w10_l7p5 PLUS MINUS$", text, re.M)
    for line in text.splitlines():
        assert not re.search(r"\bm\s*=", line, re.I), line


def test_pins_on_their_plates(kit, layout):
    cell = mim_array(kit, layout, 10.0, 10.0, 2, 2)
    assert [metal for metal, _ in cell.pins["PLUS"]] == ["TopMetal1"]
    assert [metal for metal, _ in cell.pins["MINUS"]] == ["Metal5"]
    mim = region(cell, kit, "MIM.drawing")
    texts = cell.top.shapes(cell.layout.layer(*kit.layer("Metal5.text")))
    (label,) = [shape.text for shape in texts.each()]
    assert label.string == "MINUS"
    assert not mim.interacting(db.Region(db.Box(label.trans.disp.x - 1, label.trans.disp.y - 1, label.trans.disp.x + 1, label.trans.disp.y + 1)))


def test_repeated_call_returns_the_same_cell(kit, layout):
    first = mim_array(kit, layout, 10.0, 10.0, 2, 2, name="mim_2x2")
    assert mim_array(kit, layout, 10.0, 10.0, 2, 2, name="mim_2x2") is first
    assert mim_array(kit, layout, 10, 10, 2, 2, name="mim_2x2") is first
    with pytest.raises(LayoutError, match="other parameters"):
        mim_array(kit, layout, 10.0, 10.0, 3, 4, name="mim_2x2")


# drawn shapes against the rules

@pytest.mark.parametrize("w, l, rows, columns", [(10.0, 10.0, 2, 2), (10.0, 10.0, 3, 4), (7.005, 12.34, 2, 3)])
def test_enclosures_and_spaces(kit, layout, w, l, rows, columns):
    cell = mim_array(kit, layout, w, l, rows, columns)
    mim = region(cell, kit, "MIM.drawing")
    bottom = region(cell, kit, "Metal5.drawing")
    top = region(cell, kit, "TopMetal1.drawing")
    vias = region(cell, kit, "Vmim.drawing")

    # plates around the MIM
    assert mim.enclosed_check(bottom, nm(kit.rule("Mim_c"))).is_empty()
    assert (mim - bottom).is_empty()
    assert mim.space_check(nm(kit.rule("Mim_b"))).is_empty()
    assert top.width_check(nm(kit.rule("TM1_a"))).is_empty()
    assert top.space_check(nm(kit.rule("TM1_b"))).is_empty()

    # vias
    assert vias.count() > 0
    for via in vias.each():
        assert via.bbox().width() == via.bbox().height() == nm(kit.rule("TV1_a"))
    assert vias.space_check(nm(kit.rule("TV1_b"))).is_empty()
    assert vias.enclosed_check(mim, nm(kit.rule("Mim_d"))).is_empty()
    assert vias.enclosed_check(top, nm(kit.rule("TV1_d"))).is_empty()
    assert vias.enclosed_check(bottom, nm(kit.rule("TV1_c"))).is_empty()
    assert (vias - mim).is_empty() and (vias - top).is_empty()
    for unit in mim.each():
        assert vias.interacting(db.Region(unit)).count() > 0

    # each top plate and its MIM
    for unit in cell.marks["placed"]:
        left, low, right, high = unit.top
        insets = (left - unit.x, low - unit.y, unit.x + unit.w - right, unit.y + unit.l - high)
        assert [nm(inset) for inset in insets] == [nm(TOP_INSET)] * 4


def test_no_layer_that_makes_an_rf_mim(kit, layout):
    cell = mim_array(kit, layout, 10.0, 10.0, 2, 2)
    used = {cell.layout.get_info(index) for index in cell.layout.layer_indexes() if not cell.top.shapes(index).is_empty()}
    assert (46, 21) not in {(info.layer, info.datatype) for info in used}


# capacitance

def test_unit_capacitance_in_ngspice(kit, layout, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    w, l, rows, columns = 10.0, 10.0, 2, 2
    cell = mim_array(kit, layout, w, l, rows, columns, name="mim_check")
    write_spice(cell, tmp_path / "mim_check.spice")
    models = kit.root / "libs.tech" / "ngspice" / "models"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    deck = [
        "mim unit check",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        ".temp 27",
        ".include mim_check.spice",
        "vplus plus 0 dc 0 ac 1",
        "xarray plus 0 mim_check",
        ".control",
        "ac lin 1 1meg 1meg",
        "let c = -imag(i(vplus)) / (2 * pi * frequency)",
        'echo "c_array = $&c"',
        ".endc",
        ".end",
    ]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    simulated = float(re.search(r"^c_array = (\S+)", result.stdout, re.M).group(1)) / (rows * columns)

    area, perimeter = model_coefficients(kit)
    assert area == pytest.approx(1.5e-15) and perimeter == pytest.approx(40e-18)
    hand = area * w * l + perimeter * 2 * (w + l)
    assert hand == pytest.approx(151.6e-15, rel=1e-6)
    assert simulated == pytest.approx(hand, rel=0.03)


def test_bench_divides_by_the_unit_counts():
    text = DECK.read_text()
    instances = re.findall(r"^x\S+ (\S+) 0 (mim_(\d+)x(\d+))$", text, re.M)
    assert len(instances) >= 2
    counts = {name: int(rows) * int(columns) for _, name, rows, columns in instances}
    smallest = min(counts, key=counts.get)
    assert re.search(rf"^let c_unit = c_{smallest[4:]} / {counts[smallest]}$", text, re.M)
    for name, count in counts.items():
        short = name[4:]
        assert re.search(rf"^let err_{short} = 100 \* \(c_{short} / \({count} \* c_unit\) - 1\)$", text, re.M), name
        for figure in (f"{name}_c_ff", f"{name}_ratio_err_pct"):
            assert len(re.findall(rf'^echo "{figure} = ', text, re.M)) == 1, figure
