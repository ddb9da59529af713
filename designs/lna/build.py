import sys
from pathlib import Path

from olotiler import load_kit
from olotiler.netlist import write_spice

from blocks import build as build_blocks
from sizing import schematic


def build(out):
    kit = load_kit("ihp-sg13g2")
    out.mkdir(parents=True, exist_ok=True)
    circuit = schematic(kit)
    write_spice(circuit, out / "lna.spice")
    write_spice(circuit, out / "lna.cdl", form="cdl")
    build_blocks(out / "blocks")


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/lna"))
