import os
import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from render import MARGIN, RenderError, kit_layers, render

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "designs" / "lna" / "render.py"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def two_boxes(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("two_boxes")
    top.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 12, 3))
    top.shapes(layout.layer(8, 0)).insert(db.DBox(1, 1, 11, 5))
    layout.write(str(path))
    return path


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == PNG_SIGNATURE
    assert data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


def run_script(*arguments, **environment):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, env={**os.environ, "PYTHONPATH": str(ROOT), **environment})


def test_two_boxes(tmp_path):
    png = tmp_path / "two_boxes.png"
    width, height = render(two_boxes(tmp_path / "two_boxes.gds"), png, kit_layers())
    assert png_size(png) == (width, height)
    assert width == 800
    margin = 2 * MARGIN * 12
    assert height / width == pytest.approx((5 + margin) / (12 + margin), abs=1 / 800)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["two_boxes.gds", "two_boxes.png"]


def test_script_names_pictures_after_the_gds(tmp_path):
    gds = two_boxes(tmp_path / "pair.gds")
    result = run_script(tmp_path / "out", gds)
    assert result.returncode == 0, result.stderr
    assert png_size(tmp_path / "out" / "pair.png")[0] == 800


def test_missing_gds(tmp_path):
    missing = tmp_path / "none.gds"
    with pytest.raises(RenderError, match="none.gds"):
        render(missing, tmp_path / "none.png", kit_layers())

    result = run_script(tmp_path, missing)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1
    assert str(missing) in result.stderr
    assert not (tmp_path / "none.png").exists()


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "x.gds"
    garbled.write_text("not a stream file\n")
    with pytest.raises(RenderError, match="x.gds"):
        render(garbled, tmp_path / "x.png", kit_layers())

    result = run_script(tmp_path, garbled)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1
    assert str(garbled) in result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["x.gds"]


def test_missing_lyp(tmp_path):
    gds = two_boxes(tmp_path / "two_boxes.gds")
    with pytest.raises(RenderError, match="none.lyp"):
        render(gds, tmp_path / "two_boxes.png", tmp_path / "none.lyp")

    result = run_script(tmp_path / "out", gds, PDK_ROOT=str(tmp_path))
    assert result.returncode == 1
    assert "sg13g2.lyp" in result.stderr
    assert not (tmp_path / "out" / "two_boxes.png").exists()


def test_missing_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RenderError, match="PDK_ROOT"):
        kit_layers()
