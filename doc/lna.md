# LNA on SG13G2

The LNA is an inductorless, single-ended, gm-boosted common-gate amplifier for 0.46 to 2.2 GHz at 1.2 V. M1 takes the input at its source on RFIN and drives RFOUT through a cascode. An inverter (MN over MP) amplifies RFIN through two MIM coupling arrays and drives M1's gate through a third, so the input sees gm1(1 + A). RD carries M1's current from RFIN to VSS. The load is an RL bank with a fixed branch and two branches switched at the VDD end by PMOS switches, which sets three gain modes 6 dB apart. The schematic exists and is signed off on its own at every locked corner. The layout is not drawn yet.

The devices and their sizes are listed once, in `designs/lna/sizing.py`, and `make lna` writes `build/lna/lna.spice` (and the CDL form `lna.cdl`) from that list with the olotiler netlister. The layout generator will place the same list.

## Pins

| pin | direction | description |
| --- | --- | --- |
| VDD | supply | 1.2 V, 1.14 to 1.26 V |
| VSS | supply | ground and substrate |
| RFIN | input | 50 ohm RF input at M1's source, 0.20 V DC at tt, to be AC coupled off chip |
| RFOUT | output | RF output into cload (50 fF), 0.87 V DC at tt in high-gain mode, to be AC coupled |
| IBIAS | input | 10 uA drawn from VDD into the pin, 20 times this flows in M1 |
| ITUNE | input | 10 uA drawn from VDD into the pin, sets the inverter current and so the boost A |
| SEL1, SEL2 | input | mode controls on the 1.2 V domain, a switch is on when its input is low |

| mode | SEL1 | SEL2 | load at VDD |
| --- | --- | --- | --- |
| 0, high gain | VDD | VDD | fixed branch |
| 1, medium gain | 0 | VDD | fixed branch and branch 1 |
| 2, low gain | 0 | 0 | all three branches |

## Circuit

| device | type | size | nets (d g s or plus minus) | role |
| --- | --- | --- | --- | --- |
| M1 | sg13_lv_nmos | 20 x 2.25 / 0.13 um | D1 G1 RFIN | common-gate input device |
| MC | sg13_lv_nmos | 5 x 2 / 0.13 um | RFOUT VDD D1 | cascode, gate on VDD |
| MN | sg13_lv_nmos | 60 x 2 / 0.13 um | VA GN VSS | inverter, NMOS half |
| MP | sg13_lv_pmos | 150 x 2 / 0.13 um | VA GP VDD | inverter, PMOS half |
| MS1, MS2 | sg13_lv_pmos | 5 x 2 and 4 x 2 / 0.13 um | T1 SEL1 VDD, T2 SEL2 VDD | load switches |
| M1R | sg13_lv_nmos | 1 x 2.25 / 0.13 um | IBIAS IBIAS SR | replica of M1, diode |
| MNB | sg13_lv_nmos | 1 x 1.1 / 0.13 um | ITUNE ITUNE VSS | bias copy of MN, diode |
| MNR, MPR | sg13_lv_nmos, sg13_lv_pmos | 2.4 and 4.0 / 0.13 um | VR ITUNE VSS, VR VR VDD | replica of the inverter at 1/50, holds VR at VA's DC level |
| RD | rppd | 2 x 8 um, 1.07 kohm | RFIN VSS | carries M1's current, sets the match with M1 |
| RDR | rppd | 20 segments of 2 x 8 um in series | SR VSS | replica of RD |
| RA | rppd | 2 x 5 um, 0.68 kohm | VA VR | inverter load, sets A |
| RLF, RL1, RL2 | rppd | segments of 2 x 2.4 um (0.35 kohm): 5 in series, 2 strings of 5, 1 | VDD RFOUT, T1 RFOUT, T2 RFOUT | RL bank, fixed and switched branches |
| RBN, RBP, RB1 | rppd | 0.5 x 40 um, 20 kohm | ITUNE GN, VA GP, IBIAS G1 | gate bias resistors |
| CN, CP | cap_cmim | 4 x 4 units of 14 and 16 um, 4.7 and 6.1 pF | GN RFIN, GP RFIN | coupling of RFIN to the inverter |
| CG | cap_cmim | 2 x 2 units of 10 um, 0.6 pF | G1 VA | coupling of the inverter to M1's gate |
| CR | cap_cmim | 4 x 4 units of 10 um, 2.4 pF | VR VSS | decoupling of RA's far end |

Resistances are at tt. M1's gate is biased from the diode M1R through RB1, and M1R sits on RDR, 20 times RD, so M1 carries 20 times IBIAS at the current density of its replica. MN's gate is biased from the diode MNB through RBN, and MP's gate from the inverter output through RBP, so the output settles where MP carries MN's current. RA runs from the inverter output to VR, which the 1/50 replica MNR and MPR holds at the output's own DC level and CR decouples, so no DC current flows in RA.

The design departs from the plan in three places, each for the NF at ss_hot and the power at ff_cold. A is near 7.5 at tt instead of 5, because the coupling arrays lose about 15 % of the input to the inverter's Miller capacitance and a higher RA restores the boost at less current than a wider inverter. The fixed branch is 1.73 kohm rather than 1 kohm and M1 carries 0.19 mA rather than 0.3 mA, which keeps the same 0.33 V across the load and lowers the load's share of the noise. The pole of A lies near 3 GHz rather than above 6 GHz, so A falls by about a quarter from 0.46 to 2.2 GHz, and S11 still holds over the band.

