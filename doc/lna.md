# LNA on SG13G2

The LNA is an inductorless, single-ended, gm-boosted common-gate amplifier for 0.46 to 2.2 GHz at 1.2 V. M1 takes the input at its source on RFIN and drives RFOUT through a cascode. An inverter (MN over MP) amplifies RFIN through two MIM coupling arrays and drives M1's gate through a third, so the input sees gm1(1 + A). RD carries M1's current from RFIN to VSS. The load is an RL bank with a fixed branch and two branches switched at the VDD end by PMOS switches, which sets three gain modes 6 dB apart. Each switched branch carries a MIM across its string, so that the load halves in every mode over the whole band and not at 1 GHz alone. The LNA is laid out whole and signed off on the netlist extracted from its layout, where the noise figure and the gain steps at ss_hot, and four rows of the parasitic budget, are still missed (Layout below).

The devices and their sizes are listed once, in `designs/lna/sizing.py`. `make lna` draws the layout from that list and writes `build/lna/lna.gds` with `build/lna/lna.spice` (and the CDL form `lna.cdl`), the netlist of what was placed, which is the LVS source and the schematic that the benches simulate. It also writes the list alone as the flat netlist `build/lna/lna_sizing.spice`, which the studies that probe devices use.

## Pins

| pin | direction | description |
| --- | --- | --- |
| VDD | supply | 1.2 V, 1.14 to 1.26 V |
| VSS | supply | ground and substrate |
| RFIN | input | 50 ohm RF input at M1's source, 0.21 V DC at tt, to be AC coupled off chip |
| RFOUT | output | RF output into cload (50 fF), 0.81 V DC at tt in high-gain mode, to be AC coupled |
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
| M1 | sg13_lv_nmos | 20 x 1.8 / 0.13 um | D1 G1 RFIN | common-gate input device |
| MC | sg13_lv_nmos | 7 x 2 / 0.13 um | RFOUT VC D1 | cascode |
| MN | sg13_lv_nmos | 60 x 2 / 0.13 um | VA GN VSS | inverter, NMOS half |
| MP | sg13_lv_pmos | 150 x 2 / 0.13 um | VA GP VDD | inverter, PMOS half |
| MS1, MS2 | sg13_lv_pmos | 16 x 2 and 14 x 2 / 0.13 um | T1 SEL1 VDD, T2 SEL2 VDD | load switches |
| M1R | sg13_lv_nmos | 1 x 1.8 / 0.13 um | IBIAS IBIAS SR | replica of M1, diode |
| MNB0 to MNB6 | sg13_lv_nmos | 7 in series, each 5 x 2 / 0.13 um | ITUNE ITUNE NB1, ..., NB6 ITUNE VSS | bias copy of MN, one diode of 7 devices in series |
| MNR, MPR | sg13_lv_nmos, sg13_lv_pmos | 2.4 and 4.0 / 0.13 um | VR ITUNE VSS, VR VR VDD | replica of the inverter at 1/50, holds VR at VA's DC level |
| MCA, MCB | sg13_lv_nmos | 1.5 / 0.13 um each | VC VC VCM, VCM VCM VCB | the cascode's gate bias, two diodes in series |
| RD | rppd | 2 x 8.5 um, 1.13 kohm | RFIN VSS | carries M1's current, sets the match with M1 |
| RDR | rppd | 20 segments of 2 x 8.5 um in series | SR VSS | replica of RD |
| RA | rppd | 2 x 5 um, 0.68 kohm | VA VR | inverter load, sets A |
| RLF, RL1, RL2 | rppd | segments of 2 x 2.4 um (0.35 kohm): 6 in series, 2 strings of 10, 2 strings of 5 | VDD RFOUT, T1 RFOUT, T2 RFOUT | RL bank, fixed and switched branches |
| RBN, RBP, RB1 | rppd | 0.5 x 40 um, 20 kohm | ITUNE GN, VA GP, IBIAS G1 | gate bias resistors |
| RCA, RCB | rppd | 0.5 x 18 and 0.5 x 16 um, 9.2 and 8.2 kohm | VDD VC, VCB VSS | the cascode's gate bias, ends of the divider |
| CN, CP | cap_cmim | 4 x 4 units of 20 and 22 um, 9.7 and 11.7 pF | GN RFIN, GP RFIN | coupling of RFIN to the inverter |
| CG | cap_cmim | 2 x 2 units of 16 um, 1.5 pF | G1 VA | coupling of the inverter to M1's gate |
| CR | cap_cmim | 4 x 4 units of 10 um, 2.4 pF | VR VSS | decoupling of RA's far end |
| CC | cap_cmim | 2 x 2 units of 10 um, 0.6 pF | VC VSS | decoupling of the cascode's gate |
| CL1, CL2 | cap_cmim | one unit of 9.9 and of 13.8 um, 0.15 and 0.29 pF | RFOUT T1, RFOUT T2 | branch capacitance, equal R times C in every mode |

Resistances are at tt. M1's gate is biased from the diode M1R through RB1, and M1R sits on RDR, 20 times RD, so M1 carries 20 times IBIAS at the current density of its replica. MN's gate is biased from the copy MNB0 to MNB6 through RBN, and MP's gate from the inverter output through RBP, so the output settles where MP carries MN's current. RA runs from the inverter output to VR, which the 1/50 replica MNR and MPR holds at the output's own DC level and CR decouples, so no DC current flows in RA.

MC's gate sits on VC, which RCA, MCA, MCB and RCB hold near half of VDD plus one gate-source drop, 1.126 V at tt with some 8 uA in the divider. VC follows VDD with a slope of RCB over RCA plus RCB, about 0.47, and the diodes' drop follows the threshold of M1 and MC over process and temperature, so VC is 1.094 V at ss_hot and 1.157 V at ff_cold. RCA is an eighth longer than RCB to set VC a little lower for MC at the fast crossings. CC decouples VC to VSS. A gate on VDD left MC 3 mV short of saturation at ff_cold and 85 mV short at the crossing ff, 1.14 V, 85 C with 11 uA references, and no gate voltage fixed from VSS holds both ss_hot and ff_cold (Design review, case 37). The margins are under Headroom below.

The copy of MN is seven devices of MN's own finger (2 x 0.13 um) in series, 35 fingers in all, which act as one diode of 9.1 um2 of gate. A single copy at MN's current density would be 1.1 um wide, 1/109 of MN, and its threshold mismatch alone gave the inverter current a sigma of 13 % (see Mismatch below). The stack carries ITUNE at no extra current, and with MN's finger width it tracks MN over the corners better than a copy of wider fingers does (the ratio of inverter current at ff_cold to ss_hot is 1.26, against 1.31 for the single copy).

