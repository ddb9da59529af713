import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import ring_cases
import rings

KINDS = {
    "ring open": "ring (",
    "gate outside": "lies in no closed",
    "ring bare": "has no contact",
    "row missing": "is missing at",
}


def kinds(lines):
    found = set()
    for line in lines:
        matched = [kind for kind, text in KINDS.items() if text in line and (kind != "ring open" or "is open at" in line)]
        assert matched, f"unclassified violation: {line}"
        found.update(matched)
    return found


def lines(path, kit):
    return [violation.line() for violation in rings.check(path, kit).violations]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return ring_cases.draw_all(tmp_path_factory.mktemp("ring_cases"))


@pytest.mark.parametrize("name", sorted(ring_cases.CASES))
def test_case(name, cases, kit):
    expected = set(ring_cases.CASES[name][2])
    assert kinds(lines(cases[name], kit)) == expected


def test_gap_is_placed(cases, kit):
    assert any("is open at (6.000, 2.000; 6.500, 2.500)" in line for line in lines(cases["nmos_ring_gap"], kit))


def run(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "rules" / "rings.py"), *map(str, args)],
                          capture_output=True, text=True, env=env)


def test_exit_codes(cases):
    assert run(cases["nmos_ringed"], cases["pmos_ringed"]).returncode == 0
    found = run(cases["nmos_ringed"], cases["tap_row_missing"])
    assert found.returncode == 1
    assert "is missing at" in found.stdout


def test_no_argument():
    assert run().returncode == 2


def test_missing_file(tmp_path):
    found = run(tmp_path / "absent.gds")
    assert found.returncode == 2


def test_garbled_gds(tmp_path, cases):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(512))
    path.with_suffix(".rings.json").write_text(cases["nmos_ringed"].with_suffix(".rings.json").read_text())
    assert run(path).returncode == 2


def test_missing_record(tmp_path, cases):
    path = tmp_path / "norecord.gds"
    path.write_bytes(cases["nmos_ringed"].read_bytes())
    assert run(path).returncode == 2


@pytest.mark.parametrize("text", ["{", '{"rings": [], "tap_rows": [{"tap": "ptap", "box": [1, 2, 3]}]}', '{"rings": [{"tap": "nokit", "box": [0, 0, 1, 1], "width": 0.5}], "tap_rows": []}'])
def test_garbled_record(tmp_path, cases, text):
    path = tmp_path / "record.gds"
    path.write_bytes(cases["nmos_ringed"].read_bytes())
    path.with_suffix(".rings.json").write_text(text)
    assert run(path).returncode == 2


def test_no_layer_table(tmp_path, cases):
    (tmp_path / "ihp-sg13g2").mkdir()
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    found = run(cases["nmos_ringed"], env=env)
    assert found.returncode == 2


def test_tiles_are_clean(tiles, kit):
    layouts = sorted(tiles.glob("*.gds"))
    assert layouts
    for path in layouts:
        assert lines(path, kit) == [], path.name
