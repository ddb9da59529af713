import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

from olotiler import load_kit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "designs" / "tiles"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.append(str(ROOT / "designs" / "lna"))
sys.path.insert(0, str(ROOT / "benches" / "lna"))


@pytest.fixture(scope="session")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@pytest.fixture(scope="session")
def lna(tmp_path_factory):
    # both designs have a build.py, so this one is loaded under its own name
    spec = importlib.util.spec_from_file_location("lna_build", ROOT / "designs" / "lna" / "build.py")
    lna_build = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lna_build)
    out = tmp_path_factory.mktemp("lna")
    lna_build.build(out)
    return out


@pytest.fixture(scope="session")
def tiles(tmp_path_factory):
    import build

    out = tmp_path_factory.mktemp("tiles")
    build.build(out)
    return out
