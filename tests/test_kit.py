
import pytest

from olotiler import KitError, load_kit
from olotiler.kits import sg13g2
from support import copy_kit, edit_rules


def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_layers_come_from_the_kit(kit):
    assert kit.layer("Activ.drawing") == (1, 0)
    assert kit.layer("Metal1.pin") == (8, 2)
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.model("nmos") == "sg13_lv_nmos"


def test_unknown_layer_rule_and_kind(kit):
    with pytest.raises(KitError, match="Bogus.drawing"):
        kit.layer("Bogus.drawing")
    with pytest.raises(KitError, match="Bogus_a"):
        kit.rule("Bogus_a")
    with pytest.raises(KitError, match="varactor"):
        kit.model("varactor")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        sg13g2.load()


def test_kit_folder_missing(tmp_path):
    with pytest.raises(KitError, match=str(tmp_path)):
        sg13g2.load(tmp_path)


def test_missing_layer_file(kit, tmp_path):
    path = copy_kit(kit, tmp_path, layers=False)
    with pytest.raises(KitError, match=f"{path}.*missing"):
        sg13g2.load(tmp_path)


def test_garbled_layer_file(kit, tmp_path):
    path = copy_kit(kit, tmp_path)
    path.write_text(path.read_text()[:5000])
    with pytest.raises(KitError, match=str(path)):
        sg13g2.load(tmp_path)


def test_layer_without_source(kit, tmp_path):
    path = copy_kit(kit, tmp_path)
    path.write_text(path.read_text().replace("<source>1/0</source>", "<source>Activ</source>", 1))
    with pytest.raises(KitError, match="Activ"):
        sg13g2.load(tmp_path)


def test_garbled_rule_file(kit, tmp_path):
    copy_kit(kit, tmp_path)
    rules = tmp_path / sg13g2.NAME / sg13g2.RULE_FILE
    rules.write_text('{"drc_rules": {"grid": 0.005,')
    with pytest.raises(KitError, match=str(rules)):
        sg13g2.load(tmp_path)


def test_drawing_table_follows_the_rules(kit, tmp_path):
    draw = kit.draw
    assert (draw.contact, draw.contact_space, draw.via, draw.metal2_space, draw.nwell_margin) == (0.16, 0.18, 0.19, 0.21, 0.31)
    assert draw.strip == 0.21 and draw.head == 0.3 and draw.contact_lift == 0.22
    edit_rules(kit, tmp_path, lambda rules: rules.update(NW_c=0.4, V1_c=0.02))
    changed = sg13g2.load(tmp_path).draw
    assert changed.nwell_margin == 0.4 and changed.strip == 0.23


def test_drawing_rule_missing(kit, tmp_path):
    edit_rules(kit, tmp_path, lambda rules: rules.pop("Mn_b"))
    with pytest.raises(KitError, match="Mn_b"):
        sg13g2.load(tmp_path)
