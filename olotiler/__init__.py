from olotiler.kits import KitError, load_kit
from olotiler.cell import Cell, Device, Instance, LayoutError
from olotiler.arrays import mirror, pair, ringed
from olotiler.capacitors import mim_array
from olotiler.resistors import rl_bank
from olotiler.netlist import write_spice

__all__ = ["Cell", "Device", "Instance", "KitError", "LayoutError", "load_kit", "mim_array", "mirror", "pair", "ringed", "rl_bank", "write_spice"]
