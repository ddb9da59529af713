import re
from pathlib import Path

import klayout.db as db

import build
from support import schematic_run
from worst import read_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tiles" / "mirror.sp"
CELLS = ["mirror_n3", "mirror_n4", "mirror_n8", "mirror_n23", "mirror_p4", "mirror_p8", "stack_n"]
OUTPUTS = {
    "n4": ("mirror_n4", 0, "MOUT1"),
    "n8": ("mirror_n8", 0, "MOUT1"),
    "n3": ("mirror_n3", 0, "MOUT1"),
    "n23_1": ("mirror_n23", 0, "MOUT1"),
    "n23_2": ("mirror_n23", 0, "MOUT2"),
    "p4": ("mirror_p4", 0, "MOUT1"),
    "p8": ("mirror_p8", 0, "MOUT1"),
    "s1": ("stack_n", 0, "MOUT1"),
    "s2": ("stack_n", 0, "MOUT2"),
    "s3": ("stack_n", 1, "MOUT1"),
}
FIGURES = ["mirror_n4_out1_err_pct", "mirror_n8_out1_err_pct", "mirror_n3_out1_err_pct", "mirror_n23_out1_err_pct",
           "mirror_n23_out2_err_pct", "mirror_p4_out1_err_pct", "mirror_p8_out1_err_pct",
           "stack_n_out1_err_pct", "stack_n_out2_err_pct", "stack_n_out3_err_pct"]


def drawn_ratio(kit, name, array, output):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = build.TILES[name](kit, layout).instances[array].cell
    widths = {device.name: device.params["w"] for device in cell.devices}
    return widths[output] / widths["MREF"]


def test_deck_divides_by_the_drawn_ratio(kit):
    text = DECK.read_text()
    for short, (name, array, output) in OUTPUTS.items():
        match = re.search(rf"let err_{short} = 100 \* \(i\(vout_{short}\) / \((\d+) \* iref_\w\) - 1\)", text)
        assert match, short
        assert int(match.group(1)) == drawn_ratio(kit, name, array, output)


def test_post_script_reads_every_figure():
    post = (ROOT / "signoff" / "tiles.toml").read_text()
    assert re.search(r'post = "python3 benches/worst.py ratio_err_pct ' + " ".join(FIGURES) + '"', post)


def test_schematic_mirrors_hold_their_ratio(kit, tiles, tmp_path):
    output = schematic_run(kit, tmp_path, "mirror bench on the schematic at tt", [("cornerMOSlv.lib", "mos_tt")],
                           ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"], [tiles / f"{name}.spice" for name in CELLS], DECK)
    figures = read_figures(output, FIGURES)
    for name, value in figures.items():
        assert abs(value) < 5, f"{name} = {value}"
