import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "lna"))

from parasitics import ParasiticError, cap_ff, drop_ohm, finger_terminals, gate_terminals, nodes_of, on_net, read

USAGE = "usage: parasitics.py NETLIST:CELL... NAME=cap:NET[:OTHER] NAME=ohm:NET:GATE NAME=gate:NET ..."


class Netlist:
    def __init__(self, source):
        path, _, cell = source.rpartition(":")
        if not path or not cell:
            raise ParasiticError(f"{source!r} is not NETLIST:CELL")
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ParasiticError(f"cannot read {path}: {error.strerror}") from None
        try:
            self.ports, self.resistors, self.capacitors, self.devices = read(text, cell)
        except ParasiticError as error:
            raise ParasiticError(f"{path}: {error}") from None
        self.nodes = nodes_of(self.resistors, self.capacitors, self.devices)
        self.source = f"{cell} in {path}"

    def check(self, net):
        if any(on_net(node, net) for node in self.nodes):
            return
        if net in self.ports:
            raise ParasiticError(f"{net} is a port of {self.source} but has no piece there")
        raise ParasiticError(f"{self.source} has no net {net}")

    def check_pin(self, net):
        self.check(net)
        if net not in self.ports:
            raise ParasiticError(f"{net} is no port of {self.source}, so it has no pin")


def capacitance(netlists, net, other):
    """wiring capacitance on net, or from net to other, summed over every netlist"""
    total = 0.0
    for netlist in netlists:
        netlist.check(net)
        if other is not None:
            netlist.check(other)
        elif cap_ff(netlist.capacitors, net) <= 0:
            raise ParasiticError(f"{netlist.source} holds no wiring capacitance on {net}")
        total += cap_ff(netlist.capacitors, net, other)
    if total <= 0:
        raise ParasiticError(f"no wiring capacitance from {net} to {other} in {', '.join(one.source for one in netlists)}")
    return total


def resistance(netlist, net, terminals):
    netlist.check_pin(net)
    ohm = drop_ohm(netlist.resistors, net, terminals(netlist.devices))
    if ohm <= 0:
        raise ParasiticError(f"{netlist.source} has no wiring resistance from {net} to its terminals, so it was not extracted with resistance")
    return ohm


def figure(spec, netlists):
    """(unit, value) of one figure such as cap:RFOUT, ohm:RFIN:G1 or gate:G1"""
    kind, _, rest = spec.partition(":")
    nets = rest.split(":")
    shapes = {"cap": (1, 2), "ohm": (2,), "gate": (1,)}
    if kind not in shapes or len(nets) not in shapes[kind] or not all(nets):
        raise ParasiticError(f"{spec!r} is not cap:NET, cap:NET:OTHER, ohm:NET:GATE or gate:NET")
    net = nets[0]

    if kind == "cap":
        return "ff", capacitance(netlists, net, nets[1] if len(nets) == 2 else None)
    if len(netlists) != 1:
        raise ParasiticError(f"{spec!r} is a resistance, which is read from one netlist, not {len(netlists)}")
    netlist = netlists[0]
    if kind == "gate":
        return "ohm", resistance(netlist, net, lambda devices: gate_terminals(devices, net))
    netlist.check(nets[1])
    return "ohm", resistance(netlist, net, lambda devices: finger_terminals(devices, net, nets[1]))


def main(argv):
    try:
        sources, pairs = [], []
        for word in argv[1:]:
            name, equals, _ = word.partition("=")
            (pairs if equals and re.fullmatch(r"\w+", name) else sources).append(word)
        if not sources or not pairs:
            raise ParasiticError(USAGE)
        if len(set(sources)) != len(sources):
            raise ParasiticError(f"an input is given twice in {' '.join(sources)}, so its capacitance would count twice")
        netlists = [Netlist(source) for source in sources]

        lines = []
        for pair in pairs:
            name, _, spec = pair.partition("=")
            unit, number = figure(spec, netlists)
            lines.append(f"{name}_{unit} = {number:.10g}")
        print("\n".join(lines))
    except ParasiticError as error:
        print(f"parasitics.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
