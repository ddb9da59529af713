import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from olotiler.kits import sg13g2
from support import copy_kit, edit_rules

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import latchup
import rule_cases
import wide_metal

CHECKS = {"latchup": latchup, "wide_metal": wide_metal}
LATCHUP_CASES = [case for case in rule_cases.CASES if case.script == "latchup"]
SPACING_CASES = [case for case in rule_cases.CASES if case.script == "wide_metal"]
NUMBER = r"-?\d+\.\d{3}"
BOX = rf"\({NUMBER}, {NUMBER}; {NUMBER}, {NUMBER}\)"
LINES = {
    "latchup": re.compile(rf"LU\.b: \w+: N\+ {BOX} is more than 20 um from a substrate tie"),
    "wide_metal": re.compile(rf"(M[1-5]\.[ef]|TM2\.bR): \w+: space {NUMBER} um at {BOX} / {BOX} is below [\d.]+ um"
                             rf" beside a \w+ line wider than [\d.]+ um over a run above [\d.]+ um"),
}
SUMMARY = re.compile(r"(LU\.b|wide metal) summary: (\d+) files, (\d+) read, (\d+) not read, (\d+) violations")


@pytest.fixture(scope="module")
def cases(kit, tmp_path_factory):
    return rule_cases.build(tmp_path_factory.mktemp("rule_cases"), kit)


@pytest.fixture(scope="module")
def reports(kit, cases):
    return {case.name: CHECKS[case.script].check(cases[case.name], kit) for case in rule_cases.CASES}


def inside(place, where, slack=0.0015):
    box = place.bbox() if isinstance(place, db.DEdgePair) else place
    left, bottom, right, top = where
    return (box.left >= left - slack and box.bottom >= bottom - slack
            and box.right <= right + slack and box.top <= top + slack)


def script(name, *arguments, env=None):
    return subprocess.run([sys.executable, str(ROOT / "rules" / f"{name}.py"), *map(str, arguments)],
                          capture_output=True, text=True, env=env, timeout=60)


# verdicts

@pytest.mark.parametrize("case", rule_cases.CASES, ids=lambda case: case.name)
def test_verdict(case, reports):
    report = reports[case.name]
    assert report.cell == case.name
    assert {violation.rule for violation in report.violations} == ({case.rule} if case.fails else set())
    if case.fails:
        assert len(report.violations) == 1, [violation.line() for violation in report.violations]
        assert inside(report.violations[0].place, case.where), report.violations[0].line()


@pytest.mark.parametrize("case", rule_cases.CASES, ids=lambda case: case.name)
def test_figure_matches_drawn_distance(case, reports):
    figures = [figure for figure in reports[case.name].figures if figure.label == case.figure]
    if case.distance is None:
        assert figures == []
        return
    assert len(figures) == 1
    assert figures[0].value == pytest.approx(case.distance, abs=0.01)


@pytest.mark.parametrize("case", LATCHUP_CASES, ids=lambda case: case.name)
def test_latchup_figure_agrees_with_verdict(case, reports, kit):
    (figure,) = reports[case.name].figures
    assert (figure.value > kit.rule("LU_b")) == case.fails


def test_least_space_is_on_the_nearer_side(reports):
    left = reports["m1e_sides_left_near"].violations[0].place
    right = reports["m1e_sides_right_near"].violations[0].place
    assert left.bbox().right <= 0.0005 and right.bbox().left >= 0.3095
    assert left.distance() == pytest.approx(0.21) and right.distance() == pytest.approx(0.21)


def test_strip_fails_only_beyond_the_limit(reports):
    (violation,) = reports["lu_strip"].violations
    assert violation.place.left == pytest.approx(20.0) and violation.place.right == pytest.approx(30.0)


# rule values follow the kit's table

def test_rule_values_come_from_the_table(kit, cases, tmp_path):
    edit_rules(kit, tmp_path, lambda rules: rules.update(LU_b=10.0, M1_e=0.2))
    changed = sg13g2.load(tmp_path)

    report = latchup.check(cases["lu_x_19990"], changed)
    assert [violation.line() for violation in report.violations] == [
        "LU.b: lu_x_19990: N+ (18.990, 0.000; 19.990, 1.000) is more than 10 um from a substrate tie"]
    assert report.figures[0].value == pytest.approx(19.99, abs=0.0005)
    assert wide_metal.check(cases["m1e_gap_0219"], changed).violations == []


# command line

