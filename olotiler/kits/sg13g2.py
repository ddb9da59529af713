import json
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

from olotiler.kits import Drawing, KitError

NAME = "ihp-sg13g2"
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
GRID_UM = 0.005

DEVICES = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "nmos_hv": "sg13_hv_nmos",
    "pmos_hv": "sg13_hv_pmos",
    "poly_resistor": "rppd",
    "mim": "cap_cmim",
}


@dataclass
class Kit:
    name: str
    root: Path
    layers: dict
    rules: dict
    grid_um: float
    devices: dict = field(default_factory=dict)
    draw: Drawing = None

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"{self.name}: no layer {name!r} in {self.root / LAYER_FILE}") from None

    def rule(self, name):
        try:
            return float(self.rules[name])
        except KeyError:
            raise KitError(f"{self.name}: no rule {name!r} in {self.root / RULE_FILE}") from None

    def model(self, kind):
        try:
            return self.devices[kind]
        except KeyError:
            raise KitError(f"{self.name}: no device kind {kind!r}") from None


def read_layers(path):
    try:
        tree = ElementTree.parse(path)
    except FileNotFoundError:
        raise KitError(f"layer file {path} is missing") from None
    except ElementTree.ParseError as error:
        raise KitError(f"layer file {path} cannot be read: {error}") from None
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name is None and source is None:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        if not name or not match:
            raise KitError(f"layer file {path}: entry {name!r} has no layer/datatype source ({source!r})")
        layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise KitError(f"layer file {path} holds no layers")
    return layers


def read_rules(path):
    try:
        with open(path) as handle:
            table = json.load(handle)
    except FileNotFoundError:
        raise KitError(f"rule file {path} is missing") from None
    except json.JSONDecodeError as error:
        raise KitError(f"rule file {path} cannot be read: {error}") from None
    rules = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"rule file {path} has no drc_rules table")
    return rules


def load(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"{NAME}: PDK_ROOT is not set")
    root = Path(pdk_root) / NAME
    if not root.is_dir():
        raise KitError(f"kit {NAME!r} is not installed under {pdk_root}")
    rules = read_rules(root / RULE_FILE)
    grid = float(rules.get("grid", GRID_UM))
    if abs(grid - GRID_UM) > 1e-9:
        raise KitError(f"{NAME}: rule file gives a grid of {grid} um, not {GRID_UM} um")
    return Kit(NAME, root, read_layers(root / LAYER_FILE), rules, grid, dict(DEVICES), drawing(rules, root / RULE_FILE))


def drawing(rules, path):
    def rule(name):
        try:
            return float(rules[name])
        except (KeyError, TypeError, ValueError):
            raise KitError(f"{NAME}: rule {name!r} is missing or not a number in {path}") from None

    return Drawing(
        grid=rule("grid"),
        contact=rule("Cnt_a"),
        contact_space=rule("Cnt_b"),
        contact_margin=rule("Cnt_c"),
        poly_contact_margin=rule("Cnt_d"),
        contact_to_gate=rule("Cnt_f"),
        gate_min_length=rule("Gat_a"),
        gate_length_step=0.01,
        gate_endcap=rule("Gat_c"),
        metal1_endcap=rule("M1_c1"),
        strip=round(rule("V1_a") + 2 * rule("V1_c"), 3),
        strip_inset=0.02,
        pad=round(rule("Cnt_a") + 2 * rule("M1_c"), 3),
        head=round(rule("Cnt_a") + 2 * rule("Cnt_d"), 3),
        head_gap=0.15,
        via=rule("V1_a"),
        via_endcap=rule("V1_c1"),
        metal2_space=rule("Mn_b"),
        track=0.22,
        track_pitch=0.45,
        track_margin=0.25,
        track_min_length=0.7,
        gate_pin_width=0.6,
        gate_pin_height=0.3,
        psd_margin=rule("pSD_c"),
        tap_psd_margin=rule("pSD_c1"),
        tap_metal_inset=0.02,
        nwell_margin=rule("NW_c"),
        nmos_hv_min_length=rule("Gat_a3"),
        pmos_hv_min_length=rule("Gat_a4"),
        thick_oxide_margin=max(rule("TGO_a"), rule("TGO_c")),
        thick_nwell_margin=rule("NW_c1"),
    )
