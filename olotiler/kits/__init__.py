import importlib

KITS = {"ihp-sg13g2": "olotiler.kits.sg13g2"}


class KitError(Exception):
    pass


def load_kit(name):
    if name not in KITS:
        raise KitError(f"kit {name!r} is not installed (known kits: {', '.join(sorted(KITS))})")
    return importlib.import_module(KITS[name]).load()
