import sys
from pathlib import Path

import klayout.db as db
import pytest

from olotiler import load_kit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "designs" / "tiles"))
sys.path.insert(0, str(ROOT / "benches"))


@pytest.fixture(scope="session")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@pytest.fixture(scope="session")
def tiles(tmp_path_factory):
    import build

    out = tmp_path_factory.mktemp("tiles")
    build.build(out)
    return out
