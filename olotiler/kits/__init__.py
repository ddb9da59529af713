import importlib
from dataclasses import dataclass

KITS = {"ihp-sg13g2": "olotiler.kits.sg13g2"}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Drawing:
    """dimensions the drawing code uses, in um, one table a kit"""

    grid: float
    contact: float
    contact_space: float
    contact_margin: float
    poly_contact_margin: float
    contact_to_gate: float
    gate_min_length: float
    gate_length_step: float
    gate_endcap: float
    metal1_endcap: float
    strip: float
    strip_inset: float
    pad: float
    head: float
    head_gap: float
    via: float
    via_endcap: float
    metal2_space: float
    track: float
    track_pitch: float
    track_margin: float
    track_min_length: float
    gate_pin_width: float
    gate_pin_height: float
    psd_margin: float
    tap_psd_margin: float
    tap_metal_inset: float
    nwell_margin: float
    nmos_hv_min_length: float
    pmos_hv_min_length: float
    thick_oxide_margin: float
    thick_nwell_margin: float

    @property
    def finger_min_width(self):
        return round(self.contact + 2 * self.contact_margin, 3)

    @property
    def contact_lift(self):
        return round(self.head_gap + self.poly_contact_margin, 3)


def load_kit(name):
    if name not in KITS:
        raise KitError(f"kit {name!r} is not installed (known kits: {', '.join(sorted(KITS))})")
    return importlib.import_module(KITS[name]).load()