def test_latchup_command_line(cases):
    result = script("latchup", cases["lu_x_19990"], cases["lu_x_20010"], cases["lu_strip"])
    assert result.returncode == 1, result.stderr
    lines = result.stdout.splitlines()
    violations = [line for line in lines if line.startswith("LU.b: ")]
    assert len(violations) == 2 and all(LINES["latchup"].fullmatch(line) for line in violations)
    assert "LU.b: lu_x_20010: N+ (20.000, 0.000; 20.010, 1.000) is more than 20 um from a substrate tie" in lines
    assert "LU.b worst lu_x_19990 = 19.990 um" in lines
    assert SUMMARY.fullmatch(lines[-1]).groups() == ("LU.b", "3", "3", "0", "2")


def test_wide_metal_command_line(cases):
    clean = [cases[case.name] for case in SPACING_CASES if not case.fails]
    result = script("wide_metal", *clean)
    assert result.returncode == 0, result.stdout + result.stderr
    assert SUMMARY.fullmatch(result.stdout.splitlines()[-1]).groups() == ("wide metal", str(len(clean)), str(len(clean)), "0", "0")


def test_wide_metal_lines(cases, capsys):
    failing = [cases[case.name] for case in SPACING_CASES if case.fails]
    assert wide_metal.main(["wide_metal.py", *failing]) == 1
    lines = capsys.readouterr().out.splitlines()
    violations = [line for line in lines if ": space " in line]
    assert len(violations) == len(failing) and all(LINES["wide_metal"].fullmatch(line) for line in violations)
    assert lines[-1] == f"wide metal summary: {len(failing)} files, {len(failing)} read, 0 not read, {len(failing)} violations"


# inputs that cannot be checked

def bad_input(kind, folder, good):
    path = folder / f"{kind}.gds"
    data = good.read_bytes()
    if kind == "missing":
        return path
    if kind == "random":
        path.write_bytes(random.Random(1).randbytes(4096))
    elif kind == "truncated":
        path.write_bytes(data[: len(data) // 2])
    elif kind == "zero_bytes":
        path.write_bytes(b"")
    elif kind == "empty_top":
        layout = db.Layout()
        layout.create_cell("empty")
        layout.write(str(path))
    elif kind == "no_cell":
        db.Layout().write(str(path))
    elif kind == "two_tops":
        layout = db.Layout()
        layout.create_cell("first")
        layout.create_cell("second")
        layout.write(str(path))
    return path


@pytest.mark.parametrize("name", sorted(CHECKS))
@pytest.mark.parametrize("kind", ["missing", "random", "truncated", "zero_bytes", "empty_top", "no_cell", "two_tops"])
def test_unreadable_input_fails(name, kind, cases, tmp_path, capsys):
    path = bad_input(kind, tmp_path, cases["lu_x_19990"])
    assert CHECKS[name].main([f"{name}.py", cases["lu_x_19990"], path]) == 2
    output = capsys.readouterr()
    assert str(path) in output.err
    assert output.out.splitlines()[-1].endswith("2 files, 1 read, 1 not read, 0 violations")


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_no_arguments_fails(name, capsys):
    assert CHECKS[name].main([f"{name}.py"]) == 2
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_absent_layer_table_fails(name, kit, cases, tmp_path, monkeypatch, capsys):
    copy_kit(kit, tmp_path, layers=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert CHECKS[name].main([f"{name}.py", cases["lu_x_19990"]]) == 2
    assert "sg13g2.lyp is missing" in capsys.readouterr().err


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_unset_pdk_root_fails(name, cases, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert CHECKS[name].main([f"{name}.py", cases["lu_x_19990"]]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err


def test_absent_layer_table_exit_code(kit, cases, tmp_path):
    copy_kit(kit, tmp_path, layers=False)
    env = {**os.environ, "PDK_ROOT": str(tmp_path)}
    for name in sorted(CHECKS):
        result = script(name, cases["lu_x_19990"], env=env)
        assert result.returncode == 2 and "missing" in result.stderr


# regression tiles

def test_tiles_are_clean(kit, tiles):
    paths = sorted(tiles.glob("*.gds"))
    assert paths
    for module in CHECKS.values():
        for path in paths:
            report = module.check(path, kit)
            assert report.violations == [], [violation.line() for violation in report.violations]


def test_rule_off_the_database_grid_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.01
    top = layout.create_cell("coarse")
    top.shapes(layout.layer(10, 0)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "coarse.gds"
    layout.write(str(path))
    assert wide_metal.main(["wide_metal.py", path]) == 2
    assert "0.195 um is not a whole number of database units" in capsys.readouterr().err
