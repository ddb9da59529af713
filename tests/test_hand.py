import cmath
import math

import pytest

import hand

# A = 25 mS x 200 ohm = 5
GM = 25e-3
LOAD = 200.0

# G = 2.5 mS x 6 = 15 mS and 1/RD = 5 mS, so Rin = 50 ohm
MATCH = dict(gm1=2.5e-3, gm=GM, a=5, rd=200, rl=1000)


def test_boost():
    assert hand.boost(GM, load_resistance=LOAD) == pytest.approx(5)


def test_boost_pole():
    # CDS + CL1 = 1 pF on 200 ohm, pole at 5e9 rad/s
    a = hand.boost(GM, LOAD, cds=0.4e-12, cl1=0.6e-12, omega=5e9)
    assert hand.db(a) == pytest.approx(hand.db(5) - 10 * math.log10(2))
    assert math.degrees(cmath.phase(a)) == pytest.approx(-45)


def test_boost_zero():
    # CGD = 10 fF, zero at GM/CGD = 2.5e12 rad/s, pole at 5e11 rad/s
    # A = 5 (1 - j) / (1 + 5j) = 5 (-4 - 6j) / 26
    a = hand.boost(GM, LOAD, cgd=10e-15, omega=2.5e12)
    assert a == pytest.approx(5 * (-4 - 6j) / 26)


def test_rin():
    # printed 1 / (2.5m x 6 x (1 - 1/1.25)) = 1 / (0.015 x 0.2) = 333.3 ohm
    # derived 1 / (0.015 + 0.002) = 58.82 ohm
    assert hand.rin_printed(2.5e-3, 5, 500) == pytest.approx(1000 / 3)
    assert hand.rin(2.5e-3, 5, 500) == 1 / (2.5e-3 * 6 + 1 / 500)
    assert hand.rin(2.5e-3, 5, 500) == pytest.approx(58.82, abs=0.005)

    # gds1 = 1 mS behind a 10 mS cascode, M1 alone 1.1 / 0.016 = 68.75 ohm
    assert hand.rin(2.5e-3, 5, 500, gds1=1e-3, gm_cascode=10e-3) == pytest.approx(hand.parallel(68.75, 500))


def test_gain():
    # 2.5m x 1000 x 6 = 15, 23.52 dB
    assert hand.gain_printed(2.5e-3, 5, 1000) == pytest.approx(15)
    assert hand.gain(2.5e-3, 5, 1000) == pytest.approx(15)
    assert hand.db(hand.gain(2.5e-3, 5, 1000)) == pytest.approx(23.52, abs=0.005)

    # rout = RL halves it, Cout takes 3 dB off at 1/(RL Cout)
    assert hand.gain(2.5e-3, 5, 1000, rout=1000) == pytest.approx(7.5)
    assert abs(hand.gain(2.5e-3, 5, 1000, cout=1e-12, omega=1e9)) == pytest.approx(15 / math.sqrt(2))


def test_gain_shunt():
    # a further 1 mS at RFOUT halves it like rout = RL
    assert hand.gain(2.5e-3, 5, 1000, shunt=1e-3) == pytest.approx(7.5)
    assert abs(hand.gain(2.5e-3, 5, 1000, shunt=1j * 1e9 * 1e-12)) == pytest.approx(15 / math.sqrt(2))


def test_rppd_end_capacitance():
    # SG13G2 card: 0.5 x (2.4 + 0.86) x 2 = 3.26 um^2 at 90 aF, 2.4 + 0.86 + 2 = 5.26 um at 25 aF
    # 293.4 + 131.5 = 424.9 aF at each end, 0.85 fF a segment
    end = hand.rppd_end_capacitance(2e-6, 2.4e-6, ca=90e-18, cp=25e-18, head=0.86e-6)
    assert end == pytest.approx(424.9e-18, rel=1e-3)


def test_string():
    # one segment keeps its halves at its ends
    own, mutual = hand.string(345, 0.85e-15, 1, omega=1e9)
    assert own == pytest.approx(1 / 345 + 1j * 1e9 * 0.425e-15)
    assert mutual == pytest.approx(-1 / 345)

    # six segments, 5.1 fF: own 73/216 C = 1.7236 fF, mutual 35/216 C = 0.8264 fF
    own, mutual = hand.string(2070, 5.1e-15, 6, omega=1e9)
    assert own.real == pytest.approx(1 / 2070)
    assert own.imag / 1e9 == pytest.approx(1.7236e-15, rel=1e-3)
    assert mutual.imag / 1e9 == pytest.approx(0.8264e-15, rel=1e-3)

    # a long string tends to C/3 and C/6
    own, mutual = hand.string(1000, 1e-15, 1000, omega=1)
    assert own.imag == pytest.approx(1e-15 / 3, rel=1e-3)
    assert mutual.imag == pytest.approx(1e-15 / 6, rel=1e-3)


