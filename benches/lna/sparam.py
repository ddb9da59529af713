import os
import sys
from pathlib import Path

import numpy as np
import skrf

LOW_HZ = 10e6
HIGH_HZ = 6e9


class SparamError(Exception):
    pass


def read_network(path):
    # read_touchstone is called on an empty network because skrf.Network(path)
    # tries to unpickle the file before it reads it as touchstone
    network = skrf.Network()
    try:
        network.read_touchstone(str(path))
    except OSError as error:
        raise SparamError(f"cannot read {path}: {error.strerror}") from None
    except Exception as error:
        # skrf reports a bad file through whatever numpy raised while parsing it
        raise SparamError(f"{path} is not a readable touchstone file: {error}") from None
    network.name = path.name
    return network


def stability(network):
    if network.nports != 2:
        raise SparamError(f"{network.name} has {network.nports} ports, not 2")

    band = (network.f >= LOW_HZ) & (network.f <= HIGH_HZ)
    if not band.any():
        raise SparamError(f"{network.name} has no point from 10 MHz to 6 GHz")

    # numpy is kept quiet because every value that is not finite is reported below
    frequency = network.f[band]
    s = network.s[band]
    with np.errstate(all="ignore"):
        k = network.stability[band]
        delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    for name, values in (("K", k), ("|delta|", delta)):
        bad = ~np.isfinite(values)
        if bad.any():
            raise SparamError(f"{name} is {values[bad][0]} at {frequency[bad][0]:.6g} Hz in {network.name}")
    return float(k.min()), float(delta.max())


def main(argv):
    if len(argv) > 2:
        raise SparamError("usage: sparam.py [FILE]")
    name = argv[1] if len(argv) == 2 else "lna.s2p"
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    k_min, delta_max = stability(read_network(path))
    print(f"k_min = {k_min:.6g}")
    print(f"delta_max = {delta_max:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SparamError as error:
        print(f"sparam.py: {error}", file=sys.stderr)
        sys.exit(1)
