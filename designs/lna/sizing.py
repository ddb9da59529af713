from olotiler.cell import Device, LayoutError
from olotiler.netlist import Schematic

PORTS = ["VDD", "VSS", "RFIN", "RFOUT", "IBIAS", "ITUNE", "SEL1", "SEL2"]

# name: kind, finger width, length, fingers, drain, gate, source, bulk
MOS = {
    "M1": ("nmos", 1.8, 0.13, 20, "D1", "G1", "RFIN", "VSS"),
    "MC": ("nmos", 2.0, 0.13, 7, "RFOUT", "VC", "D1", "VSS"),
    "MN": ("nmos", 2.0, 0.13, 60, "VA", "GN", "VSS", "VSS"),
    "MP": ("pmos", 2.0, 0.13, 150, "VA", "GP", "VDD", "VDD"),
    "MS1": ("pmos", 2.0, 0.13, 10, "T1", "SEL1", "VDD", "VDD"),
    "MS2": ("pmos", 2.0, 0.13, 12, "T2", "SEL2", "VDD", "VDD"),

    # replica biases
    "M1R": ("nmos", 1.8, 0.13, 1, "IBIAS", "IBIAS", "SR", "VSS"),

    # copy of MN, seven in series for the area that its mismatch needs
    "MNB0": ("nmos", 2.0, 0.13, 5, "ITUNE", "ITUNE", "NB1", "VSS"),
    "MNB1": ("nmos", 2.0, 0.13, 5, "NB1", "ITUNE", "NB2", "VSS"),
    "MNB2": ("nmos", 2.0, 0.13, 5, "NB2", "ITUNE", "NB3", "VSS"),
    "MNB3": ("nmos", 2.0, 0.13, 5, "NB3", "ITUNE", "NB4", "VSS"),
    "MNB4": ("nmos", 2.0, 0.13, 5, "NB4", "ITUNE", "NB5", "VSS"),
    "MNB5": ("nmos", 2.0, 0.13, 5, "NB5", "ITUNE", "NB6", "VSS"),
    "MNB6": ("nmos", 2.0, 0.13, 5, "NB6", "ITUNE", "VSS", "VSS"),
    "MNR": ("nmos", 2.4, 0.13, 1, "VR", "ITUNE", "VSS", "VSS"),
    "MPR": ("pmos", 4.0, 0.13, 1, "VR", "VR", "VDD", "VDD"),

    # cascode gate, near half of VDD plus a diode drop
    "MCA": ("nmos", 1.5, 0.13, 1, "VC", "VC", "VCM", "VSS"),
    "MCB": ("nmos", 1.5, 0.13, 1, "VCM", "VCM", "VCB", "VSS"),
}

# name: segment width, segment length, in series, in parallel, plus, minus
RESISTORS = {
    "RD": (2.0, 8.5, 1, 1, "RFIN", "VSS"),
    "RDR": (2.0, 8.5, 20, 1, "SR", "VSS"),
    "RA": (2.0, 5.0, 1, 1, "VA", "VR"),
    "RLF": (1.0, 1.07, 6, 1, "VDD", "RFOUT"),
    "RL1": (1.0, 1.07, 5, 1, "T1", "RFOUT"),
    "RL2": (1.0, 1.07, 5, 2, "T2", "RFOUT"),
    "RBN": (0.5, 40.0, 1, 1, "ITUNE", "GN"),
    "RBP": (0.5, 40.0, 1, 1, "VA", "GP"),
    "RB1": (0.5, 40.0, 1, 1, "IBIAS", "G1"),
    "RCA": (0.5, 18.0, 1, 1, "VDD", "VC"),
    "RCB": (0.5, 16.0, 1, 1, "VCB", "VSS"),
}

# name: unit side, rows, columns, top plate, bottom plate
MIMS = {
    "CN": (20.0, 4, 4, "RFIN", "GN"),
    "CP": (22.0, 4, 4, "RFIN", "GP"),
    "CG": (16.0, 2, 2, "G1", "VA"),
    "CR": (10.0, 4, 4, "VR", "VSS"),
    "CC": (10.0, 2, 2, "VC", "VSS"),

    # each switched branch has the fixed branch's R times C
    "CL1": (10.0, 1, 1, "RFOUT", "T1"),
    "CL2": (15.5, 1, 1, "RFOUT", "T2"),
}


def mos_devices(kit, table):
    devices = []
    for name, (kind, finger, length, fingers, drain, gate, source, bulk) in table.items():
        nets = {"d": drain, "g": gate, "s": source, "b": bulk}
        devices.append(Device(name, kind, kit.model(kind), nets, {"w": round(finger * fingers, 4), "l": length, "ng": fingers}))
    return devices


def resistor_devices(kit, table):
    devices = []
    for name, (width, length, series, parallel, plus, minus) in table.items():
        for string in range(parallel):
            nets = [plus] + [f"{name}_{string}_{step}" for step in range(1, series)] + [minus]
            for step in range(series):
                label = f"{name}_{string}_{step}" if series * parallel > 1 else name
                devices.append(Device(label, "poly_resistor", kit.model("poly_resistor"),
                                      {"plus": nets[step], "minus": nets[step + 1], "b": "VSS"}, {"w": width, "l": length, "b": 0}))
    return devices


def mim_devices(kit, table):
    devices = []
    for name, (side, rows, columns, top, bottom) in table.items():
        for row in range(rows):
            for column in range(columns):
                devices.append(Device(f"{name}_{row}_{column}", "mim", kit.model("mim"), {"plus": top, "minus": bottom}, {"w": side, "l": side}))
    return devices


def schematic(kit, mos=MOS, resistors=RESISTORS, mims=MIMS):
    devices = mos_devices(kit, mos) + resistor_devices(kit, resistors) + mim_devices(kit, mims)
    names = [device.name for device in devices]
    for name in names:
        if names.count(name) > 1:
            raise LayoutError(f"lna: device {name} is listed twice")
    return Schematic("lna", list(PORTS), devices)