The load holds its steps over the band because every mode has the same R times C at RFOUT. The fixed branch and the node capacitance (cload, the cascode's drain, the off switches and the bank's segments) set the high-gain pole near 0.7 GHz. Branch 1 adds about the fixed branch's conductance, and CL1 about the node's capacitance. Branch 2 adds about twice both. Each MIM sits across its string, from RFOUT to the switch node, so an off branch adds only its MIM in series with the off switch's drain. The string values allow for the on-resistance of the switches.

The design departs from the plan in three places, each for the NF at ss_hot and the power at ff_cold. A is near 8 at tt instead of 5, because a higher RA and larger coupling arrays raise the boost at less current than a wider inverter. The fixed branch is 2.07 kohm rather than 1 kohm and M1 carries 0.19 mA rather than 0.3 mA, which keeps 0.39 V across the load and lowers the load's share of the noise. The pole of A lies near 3 GHz rather than above 6 GHz, so A falls by about a quarter from 0.46 to 2.2 GHz, and S11 still holds over the band. The high-gain output pole below 1 GHz leaves the band-wide gain (the stretch row gain_band) short of 20 dB at ss_hot.

## Results on the schematic

Each figure is the worst over the modes of its row, from `studies/lna_flat.sh` (`signoff run` of signoff/lna.toml with the flat netlist of `sizing.py` as its schematic and no layout) at commit d304cb9. The placed schematic, which adds the dummies of every array, and the extracted netlist are compared under Layout.

| row | limit | tt | ss_hot | ff_cold | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| s11, dB | at most -10 | -16.37 | -18.95 | -11.18 | -15.75 | -16.38 |
| gain at 1 GHz, dB | at least 20 | 28.07 | 25.39 | 30.77 | 28.31 | 28.08 |
| nf at 1 GHz, dB | at most 4 | 2.860 | 3.719 | 2.065 | 2.838 | 2.861 |
| step_hm, dB | 5 to 7 | 6.115 | 5.692 | 6.536 | 6.145 | 6.090 |
| step_ml, dB | 5 to 7 | 6.120 | 5.841 | 6.386 | 6.155 | 6.091 |
| step_hm_band, dB | 5 to 7 | 6.216 | 5.498 | 6.649 | 6.246 | 6.193 |
| step_ml_band, dB | 5 to 7 | 6.121 | 5.666 | 6.414 | 6.159 | 6.092 |
| k | above 1 | 43.06 | 50.46 | 40.13 | 46.18 | 41.93 |
| delta | at most 1 | 0.3717 | 0.3448 | 0.4327 | 0.3816 | 0.3728 |
| power, mW | at most 2.4 | 1.903 | 1.565 | 2.185 | 1.906 | 1.878 |
| gain_band (stretch), dB | at least 20 | 20.06 | 17.48 | 22.60 | 20.27 | 20.06 |

The band rows take the step of 0.46 to 2.2 GHz that lies farthest from 6 dB. The steps at the band edges and at 1 GHz are these, from the same run.

| step, dB | tt | ss_hot | ff_cold | sf | fs |
| --- | --- | --- | --- | --- | --- |
| high to medium, 0.46 GHz | 6.216 | 6.034 | 6.417 | 6.246 | 6.193 |
| high to medium, 1 GHz | 6.116 | 5.692 | 6.536 | 6.145 | 6.090 |
| high to medium, 2.2 GHz | 6.096 | 5.498 | 6.649 | 6.133 | 6.063 |
| medium to low, 0.46 GHz | 6.083 | 5.909 | 6.264 | 6.115 | 6.060 |
| medium to low, 1 GHz | 6.120 | 5.841 | 6.386 | 6.155 | 6.091 |
| medium to low, 2.2 GHz | 6.044 | 5.666 | 6.390 | 6.103 | 5.997 |

The step tilts over the band at ss_hot and ff_cold, by -0.54 and +0.23 dB from 0.46 to 2.2 GHz. The MIMs of the branches follow the bcs and wcs capacitance corners, while cload and the device capacitance of the fixed branch's node do not, so R times C is equal in the three modes only at tt.

The rows over mismatch run 30 samples with signoff's fixed seeds, in the same run.

| row | limit | corners | worst | where |
| --- | --- | --- | --- | --- |
| power_mc, mW | at most 2.4 | ss_hot, ff_cold | 2.303 | ff_cold, low gain, sample 6 |
| nf_mc, dB | at most 4 | ss_hot, ff_cold | 3.770 | ss_hot, sample 15 |
| s11_mc, dB | at most -10 | ss_hot, ff_cold | -10.75 | ff_cold, low gain, sample 12 |
| gain_mc, dB | at least 20 | ss_hot, ff_cold | 25.10 | ss_hot, sample 15 |
| step_hm_mc, dB | 5 to 7 | tt | 6.096 to 6.131 | |
| step_ml_mc, dB | 5 to 7 | tt | 6.102 to 6.137 | |

The stretch row nf_low (2 dB) is missed at every corner.

| operating point, high gain | tt | ss_hot | ff_cold | sf | fs |
| --- | --- | --- | --- | --- | --- |
| M1 current, uA | 187.7 | 166.2 | 209.6 | 186.5 | 189.4 |
| inverter current, uA | 1341 | 1158 | 1461 | 1347 | 1317 |
| RFIN, V | 0.213 | 0.172 | 0.259 | 0.211 | 0.215 |
| M1 VDS, V | 0.282 | 0.283 | 0.272 | 0.273 | 0.290 |
| cascode VDS, V | 0.317 | 0.371 | 0.257 | 0.329 | 0.303 |
| cascode gate VC, V | 1.126 | 1.094 | 1.157 | 1.141 | 1.111 |
| inverter output, V | 0.691 | 0.607 | 0.773 | 0.723 | 0.657 |

The cascode keeps 0.26 V of VDS at ff_cold in high gain, 86 mV above its VDSAT (Headroom below), which leaves it the least room for a large signal there. No row covers high-gain compression.

## Room in NF at ss_hot

The layout's budgets together cost about 0.12 dB of NF at ss_hot, so the schematic holds nf_mc to 3.80 dB rather than 4 dB. The sizing was searched from commit 4a608b0 (the cascode bias in place, NF still as sized for the gate on VDD), each candidate run with every bench of signoff/lna.toml on its flat netlist with `signoff sim ... --schematic` at the five corners and 30 samples, and with the headroom deck at the corners and crossings. The start and six candidates are recorded below. Candidates with M1 below 1.77 um fingers (the stack's four Metal2 tracks) or MNR below 1.315 um cannot be drawn and are left out. The worst nf_mc sample lies at ss_hot in every one, and power_mc at ff_cold in low gain.

