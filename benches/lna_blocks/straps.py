import sys

import numpy as np

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class StrapError(Exception):
    pass


def value(text):
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * SUFFIXES[suffix]
    return float(lowered)


def read(text, cell):
    """wiring resistors and MOS fingers of one subcircuit"""
    resistors, fingers, ports = [], [], None
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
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
                value(words[3])
            elif head.startswith("x") and len(words) >= 6 and "mos" in words[5]:
                fingers.append(dict(zip("dgsb", words[1:5])))
            else:
                raise ValueError
        except ValueError:
            raise StrapError(f"line {number}: cannot read {line.strip()!r}") from None
    if ports is None:
        raise StrapError(f"no subcircuit {cell}")
    return ports, resistors, fingers


def on_net(node, net):
    return node == net or node.startswith(f"{net}__")


def strap_ohm(resistors, fingers, net, gate):
    """largest drop from the port to a finger's terminal on net, over the whole current

    Every finger whose gate is on gate draws an equal share of the current, so the figure counts
    the farthest source's own contact and via as well as the straps.
    """
    sources = []
    for finger in fingers:
        if not on_net(finger["g"], gate):
            continue
        ends = [finger[terminal] for terminal in "ds" if on_net(finger[terminal], net)]
        if len(ends) != 1:
            raise StrapError(f"a finger on {gate} has {len(ends)} terminals on {net}")
        sources.append(ends[0])
    if not sources:
        raise StrapError(f"no finger has its gate on {gate} and a terminal on {net}")

    nodes = sorted({node for a, b, _ in resistors for node in (a, b) if on_net(a, net) and on_net(b, net)} | set(sources) | {net})
    index = {node: position for position, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        if not (on_net(a, net) and on_net(b, net)):
            continue
        if ohm <= 0:
            raise StrapError(f"resistor of {ohm} ohm between {a} and {b}")
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm
    current = np.zeros(len(nodes))
    for node in sources:
        current[index[node]] += 1 / len(sources)

    # the port is the reference
    keep = [position for node, position in index.items() if node != net]
    matrix = conductance[np.ix_(keep, keep)]
    try:
        drops = np.linalg.solve(matrix, current[keep])
    except np.linalg.LinAlgError:
        raise StrapError(f"some terminal on {net} has no wiring path to the port {net}") from None
    if not np.all(np.isfinite(drops)) or np.linalg.cond(matrix) > 1e14:
        raise StrapError(f"some terminal on {net} has no wiring path to the port {net}")
    return float(drops.max()) if len(drops) else 0.0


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
