import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lna_mismatch", ROOT / "studies" / "lna_mismatch.py")
lna_mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lna_mismatch)

LIBRARY = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
"""
SCALING = """              + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
              + factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
"""


def test_terms_read():
    assert lna_mismatch.mismatch_terms(LIBRARY) == {"delvto": 0.0039, "factuo": 0.005, "dl": 2e-9, "dw": 4e-9}


@pytest.mark.parametrize("text", [
    LIBRARY.replace(".param sg13g2_lv_nmos_factuo_mm  = 0.005\n", ""),
    LIBRARY.replace("0.0039", "3.9m?"),
    "",
])
def test_terms_missing_or_garbled(text):
    with pytest.raises(lna_mismatch.StudyError):
        lna_mismatch.mismatch_terms(text)


def test_scaling_read():
    lna_mismatch.check_scaling(SCALING)


@pytest.mark.parametrize("text", [SCALING.replace("sqrt(m*l*w*1e12)", "sqrt(m*w*1e6)", 1), SCALING.splitlines()[0], ""])
def test_scaling_changed(text):
    with pytest.raises(lna_mismatch.StudyError):
        lna_mismatch.check_scaling(text)


def test_former_copy_by_hand():
    # 3.9 mV um over the root of 0.143 and 15.6 um2 is 10.36 mV, times gm/Id of 12.06
    terms = lna_mismatch.mismatch_terms(LIBRARY)
    estimate = lna_mismatch.pelgrom(terms, 12.06, 1.1 * 0.13, 120 * 0.13)
    assert estimate["threshold_mv"] == pytest.approx(10.36, abs=0.01)
    assert estimate["mobility_pct"] == pytest.approx(1.33, abs=0.01)
    assert estimate["current_pct"] == pytest.approx(math.hypot(12.06 * 10.36e-3, 1.33e-2) * 100, rel=1e-3)
    assert estimate["current_pct"] == pytest.approx(12.56, abs=0.02)


def test_copy_area_sums_the_stack():
    copy = lna_mismatch.copy_devices(lna_mismatch.sizing.MOS)
    assert len(copy) == 7
    assert lna_mismatch.gate_area(copy.values()) == pytest.approx(7 * 5 * 2.0 * 0.13)