| candidate | change | nf at ss_hot, dB | nf_mc, dB | power_mc, mW | s11_mc, dB | least headroom, corners / crossings (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| start | none | 3.853 | 3.905 | 2.303 | -12.19 | 88.5 / 10.4 |
| 1 | RD and RDR segments 8 to 11 um, RCA 16 to 12 um, CG units 10 to 14 um | 3.723 | 3.777 | 2.301 | -11.77 | 61.8 / -66.0 |
| 2 | 1, with CP units 16 to 20 um and M1 at 2.0 um fingers | 3.702 | 3.757 | 2.301 | -11.62 | 59.4 / -68.5 |
| 3 | 2, with CN units 14 to 18 um | 3.681 | 3.736 | 2.301 | -11.32 | 59.4 / -68.5 |
| MN wide | MN and its copy at 2.5 um fingers | 3.753 | 3.806 | 2.412 | -11.93 | 88.5 / not run |
| 5b, chosen | RD and RDR 8.5 um, RCA 18 um, MC 7 fingers, CN, CP and CG units 20, 22 and 16 um, M1 and M1R at 1.8 um fingers | 3.719 | 3.770 | 2.303 | -10.75 | 85.8 / 5.7 |
| 7b | 5b, with MN 64 x 1.8 um, its copy at 1.8 um, MNR 1.54 um and MPR 2.67 um | 3.680 | 3.729 | 2.365 | -10.67 | 85.8 / 5.7 |

Most of the gain comes from M1 and from the fixed load branch, whose noise reaches the input divided by the boost and by the gain. Larger coupling arrays lose less of RFIN to the inverter's gate and Miller capacitance, and less of VA to M1's gate, so the boost rises without any added noise. That lowers the input resistance at ff_cold, where S11 in low gain binds, and a narrower M1 finger at the same current (M1R follows) buys S11 back. A longer RD raises the input resistance at every corner and lowers its own noise, but its drop sets RFIN, and candidates 1 to 3 took M1 out of saturation at the crossing ss_wcs_hi. RD therefore grows by 6 % only, RCA lowers VC for MC at the fast crossings, and MC's two more fingers lower its VDSAT for M1 at the slow ones. A wider inverter at the same current raised the NF by 0.016 to 0.025 dB (MP with 180 fingers or at 2.5 um fingers), because the added capacitance on GP and VA cost more than the higher gm/Id won. MN wide gained mostly from 5 % more inverter current and missed power_mc. Candidate 7b gains 0.04 dB over 5b from 3.9 % more inverter current and leaves 0.035 mW of power_mc, so 5b is kept.

The larger arrays add bottom plate to RFIN and VA. With about 86 fF added at RFIN and 8 fF at VA (0.0125 fF/um2, the extracted RFIN capacitance over the former arrays), candidate 7b went from 3.680 to 3.700 dB at ss_hot. The cell grows from 210.1 x 180.3 um to 235.1 x 204.8 um. On the placed schematic, whose dummies change the draws of the 30 samples, the kept sizing gives nf_mc 3.851 dB against 3.978 dB before (Results after extraction), so the 3.80 dB aim is met on the flat schematic only.

## Mismatch

`studies/lna_mismatch.py` compares the sigma of the inverter current over 30 samples at tt with an estimate from the kit's mismatch model. The model library (sg13g2_moslv_mismatch.lib) gives sg13_lv_nmos a threshold term of 3.9 mV um and a mobility term of 0.5 % um, and the model divides both by the root of the gate area in um2 (m l w). It also moves each instance's length by 2 nm (one sigma) and its width by 4 nm, whatever its size. The estimate adds the threshold and mobility terms of the copy and of MN, the threshold term weighted by MN's gm/Id, and a length term that the study finds by moving the length of MN and of each copy device by 2 nm in turn. The study builds the former copy (one diode 1.1 / 0.13 um) beside the present one.

| copy | gate area, um2 | MN gm/Id | inverter current, uA | sigma Vth, mV | sigma beta, % | threshold and mobility, % | length, % | both, % | 30 samples, % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| former, one diode | 0.143 | 12.06 | 1393 | 10.36 | 1.33 | 12.6 | 3.7 | 13.1 | 13.0 |
| present, 7 in series | 9.1 | 12.19 | 1341 | 1.63 | 0.21 | 2.0 | 2.8 | 3.5 | 3.2 |

The figures are from `python3 studies/lna_mismatch.py` at commit 63b04a4, with the sigma of the 30 samples as the sample standard deviation over the mean. The estimate holds within 10 % of the samples for both copies. With the stack, the largest term left is the length of MN itself (2.6 % of current for 2 nm), which no copy can remove. The stack treats seven devices in series as one device of their summed area, an assumption that the samples bear out.

## Corner crossings

`studies/lna_crossings.sh` runs every bench of a binding row once on the schematic at the crossings that the specification's ranges allow and the locked corners leave out, through `studies/lna_crossings.toml`, which adds these corners to `signoff/lna.toml`. Each crossing is run with IBIAS and ITUNE both at 9 uA and both at 11 uA, since the low references harm gain, NF and S11 at the slow end and the high ones harm power. Every row holds at every crossing. The figures are from the run at commit d304cb9, the worst over the modes of each row.

| crossing | devices, VDD, temperature, passives | IBIAS, ITUNE | s11, dB | gain, dB | nf, dB | step_hm, dB | step_ml, dB | step_hm_band, dB | step_ml_band, dB | k | delta | power, mW |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_lo | ss, 1.14 V, -40 C, bcs | 9 uA | -16.06 | 27.66 | 2.47 | 5.72 | 5.89 | 5.51 | 5.74 | 71.9 | 0.426 | 1.415 |
| ss_cold_hi | ss, 1.14 V, -40 C, bcs | 11 uA | -12.66 | 29.19 | 2.26 | 5.69 | 5.88 | 5.50 | 5.73 | 54.5 | 0.459 | 1.669 |
| ff_hot_low_vdd_lo | ff, 1.14 V, 85 C, wcs | 9 uA | -17.70 | 26.50 | 3.46 | 6.40 | 6.29 | 6.48 | 6.30 | 34.6 | 0.293 | 1.760 |
| ff_hot_low_vdd_hi | ff, 1.14 V, 85 C, wcs | 11 uA | -15.90 | 27.83 | 3.20 | 6.25 | 6.27 | 6.38 | 6.29 | 21.7 | 0.325 | 2.048 |
| ss_wcs_lo | ss, 1.14 V, 85 C, wcs | 9 uA | -20.54 | 26.35 | 3.56 | 6.34 | 6.15 | 6.37 | 6.15 | 41.9 | 0.294 | 1.563 |
| ss_wcs_hi | ss, 1.14 V, 85 C, wcs | 11 uA | -17.47 | 27.68 | 3.29 | 6.22 | 6.12 | 6.27 | 6.12 | 27.9 | 0.329 | 1.827 |
| ff_bcs_lo | ff, 1.26 V, -40 C, bcs | 9 uA | -15.34 | 27.97 | 2.39 | 5.82 | 6.04 | 5.66 | 6.10 | 63.0 | 0.423 | 1.875 |
| ff_bcs_hi | ff, 1.26 V, -40 C, bcs | 11 uA | -12.20 | 29.55 | 2.18 | 5.81 | 6.04 | 5.66 | 6.09 | 49.5 | 0.459 | 2.188 |

The crossings run without mismatch, and the stretch rows are not listed. gain_band is missed at five of the eight (17.66 dB at worst, ss_wcs_lo) and nf_low at all eight.

## Headroom

`studies/lna_headroom.sh` runs studies/lna_headroom.sp on the flat schematic at the five locked corners and the eight crossings of Corner crossings, in every mode, and `studies/lna_headroom.py` prints VDS - VDSAT of M1, MC, MN and MP from PSP's own vds and vdss. Each margin must be at least 50 mV at the locked corners and above zero at the crossings. The script refuses a line whose vdss lies outside 0.7 to 1.6 times 2 Id/gm, which a swapped or wrong column would give. At tt in high gain M1's vdss is 148.6 mV against 2 Id/gm of 129.6 mV (187.7 uA, 2.896 mS). The figures below, in mV, are from its run at commit d304cb9.

| corner | mode | M1 | MC | MN | MP | least | device |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 (high gain) | 133.4 | 140.5 | 532.2 | 342.5 | 133.4 | M1 |
| tt | 1 (medium) | 146.8 | 341.2 | 532.2 | 342.5 | 146.8 | M1 |
| tt | 2 (low) | 152.0 | 429.7 | 532.2 | 342.5 | 152.0 | M1 |
| ss_hot | 0 (high gain) | 128.8 | 193.3 | 442.3 | 356.5 | 128.8 | M1 |
| ss_hot | 1 (medium) | 139.8 | 353.9 | 442.3 | 356.5 | 139.8 | M1 |
| ss_hot | 2 (low) | 144.2 | 424.8 | 442.3 | 356.5 | 144.2 | M1 |
| ff_cold | 0 (high gain) | 135.4 | 85.8 | 625.8 | 337.4 | 85.8 | MC |
| ff_cold | 1 (medium) | 150.4 | 332.9 | 625.8 | 337.4 | 150.4 | M1 |
| ff_cold | 2 (low) | 155.9 | 441.7 | 625.8 | 337.4 | 155.9 | M1 |
| sf | 0 (high gain) | 128.8 | 157.2 | 568.1 | 308.3 | 128.8 | M1 |
| sf | 1 (medium) | 141.5 | 357.4 | 568.1 | 308.3 | 141.5 | M1 |
| sf | 2 (low) | 146.4 | 445.7 | 568.1 | 308.3 | 146.4 | M1 |
| fs | 0 (high gain) | 140.8 | 124.8 | 497.5 | 379.5 | 124.8 | MC |
| fs | 1 (medium) | 154.5 | 326.9 | 497.5 | 379.5 | 154.5 | M1 |
| fs | 2 (low) | 159.9 | 416.1 | 497.5 | 379.5 | 159.9 | M1 |
| ss_cold_lo | 0 (high gain) | 139.7 | -16.06 | 27.66 | 2.47 | 5.72 | 5.89 | 5.51 | 5.74 | 71.9 | 0.426 | 1.415 |
| ss_cold_lo | 1 (medium) | 147.6 | -16.06 | 27.66 | 2.47 | 5.72 | 5.89 | 5.51 | 5.74 | 71.9 | 0.426 | 1.415 |
| ss_cold_lo | 2 (low) | 150.8 | -16.06 | 27.66 | 2.47 | 5.72 | 5.89 | 5.51 | 5.74 | 71.9 | 0.426 | 1.415 |
| ss_cold_hi | 0 (high gain) | 78.7 | -12.66 | 29.19 | 2.26 | 5.69 | 5.88 | 5.50 | 5.73 | 54.5 | 0.459 | 1.669 |
| ss_cold_hi | 1 (medium) | 88.6 | -12.66 | 29.19 | 2.26 | 5.69 | 5.88 | 5.50 | 5.73 | 54.5 | 0.459 | 1.669 |
| ss_cold_hi | 2 (low) | 92.4 | -12.66 | 29.19 | 2.26 | 5.69 | 5.88 | 5.50 | 5.73 | 54.5 | 0.459 | 1.669 |
| ff_hot_low_vdd_lo | 0 (high gain) | 105.0 | -17.70 | 26.50 | 3.46 | 6.40 | 6.29 | 6.48 | 6.30 | 34.6 | 0.293 | 1.760 |
| ff_hot_low_vdd_lo | 1 (medium) | 121.2 | -17.70 | 26.50 | 3.46 | 6.40 | 6.29 | 6.48 | 6.30 | 34.6 | 0.293 | 1.760 |
| ff_hot_low_vdd_lo | 2 (low) | 127.4 | -17.70 | 26.50 | 3.46 | 6.40 | 6.29 | 6.48 | 6.30 | 34.6 | 0.293 | 1.760 |
| ff_hot_low_vdd_hi | 0 (high gain) | 34.2 | -15.90 | 27.83 | 3.20 | 6.25 | 6.27 | 6.38 | 6.29 | 21.7 | 0.325 | 2.048 |
| ff_hot_low_vdd_hi | 1 (medium) | 54.7 | -15.90 | 27.83 | 3.20 | 6.25 | 6.27 | 6.38 | 6.29 | 21.7 | 0.325 | 2.048 |
| ff_hot_low_vdd_hi | 2 (low) | 62.0 | -15.90 | 27.83 | 3.20 | 6.25 | 6.27 | 6.38 | 6.29 | 21.7 | 0.325 | 2.048 |
| ss_wcs_lo | 0 (high gain) | 83.3 | -20.54 | 26.35 | 3.56 | 6.34 | 6.15 | 6.37 | 6.15 | 41.9 | 0.294 | 1.563 |
| ss_wcs_lo | 1 (medium) | 96.9 | -20.54 | 26.35 | 3.56 | 6.34 | 6.15 | 6.37 | 6.15 | 41.9 | 0.294 | 1.563 |
| ss_wcs_lo | 2 (low) | 102.2 | -20.54 | 26.35 | 3.56 | 6.34 | 6.15 | 6.37 | 6.15 | 41.9 | 0.294 | 1.563 |
| ss_wcs_hi | 0 (high gain) | 12.9 | -17.47 | 27.68 | 3.29 | 6.22 | 6.12 | 6.27 | 6.12 | 27.9 | 0.329 | 1.827 |
| ss_wcs_hi | 1 (medium) | 29.6 | -17.47 | 27.68 | 3.29 | 6.22 | 6.12 | 6.27 | 6.12 | 27.9 | 0.329 | 1.827 |
| ss_wcs_hi | 2 (low) | 35.9 | -17.47 | 27.68 | 3.29 | 6.22 | 6.12 | 6.27 | 6.12 | 27.9 | 0.329 | 1.827 |
| ff_bcs_lo | 0 (high gain) | 252.8 | -15.34 | 27.97 | 2.39 | 5.82 | 6.04 | 5.66 | 6.10 | 63.0 | 0.423 | 1.875 |
| ff_bcs_lo | 1 (medium) | 262.5 | -15.34 | 27.97 | 2.39 | 5.82 | 6.04 | 5.66 | 6.10 | 63.0 | 0.423 | 1.875 |
| ff_bcs_lo | 2 (low) | 266.4 | -15.34 | 27.97 | 2.39 | 5.82 | 6.04 | 5.66 | 6.10 | 63.0 | 0.423 | 1.875 |
| ff_bcs_hi | 0 (high gain) | 192.1 | -12.20 | 29.55 | 2.18 | 5.81 | 6.04 | 5.66 | 6.09 | 49.5 | 0.459 | 2.188 |
| ff_bcs_hi | 1 (medium) | 204.1 | -12.20 | 29.55 | 2.18 | 5.81 | 6.04 | 5.66 | 6.09 | 49.5 | 0.459 | 2.188 |
| ff_bcs_hi | 2 (low) | 208.7 | -12.20 | 29.55 | 2.18 | 5.81 | 6.04 | 5.66 | 6.09 | 49.5 | 0.459 | 2.188 |

Every margin holds. The least at the locked corners is MC's 85.8 mV at ff_cold in high gain, and at the crossings MC's 5.7 mV at ff_hot_low_vdd_hi. There M1 and MC share 39.9 mV in high gain, because RL drops most of the supply at 1.14 V with 11 uA references, and no gate bias gives both 50 mV. That crossing is not a locked corner and its margins are above zero, but 50 mV there needs headroom from RL or RD, which is not found yet. MN and MP keep at least 213 mV everywhere, and the medium and low modes, with less drop across the load, give MC 240 mV or more.

## Testbenches

Every deck feeds IBIAS and ITUNE from `{ibias}` and `{itune}`, loads RFOUT with `{cload}` and sets SEL1 and SEL2 from `{mode}`. Each RF bench reaches RFIN, and RFOUT where a port sits, through an ideal 1 F DC block, because RFIN carries M1's source DC. Every bench prints `rfin_v`, the DC voltage of RFIN at the operating point, and the op and sp benches must agree on it within 1 % (tests/test_lna.py), which shows that the DC blocks keep the ports off M1's bias.

| bench | deck | analysis | figures |
| --- | --- | --- | --- |
| sp | benches/lna/sp.sp | .sp, 30 points from 0.46 to 2.2 GHz with port 2 held open through 1 Tohm, so that the output sees cload alone, then 600 points from 10 MHz to 6 GHz with port 2 closed onto RFOUT, the two-port written by `wrs2p` and read by benches/lna/sparam.py | s11_max_db, k_min, delta_max |
| s11 | benches/lna/s11.sp | the S11 sweep of the sp bench alone, for s11_mc, whose 180 runs would otherwise each repeat the two-port sweep | s11_max_db |
| ac | benches/lna/ac.sp | .ac from a 50 ohm source | gain_1g_db, gain_min_db (0.46 to 2.2 GHz), bw3db_ghz (the highest frequency 3 dB below the gain at 1 GHz), pole_ghz (3 dB below the peak gain, the output pole), boost_0g46, boost_1g, boost_2g2 (\|v(VA)/v(RFIN)\|) |
| noise | benches/lna/noise.sp | .noise at 1 GHz with a noiseless 50 ohm source resistor, F = 1 + inoise²/(4 k 290 K 50 ohm) | nf_1g_db |
| steps | benches/lna/steps.sp | .ac, 30 points from 0.46 to 2.2 GHz in modes 0, 1 and 2 by `alterparam`, the gains written by `wrdata` and read by benches/lna/bandsteps.py | step_hm_db, step_ml_db and the three gains at 1 GHz, and from the post script step_hm_band_db and step_ml_band_db (the step farthest from 6 dB), their least and greatest, and the steps at 0.46, 1 and 2.2 GHz |
| op | benches/lna/op.sp | .op | power_mw, ivdd_ma (the current from VDD, references included), rfout_v, inverter_out_v (v(VA)) |

The benches run on the netlist extracted from the layout, in which the devices are renumbered and the inner nets named afresh. A probe of a device or of an unlabelled net would then stop ngspice with "no such device" or "no such vector" and void the run. The benches therefore print figures of the pins and of VA alone (the supply current, v(RFIN), v(RFOUT) and v(VA)), and VA is labelled in the top cell as a probe that adds no port. The extracted netlist holds some 6000 nodes, most of them from the wire resistance, so every deck but the noise deck sets `.options klu`. KLU gave the same figures as the default solver to the last printed digit and ran an sp deck four times faster, and ngspice does not run a noise analysis with it. The five benches were run with `signoff sim signoff/lna.toml BENCH --schematic --corner tt --samples 0` on the netlist of commit a677f35 and on a copy of it with every device and every inner net but VA renamed, and gave the same figures on both.

Device figures are taken on the schematic only, by `studies/lna_devices.sh`. It runs studies/lna_devices.sp in high gain at the five locked corners with `signoff sim --schematic --samples 0`, through studies/lna_devices.toml, which adds the deck to signoff/lna.toml as the bench `devices`. The deck prints the currents of M1 and of the inverter (MN's drain current), the VDS of M1 and of the cascode, the cascode's gate VC, RFIN and the inverter output, and the shares of the output noise at 1 GHz. Its run on the netlist of commit d304cb9 gives the operating-point table under Results on the schematic at every corner, and these noise shares.

| share of the output noise, % | tt | ss_hot | ff_cold | sf | fs |
| --- | --- | --- | --- | --- | --- |
| MP | 40.8 | 37.6 | 44.0 | 40.7 | 41.1 |
| MN | 23.7 | 22.5 | 24.1 | 24.2 | 23.5 |
| M1 | 15.0 | 16.8 | 13.4 | 14.8 | 15.0 |
| RD | 4.9 | 4.4 | 5.4 | 5.0 | 4.9 |
| RA | 2.4 | 3.0 | 2.0 | 2.4 | 2.5 |

The rest comes from the load, the cascode and the bias resistors. studies/lna_mismatch.py reads the inverter current of its samples from its own deck, studies/lna_gmid.sp, on the schematic. The boost against ITUNE is run by `studies/lna_boost.sh`.

The hand analysis of the paper's equations against these benches is in doc/hand_analysis.md.

Note that the rppd model (r3_cmc) prints a warning at the operating point that the voltage from a resistor's terminals to its bulk exceeds its vmax, for the resistors whose nodes sit highest above VSS (the load bank, RA and the gate bias resistors). The bulk of every rppd is VSS, as in the layout, and the warning is left standing.

## Blocks

The layout is drawn in two levels. `designs/lna/blocks.py` draws four blocks and the five coupling and decoupling arrays from the device list in `designs/lna/sizing.py`, each a cell with its own rings and pin labels, and `make lna` writes them to `build/lna/blocks/` with their netlists. The top cell that places and joins them is not drawn yet. Every device carries its name from the list, and every dummy is named after the device beside it with `_DL` or `_DR`.

| cell | devices | rings | ports |
| --- | --- | --- | --- |
| lna_stage | M1 and MC in one row sharing D1, RD left of M1's source | p+ around each | RFIN RFOUT G1 VC VSS |
| lna_inverter | MN in 4 rows of 15 fingers, MP in 5 rows of 30 above it | p+ around MN, n+ in NWell around MP | VSS VDD VA GN GP |
| lna_load | the RL bank (RLF, RL1, RL2), MS1, CL1 and CL2 along its top edge, MS2 past its end | p+ around the bank, n+ in NWell around each switch | RFOUT SEL1 SEL2 VDD VSS |
| lna_bias | M1R, MNR and MNB0 to MNB6 in one ring, RDR over them, RB1, RBN, RBP and RA beside them, MPR, then MCA and MCB in one ring with RCA and RCB | p+ around each nmos group and string, n+ in NWell around MPR | VR VC GN G1 GP VA IBIAS ITUNE VDD VSS |
| lna_cn, lna_cp, lna_cg, lna_cr, lna_cc | the MIM arrays CN, CP, CG, CR and CC at their sized units | none | PLUS MINUS |

MC's drain is the right end of the stage, so that it can lie next to the bank's OUT strap in the top cell. The long bias resistors are drawn as single 40 um segments, as listed. Folding them into four columns would add about 2 % of heads and change the device list.

The sizes below are from `signoff run signoff/lna_blocks.toml` on commit d304cb9, which ended SIGNOFF PASS (DRC, LVS and extraction with wire resistance on all nine cells). The area is signoff's LVS figure, and width and height are the bounding box of the GDS.

| cell | width (um) | height (um) | area (um2) |
| --- | --- | --- | --- |
| lna_stage | 28.51 | 14.22 | 405.4 |
| lna_inverter | 22.63 | 35.11 | 794.5 |
| lna_load | 109.41 | 23.08 | 2525.2 |
| lna_bias | 62.40 | 62.94 | 3927.5 |
| lna_cn | 83.00 | 83.00 | 6889.0 |
| lna_cp | 91.00 | 91.00 | 8281.0 |
| lna_cg | 33.80 | 33.80 | 1142.4 |
| lna_cr | 43.00 | 43.00 | 1849.0 |
| lna_cc | 21.80 | 21.80 | 475.2 |

![lna_stage](pictures/lna_stage.png)
![lna_inverter](pictures/lna_inverter.png)
![lna_load](pictures/lna_load.png)
![lna_bias](pictures/lna_bias.png)

The pictures are rendered by `make pictures` (designs/lna/render.py) with KLayout's own layout view and the kit's layer properties, outlines only, and are committed in doc/pictures/. The arrays' pictures are there too.

### One device list

`tests/test_lna_blocks.py` builds the blocks, joins their netlists at their pin nets (the arrays' PLUS and MINUS at the nets of their plates) and compares the result with the schematic written from `sizing.py`, device by device, with `olotiler/compare.py`. Names, models, sizes and nets must agree, the internal nets of a block map one to one onto the schematic's, and a device that the schematic lacks must be a named dummy with its gate on its source (or a resistor with both ends on one net). The 139 devices of the list match. The same test fails on copies of the list with one size changed (M1, MP, RD or CG), with one device dropped (MNB3, RA or CL2) and with two nets swapped (MC's drain and gate, or the gates of MN and MP). An rppd's two ends are compared as a pair, as in LVS, because the bank writes its branches from OUT and the list from the supply end.

### Inverter straps

The transistor's own source tracks (0.22 um of Metal2) and trunk (0.3 um of Metal3) would leave several ohms between the pin and the far sources. The inverter block therefore straps every row again on Metal3 and Metal4 (2.6 um wide, with a Via2 every 0.48 um along the source track), joins the rows in a 4 um Metal4 and Metal5 bus over the source trunk, and gives every source strip a second Via1 and Via2 below the tracks. The VDD and VSS pins are on the middle of the buses.

The figure is the largest drop from the pin to the source terminal of any finger, divided by the whole current, with every finger of MN (or MP) drawing an equal share, on the wiring resistors of the extracted netlist. It counts the strip's own contacts and vias, and is the same for any current, so the limit of 0.5 ohm holds at the inverter's current at ff_cold as at every other corner. `benches/lna_blocks/straps.py` computes it as a command bench of signoff/lna_blocks.toml, in the run named above.

| row | figure | limit |
| --- | --- | --- |
| strap_vss (MN, 60 fingers) | 0.448 ohm | 0.5 ohm |
| strap_vdd (MP, 150 fingers) | 0.234 ohm | 0.5 ohm |

The MN figure was checked once by hand with Magic's extraction values for SG13G2 (contact 17 ohm, Via1 and Via2 9 ohm, Metal3 and Metal4 88 mohm per square). An inner source strip carries two fingers' share, I/30. Its six contacts give 2.8 ohm, and its two via paths to the strap (Via1 and Via2 below the tracks, 18 ohm, and Via1 into the track with the track's Via2 cuts, about 14 ohm) give 7.9 ohm in parallel, so the strip alone drops 10.7 I/30 = 0.36 I. The row strap (about 3 squares of Metal3 and Metal4 in parallel) and the bus (1.5 squares from the pin to its end) add about 0.02 I each with the current spread along them. The sum, 0.40 ohm, is 11 % below the extracted 0.448 ohm. With one Via1 per strip, and MN in 2 rows of 30, the same bench gave 0.72 ohm, so the second via and the shorter rows were added.

## Layout

`designs/lna/build.py` places the four blocks and the five coupling and decoupling arrays in the top cell `lna` and joins them with the library's paths, rails and labels. The blocks keep their own rings, so VSS is the one substrate net and every p+ ring is on it. The rf row runs left to right as CG, the inverter, the stage and the load. The inverter sits under the bias block's GP pin, the stage is raised so that MC's drain lies level with the bank's OUT strap, and the load's left edge is 1 um from the stage. The bias block and CR sit above a channel for the supply rails, with their pins facing down, and CC sits left of the bias block, above CG. CN and CP sit below the rf row, each under the inverter gate it drives, with RFIN on a Metal5 rail along their top edges. The RFIN pin is labelled at the middle of that rail, 2.5 um inside the left edge of CP. The plan put the bias block below the rf row and RFIN at the left edge. The bias block sits above instead, because its gate, VR and supply pins lie along its bottom edge, so each reaches its load by a short path down, and RFIN is pinned where the feed to both coupling arrays is shortest.

| cell | left | bottom | right | top (um) |
| --- | --- | --- | --- | --- |
| CN | -64.92 | -89.70 | 18.08 | -6.70 |
| CP | 21.08 | -97.70 | 112.08 | -6.70 |
| CG | -34.14 | 0.00 | -0.34 | 33.80 |
| inverter | 2.66 | 0.00 | 25.29 | 35.11 |
| stage | 28.29 | 2.38 | 56.80 | 16.60 |
| load | 57.80 | 0.00 | 167.21 | 23.08 |
| bias | 0.00 | 44.11 | 62.40 | 107.05 |
| CR | 65.40 | 44.11 | 108.40 | 87.11 |
| CC | -24.80 | 44.11 | -3.00 | 65.91 |

![lna](pictures/lna.png)

The cell is 235.1 um wide and 204.8 um high (48 143 um2, against the stretch row area of 5900 um2). Most of it is the MIM arrays and the space that their placement leaves beside the bias block and CR.

| net | path | metal | width (um) | route |
| --- | --- | --- | --- | --- |
| RFOUT | rfout | Metal3 | 0.5 | MC's drain strap to the bank's OUT, 8.6 um |
| RFIN | rfin | Metal5 | 3.0 | the stage's RFIN pin down to the RFIN rail, 23.3 um, the rail 177 um by 3 um |
| G1 | g1 | TopMetal1 | 1.64 | the bias block's G1 down over the inverter and across to M1's gates, 83.3 um |
| G1 | gate | TopMetal1 | 1.64 | CG's top plate onto g1, the segment that the open-gate fault leaves out |
| GN, GP | gn, gp | Metal5 | 0.5 | the bias block's gate pins down to the inverter's gate trunks |
| GN, GP | gn_coupling, gp_coupling | TopMetal1 | 1.64 | CN's and CP's top plates up to the other ends of those trunks |
| VA | va | Metal5 | 1.0 | the inverter's output trunk to CG's bottom plate |
| VA | va_bias | Metal5 | 0.5 | RA's end in the bias block, round the block's left edge to the output trunk, 117.6 um |
| VR | vr | TopMetal1 | 1.64 | the bias block's VR rail to CR's top plate |
| VC | vc | Metal5 | 1.0 | the bias block's VC wire straight down across the channel to MC's gates |
| VC | vc_decoupling | TopMetal1 | 1.64 | CC's top plate across the bias block to the top of vc |
| VDD | rail and three paths | TopMetal1 | 1.64 to 3.0 | a rail in the channel, joined to the inverter's bus, the load's switch ring and MPR's ring |
| VSS | three rails and six paths | Metal3, Metal5 | 1.0 to 3.0 | a rail in the channel and one under the rf row, joined beyond the load, to the inverter's bus and every ring |

Each supply is labelled once, on the inverter's own bus, and its rails are pins for paths that carry no label (`rail(..., port=False)`). The extracted netlist puts the port node where the label is, so the inverter's 1.3 mA reaches its pin without crossing the rails. The inverter's VSS bus rises to the channel rail 10 um from the bias block's ring, so MN's sources and those of its copy in the bias block are joined by a short length of rail that carries only the copy's current. In a first drawing every rail carried a label and the inverter's VSS bus went down to the rail under the rf row, which reached the bias block only through the rail beyond the load. After extraction the inverter then carried about 20 % less current, and power at tt fell from 1.90 to 1.54 mW.

`make check-rules` runs the project's own rules on lna.gds: LU.b is met with 6.26 um at most from N+ to a tie, the least wide-metal spaces are 0.40 um on Metal3 and 0.34 um on Metal5, and every gate lies in a closed ring of its type. signoff's DRC finds no violation, and its LVS matches 191 devices and 8 ports (the list of `sizing.py` and the dummies of every array). `tests/test_lna.py` compares the placed netlist with the list device by device, as tests/test_lna_blocks.py does for the blocks, and fails on a copy of the list without CG.

### Parasitic budget

Each figure is read from signoff's extracted netlist by `benches/lna/parasitics.py`, a command bench of signoff/lna.toml, and held by a row of the project's own. A capacitance is the sum of the wiring capacitors on every piece of the net, device capacitance excluded. A resistance is the largest drop from the pin to a device terminal of the net over the whole current, every finger or unit drawing an equal share. The figures are from the run named under Results after extraction.

| row | figure | budget | status |
| --- | --- | --- | --- |
| rfout_cap | 24.6 fF | 15 fF | listed |
| rfin_cap | 184.6 fF | 100 fF | listed |
| va_cap | 131.1 fF | 30 fF | listed |
| rfin_feed_cn | 0.134 ohm | 0.5 ohm | met |
| rfin_feed_cp | 0.042 ohm | 0.5 ohm | met |
| rail_vdd | 0.234 ohm | 0.5 ohm | met |
| rail_vss | 0.448 ohm | 0.5 ohm | met |
| m1_source | 17.6 ohm | 5 ohm | listed |

The blocks alone were last measured at commit 9b92464, where the load gave 20.3 fF of RFOUT and the stage 2.6 fF, the inverter 103.8 fF of VA, and the stage 14.7 ohm of M1's source path. RFIN's capacitance is mostly the bottom plates of CN and CP over the substrate, which grew from 116.8 fF with the larger arrays of Room in NF at ss_hot.

The gate path of M1 (budget 5 ohm) runs between inner nets, G1 and CG's top plate, with no pin of the LNA to measure from, so it is not held on the whole cell. It is to be held on the stage alone, in signoff/lna_blocks.toml, where no row covers it yet. The top cell adds little of its own. The VA route round the bias block and CG's bottom plate give most of the 27 fF that VA carries beyond the inverter, and the rfin path and rail about 3 ohm of M1's source path. The blocks are brought within their shares in a later step, and each listed row stays in signoff/pending with its figure until then.

The RFOUT figure was also worked from the output pole by `studies/lna_rfout_cap.sh` at tt in high gain, in a run on the layout before the cascode bias, when the sum was 23.6 fF. On the placed schematic the pole (ac.pole_ghz) is 0.2730 GHz, and 0.2495 GHz with 20 fF added at RFOUT, which gives a node of 212.5 fF with cload and 1/pole linear in the added capacitance (40 fF added works back to 39.05 fF). The extracted pole of 0.2517 GHz then stands for 18.0 fF added, against the 23.6 fF summed, a ratio of 0.76. The two do not agree within the 20 % that the check asks. The study traced the difference on scratch copies of the extracted netlist. Of the 23.6 fF, 8.1 fF couples RFOUT to the load's own nodes (T1 4.1 fF, T2 1.1 fF and the string taps 2.9 fF), which follow RFOUT in high gain, where the switches are off and CL1 and CL2 tie T1 and T2 to RFOUT. Removing them moved the pole by the equivalent of 0.9 fF, while removing the 13.9 fF to VSS and VDD moved it by 14.2 fF. The rest is the net of two large effects of opposite sign, the extracted devices' own models (pre_layout=0, rppd postsim=1) and the wire resistance, which lowers the peak gain from which the pole is measured. So the summed figure overstates the load on the pole, and rfout_cap is kept on the sum, which is the stricter of the two.

### Results after extraction

The table gives the worst figure of every row on the placed schematic and on the extracted netlist, with where each lies, from `python3 studies/lna_rows.py`. The schematic figures are from `studies/lna_schematic.sh` (signoff/lna.toml with the layout left out, so that every row is held by its item ROW/schematic) and the extracted figures from `signoff run signoff/lna.toml`, both at commit d304cb9.

| row | limit | placed schematic | where | extracted | where |
| --- | --- | --- | --- | --- | --- |
| s11, dB | at most -10 | -11.20 | ff_cold, low gain | -12.65 | ff_cold, low gain |
| gain, dB | at least 20 | 25.26 | ss_hot | 22.07 | ss_hot |
| nf, dB | at most 4 | 3.726 | ss_hot | 4.408 | ss_hot |
| step_hm, dB | 5 to 7 | 6.484 | ff_cold | 4.695 | ss_hot |
| step_ml, dB | 5 to 7 | 6.364 | ff_cold | 4.824 | ss_hot |
| step_hm_mc, dB | 5 to 7 | 6.081 | tt, sample 9 | 5.082 | tt, sample 8 |
| step_ml_mc, dB | 5 to 7 | 6.121 | tt, sample 14 | 5.086 | tt, sample 20 |
| k | above 1 | 40.13 | ff_cold | 40.18 | ff_cold |
| delta | at most 1 | 0.433 | ff_cold | 0.434 | ss_hot |
| power, mW | at most 2.4 | 2.185 | ff_cold, low gain | 2.223 | ff_cold, low gain |
| power_mc, mW | at most 2.4 | 2.311 | ff_cold, low gain, sample 18 | 2.302 | ff_cold, low gain, sample 21 |
| nf_mc, dB | at most 4 | 3.851 | ss_hot, sample 22 | 4.460 | ss_hot, sample 30 |
| s11_mc, dB | at most -10 | -10.79 | ff_cold, low gain, sample 27 | -12.18 | ff_cold, low gain, sample 18 |
| gain_mc, dB | at least 20 | 24.58 | ss_hot, sample 22 | 21.82 | ss_hot, sample 13 |
| step_hm_band, dB | 5 to 7 | 6.581 | ff_cold | 4.229 | ss_hot |
| step_ml_band, dB | 5 to 7 | 6.388 | ff_cold | 4.021 | ss_hot |
| gain_band (stretch), dB | at least 20 | 17.26 | ss_hot | 11.65 | ss_hot |
| nf_low (stretch), dB | at most 2 | 3.726 | ss_hot | 4.408 | ss_hot |

Rows not named otherwise are in high gain. s11, gain, the steps over mismatch, k, delta, power and the rows over mismatch of power, S11 and gain are met after extraction. NF at ss_hot (4.408 dB, 3.45 dB at tt), the steps at ss_hot (4.69 and 4.82 dB, 5.09 dB at tt) and the band steps are missed, and stay in signoff/pending with these figures. They follow the parasitic rows above. VA's 131 fF lowers the boost at 1 GHz at tt from 7.98 to 7.14, which costs gain and NF, and the load's capacitance on RFOUT and its switch nodes shrinks the steps, most at ss_hot and at 2.2 GHz. The placed schematic differs from the flat one of Results on the schematic by the dummies of the arrays, and its 30 samples draw other values, so nf_mc reads 3.851 dB on the placed schematic against 3.770 dB on the flat one.

### Faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project before `make lna`, and a [[fault]] entry of signoff/lna.toml. The results are from `signoff run signoff/lna.toml` at commit d304cb9, which ran every entry.

| fault | patch | must fail | result |
| --- | --- | --- | --- |
| m1_half_width | M1 at 10 fingers in sizing.py, its replica unchanged | spec:s11 | escapes, S11 -12.60 dB at worst (ss_hot, medium gain), listed |
| open_gate_lvs | the path `gate` left out of build.py | lvs | caught, CG's top plate is a net of its own |
| open_gate_gain | the same | spec:gain | caught, gain 0.97 dB at best |
| rl_segment_missing | RL1_0_4 left undrawn and out of the netlist, so one string of RL1 is open | spec:step_hm_mc | caught, step_hm 4.722 to 4.746 dB at tt over mismatch |
| rl_segment_rejoined | RL1_0_4 strapped across on Metal1 and its ends joined, so the string is one segment shorter | spec:step_hm_mc | escapes, step_hm 5.117 to 5.138 dB at tt over mismatch, listed |

The RL faults name step_hm_mc, the step at tt over mismatch, which holds from 5.082 to 5.103 dB without a fault, because step_hm itself is missed at ss_hot without any fault and signoff then counts no catch. In an earlier run with step_hm named, the open string gave 4.32 to 4.80 dB at four corners and 5.10 dB at ff_cold. At 1 GHz CL1 carries most of branch 1's admittance, so the open string moves the step by only 0.36 dB, and the string one segment shorter by 0.035 dB. Case 19 of the design review found 0.2 to 0.5 dB for a string of five segments, of which one segment is a larger share than of RL1's ten. An earlier form of the rejoined patch drew the row one column short, which moved the load's paths and failed the build, so the patch straps the segment across and keeps the row as drawn.

## Not done yet

The blocks within their parasitic budgets, 50 mV of headroom for M1 and MC at the crossing ff_hot_low_vdd_hi, the linearity benches (two-tone and compression) and the views are not built. Each open item is a row of `signoff/pending`.
