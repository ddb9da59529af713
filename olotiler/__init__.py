from olotiler.kits import KitError, load_kit
from olotiler.cell import Cell, Device, Instance, LayoutError
from olotiler.arrays import mirror, pair, ringed
from olotiler.capacitors import mim_array
from olotiler.resistors import resistor_string, rl_bank
from olotiler.transistors import stack, transistor
from olotiler.top import label, path, place, rail
from olotiler.netlist import write_spice

__all__ = ["Cell", "Device", "Instance", "KitError", "LayoutError", "label", "load_kit", "mim_array", "mirror", "pair", "path", "place",
           "rail", "resistor_string", "ringed", "rl_bank", "stack", "transistor", "write_spice"]
