import math
import sys
from pathlib import Path

import numpy as np

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TERMINALS = {"cap_cmim": ("plus", "minus"), "rppd": ("plus", "minus", "bulk")}
MOS = ("d", "g", "s", "b")

# cload, the load resistors and the drains make about 210 fF on the schematic. The window is
# narrower than a factor of 2 either way, so an added capacitance passed at the wrong scale fails.
NODE_FF = (150.0, 300.0)


class ParasiticError(Exception):
    pass


def value(text):
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * SUFFIXES[suffix]
    return float(lowered)


def device(words):
    nodes = []
    for word in words[1:]:
        if "=" in word:
            break
        nodes.append(word)
    if not nodes:
        raise ValueError
    model = nodes.pop()
    terminals = MOS if "mos" in model else TERMINALS.get(model)
    if terminals is None or len(nodes) != len(terminals):
        raise ValueError
    return {"name": words[0], "model": model, **dict(zip(terminals, nodes))}


def read(text, cell):
    """ports, wiring resistors, wiring capacitors and devices of one subcircuit"""
    resistors, capacitors, devices, ports = [], [], [], None
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            inside = words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        try:
            if head.startswith("r") and len(words) >= 4:
                resistors.append((words[1], words[2], value(words[3])))
            elif head.startswith("c") and len(words) >= 4:
                capacitors.append((words[1], words[2], value(words[3])))
            elif head.startswith("x"):
                devices.append(device(words))
            else:
                raise ValueError
        except ValueError:
            raise ParasiticError(f"line {number}: cannot read {line.strip()!r}") from None
    if ports is None:
        raise ParasiticError(f"no subcircuit {cell}")
    return ports, resistors, capacitors, devices


def on_net(node, net):
    return node == net or node.startswith(f"{net}__")


def nodes_of(resistors, capacitors, devices):
    """every node that a wiring element or a device terminal touches"""
    nodes = {node for a, b, _ in resistors + capacitors for node in (a, b)}
    return nodes | {node for part in devices for key, node in part.items() if key not in ("name", "model")}


def cap_ff(capacitors, net, other=None):
    """wiring capacitance from the pieces of net to every other node, or to the pieces of other"""
    total = 0.0
    for a, b, farad in capacitors:
        if on_net(b, net):
            a, b = b, a
        if on_net(a, net) and not on_net(b, net) and (other is None or on_net(b, other)):
            total += farad
    return total * 1e15


def finger_terminals(devices, net, gate):
    """the terminal on net of every MOS finger with its gate on gate"""
    ends = []
    for finger in devices:
        if "g" not in finger or not on_net(finger["g"], gate):
            continue
        found = [finger[terminal] for terminal in "ds" if on_net(finger[terminal], net)]
        if len(found) != 1:
            raise ParasiticError(f"finger {finger['name']} on {gate} has {len(found)} terminals on {net}")
        ends.append(found[0])
    if not ends:
        raise ParasiticError(f"no finger has its gate on {gate} and a terminal on {net}")
    return ends


def gate_terminals(devices, net):
    """the gate terminal of every MOS finger with its gate on net"""
    ends = [finger["g"] for finger in devices if "g" in finger and on_net(finger["g"], net)]
    if not ends:
        raise ParasiticError(f"no finger has its gate on {net}")
    return ends


def device_terminals(devices, net, model, other):
    """the terminal on net of every two-terminal device of model whose other terminal is on other"""
    ends = []
    for part in devices:
        if part["model"] != model:
            continue
        for near, far in ((part["plus"], part["minus"]), (part["minus"], part["plus"])):
            if on_net(near, net) and on_net(far, other):
                ends.append(near)
                break
    if not ends:
        raise ParasiticError(f"no {model} has one terminal on {net} and the other on {other}")
    return ends


def drop_ohm(resistors, net, terminals):
    """largest drop from the port net to a terminal over the whole current, every terminal drawing an equal share"""
    wires = [(a, b, ohm) for a, b, ohm in resistors if on_net(a, net) and on_net(b, net)]
    for a, b, ohm in wires:
        if ohm <= 0:
            raise ParasiticError(f"resistor of {ohm} ohm between {a} and {b}")

    # the wiring that reaches the port
    neighbours = {}
    for a, b, _ in wires:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    reached, front = {net}, [net]
    while front:
        for node in neighbours.get(front.pop(), []):
            if node not in reached:
                reached.add(node)
                front.append(node)
    for terminal in terminals:
        if terminal not in reached:
            raise ParasiticError(f"{terminal} has no wiring path to the port {net}")

    # node voltages with the port as the reference
    index = {node: position for position, node in enumerate(sorted(reached - {net}))}
    conductance = np.zeros((len(index), len(index)))
    for a, b, ohm in wires:
        if a not in reached:
            continue
        for near, far in ((a, b), (b, a)):
            if near in index:
                conductance[index[near], index[near]] += 1 / ohm
                if far in index:
                    conductance[index[near], index[far]] -= 1 / ohm
    current = np.zeros(len(index))
    for terminal in terminals:
        if terminal in index:
            current[index[terminal]] += 1 / len(terminals)
    drops = np.linalg.solve(conductance, current) if index else current
    if not np.all(np.isfinite(drops)):
        raise ParasiticError(f"the wiring of {net} cannot be solved")
    return max(float(drops[index[terminal]]) if terminal in index else 0.0 for terminal in terminals)


