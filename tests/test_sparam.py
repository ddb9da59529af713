import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sparam import SparamError, main, read_network, stability
from worst import read_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "sparam" / "twoport.sp"
SCRIPT = ROOT / "benches" / "lna" / "sparam.py"
HEADER = "# Hz S RI R 50"
FIGURES = ["k_min", "delta_max"]

# real S11, S21, S12, S22 in the order of a two-port touchstone line
K_ABOVE = (0.5, 2.4975, 0.1, 0.5)
K_BELOW = (0.5, 2.5025, 0.1, 0.5)
DELTA_BELOW = (0.9, -1.89, 0.1, 0.9)
DELTA_ABOVE = (0.9, -1.91, 0.1, 0.9)
K_NEGATIVE = (0.99, 5.0, 0.2, 0.99)
DELTA_LARGE = (0.9, 10.0, 0.5, 0.9)


def by_hand(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - s11 ** 2 - s22 ** 2 + delta ** 2) / (2 * abs(s12 * s21)), abs(delta)


def write_touchstone(path, points):
    lines = [HEADER]
    for frequency, parameters in points:
        lines.append(" ".join([repr(frequency)] + [f"{value!r} 0" for value in parameters]))
    path.write_text("\n".join(lines) + "\n")


def run_main(folder, monkeypatch, capsys, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    main(["sparam.py", *argv])
    return read_figures(capsys.readouterr().out, FIGURES)


@pytest.mark.parametrize("parameters, expected", [
    (K_ABOVE, "k_min = 1.001\ndelta_max = 0.00025\n"),
    (K_BELOW, "k_min = 0.999001\ndelta_max = 0.00025\n"),
    (DELTA_BELOW, "k_min = 1\ndelta_max = 0.999\n"),
    (DELTA_ABOVE, "k_min = 1\ndelta_max = 1.001\n"),
])
def test_figures_just_past_one(tmp_path, monkeypatch, capsys, parameters, expected):
    write_touchstone(tmp_path / "lna.s2p", [(1e9, parameters)])
    k, delta = by_hand(*parameters)
    assert stability(read_network(tmp_path / "lna.s2p")) == pytest.approx((k, delta), rel=1e-6)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(["sparam.py"])
    assert capsys.readouterr().out == expected == f"k_min = {k:.6g}\ndelta_max = {delta:.6g}\n"


@pytest.mark.parametrize("first, last", [(K_BELOW, DELTA_ABOVE), (DELTA_ABOVE, K_BELOW)])
def test_worst_point_in_either_order(tmp_path, monkeypatch, capsys, first, last):
    # the points outside the band would be the worst by far
    write_touchstone(tmp_path / "lna.s2p", [(9.9e6, K_NEGATIVE), (10e6, first), (6e9, last), (6.1e9, DELTA_LARGE)])
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["k_min"] == pytest.approx(by_hand(*K_BELOW)[0], rel=1e-6)
    assert figures["delta_max"] == pytest.approx(by_hand(*DELTA_ABOVE)[1], rel=1e-6)


@pytest.mark.parametrize("name, text, message", [
    ("lna.s2p", None, "cannot read"),
    ("lna.s2p", "no network here\n3 apples and 2 pears\n", "not a readable touchstone"),
    ("lna.s2p", f"{HEADER}\n1e9 .5 0 2 0 .1 0 .5 0\n2e9 .5 0 2 0 .1\n", "not a readable touchstone"),
    ("lna.s2p", f"{HEADER}\n1e9 .5 0 2 0 .1 0 .5 0\n2e9 .5 0 2 0 .1 0 .5 0e\n", "not a readable touchstone"),
    ("lna.s2p", f"{HEADER}\n1e9 .5 0\n2e9 .5 0\n", "not a readable touchstone"),
    ("lna.s1p", f"{HEADER}\n1e9 .5 0\n2e9 .5 0\n", "1 ports"),
    ("lna.s2p", f"{HEADER}\n9e6 .5 0 2 0 .1 0 .5 0\n7e9 .5 0 2 0 .1 0 .5 0\n", "no point"),
    ("lna.s2p", f"{HEADER}\n1e9 .5 0 2 0 0 0 .5 0\n", "K is inf"),
    ("lna.s2p", f"{HEADER}\n1e9 nan 0 2 0 .1 0 .5 0\n", "K is nan"),
    ("lna.s2p", f"{HEADER}\n1e9 .5 0 inf 0 .1 0 .5 0\n", "is nan"),
])
def test_bad_file_fails(tmp_path, monkeypatch, name, text, message):
    if text is not None:
        (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SparamError, match=message):
        main(["sparam.py", name])


def test_agrees_with_closed_form_in_ngspice(tmp_path, monkeypatch, capsys):
    if not shutil.which("ngspice"):
        raise AssertionError("ngspice is not on PATH")
    shutil.copy(DECK, tmp_path / "twoport.sp")
    result = subprocess.run(["ngspice", "-b", "twoport.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    closed = read_figures(result.stdout, FIGURES + ["k_max"])
    assert closed["k_min"] < 1 < closed["k_max"]

    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["k_min"] == pytest.approx(closed["k_min"], rel=1e-3)
    assert figures["delta_max"] == pytest.approx(closed["delta_max"], rel=1e-3)


def test_script_prints_two_lines(tmp_path):
    write_touchstone(tmp_path / "lna.s2p", [(1e9, K_BELOW), (2e9, DELTA_ABOVE)])
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "k_min = 0.999001\ndelta_max = 1.001\n"

    result = subprocess.run([sys.executable, str(SCRIPT), "missing.s2p"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env=environment)
    assert result.returncode != 0
    assert result.stderr.startswith("sparam.py: cannot read")
