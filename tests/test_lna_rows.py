import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases/lna_rows")
spec = importlib.util.spec_from_file_location("lna_rows", ROOT / "studies" / "lna_rows.py")
lna_rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lna_rows)

ORDER = ["s11", "gain", "step_hm", "step_ml", "k", "area (stretch)", "power_mc"]


@pytest.fixture
def run(monkeypatch, capsys):
    # the configuration includes its limits by a path from the project root, as signoff does
    monkeypatch.chdir(ROOT)

    def run(schematic, extracted, config="lna.toml"):
        code = lna_rows.main(["lna_rows.py", str(CASES / schematic), str(CASES / extracted), str(CASES / config)])
        out, err = capsys.readouterr()
        lines = [line.strip("| ").split(" | ") for line in out.splitlines()[2:]]
        return code, {line[0]: line[1:] for line in lines}, [line[0] for line in lines], err

    return run


def test_rows_and_limits(run):
    code, table, order, _ = run("order_up.csv", "order_down.csv")
    assert code == 0
    assert order == ORDER
    assert table["s11"][:2] == ["at most -10", "dB"]
    assert table["gain"][:2] == ["at least 20", "dB"]
    assert table["step_hm"][:2] == ["5 to 7", "dB"]
    assert table["k"][:2] == ["at least 1", ""]


@pytest.mark.parametrize("schematic, extracted", [("order_up.csv", "order_down.csv"), ("order_down.csv", "order_up.csv")])
def test_worst_in_either_order(run, schematic, extracted):
    _, table, _, _ = run(schematic, extracted)
    expected = {
        "s11": ["-11", "ff_cold mode=2"],
        "gain": ["21", "ss_hot mode=0"],
        "step_hm": ["5.2", "ss_hot"],
        "step_ml": ["6.9", "ff_cold"],
        "k": ["1.5", "ss_hot mode=1"],
        "power_mc": ["2.2", "ff_cold mode=2 sample 15"],
    }
    for name, cells in expected.items():
        assert table[name][2:4] == cells, name
        assert table[name][4:7] == [*cells, "yes"], name


def test_just_inside_meets(run):
    _, table, _, _ = run("just_past.csv", "just_inside.csv")
    expected = {
        "s11": ["-10.01", "ff_cold mode=2"],
        "gain": ["20.01", "ss_hot mode=0"],
        "step_hm": ["5.01", "tt"],
        "step_ml": ["6.99", "ss_hot"],
        "k": ["1", "tt mode=1"],
        "area (stretch)": ["5899", "the bounding box of lna"],
        "power_mc": ["2.399", "ff_cold mode=2 sample 7"],
    }
    for name, cells in expected.items():
        assert table[name][4:7] == [*cells, "yes"], name


def test_just_past_fails(run):
    code, table, _, _ = run("just_inside.csv", "just_past.csv")
    expected = {
        "s11": ["-9.99", "ff_cold mode=2"],
        "gain": ["19.99", "ss_hot mode=0"],
        "step_hm": ["4.99", "tt"],
        "step_ml": ["7.01", "ss_hot"],
        "k": ["0.999", "tt mode=1"],
        "area (stretch)": ["5901", "the bounding box of lna"],
        "power_mc": ["2.401", "ff_cold mode=2 sample 7"],
    }
    for name, cells in expected.items():
        assert table[name][4:7] == [*cells, "no"], name
    assert code == 0


def test_band_farthest_past_either_bound(run):
    code, table, _, _ = run("order_up.csv", "beyond.csv")
    assert code == 0
    assert table["step_hm"][4:7] == ["4", "ss_hot", "no"]
    assert table["step_ml"][4:7] == ["7.5", "ff_cold (schematic netlist)", "no"]


def test_row_missing_from_one_file(run):
    code, table, _, _ = run("order_up.csv", "beyond.csv")
    assert code == 0
    assert table["s11"][2:4] == ["-11", "ff_cold mode=2"]
    assert table["s11"][4:7] == ["not run", "", "not run"]


def test_row_missing_from_both_files(run):
    code, table, _, err = run("missing_row.csv", "missing_row.csv")
    assert code == 1
    assert table["gain"][2:7] == ["not run", "", "not run", "", "not run"]
    assert "gain" in err and "area" not in err


def test_stretch_row_missing_from_both_files(run):
    code, table, _, _ = run("no_stretch.csv", "no_stretch.csv")
    assert code == 0
    assert table["area (stretch)"][2:7] == ["not run", "", "not run", "", "not run"]


@pytest.mark.parametrize("schematic, extracted, config, words", [
    ("absent.csv", "order_up.csv", "lna.toml", "absent.csv"),
    ("order_up.csv", "absent.csv", "lna.toml", "absent.csv"),
    ("order_up.csv", "garbled.csv", "lna.toml", "line 3: garbled"),
    ("order_up.csv", "wrong_header.csv", "lna.toml", "first line"),
    ("not_a_number.csv", "order_up.csv", "lna.toml", "'twenty' of row gain is not a number"),
    ("order_up.csv", "wrong_unit.csv", "lna.toml", "row s11 is in dBm"),
    ("order_up.csv", "order_down.csv", "absent.toml", "absent.toml"),
    ("order_up.csv", "order_down.csv", "broken.toml", "not valid TOML"),
    ("order_up.csv", "order_down.csv", "missing_include.toml", "absent.limits.toml"),
])
def test_unreadable_input_fails(run, schematic, extracted, config, words):
    code, table, _, err = run(schematic, extracted, config)
    assert code == 1
    assert not table
    assert words in err
