import os
import subprocess
import sys
from pathlib import Path

import pytest

from bandsteps import MODES, BandError, main
from support import schematic_run
from worst import read_figures

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "lna" / "bandsteps.py"
DECK = ROOT / "benches" / "lna" / "steps.sp"
LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
TT = {"cload": "5e-14", "ibias": "1e-05", "itune": "1e-05"}
NAMES = [f"step_{pair}_{figure}_db" for pair in ("hm", "ml") for figure in ("band_min", "band_max", "band", "0g46", "1g", "2g2")]

# the deck's sweep, whose point 9 is 1 GHz
GRID = [0.46e9 + 60e6 * n for n in range(30)]
LOW_GAIN_DB = 10.0


def sweep(frequencies, gains):
    return "".join(f" {frequency:.8e}  {gain:.8e} \n" for frequency, gain in zip(frequencies, gains))


def write_sweeps(folder, hm, ml, frequencies=GRID):
    low = [LOW_GAIN_DB] * len(frequencies)
    medium = [gain + step for gain, step in zip(low, ml)]
    high = [gain + step for gain, step in zip(medium, hm)]
    for mode, gains in zip(MODES, (high, medium, low)):
        (folder / f"steps_{mode}.txt").write_text(sweep(frequencies, gains))


def flat(mode, frequencies=GRID):
    gain = LOW_GAIN_DB + 6 * (len(MODES) - 1 - MODES.index(mode))
    return sweep(frequencies, [gain] * len(frequencies))


def spoiled(mode, line):
    lines = flat(mode).splitlines(keepends=True)
    lines[12] = line + "\n"
    return "".join(lines)


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    main(["bandsteps.py"])
    return read_figures(capsys.readouterr().out, NAMES)


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


@pytest.mark.parametrize("pair", ["hm", "ml"])
@pytest.mark.parametrize("step", [4.999, 5.001, 6.999, 7.001, 4.9999996, 7.0000004])
def test_band_step_just_either_side_of_the_limits(tmp_path, monkeypatch, capsys, pair, step):
    steps = {"hm": [6.0] * len(GRID), "ml": [6.0] * len(GRID)}
    steps[pair][20] = step
    write_sweeps(tmp_path, steps["hm"], steps["ml"])
    figures = run_main(tmp_path, monkeypatch, capsys)
    other = "ml" if pair == "hm" else "hm"
    assert figures[f"step_{pair}_band_db"] == pytest.approx(step, abs=1e-9)
    assert figures[f"step_{pair}_band_db"] != round(step)
    assert figures[f"step_{other}_band_db"] == pytest.approx(6, abs=1e-9)


@pytest.mark.parametrize("first, last, expected", [
    (5.2, 6.5, 5.2), (6.5, 5.2, 5.2),
    (5.7, 6.9, 6.9), (6.9, 5.7, 6.9),
])
def test_unequal_steps_at_the_band_ends(tmp_path, monkeypatch, capsys, first, last, expected):
    # the points outside the band would be the extremes by far
    frequencies = [0.4e9] + GRID + [2.26e9]
    hm = [1.0, first] + [6.0] * (len(GRID) - 2) + [last, 11.0]
    ml = [11.0, last] + [6.0] * (len(GRID) - 2) + [first, 1.0]
    write_sweeps(tmp_path, hm, ml, frequencies)
    figures = run_main(tmp_path, monkeypatch, capsys)
    for pair, low_end, high_end in (("hm", first, last), ("ml", last, first)):
        assert figures[f"step_{pair}_band_min_db"] == pytest.approx(min(first, last), abs=1e-9)
        assert figures[f"step_{pair}_band_max_db"] == pytest.approx(max(first, last), abs=1e-9)
        assert figures[f"step_{pair}_band_db"] == pytest.approx(expected, abs=1e-9)
        assert figures[f"step_{pair}_0g46_db"] == pytest.approx(low_end, abs=1e-9)
        assert figures[f"step_{pair}_2g2_db"] == pytest.approx(high_end, abs=1e-9)


@pytest.mark.parametrize("files, message", [
    ({"medium": None}, "cannot read"),
    ({"high": spoiled("high", "gain 22 dB")}, "not a frequency and a gain"),
    ({"medium": spoiled("medium", "1.18e9")}, "not a frequency and a gain"),
    ({"low": spoiled("low", "1.18e9 10 0")}, "not a frequency and a gain"),
    ({"high": spoiled("high", "1.18e9 nan")}, "not finite"),
    ({"low": spoiled("low", "1.18e9 inf")}, "not finite"),
    ({"medium": ""}, "holds no gains"),
    ({"low": b"\xff\xfe 1.0e9 10\n"}, "not text"),
    ({"medium": flat("medium", [frequency + 1e6 for frequency in GRID])}, "other frequencies"),
    ({mode: flat(mode, GRID[:-1]) for mode in MODES}, "not over 0.46 to 2.2 GHz"),
    ({mode: flat(mode, GRID[1:]) for mode in MODES}, "not over 0.46 to 2.2 GHz"),
    ({mode: flat(mode, GRID[:9] + GRID[10:]) for mode in MODES}, "no point at 1e"),
], ids=["missing", "text", "one_column", "three_columns", "nan", "inf", "empty", "binary", "other_frequencies", "short", "late", "no_1g"])
def test_bad_sweep_fails(tmp_path, monkeypatch, files, message):
    for mode in MODES:
        text = files.get(mode, flat(mode))
        if isinstance(text, bytes):
            (tmp_path / f"steps_{mode}.txt").write_bytes(text)
        elif text is not None:
            (tmp_path / f"steps_{mode}.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BandError, match=message):
        main(["bandsteps.py"])

    result = run_script(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("bandsteps.py: ")


def test_agrees_with_the_steps_bench_by_hand(kit, lna, tmp_path):
    output = schematic_run(kit, tmp_path, "steps bench on the schematic at tt", LIBRARIES, OSDI, [lna / "lna.spice"], DECK,
                           TT)
    deck = read_figures(output, ["step_hm_db", "step_ml_db"])
    top = {}
    for mode in ("high", "medium"):
        frequency, gain = (float(field) for field in (tmp_path / f"steps_{mode}.txt").read_text().split()[-2:])
        assert frequency == pytest.approx(2.2e9, rel=1e-9)
        top[mode] = gain

    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout, NAMES)
    assert abs(figures["step_hm_2g2_db"] - (top["high"] - top["medium"])) < 1e-3
    assert abs(figures["step_hm_1g_db"] - deck["step_hm_db"]) < 1e-3
    assert abs(figures["step_ml_1g_db"] - deck["step_ml_db"]) < 1e-3
