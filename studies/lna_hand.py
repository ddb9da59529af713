import cmath
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "designs" / "lna"))

import hand

NETLIST = ROOT / "build" / "lna" / "lna_sizing.spice"
RESISTOR_CARD = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "resistors_mod.lib"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
FOLDER = ROOT / "build" / "studies" / "lna_hand" / "tt"
CORNER = "tt"
FREQUENCY = 1e9
OMEGA = 2 * math.pi * FREQUENCY
RS = hand.RS
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MODELS = MOS_MODELS + ("rppd", "cap_cmim")
MOS_PARAMETERS = ["gm", "gmb", "gds", "ids", "cgs", "cgd", "cgb", "cgg", "cgsol", "cgdol", "cjs", "cjd", "sid"]
AC_NODES = ["rfin", "rfout", "xdut.va", "xdut.g1", "xdut.gn", "xdut.gp", "xdut.d1"]
ITERATIONS = 200
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# ngspice devices behind each term of (4'), and those that no term covers
TERMS = [
    ("rd", ["xrd"]),
    ("m1", ["xm1"]),
    ("inverter", ["xmn", "xmp"]),
    ("ra", ["xra"]),
    ("rl", ["xrlf_*"]),
]
UNCOVERED = [
    ("cascode", ["xmc"]),
    ("bias resistors", ["xrbn", "xrbp", "xrb1"]),
    ("switched load branches, off", ["xms1", "xms2", "xrl1_*", "xrl2_*"]),
    ("bias replicas", ["xm1r", "xmnb*", "xmnr", "xmpr", "xrdr_*"]),
    ("MIM series resistance", ["xcn_*", "xcp_*", "xcg_*", "xcr_*", "xcl1_*", "xcl2_*"]),
]

FIXTURE = """\
.param vsel1 = {mode > 0.5 ? 0 : vdd}
.param vsel2 = {mode > 1.5 ? 0 : vdd}

vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
itune vdd itune {itune}
vsel1 sel1 0 {vsel1}
vsel2 sel2 0 {vsel2}
xdut vdd 0 rfin rfout ibias itune sel1 sel2 lna
cload rfout 0 {cload}

* the source resistor is noiseless, so inoise is the amplifier's own noise referred to the source
vsource source 0 dc 0 ac 1
rsource source coupled 50 noisy=0
cblock coupled rfin 1

* idle until the output admittance is taken
iprobe 0 rfout dc 0 ac 0
"""


class StudyError(Exception):
    pass


class Device(NamedTuple):
    model: str
    nets: list
    params: dict


