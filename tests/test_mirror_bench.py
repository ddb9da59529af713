import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

import build
from worst import read_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tiles" / "mirror.sp"
CELLS = ["mirror_n4", "mirror_n8", "mirror_p4", "mirror_p8"]
FIGURES = [f"{name}_out1_err_pct" for name in CELLS]


def drawn_ratio(kit, name):
    layout = db.Layout()
    layout.dbu = 0.001
    array = build.TILES[name](kit, layout).instances[0].cell
    widths = {device.name: device.params["w"] for device in array.devices}
    return widths["MOUT1"] / widths["MREF"]


def test_deck_divides_by_the_drawn_ratio(kit):
    text = DECK.read_text()
    for name in CELLS:
        short = name.split("_")[1]
        match = re.search(rf"let err_{short} = 100 \* \(i\(vout_{short}\) / \((\d+) \* iref_\w\) - 1\)", text)
        assert match, name
        assert int(match.group(1)) == drawn_ratio(kit, name)


def test_schematic_mirrors_hold_their_ratio(kit, tiles, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    models = kit.root / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi '{models / 'osdi' / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
    header = [
        "* mirror bench on the schematic at tt",
        f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt",
        ".temp 27",
        ".param vdd=1.2",
    ] + [f".include {tiles / name}.spice" for name in CELLS]
    body = DECK.read_text().split("\n", 1)[1]
    (tmp_path / "run.sp").write_text("\n".join(header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    figures = read_figures(result.stdout, FIGURES)
    for name, value in figures.items():
        assert abs(value) < 5, f"{name} = {value}"
