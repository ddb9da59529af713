import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0


def db(x):
    return 20 * math.log10(abs(x))


def nf_db(factor):
    return 10 * math.log10(factor)


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)


# printed equations (1) to (5) of Bouchoucha et al., "A wideband sub-6GHz
# continuously tunable gm-boosted CG Low Noise Amplifier in 28 nm FD-SOI CMOS
# technology", ESSCIRC 2023, section III.A

def boost(gm, load_resistance, cgd=0.0, cds=0.0, cl1=0.0, omega=0.0):
    zero = 1 - 1j * omega * cgd / gm
    pole = 1 + 1j * omega * (cgd + cds + cl1) * load_resistance
    return gm * load_resistance * zero / pole


def rin_printed(gm1, a, rd):
    return 1 / (gm1 * (1 + a) * (1 - 1 / (gm1 * rd)))


def gain_printed(gm1, a, rl):
    return gm1 * rl * (1 + a)


def noise_factor_printed(gm1, gm, a, rd, rl, gamma=1.0, rs=RS):
    r_prime = parallel(rd, rs)
    transistors = gamma * (abs(a) ** 2 / gm + 1 / gm1) / (abs(1 + gm1 * (1 + a) * r_prime) ** 2 * abs(1 + a) ** 2 * rs)
    degeneration = (rs / rd) / abs(1 + rs * (1 + a) * gm1) ** 2
    load = 1 / (rl * rs * abs(gm1 * (1 + a)) ** 2)
    return 1 + transistors + degeneration + load


def viip3_printed(a, iip3_cg, iip3_aux, iip2_cg, iip2_aux):
    # the first term is printed with IIP3cg not squared and is kept that way
    denominator = (1 + a) ** 2 / iip3_cg + a / ((1 + a) * iip3_aux ** 2) + 1.5 * a / (iip2_cg * iip2_aux)
    return (1 / denominator) ** 0.5


# derived forms

def transconductance(gm1, a, gmb1=0.0):
    return gm1 * (1 + a) + gmb1


def rin(gm1, a, rd, gmb1=0.0, gds1=0.0, gm_cascode=math.inf):
    m1 = (transconductance(gm1, a, gmb1) + gds1) / (1 + gds1 / gm_cascode)
    return 1 / (m1 + 1 / rd)


def gain(gm1, a, rl, gmb1=0.0, rout=math.inf, cout=0.0, omega=0.0, shunt=0.0):
    zl = 1 / (1 / rl + 1 / rout + 1j * omega * cout + shunt)
    return transconductance(gm1, a, gmb1) * zl


# output node

def rppd_end_capacitance(w, l, ca, cp, head):
    # the rppd card gives each end half the body and one head, with ca in F/um^2 and cp in F/um
    area = 0.5 * (l + head) * w * 1e12
    perimeter = (l + head + w) * 1e6
    return ca * area + cp * perimeter


def string(resistance, capacitance, segments, omega):
    # Each segment holds half its capacitance at either end. The admittances are first order in
    # omega R C, which stays below 0.2 for the strings of the load bank at 1 GHz.
    end = capacitance / (2 * segments)
    own = end * (1 + (segments - 1) * (2 * segments - 1) / (3 * segments))
    mutual = end * (segments ** 2 - 1) / (3 * segments)
    return 1 / resistance + 1j * omega * own, -1 / resistance + 1j * omega * mutual


def loaded(own, mutual, load):
    return own - mutual ** 2 / (own + load)


@dataclass(frozen=True)
class Noise:
    rd: float
    m1: float
    inverter: float
    ra: float
    rl: float

    @property
    def factor(self):
        return 1 + self.rd + self.m1 + self.inverter + self.ra + self.rl

    @property
    def nf(self):
        return nf_db(self.factor)


def noise(gm1, gm, a, rd, rl, gamma=1.0, ra=math.inf, rs=RS, gmb1=0.0, gd1=None, sid1=None, sid_aux=None, za=None, temperature=T0):
    g = abs(transconductance(gm1, a, gmb1))
    gin = transconductance(gm1, a, gmb1) + 1 / rd
    four_kt = 4 * BOLTZMANN * temperature

    # densities in units of 4kT
    if sid1 is None:
        m1_density = gamma * (gm1 if gd1 is None else gd1)
    else:
        m1_density = sid1 / four_kt
    aux_density = gamma * gm if sid_aux is None else sid_aux / four_kt

    # A/GM still carries the CGD zero of (1), so pass the impedance at VA
    # itself when working near GM/CGD
    if za is None:
        za = a / gm
    through_va = abs(za) ** 2 * (gm1 * (1 + rs / rd) / g) ** 2 / rs

    return Noise(
        rd=rs / rd,
        m1=m1_density * (1 + rs / rd) ** 2 / (g ** 2 * rs),
        inverter=aux_density * through_va,
        ra=through_va / ra,
        rl=abs(1 + gin * rs) ** 2 / (g ** 2 * rl * rs),
    )