def corner_settings():
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        if corner["name"] == CORNER:
            return corner
    raise StudyError(f"{LIMITS} has no corner {CORNER}")


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.lower())
    if match is None:
        raise StudyError(f"{text} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


def read_devices():
    devices = {}
    inside = False
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "lna"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            model = next((word for word in words if word in MODELS), None)
            if model is None:
                raise StudyError(f"{words[0]} is not a kit device")
            position = words.index(model)
            params = dict(word.lower().split("=", 1) for word in words[position + 1:] if "=" in word)
            devices[words[0].lower()] = Device(model, [net.lower() for net in words[1:position]], params)
    if not devices:
        raise StudyError(f"no lna subcircuit in {NETLIST}")
    return devices


def rppd_card():
    path = Path(os.environ["PDK_ROOT"]) / RESISTOR_CARD
    match = re.search(r"^\.subckt rppd\b(.*?)^\.ends rppd", path.read_text(), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise StudyError(f"{path} has no rppd subcircuit")
    values = dict(re.findall(rf"(?<![\w.])(cax|cpx|lhead)=({NUMBER})(?![\w*+(])", match.group(1)))
    if len(values) < 3:
        raise StudyError(f"the rppd card in {path} no longer gives cax, cpx and lhead as numbers")
    return SimpleNamespace(ca=float(values["cax"]), cp=float(values["cpx"]), head=float(values["lhead"]))


def cascode_gate(devices):
    gate = devices["xmc"].nets[1]
    return None if gate in ("vdd", "vss") else gate


def instance(name, model):
    if model in MOS_MODELS:
        return f"n.xdut.{name}.n{model}"
    if model == "rppd":
        return f"n.xdut.{name}.nr1"
    return f"r.xdut.{name}.r1"


def deck(devices, corner):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    libraries = [("cornerMOSlv.lib", f"mos_{corner['process']}"), ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
                 ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}")]
    params = {"vdd": corner["vdd"], **corner["params"], "mode": 0}
    lines = ["* lna operating point, boost, input impedance, gain and noise at 1 GHz in high-gain mode"]
    lines += [f".lib {models / library} {section}" for library, section in libraries]
    lines += [f".temp {corner['temp']}", ".param " + " ".join(f"{name}={value}" for name, value in params.items())]
    lines += [f".include {NETLIST}", "", FIXTURE, ".control", "op", "echo section op"]

    for name, device in devices.items():
        model = device.model
        if model in MOS_MODELS:
            lines.append("print " + " ".join(f"@{instance(name, model)}[{parameter}]" for parameter in MOS_PARAMETERS))
        elif model == "rppd":
            lines.append(f"print @{instance(name, model)}[r_dc]")
        else:
            lines.append(f"print @c.xdut.{name}.c1[capacitance]")
    lines.append("print @cload[capacitance]")

    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "echo section ac"]
    gate = cascode_gate(devices)
    nodes = AC_NODES + ([f"xdut.{gate}"] if gate else [])
    lines.append("print " + " ".join(f"v({node})" for node in nodes) + " i(vsource)")

    lines += [f"noise v(rfout) vsource lin 1 {FREQUENCY:g} {FREQUENCY:g} 1", "setplot noise1", "echo section noise", "print all"]

    # the source stays in place, so the output admittance is taken with the input terminated as in the benches
    lines += ["alter @vsource[acmag] = 0", "alter @iprobe[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += ["echo section output", "print v(rfout)", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(text):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text("".join(f"osdi '{osdi / name}'\n" for name in OSDI))
    (FOLDER / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=FOLDER, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    (FOLDER / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise StudyError(f"ngspice failed with code {result.returncode}, see {FOLDER / 'run.log'}")
    return result.stdout


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(output):
    sections = {}
    section = None
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("section "):
            section = sections.setdefault(line.split()[1], {})
            continue
        match = re.fullmatch(rf"(\S.*?) = ({NUMBER})(?:,({NUMBER}))?", line)
        if section is not None and match:
            real = float(match.group(2))
            section[match.group(1).lower()] = complex(real, float(match.group(3))) if match.group(3) else real
    return Results(sections)


class Results:
    def __init__(self, sections):
        self.sections = sections

    def __call__(self, section, key):
        value = self.sections.get(section, {}).get(key)
        if value is None or not cmath.isfinite(value):
            raise StudyError(f"ngspice gave no value for {key} in its {section} output")
        return value


class Circuit:
    def __init__(self, devices, results):
        self.devices = devices
        self.results = results

    def matching(self, pattern):
        names = [name for name in self.devices if name == pattern or (pattern.endswith("*") and name.startswith(pattern[:-1]))]
        if not names:
            raise StudyError(f"the netlist has no device {pattern}")
        return names

    def mos(self, name, parameter):
        return self.results("op", f"@{instance(name, self.devices[name].model)}[{parameter}]")

    def gate(self, name):
        return self.mos(name, "cgg") + self.mos(name, "cgsol") + self.mos(name, "cgdol")

    def gate_drain(self, name):
        return self.mos(name, "cgd") + self.mos(name, "cgdol")

    def gate_source(self, name):
        return self.mos(name, "cgs") + self.mos(name, "cgsol")

    def drain(self, name):
        return self.mos(name, "cjd") + self.gate_drain(name)

    def resistance(self, pattern):
        return sum(self.results("op", f"@{instance(name, 'rppd')}[r_dc]") for name in self.matching(pattern))

    def capacitance(self, pattern):
        return sum(self.results("op", f"@c.xdut.{name}.c1[capacitance]") for name in self.matching(pattern))

    def substrate(self, name, card):
        params = self.devices[name].params
        if spice_number(params.get("b", "0")):
            raise StudyError(f"{name} has bends, and only straight rppd segments are modelled")
        return 2 * hand.rppd_end_capacitance(spice_number(params["w"]), spice_number(params["l"]), card.ca, card.cp, card.head)

    def strings(self, pattern, card):
        # segments are named string_index
        groups = {}
        for name in self.matching(pattern):
            groups.setdefault(name.rsplit("_", 1)[0], []).append(name)
        return [(sum(self.resistance(name) for name in names), sum(self.substrate(name, card) for name in names), len(names))
                for names in groups.values()]

    def noise(self, pattern):
        # the base entry of a device is its total, its suffixed parts are not added again
        names = self.matching(pattern)
        return sum(self.results("noise", f"onoise_{instance(name, self.devices[name].model)}") ** 2 for name in names)


def small_signal_model(circuit, temperature, card):
    jw = 1j * OMEGA
    model = SimpleNamespace()

    # passives
    model.CN, model.CP, model.CG, model.CR = (circuit.capacitance(array) for array in ("xcn_*", "xcp_*", "xcg_*", "xcr_*"))
    model.RD, model.RA = circuit.resistance("xrd"), circuit.resistance("xra")
    model.RL = hand.parallel(*(resistance for resistance, _, _ in circuit.strings("xrlf_*", card)))
    model.RBN, model.RBP, model.RB1 = circuit.resistance("xrbn"), circuit.resistance("xrbp"), circuit.resistance("xrb1")

    # transistors
    mos = circuit.mos
    model.gm1, model.gmb1, model.gds1, model.sid1 = (mos("xm1", name) for name in ("gm", "gmb", "gds", "sid"))
    model.gmn, model.gmp = mos("xmn", "gm"), mos("xmp", "gm")
    model.sidn, model.sidp = mos("xmn", "sid"), mos("xmp", "sid")
    model.gm_cascode = mos("xmc", "gm") + mos("xmc", "gmb")
    model.RDS = 1 / (mos("xmn", "gds") + mos("xmp", "gds"))
    model.CGD = circuit.gate_drain("xmn") + circuit.gate_drain("xmp")
    model.CDS = mos("xmn", "cjd") + mos("xmp", "cjd")
    model.gamma = [mos(name, "sid") / (4 * hand.BOLTZMANN * temperature) / mos(name, "gm") for name in ("xm1", "xmn", "xmp")]

    # replica node VR
    model.ZVR = 1 / (mos("xmpr", "gm") + mos("xmpr", "gds") + mos("xmnr", "gds") + jw * model.CR)

    # gate nodes of MN, MP and M1
    gate_n = jw * (model.CN + circuit.gate("xmn")) + 1 / model.RBN
    gate_p = jw * (model.CP + circuit.gate("xmp")) + 1 / model.RBP
    gate_1 = jw * (model.CG + circuit.gate("xm1")) + 1 / model.RB1
    feedback_n = jw * circuit.gate_drain("xmn")
    feedback_p = jw * circuit.gate_drain("xmp") + 1 / model.RBP

    # (1) and the dividers that feed it, solved together
    # kn solves CN / (CN + Cgg + Cgd A / kn), the array against the gate with its Miller capacitance, and kp
    # counts RBP with Cgd. RBP loads VA against GP, which moves by -kp / A of VA.
    a = hand.boost(model.gmn + model.gmp, model.RDS, model.CGD, model.CDS, 0, OMEGA)
    kg = jw * model.CG / gate_1
    for _ in range(ITERATIONS):
        model.branch = 1 / hand.rin(model.gm1, kg * a, math.inf, model.gmb1, model.gds1, model.gm_cascode)
        model.drain = model.branch / model.gm_cascode
        model.kn = (jw * model.CN - a * feedback_n) / gate_n
        model.kp = (jw * model.CP - a * feedback_p) / gate_p
        kg = jw * (model.CG - (circuit.gate_source("xm1") + circuit.gate_drain("xm1") * model.drain) / a) / gate_1
        model.GM = model.gmn * model.kn + model.gmp * model.kp
        model.load = 1 / (1 / model.RDS + 1 / (model.RA + model.ZVR) + (1 + model.kp / a) / model.RBP)
        model.CL1 = model.CG * (1 - kg)
        settled = hand.boost(model.GM, model.load, model.CGD, model.CDS, model.CL1, OMEGA)
        if abs(settled - a) < 1e-12 * abs(a):
            break
        a = settled
    else:
        raise StudyError(f"the boost did not settle in {ITERATIONS} steps")
    model.A, model.kg, model.A_gate = a, kg, kg * a
    model.A_printed = hand.boost(model.gmn + model.gmp, model.RDS, model.CGD, model.CDS, model.CL1, OMEGA)

    # coupling paths seen from RFIN
    arrays = model.CN * (1 - model.kn) + model.CP * (1 - model.kp)
    model.Yc = jw * (arrays + circuit.gate_source("xm1") * (1 + model.A_gate) + mos("xm1", "cjs"))

    # cascode
    # D1 holds the junctions and overlaps of M1 and MC, with the gates of both taken as AC ground. At 1 GHz
    # they shunt M1's output, so the cascode's output impedance turns capacitive.
    source = 1 / (1 / RS + 1 / model.RD)
    m1_out = 1 / model.gds1 + source * (1 + abs(hand.transconductance(model.gm1, model.A_gate, model.gmb1)) / model.gds1)
    cascode_out = 1 / mos("xmc", "gds")
    model.rout = m1_out + cascode_out * (1 + model.gm_cascode * m1_out)
    model.CD1 = mos("xm1", "cjd") + circuit.gate_drain("xm1") + mos("xmc", "cjs") + circuit.gate_source("xmc")
    d1 = 1 / (1 / m1_out + jw * model.CD1)
    model.zout = d1 + cascode_out * (1 + model.gm_cascode * d1)

    # output node
    model.parts = {
        "cload": jw * circuit.results("op", "@cload[capacitance]"),
        "cascode drain": jw * circuit.drain("xmc"),
        "cascode output": 1 / model.zout,
    }
    fixed = [hand.string(*string, OMEGA) for string in circuit.strings("xrlf_*", card)]
    model.parts["fixed branch"] = sum(own for own, _ in fixed) - 1 / model.RL

    # off branches, each string and MIM from RFOUT to the switch's drain
    for index in (1, 2):
        ports = [hand.string(*string, OMEGA) for string in circuit.strings(f"xrl{index}_*", card)]
        bridge = jw * circuit.capacitance(f"xcl{index}_*")
        switch = jw * circuit.drain(f"xms{index}") + mos(f"xms{index}", "gds")
        own = sum(own for own, _ in ports) + bridge
        mutual = sum(mutual for _, mutual in ports) - bridge
        model.parts[f"branch {index}"] = hand.loaded(own, mutual, switch)

    model.shunt = sum(model.parts.values())
    model.Yout = 1 / model.RL + model.shunt
    model.segments = {(spice_number(circuit.devices[name].params["w"]), spice_number(circuit.devices[name].params["l"])):
                      circuit.substrate(name, card) for name in circuit.matching("xrl*")}

    # impedance at VA for the noise of the inverter and RA
    # With RFIN held the gates still follow VA through CGD and RBP, and the inverter answers.
    y_va = 1 / model.RDS + 1 / (model.RA + model.ZVR) + 1 / model.RBP + jw * (model.CGD + model.CDS + model.CL1)
    y_va += (model.gmn - feedback_n) * feedback_n / gate_n + (model.gmp - feedback_p) * feedback_p / gate_p
    model.za = kg / y_va
    return model


def hand_figures(model, temperature):
    figures = {"kn": model.kn, "kp": model.kp, "kg": model.kg, "drain": model.drain}
    figures["Cout"], figures["Rout"] = model.Yout.imag / OMEGA, 1 / model.Yout.real
    a = model.A_gate

    figures["A"] = (model.A_printed, model.A)
    derived = hand.rin(model.gm1, a, model.RD, model.gmb1, model.gds1, model.gm_cascode)
    figures["Zin"] = (hand.rin_printed(model.gm1, a, model.RD), 1 / (1 / derived + model.Yc))

    # the cascode hands on M1's whole branch current, so the branch conductance of (2') drives the load
    derived = hand.gain(model.branch, 0, model.RL, shunt=model.shunt)
    figures["G0"] = (hand.gain_printed(model.gm1, a, model.RL), derived)

    # F is referred to T0 while every device sits at the simulation temperature, so the densities are
    # taken in units of 4kT0 and the resistor terms are scaled by T / T0. RA is passed as the resistance
    # whose noise current equals that of RA in series with ZVR.
    terms = hand.noise(model.gm1, abs(model.GM), a, model.RD, model.RL, ra=abs(model.RA + model.ZVR) ** 2 / model.RA, rs=RS,
                       gmb1=model.gmb1, sid1=model.sid1, sid_aux=model.sidn + model.sidp, za=model.za, temperature=hand.T0)
    ratio = temperature / hand.T0
    terms = hand.Noise(rd=terms.rd * ratio, m1=terms.m1, inverter=terms.inverter, ra=terms.ra * ratio, rl=terms.rl * ratio)
    printed = hand.noise_factor_printed(model.gm1, abs(model.GM), a, model.RD, model.RL, gamma=model.gamma[0])
    figures["F"] = (printed, terms.factor)
    return figures, terms


def simulated_figures(results, gate):
    vin = results("ac", "v(rfin)")
    va = results("ac", "v(xdut.va)")
    figures = {
        "A": -va / vin,
        "kn": results("ac", "v(xdut.gn)") / vin,
        "kp": results("ac", "v(xdut.gp)") / vin,
        "kg": results("ac", "v(xdut.g1)") / va,
        "drain": results("ac", "v(xdut.d1)") / vin,
        "Zin": vin / -results("ac", "i(vsource)"),
        "G0": results("ac", "v(rfout)") / vin,
        "F": 1 + results("noise", "inoise_spectrum") ** 2 / (4 * hand.BOLTZMANN * hand.T0 * RS),
        "Yout": 1 / results("output", "v(rfout)"),
    }
    if gate:
        figures["gate"] = results("ac", f"v(xdut.{gate})") / results("ac", "v(xdut.d1)")
    return figures


def percent(value, reference):
    return 100 * (value / reference - 1)


def step(value, reference):
    return value - reference


def degrees(value):
    return math.degrees(cmath.phase(value))


def signed(value, unit):
    return f"{value:+.1f} {unit}" if unit in ("%", "deg") else f"{value:+.2f} {unit}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def figure_rows(values, ngspice):
    rows = []

    def compared(quantity, printed, derived, simulated, form, difference, unit, tolerance=None):
        differences = [difference(printed, simulated), difference(derived, simulated)]
        holds = " / ".join("yes" if abs(value) <= tolerance else "no" for value in differences) if tolerance else "–"
        limit = f"{tolerance:g} {unit}" if tolerance else "–"
        rows.append([quantity, form.format(printed), form.format(derived), form.format(simulated),
                     " / ".join(signed(value, unit) for value in differences), limit, holds])

    def checked(quantity, derived, simulated, form):
        difference = signed(percent(derived, simulated), "%")
        rows.append([quantity, "–", form.format(derived), form.format(simulated), difference, "–", "–"])

    a_printed, a_derived = values["A"]
    z_printed, z_derived = values["Zin"]
    g_printed, g_derived = values["G0"]
    f_printed, f_derived = values["F"]

    compared("\\|A\\|", abs(a_printed), abs(a_derived), abs(ngspice["A"]), "{:.2f}", percent, "%", 10)
    compared("arg A (deg)", degrees(a_printed), degrees(a_derived), degrees(ngspice["A"]), "{:.1f}", step, "deg")
    checked("\\|kn\\| = \\|v(GN)/v(RFIN)\\|", abs(values["kn"]), abs(ngspice["kn"]), "{:.3f}")
    checked("\\|kp\\| = \\|v(GP)/v(RFIN)\\|", abs(values["kp"]), abs(ngspice["kp"]), "{:.3f}")
    checked("\\|kg\\| = \\|v(G1)/v(VA)\\|", abs(values["kg"]), abs(ngspice["kg"]), "{:.3f}")
    checked("\\|v(D1)/v(RFIN)\\|", abs(values["drain"]), abs(ngspice["drain"]), "{:.2f}")
    if "gate" in ngspice:
        rows.append(["\\|v(gate of MC)/v(D1)\\|", "–", "0", f"{abs(ngspice['gate']):.3f}", "–", "–", "–"])
    compared("Rin (ohm)", z_printed.real, z_derived.real, ngspice["Zin"].real, "{:.1f}", percent, "%", 10)
    compared("\\|Zin\\| (ohm)", abs(z_printed), abs(z_derived), abs(ngspice["Zin"]), "{:.1f}", percent, "%")
    compared("G0 (dB)", hand.db(g_printed), hand.db(g_derived), hand.db(ngspice["G0"]), "{:.2f}", step, "dB", 1)
    checked("Cout (fF)", values["Cout"] * 1e15, ngspice["Yout"].imag / OMEGA * 1e15, "{:.1f}")
    checked("RFOUT to ground (ohm)", values["Rout"], 1 / ngspice["Yout"].real, "{:.0f}")
    compared("NF (dB)", hand.nf_db(f_printed), hand.nf_db(f_derived), hand.nf_db(ngspice["F"]), "{:.2f}", step, "dB", 1)
    return rows


def noise_shares(circuit, results, factor):
    total = results("noise", "onoise_spectrum") ** 2
    return lambda names: (factor - 1) * sum(circuit.noise(name) for name in names) / total


def noise_rows(circuit, share, terms, factor):
    rows = []
    covered = set()
    for term, patterns in TERMS + UNCOVERED:
        names = [name for pattern in patterns for name in circuit.matching(pattern)]
        covered.update(names)
        simulated = share(names)
        devices = ", ".join(pattern.upper().replace("*", "\\*") for pattern in patterns)
        if hasattr(terms, term):
            derived = getattr(terms, term)
            rows.append([term, f"{derived:.4f}", f"{simulated:.4f}", signed(percent(derived, simulated), "%"), devices])
        else:
            rows.append([term, "–", f"{simulated:.4f}", "–", devices])
    others = [name for name in circuit.devices if name not in covered]
    if others:
        rows.append(["other", "–", f"{share(others):.4f}", "–", ", ".join(name.upper() for name in others)])
    difference = signed(percent(terms.factor - 1, factor - 1), "%")
    rows.append(["F - 1", f"{terms.factor - 1:.4f}", f"{factor - 1:.4f}", difference, "all"])
    return rows


def refinement_rows(circuit, model, values, ngspice, share, temperature):
    rows = []
    g0 = hand.db(ngspice["G0"])

    own = hand.db(hand.gain(model.gm1, model.A_gate, model.RL, model.gmb1, shunt=model.shunt))
    rows.append(["G0 (dB), (3') with gm1 (1 + A) + gmb1 in place of the branch conductance", f"{own:.2f}", f"{g0:.2f}",
                 signed(own - g0, "dB")])
    loaded = hand.db(model.branch / ngspice["Yout"])
    rows.append(["G0 (dB), (3') with the simulated output admittance", f"{loaded:.2f}", f"{g0:.2f}", signed(loaded - g0, "dB")])

    # M1's noise current leaves RFIN through every path there, not through RD alone
    g = hand.transconductance(model.gm1, model.A_gate, model.gmb1) + model.gds1
    m1 = model.sid1 / (4 * hand.BOLTZMANN * hand.T0) * abs(1 + RS * (1 / model.RD + model.Yc)) ** 2 / (abs(g) ** 2 * RS)
    simulated = share(circuit.matching("xm1"))
    rows.append(["m1, with 1 + Rs (1/RD + Yc) and gm1 (1 + A) + gmb1 + gds1", f"{m1:.4f}", f"{simulated:.4f}",
                 signed(percent(m1, simulated), "%")])

    # RL's noise is referred through the signal's own path, the derived Zin and the branch conductance
    rl = abs(1 + RS / values["Zin"][1]) ** 2 / (abs(model.branch) ** 2 * model.RL * RS) * temperature / hand.T0
    simulated = share(circuit.matching("xrlf_*"))
    rows.append(["rl, with 1 + Rs / Zin and the branch conductance", f"{rl:.4f}", f"{simulated:.4f}",
                 signed(percent(rl, simulated), "%")])
    return rows


def complex_text(value, scale, digits, unit=""):
    value *= scale
    sign = "+" if value.imag >= 0 else "-"
    return f"{value.real:.{digits}f} {sign} {abs(value.imag):.{digits}f}j {unit}".rstrip()


def model_rows(model):
    branch = abs(model.branch / hand.transconductance(model.gm1, model.A_gate, model.gmb1))
    return [
        ["RD, RA", f"{model.RD:.1f}, {model.RA:.1f} ohm"],
        ["RL, fixed branch", f"{model.RL:.1f} ohm"],
        ["RBN, RBP, RB1", f"{model.RBN:.0f}, {model.RBP:.0f}, {model.RB1:.0f} ohm"],
        ["CN, CP, CG, CR", f"{model.CN * 1e12:.3f}, {model.CP * 1e12:.3f}, {model.CG * 1e12:.3f}, {model.CR * 1e12:.3f} pF"],
        ["gm1, gmb1, gds1", f"{model.gm1 * 1e3:.3f}, {model.gmb1 * 1e3:.3f}, {model.gds1 * 1e3:.3f} mS"],
        ["gm + gmb of the cascode", f"{model.gm_cascode * 1e3:.3f} mS"],
        ["gmn, gmp", f"{model.gmn * 1e3:.2f}, {model.gmp * 1e3:.2f} mS"],
        ["RDS", f"{model.RDS:.1f} ohm"],
        ["CGD, CDS", f"{model.CGD * 1e15:.1f}, {model.CDS * 1e15:.1f} fF"],
        ["CL1 = CG (1 - kg)", complex_text(model.CL1, 1e15, 1, "fF")],
        ["ZVR", complex_text(model.ZVR, 1, 1, "ohm")],
        ["load at VA", complex_text(model.load, 1, 1, "ohm")],
        ["GM = gmn kn + gmp kp", complex_text(model.GM, 1e3, 2, "mS")],
        ["A at the gate of M1", complex_text(model.A_gate, 1, 2)],
        ["M1 branch conductance / (gm1 (1 + A) + gmb1)", f"{branch:.3f}"],
        ["Yc, coupling paths at RFIN", complex_text(model.Yc, 1e3, 2, "mS")],
        ["za, VA to the gate of M1", complex_text(model.za, 1, 1, "ohm")],
        ["rout", f"{model.rout / 1e3:.1f} kohm"],
        ["capacitance at D1", f"{model.CD1 * 1e15:.1f} fF"],
        ["cascode output impedance at 1 GHz", complex_text(model.zout, 1e-3, 1, "kohm")],
        *[[f"rppd segment {w * 1e6:g} x {l * 1e6:g} um to the substrate", f"{capacitance * 1e15:.3f} fF, half at either end"]
          for (w, l), capacitance in model.segments.items()],
        ["Cout: " + ", ".join(model.parts),
         ", ".join(f"{part.imag / OMEGA * 1e15:.1f}" for part in model.parts.values()) + " fF"],
        ["cascode output, branch 1, branch 2 to ground at RFOUT",
         ", ".join(f"{1 / model.parts[part].real / 1e3:.1f}" for part in ("cascode output", "branch 1", "branch 2")) + " kohm"],
        ["gamma = sid / (4kT gm) of M1, MN, MP", ", ".join(f"{gamma:.3f}" for gamma in model.gamma)],
    ]


def main():
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set")
    if not shutil.which("ngspice"):
        raise StudyError("ngspice is not on PATH")
    if not NETLIST.exists():
        raise StudyError(f"{NETLIST} is missing, run make lna first")

    corner = corner_settings()
    temperature = corner["temp"] + 273.15
    devices = read_devices()
    results = parse(simulate(deck(devices, corner)))
    circuit = Circuit(devices, results)

    model = small_signal_model(circuit, temperature, rppd_card())
    values, terms = hand_figures(model, temperature)
    ngspice = simulated_figures(results, cascode_gate(devices))
    share = noise_shares(circuit, results, ngspice["F"])

    print(f"# lna hand analysis, {CORNER}, high-gain mode, {FREQUENCY / 1e9:g} GHz\n")
    header = ["quantity", "hand (printed)", "hand (derived)", "ngspice", "difference", "tolerance", "holds"]
    print(table(header, figure_rows(values, ngspice)))
    print("\nDifferences and holds read printed / derived. V_IIP3 of (5) is not compared, as no linearity bench exists yet.\n")
    rows = noise_rows(circuit, share, terms, ngspice["F"])
    print(table(["term", "hand (4')", "ngspice", "difference", "ngspice devices"], rows))
    print()
    rows = refinement_rows(circuit, model, values, ngspice, share, temperature)
    print(table(["beyond (3') and (4')", "hand", "ngspice", "difference"], rows))
    print()
    print(table(["model value", "at the operating point"], model_rows(model)))

if __name__ == "__main__":
    try:
        main()
    except (StudyError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"lna_hand: {error}", file=sys.stderr)
        sys.exit(1)