def figure(spec, nodes, ports, resistors, capacitors, devices, cell):
    """(unit, value) of one figure such as cap:RFOUT or ohm:RFIN:cap=GN"""
    kind, _, rest = spec.partition(":")
    nets = rest.split(":")
    known = kind == "cap" and len(nets) in (1, 2) or kind == "ohm" and len(nets) == 2
    if not (known and all(nets)):
        raise ParasiticError(f"{spec!r} is not cap:NET, cap:NET:OTHER, ohm:NET:GATE, ohm:NET:cap=OTHER or ohm:NET:rppd=OTHER")
    net, last = nets[0], nets[-1]
    model, _, other = last.rpartition("=") if kind == "ohm" else ("", "", last)
    model = "cap_cmim" if model == "cap" else model
    if model and model not in TERMINALS:
        raise ParasiticError(f"{spec!r} names {model}, which is no two-terminal device")
    for name in (net, other):
        if name not in ports and not any(on_net(node, name) for node in nodes):
            raise ParasiticError(f"{name} is no port of {cell} and has no piece in it")

    if kind == "cap":
        return "ff", cap_ff(capacitors, net, other if len(nets) == 2 else None)
    if model:
        return "ohm", drop_ohm(resistors, net, device_terminals(devices, net, model, other))
    return "ohm", drop_ohm(resistors, net, finger_terminals(devices, net, other))


def node_ff(pole, loaded, added):
    """capacitance of a single-pole node whose pole falls from pole to loaded with added fF added"""
    if not 0 < loaded < pole:
        raise ParasiticError(f"the run with {added:g} fF added must have the lower pole, not {loaded:g} against {pole:g} GHz")
    return added / (pole / loaded - 1)


def added_ff(pole, loaded, loaded_ff, extracted):
    """capacitance added at the node that gives the extracted pole, interpolated in 1/pole

    pole is the schematic's with nothing added and loaded the schematic's with loaded_ff added.
    """
    node_ff(pole, loaded, loaded_ff)
    if not 0 < extracted < math.inf:
        raise ParasiticError(f"an extracted pole of {extracted:g} GHz cannot be read")
    return loaded_ff * (1 / extracted - 1 / pole) / (1 / loaded - 1 / pole)


def pole_main(argv):
    if len(argv) != 8:
        raise ParasiticError(f"usage: {argv[0]} rfout-from-pole POLE_GHZ LOADED_POLE_GHZ LOADED_FF EXTRACTED_POLE_GHZ NETLIST CELL")
    names = ("schematic pole", "loaded pole", "added capacitance", "extracted pole")
    numbers = []
    for name, word in zip(names, argv[2:6]):
        try:
            number = float(word)
        except ValueError:
            number = math.nan
        if not 0 < number < math.inf:
            raise ParasiticError(f"the {name} {word!r} is not a positive number")
        numbers.append(number)
    pole, loaded, loaded_ff, extracted = numbers
    print(f"rfout_pole_ghz = {pole:.10g}")
    print(f"rfout_loaded_pole_ghz = {loaded:.10g}")
    print(f"rfout_extracted_pole_ghz = {extracted:.10g}")

    node = node_ff(pole, loaded, loaded_ff)
    print(f"rfout_node_ff = {node:.10g}")
    if not NODE_FF[0] <= node <= NODE_FF[1]:
        raise ParasiticError(f"the schematic's output node comes out at {node:.0f} fF, outside {NODE_FF[0]:g} to "
                             f"{NODE_FF[1]:g} fF, so the added capacitance is not {loaded_ff:g} fF or the pole is not at RFOUT")
    added = added_ff(pole, loaded, loaded_ff, extracted)
    print(f"rfout_added_ff = {added:.10g}")

    netlist, cell = argv[6:8]
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise ParasiticError(f"cannot read {netlist}: {error.strerror}") from None
    capacitors = read(text, cell)[2]
    wiring = cap_ff(capacitors, "RFOUT")
    if wiring <= 0:
        raise ParasiticError(f"{netlist} holds no wiring capacitance on RFOUT")
    print(f"rfout_wiring_ff = {wiring:.10g}")
    print(f"rfout_ratio = {added / wiring:.4g}")


def main(argv):
    try:
        if len(argv) > 1 and argv[1] == "rfout-from-pole":
            pole_main(argv)
            return 0
        if len(argv) < 4:
            raise ParasiticError(f"usage: {argv[0]} NETLIST CELL NAME=cap:NET[:OTHER] NAME=ohm:NET:GATE ...")
        try:
            text = Path(argv[1]).read_text()
        except OSError as error:
            raise ParasiticError(f"cannot read {argv[1]}: {error.strerror}") from None
        ports, resistors, capacitors, devices = read(text, argv[2])
        nodes = nodes_of(resistors, capacitors, devices)

        figures = []
        for pair in argv[3:]:
            name, _, spec = pair.partition("=")
            if not name or not spec:
                raise ParasiticError(f"{pair!r} is not NAME=FIGURE")
            unit, number = figure(spec, nodes, ports, resistors, capacitors, devices, argv[2])
            figures.append(f"{name}_{unit} = {number:.10g}")
        print("\n".join(figures))
    except ParasiticError as error:
        print(f"parasitics.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