## Results on the schematic

Each figure is the worst over the modes of its row, from `signoff run signoff/lna.toml` on the schematic of this sizing.

| row | limit | tt | ss_hot | ff_cold | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| s11, dB | at most -10 | -16.28 | -17.63 | -12.19 | -16.06 | -16.43 |
| gain at 1 GHz, dB | at least 20 | 28.64 | 25.76 | 31.52 | 28.87 | 28.68 |
| nf at 1 GHz, dB | at most 4 | 2.954 | 3.863 | 2.105 | 2.926 | 2.949 |
| step_hm, dB | 5 to 7 | 6.122 | 5.996 | 6.153 | 6.240 | 6.022 |
| step_ml, dB | 5 to 7 | 6.122 | 5.602 | 6.657 | 6.282 | 6.002 |
| k | above 1 | 31.08 | 34.80 | 28.26 | 33.50 | 29.45 |
| delta | at most 1 | 0.5031 | 0.5466 | 0.5030 | 0.5083 | 0.5035 |
| power, mW | at most 2.4 | 1.960 | 1.601 | 2.311 | 1.973 | 1.942 |
| gain_band (stretch), dB | at least 20 | 22.04 | 19.30 | 24.76 | 22.26 | 22.08 |

The two 30-sample step rows hold at tt (step_hm 6.06 to 6.16 dB, step_ml 6.04 to 6.23 dB). The project's rows over mismatch at ss_hot and ff_cold do not all hold: power_mc reaches 2.75 mW and nf_mc 4.24 dB, because the inverter's bias copy MNB is 1/109 of MN and its mismatch moves the inverter current. s11_mc (-11.37 dB) and gain_mc (24.83 dB) hold. The stretch row nf_low (2 dB) is missed at every corner.

| operating point, high gain | tt | ss_hot | ff_cold | sf | fs |
| --- | --- | --- | --- | --- | --- |
| M1 current, uA | 190.6 | 167.8 | 213.3 | 188.5 | 193.1 |
| inverter current, uA | 1393 | 1193 | 1565 | 1405 | 1376 |
| RFIN, V | 0.204 | 0.163 | 0.248 | 0.201 | 0.206 |
| M1 VDS, V | 0.330 | 0.307 | 0.348 | 0.311 | 0.351 |
| cascode VDS, V | 0.337 | 0.405 | 0.264 | 0.362 | 0.310 |
| inverter output, V | 0.688 | 0.605 | 0.769 | 0.720 | 0.654 |

## Testbenches

Every deck feeds IBIAS and ITUNE from `{ibias}` and `{itune}`, loads RFOUT with `{cload}` and sets SEL1 and SEL2 from `{mode}`. Each RF bench reaches RFIN, and RFOUT where a port sits, through an ideal 1 F DC block, because RFIN carries M1's source DC. Every bench prints `m1_current_ua`.

| bench | deck | analysis | figures |
| --- | --- | --- | --- |
| sp | benches/lna/sp.sp | .sp, 30 points from 0.46 to 2.2 GHz on a copy whose output sees cload alone, then 600 points from 10 MHz to 6 GHz on the two-port written by `wrs2p`, read by benches/lna/sparam.py | s11_max_db, k_min, delta_max |
| ac | benches/lna/ac.sp | .ac from a 50 ohm source | gain_1g_db, gain_min_db (0.46 to 2.2 GHz), bw3db_ghz (the highest frequency 3 dB below the gain at 1 GHz), boost_0g46, boost_1g, boost_2g2 (\|v(VA)/v(RFIN)\|) |
| noise | benches/lna/noise.sp | .noise at 1 GHz with a noiseless 50 ohm source resistor, F = 1 + inoise²/(4 k 290 K 50 ohm) | nf_1g_db, and the share of the output noise of M1, MN, MP, RD and RA in percent |
| steps | benches/lna/steps.sp | .ac at 1 GHz in modes 0, 1 and 2 by `alterparam` | step_hm_db, step_ml_db and the three gains |
| op | benches/lna/op.sp | .op | power_mw, inverter_current_ua, and the headroom figures of the table above |

At ss_hot the output noise comes from MP (35 %), MN (24 %), M1 (15 %), RD (5 %), RA (3 %) and the load, which is the rest with the cascode and the bias resistors. The boost against ITUNE is run by `studies/lna_boost.sh`. At tt, ITUNE from 4 to 20 uA moves A at 1 GHz from 5.7 to 8.9 and the gain at 1 GHz from 26.5 to 30.0 dB.

The hand analysis of the paper's equations against these benches is in doc/hand_analysis.md.

Note that the rppd model (r3_cmc) prints a warning at the operating point that the voltage from a resistor's terminals to its bulk exceeds its vmax, for the resistors whose nodes sit highest above VSS (the load bank, RA and the gate bias resistors). The bulk of every rppd is VSS, as in the layout, and the warning is left standing.

## Not done yet

The layout, extraction, the linearity benches (two-tone and compression), the step rows over the band, the corner crossings and the views are not built. The bias copy of the inverter is mended in the work on mismatch. Each open item is a row of `signoff/pending`.
