import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GATE_ON_VDD = ROOT / "tests" / "cases" / "lna_headroom_gate_on_vdd.txt"
spec = importlib.util.spec_from_file_location("lna_headroom", ROOT / "studies" / "lna_headroom.py")
lna_headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lna_headroom)

LOCKED = '[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss"\n'
CROSSINGS = '[[corner]]\nname = "cold"\n'
CORNERS = ["tt", "ss", "cold"]


def line(corner, mode, margins=(200, 200, 200, 200)):
    # vdsat is 150 mV, exactly 2 ids/gm
    fields = [f"{device}_vds_mv={150 + margin:g}, {device}_vdsat_mv=150, {device}_ids_ua=300, {device}_gm_ms=4"
              for device, margin in zip(lna_headroom.DEVICES, margins)]
    return f"headroom {corner} mode={mode}.0: " + ", ".join(fields)


def study(margins=None):
    margins = margins or {}
    return [line(corner, mode, margins.get((corner, mode), (200,) * 4)) for corner in CORNERS for mode in range(3)]


@pytest.fixture
def run(tmp_path, capsys):
    (tmp_path / "locked.toml").write_text(LOCKED)
    (tmp_path / "crossings.toml").write_text(CROSSINGS)

    def run(lines=None, path=None, toml=True):
        if lines is not None:
            path = tmp_path / "headroom.txt"
            path.write_text("".join(text + "\n" for text in lines))
        options = ["--limits", str(tmp_path / "locked.toml"), "--crossings", str(tmp_path / "crossings.toml")] * toml
        code = lna_headroom.main([str(path), *options])
        out, err = capsys.readouterr()
        rows = [row.strip("| ").split(" | ") for row in out.splitlines()[2:] if row.startswith("| ")]
        table = {(row[0], row[1].split()[0]): row[2:] for row in rows}
        least = dict(re.fullmatch(r"Least margin over the (.+?) \(.+\): (.+)", text).groups()
                     for text in out.splitlines() if text.startswith("Least"))
        return code, table, least, out, err

    return run


def test_all_met(run):
    code, table, least, out, _ = run(study())
    assert code == 0
    assert len(table) == 9
    assert table["ss", "1"] == ["200.0"] * 5 + ["M1", "met"]
    assert least["locked corners"] == "200.0 mV, M1 at tt mode 0."
    assert "Misses: none." in out


@pytest.mark.parametrize("margin, status, code", [(49.9, "miss", 1), (50.1, "met", 0)])
def test_locked_bar(run, margin, status, code):
    found, table, _, out, _ = run(study({("ss", 1): (200, 200, margin, 200)}))
    assert found == code
    assert table["ss", "1"][4:] == [f"{margin:.1f}", "MN", status]
    assert ("- ss mode 1: MN 49.9 mV" in out) == (status == "miss")


@pytest.mark.parametrize("margin, status, code", [(-0.1, "miss", 1), (0.1, "met", 0)])
def test_crossing_bar(run, margin, status, code):
    found, table, least, _, _ = run(study({("cold", 2): (200, 200, 200, margin)}))
    assert found == code
    assert table["cold", "2"][4:] == [f"{margin:.1f}", "MP", status]
    assert least["crossings"] == f"{margin:.1f} mV, MP at cold mode 2."


@pytest.mark.parametrize("margins, device", [((60, 70, 80, 90), "M1"), ((90, 80, 70, 60), "MP")])
def test_least_device(run, margins, device):
    _, table, _, _, _ = run(study({("tt", 1): margins}))
    assert table["tt", "1"][4:] == ["60.0", device, "met"]


@pytest.mark.parametrize("first, last, locked, crossing", [
    (70, 60, "60.0 mV, M1 at ss mode 2.", "20.0 mV, M1 at cold mode 2."),
    (60, 70, "60.0 mV, M1 at tt mode 0.", "20.0 mV, M1 at cold mode 0."),
])
def test_least_corner(run, first, last, locked, crossing):
    margins = {("tt", 0): (first, 200, 200, 200), ("ss", 2): (last, 200, 200, 200),
               ("cold", 0): (first - 40, 200, 200, 200), ("cold", 2): (last - 40, 200, 200, 200)}
    _, _, least, _, _ = run(study(margins))
    assert least == {"locked corners": locked, "crossings": crossing}


@pytest.mark.parametrize("lines, words", [
    ([*study()[:4], study()[4].replace(", mp_gm_ms=4", ""), *study()[5:]], "ss mode 1 has no mp_gm_ms"),
    ([study()[0].replace("m1_vds_mv=350", "m1_vds_mv=35O"), *study()[1:]], "m1_vds_mv '35O' is not a number"),
    ([study()[0] + ", m1_vgs_mv=600", *study()[1:]], "garbled field 'm1_vgs_mv=600'"),
    ([study()[0].replace(".0: ", ".0 "), *study()[1:]], "line 1: garbled"),
    ([line("tt", 3), *study()], "mode 3.0 is not 0, 1 or 2"),
    (study()[:4] + study()[5:], "corner ss has no line for mode 1"),
    (study()[:6], "corner cold has no line for mode 0, 1, 2"),
    ([*study(), line("ff", 0)], "corner ff is neither a locked corner nor a crossing"),
    ([*study(), study()[0]], "line 10: a second line for tt mode 0"),
    ([], "has no study line"),
    (["Not a sign-off. The schematic netlist was simulated."], "has no study line"),
])
def test_broken_input(run, lines, words):
    code, _, _, out, err = run(lines)
    assert code == 2
    assert not out
    assert words in err


def test_missing_files(run, tmp_path):
    code, _, _, out, err = run(path=tmp_path / "absent.txt")
    assert (code, out) == (2, "")
    assert "cannot read" in err and "absent.txt" in err
    (tmp_path / "crossings.toml").unlink()
    code, _, _, out, err = run(study())
    assert (code, out) == (2, "")
    assert "crossings.toml" in err


def test_gate_on_vdd(run):
    code, table, least, _, _ = run(path=GATE_ON_VDD, toml=False)
    assert code == 1
    assert len(table) == 39
    assert least["locked corners"] == "-3.1 mV, MC at ff_cold mode 0."
    assert least["crossings"] == "-84.6 mV, MC at ff_hot_low_vdd_hi mode 0."
    assert table["ff_cold", "0"][4:] == ["-3.1", "MC", "miss"]


def test_square_law_by_hand(run, tmp_path):
    # 2 ids/gm of M1 at tt mode 0 is 2 x 190.31 uA / 3.1132 mS
    text = GATE_ON_VDD.read_text()
    _, _, figures = lna_headroom.parse(text.splitlines()[0], "tt")
    hand = lna_headroom.square_law(figures, "m1")
    assert hand == pytest.approx(122.3, abs=0.05)
    assert figures["m1_vdsat_mv"] == pytest.approx(hand, rel=0.2)
    assert figures["m1_vds_mv"] != pytest.approx(hand, rel=0.2)

    swapped = text.replace("m1_vds_mv=325.76, m1_vdsat_mv=142.85", "m1_vds_mv=142.85, m1_vdsat_mv=325.76", 1)
    assert swapped != text
    path = tmp_path / "swapped.txt"
    path.write_text(swapped)
    code, _, _, out, err = run(path=path, toml=False)
    assert (code, out) == (2, "")
    assert "vdsat of M1 at tt mode 0" in err
