from olotiler.kits import KitError, load_kit
from olotiler.cell import Cell, Device, Instance, LayoutError
from olotiler.arrays import mirror, pair, ringed
from olotiler.netlist import write_spice

__all__ = ["Cell", "Device", "Instance", "KitError", "LayoutError", "load_kit", "mirror", "pair", "ringed", "write_spice"]
