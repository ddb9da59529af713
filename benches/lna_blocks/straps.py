import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "lna"))

from parasitics import ParasiticError as StrapError, drop_ohm, finger_terminals, read as read_netlist


def read(text, cell):
    """wiring resistors and MOS fingers of one subcircuit"""
    ports, resistors, _, devices = read_netlist(text, cell)
    return ports, resistors, [part for part in devices if "g" in part]


def strap_ohm(resistors, fingers, net, gate):
    """largest drop from the port to a finger's terminal on net, over the whole current

    Every finger whose gate is on gate draws an equal share of the current, so the figure counts
    the farthest source's own contact and via as well as the straps.
    """
    return drop_ohm(resistors, net, finger_terminals(fingers, net, gate))


def main(argv):
    if len(argv) < 4:
        print(f"usage: {argv[0]} NETLIST CELL NAME=NET:GATE...", file=sys.stderr)
        return 1
    try:
        try:
            text = open(argv[1]).read()
        except OSError as error:
            raise StrapError(f"{argv[1]}: {error.strerror}") from None
        ports, resistors, fingers = read(text, argv[2])
        for pair in argv[3:]:
            name, _, nets = pair.partition("=")
            net, _, gate = nets.partition(":")
            if not (name and net and gate):
                raise StrapError(f"{pair!r} is not NAME=NET:GATE")
            if net not in ports:
                raise StrapError(f"{net} is no port of {argv[2]}")
            print(f"{name}_ohm = {strap_ohm(resistors, fingers, net, gate):.4g}")
    except StrapError as error:
        print(f"straps.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
