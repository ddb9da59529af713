from olotiler.kits import KitError, load_kit
from olotiler.cell import Cell, Device, Instance, LayoutError

__all__ = ["Cell", "Device", "Instance", "KitError", "LayoutError", "load_kit"]