def test_loaded():
    # 150 fF alone in series with 50 fF, 37.5 fF
    bridge = 1j * 1e9 * 150e-15
    assert hand.loaded(bridge, -bridge, 1j * 1e9 * 50e-15) == pytest.approx(1j * 1e9 * 37.5e-15)

    # a shorted far end leaves the own admittance
    own, mutual = hand.string(2070, 5.1e-15, 6, omega=1e9)
    assert hand.loaded(own, mutual, 1e12) == pytest.approx(own)


def test_noise_terms():
    # rd 50/200 = 0.25
    # m1 2.5m x 1.25^2 / (0.015^2 x 50) = 0.00390625 / 0.01125 = 0.34722
    # inverter 25m x 200^2 x (2.5m x 1.25 / 0.015)^2 / 50 = 1000 x 0.043403 / 50 = 0.86806
    # ra 200^2 / 400 x 0.043403 / 50 = 0.086806
    # rl (1 + 0.02 x 50)^2 / (0.015^2 x 1000 x 50) = 4 / 11.25 = 0.35556
    # F = 2.90764, 4.635 dB
    terms = hand.noise(**MATCH, ra=400)
    assert terms.rd == 50 / 200
    assert terms.m1 == pytest.approx(0.0390625 / 0.1125)
    assert terms.inverter == pytest.approx(20 * (0.003125 / 0.015) ** 2)
    assert terms.ra == pytest.approx(2 * (0.003125 / 0.015) ** 2)
    assert terms.rl == pytest.approx(4 / 11.25)
    assert terms.factor == pytest.approx(2.90764, abs=1e-5)
    assert terms.nf == pytest.approx(4.635, abs=0.001)


def test_noise_closed_forms():
    # gmb1 = 0: gamma (1 + Rs/RD)^2 / (gm1 (1+A)^2 Rs) and gamma (A/(1+A))^2 (1 + Rs/RD)^2 / (GM Rs)
    terms = hand.noise(**MATCH, gamma=0.8)
    assert terms.m1 == pytest.approx(0.8 * 1.25 ** 2 / (2.5e-3 * 36 * 50))
    assert terms.inverter == pytest.approx(0.8 * (5 / 6) ** 2 * 1.25 ** 2 / (GM * 50))
    assert terms.ra == 0


def test_noise_densities():
    four_kt = 4 * hand.BOLTZMANN * hand.T0
    by_gamma = hand.noise(**MATCH, gamma=0.8)
    by_density = hand.noise(**MATCH, sid1=four_kt * 0.8 * 2.5e-3, sid_aux=four_kt * 0.8 * GM)
    assert by_density.m1 == pytest.approx(by_gamma.m1)
    assert by_density.inverter == pytest.approx(by_gamma.inverter)


def test_plain_common_gate():
    # gm1 = 1/Rs with no boost and no RD gives F = 1 + gamma + 4 Rs/RL
    terms = hand.noise(gm1=20e-3, gm=GM, a=0, rd=math.inf, rl=1000, gamma=2 / 3)
    assert terms.factor == pytest.approx(1 + 2 / 3 + 0.2)


def test_noise_printed():
    # R' = 200 || 50 = 40 ohm, 1 + G R' = 1.6
    # transistors (1000 + 400) / (1.6^2 x 36 x 50) = 1400 / 4608 = 0.30382
    # rd 0.25 / (1 + 50 x 0.015)^2 = 0.25 / 3.0625 = 0.081633
    # rl 1 / (1000 x 50 x 0.015^2) = 1 / 11.25 = 0.088889
    # F = 1.47434, 1.686 dB against 4.504 dB derived without RA
    printed = hand.noise_factor_printed(**MATCH)
    assert printed == pytest.approx(1 + 1400 / 4608 + 0.25 / 3.0625 + 1 / 11.25)
    assert hand.nf_db(printed) < hand.noise(**MATCH).nf - 2.5


def test_viip3_printed():
    # A = 1: 4/1 + 1/(2 x 0.5^2) + 1.5 x 1/(2 x 3) = 4 + 2 + 0.25 = 6.25, 1/sqrt(6.25) = 0.4
    assert hand.viip3_printed(1, iip3_cg=1, iip3_aux=0.5, iip2_cg=2, iip2_aux=3) == pytest.approx(0.4)
