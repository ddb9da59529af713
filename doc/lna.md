# LNA on SG13G2

The LNA is an inductorless, single-ended, gm-boosted common-gate amplifier for 0.46 to 2.2 GHz at 1.2 V. M1 takes the input at its source on RFIN and drives RFOUT through a cascode. An inverter (MN over MP) amplifies RFIN through two MIM coupling arrays and drives M1's gate through a third, so the input sees gm1(1 + A). RD carries M1's current from RFIN to VSS. The load is an RL bank with a fixed branch and two branches switched at the VDD end by PMOS switches, which sets three gain modes 6 dB apart. Each switched branch carries a MIM across its string, so that the load halves in every mode over the whole band and not at 1 GHz alone. The schematic exists and is signed off on its own at every locked corner. The layout is not drawn yet.

The devices and their sizes are listed once, in `designs/lna/sizing.py`, and `make lna` writes `build/lna/lna.spice` (and the CDL form `lna.cdl`) from that list with the olotiler netlister. The layout generator will place the same list.

## Pins

| pin | direction | description |
| --- | --- | --- |
| VDD | supply | 1.2 V, 1.14 to 1.26 V |
| VSS | supply | ground and substrate |
| RFIN | input | 50 ohm RF input at M1's source, 0.20 V DC at tt, to be AC coupled off chip |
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
| M1 | sg13_lv_nmos | 20 x 2.25 / 0.13 um | D1 G1 RFIN | common-gate input device |
| MC | sg13_lv_nmos | 5 x 2 / 0.13 um | RFOUT VDD D1 | cascode, gate on VDD |
| MN | sg13_lv_nmos | 60 x 2 / 0.13 um | VA GN VSS | inverter, NMOS half |
| MP | sg13_lv_pmos | 150 x 2 / 0.13 um | VA GP VDD | inverter, PMOS half |
| MS1, MS2 | sg13_lv_pmos | 16 x 2 and 14 x 2 / 0.13 um | T1 SEL1 VDD, T2 SEL2 VDD | load switches |
| M1R | sg13_lv_nmos | 1 x 2.25 / 0.13 um | IBIAS IBIAS SR | replica of M1, diode |
| MNB0 to MNB6 | sg13_lv_nmos | 7 in series, each 5 x 2 / 0.13 um | ITUNE ITUNE NB1, ..., NB6 ITUNE VSS | bias copy of MN, one diode of 7 devices in series |
| MNR, MPR | sg13_lv_nmos, sg13_lv_pmos | 2.4 and 4.0 / 0.13 um | VR ITUNE VSS, VR VR VDD | replica of the inverter at 1/50, holds VR at VA's DC level |
| RD | rppd | 2 x 8 um, 1.07 kohm | RFIN VSS | carries M1's current, sets the match with M1 |
| RDR | rppd | 20 segments of 2 x 8 um in series | SR VSS | replica of RD |
| RA | rppd | 2 x 5 um, 0.68 kohm | VA VR | inverter load, sets A |
| RLF, RL1, RL2 | rppd | segments of 2 x 2.4 um (0.35 kohm): 6 in series, 2 strings of 10, 2 strings of 5 | VDD RFOUT, T1 RFOUT, T2 RFOUT | RL bank, fixed and switched branches |
| RBN, RBP, RB1 | rppd | 0.5 x 40 um, 20 kohm | ITUNE GN, VA GP, IBIAS G1 | gate bias resistors |
| CN, CP | cap_cmim | 4 x 4 units of 14 and 16 um, 4.7 and 6.1 pF | GN RFIN, GP RFIN | coupling of RFIN to the inverter |
| CG | cap_cmim | 2 x 2 units of 10 um, 0.6 pF | G1 VA | coupling of the inverter to M1's gate |
| CR | cap_cmim | 4 x 4 units of 10 um, 2.4 pF | VR VSS | decoupling of RA's far end |
| CL1, CL2 | cap_cmim | one unit of 9.9 and of 13.8 um, 0.15 and 0.29 pF | RFOUT T1, RFOUT T2 | branch capacitance, equal R times C in every mode |

Resistances are at tt. M1's gate is biased from the diode M1R through RB1, and M1R sits on RDR, 20 times RD, so M1 carries 20 times IBIAS at the current density of its replica. MN's gate is biased from the copy MNB0 to MNB6 through RBN, and MP's gate from the inverter output through RBP, so the output settles where MP carries MN's current. RA runs from the inverter output to VR, which the 1/50 replica MNR and MPR holds at the output's own DC level and CR decouples, so no DC current flows in RA.

The copy of MN is seven devices of MN's own finger (2 x 0.13 um) in series, 35 fingers in all, which act as one diode of 9.1 um2 of gate. A single copy at MN's current density would be 1.1 um wide, 1/109 of MN, and its threshold mismatch alone gave the inverter current a sigma of 13 % (see Mismatch below). The stack carries ITUNE at no extra current, and with MN's finger width it tracks MN over the corners better than a copy of wider fingers does (the ratio of inverter current at ff_cold to ss_hot is 1.26, against 1.31 for the single copy).

The load holds its steps over the band because every mode has the same R times C at RFOUT. The fixed branch and the node capacitance (cload, the cascode's drain, the off switches and the bank's segments) set the high-gain pole near 0.7 GHz. Branch 1 adds about the fixed branch's conductance, and CL1 about the node's capacitance. Branch 2 adds about twice both. Each MIM sits across its string, from RFOUT to the switch node, so an off branch adds only its MIM in series with the off switch's drain. The string values allow for the on-resistance of the switches.

The design departs from the plan in three places, each for the NF at ss_hot and the power at ff_cold. A is near 7.5 at tt instead of 5, because the coupling arrays lose about 15 % of the input to the inverter's Miller capacitance and a higher RA restores the boost at less current than a wider inverter. The fixed branch is 2.07 kohm rather than 1 kohm and M1 carries 0.19 mA rather than 0.3 mA, which keeps 0.39 V across the load and lowers the load's share of the noise. The pole of A lies near 3 GHz rather than above 6 GHz, so A falls by about a quarter from 0.46 to 2.2 GHz, and S11 still holds over the band. The high-gain output pole below 1 GHz leaves the band-wide gain (the stretch row gain_band) short of 20 dB at every corner but ff_cold.

## Results on the schematic

Each figure is the worst over the modes of its row, from `signoff run signoff/lna.toml` on the schematic at commit 63b04a4.

| row | limit | tt | ss_hot | ff_cold | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| s11, dB | at most -10 | -16.75 | -17.85 | -12.43 | -16.59 | -16.96 |
| gain at 1 GHz, dB | at least 20 | 27.48 | 24.78 | 30.04 | 27.70 | 27.49 |
| nf at 1 GHz, dB | at most 4 | 2.954 | 3.844 | 2.137 | 2.932 | 2.955 |
| step_hm, dB | 5 to 7 | 6.145 | 5.748 | 6.426 | 6.191 | 6.091 |
| step_ml, dB | 5 to 7 | 6.149 | 5.872 | 6.415 | 6.187 | 6.119 |
| step_hm_band, dB | 5 to 7 | 6.197 | 5.581 | 6.611 | 6.246 | 6.142 |
| step_ml_band, dB | 5 to 7 | 6.154 | 5.712 | 6.450 | 6.195 | 6.122 |
| k | above 1 | 22.90 | 27.33 | 15.97 | 25.25 | 20.86 |
| delta | at most 1 | 0.5085 | 0.5534 | 0.5076 | 0.5138 | 0.5088 |
| power, mW | at most 2.4 | 1.897 | 1.560 | 2.176 | 1.901 | 1.870 |
| gain_band (stretch), dB | at least 20 | 19.58 | 16.96 | 22.03 | 19.78 | 19.58 |

The band rows take the step of 0.46 to 2.2 GHz that lies farthest from 6 dB. The steps at the band edges and at 1 GHz are these, from the same run.

| step, dB | tt | ss_hot | ff_cold | sf | fs |
| --- | --- | --- | --- | --- | --- |
| high to medium, 0.46 GHz | 6.197 | 6.051 | 6.224 | 6.246 | 6.142 |
| high to medium, 1 GHz | 6.145 | 5.748 | 6.426 | 6.191 | 6.091 |
| high to medium, 2.2 GHz | 6.161 | 5.581 | 6.611 | 6.211 | 6.105 |
| medium to low, 0.46 GHz | 6.094 | 5.921 | 6.273 | 6.127 | 6.068 |
| medium to low, 1 GHz | 6.149 | 5.872 | 6.414 | 6.187 | 6.119 |
| medium to low, 2.2 GHz | 6.087 | 5.712 | 6.429 | 6.147 | 6.038 |

The step tilts over the band at ss_hot and ff_cold, by -0.47 and +0.39 dB from 0.46 to 2.2 GHz. The MIMs of the branches follow the bcs and wcs capacitance corners, while cload and the device capacitance of the fixed branch's node do not, so R times C is equal in the three modes only at tt.

The rows over mismatch run 30 samples with signoff's fixed seeds, in the same run.

| row | limit | corners | worst | where |
| --- | --- | --- | --- | --- |
| power_mc, mW | at most 2.4 | ss_hot, ff_cold | 2.296 | ff_cold, low gain, sample 6 |
| nf_mc, dB | at most 4 | ss_hot, ff_cold | 3.895 | ss_hot, sample 15 |
| s11_mc, dB | at most -10 | ss_hot, ff_cold | -12.02 | ff_cold, low gain, sample 30 |
| gain_mc, dB | at least 20 | ss_hot, ff_cold | 24.50 | ss_hot, sample 15 |
| step_hm_mc, dB | 5 to 7 | tt | 6.119 to 6.159 | |
| step_ml_mc, dB | 5 to 7 | tt | 6.120 to 6.169 | |

The stretch row nf_low (2 dB) is missed at every corner.

| operating point, high gain | tt | ss_hot | ff_cold | sf | fs |
| --- | --- | --- | --- | --- | --- |
| M1 current, uA | 190.3 | 167.5 | 212.9 | 188.3 | 192.8 |
| inverter current, uA | 1341 | 1158 | 1461 | 1347 | 1317 |
| RFIN, V | 0.203 | 0.163 | 0.248 | 0.201 | 0.206 |
| M1 VDS, V | 0.326 | 0.303 | 0.341 | 0.307 | 0.345 |
| cascode VDS, V | 0.277 | 0.357 | 0.192 | 0.302 | 0.249 |
| inverter output, V | 0.691 | 0.607 | 0.773 | 0.723 | 0.657 |

Note that the cascode keeps only 0.19 V of VDS at ff_cold in high gain, which leaves it little room for a large signal there. No row covers high-gain compression.

## Mismatch

`studies/lna_mismatch.py` compares the sigma of the inverter current over 30 samples at tt with an estimate from the kit's mismatch model. The model library (sg13g2_moslv_mismatch.lib) gives sg13_lv_nmos a threshold term of 3.9 mV um and a mobility term of 0.5 % um, and the model divides both by the root of the gate area in um2 (m l w). It also moves each instance's length by 2 nm (one sigma) and its width by 4 nm, whatever its size. The estimate adds the threshold and mobility terms of the copy and of MN, the threshold term weighted by MN's gm/Id, and a length term that the study finds by moving the length of MN and of each copy device by 2 nm in turn. The study builds the former copy (one diode 1.1 / 0.13 um) beside the present one.

| copy | gate area, um2 | MN gm/Id | inverter current, uA | sigma Vth, mV | sigma beta, % | threshold and mobility, % | length, % | both, % | 30 samples, % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| former, one diode | 0.143 | 12.06 | 1393 | 10.36 | 1.33 | 12.6 | 3.7 | 13.1 | 13.0 |
| present, 7 in series | 9.1 | 12.19 | 1341 | 1.63 | 0.21 | 2.0 | 2.8 | 3.5 | 3.2 |

The figures are from `python3 studies/lna_mismatch.py` at commit 63b04a4, with the sigma of the 30 samples as the sample standard deviation over the mean. The estimate holds within 10 % of the samples for both copies. With the stack, the largest term left is the length of MN itself (2.6 % of current for 2 nm), which no copy can remove. The stack treats seven devices in series as one device of their summed area, an assumption that the samples bear out.

## Corner crossings

`studies/lna_crossings.sh` runs every bench of a binding row once on the schematic at the crossings that the specification's ranges allow and the locked corners leave out, through `studies/lna_crossings.toml`, which adds these corners to `signoff/lna.toml`. Each crossing is run with IBIAS and ITUNE both at 9 uA and both at 11 uA, since the low references harm gain, NF and S11 at the slow end and the high ones harm power. Every row holds at every crossing. The figures are from the run at commit f59efa7, the worst over the modes of each row.

| crossing | devices, VDD, temperature, passives | IBIAS, ITUNE | s11, dB | gain, dB | nf, dB | step_hm, dB | step_ml, dB | step_hm_band, dB | step_ml_band, dB | k | delta | power, mW |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_lo | ss, 1.14 V, -40 C, bcs | 9 uA | -18.18 | 27.06 | 2.56 | 5.83 | 5.95 | 5.66 | 5.82 | 34.1 | 0.603 | 1.412 |
| ss_cold_hi | ss, 1.14 V, -40 C, bcs | 11 uA | -14.59 | 28.59 | 2.34 | 5.81 | 5.94 | 5.65 | 5.81 | 25.7 | 0.613 | 1.666 |
| ff_hot_low_vdd_lo | ff, 1.14 V, 85 C, wcs | 9 uA | -17.23 | 26.14 | 3.55 | 6.35 | 6.34 | 6.52 | 6.36 | 16.6 | 0.416 | 1.754 |
| ff_hot_low_vdd_hi | ff, 1.14 V, 85 C, wcs | 11 uA | -15.62 | 27.17 | 3.27 | 5.93 | 6.33 | 5.57 | 6.36 | 8.0 | 0.433 | 2.042 |
| ss_wcs_lo | ss, 1.14 V, 85 C, wcs | 9 uA | -19.46 | 26.04 | 3.64 | 6.46 | 6.21 | 6.52 | 6.21 | 27.4 | 0.421 | 1.559 |
| ss_wcs_hi | ss, 1.14 V, 85 C, wcs | 11 uA | -18.43 | 27.43 | 3.36 | 6.34 | 6.20 | 6.44 | 6.20 | 17.9 | 0.437 | 1.823 |
| ff_bcs_lo | ff, 1.26 V, -40 C, bcs | 9 uA | -15.58 | 27.40 | 2.48 | 5.90 | 6.09 | 5.78 | 6.11 | 27.5 | 0.600 | 1.865 |
| ff_bcs_hi | ff, 1.26 V, -40 C, bcs | 11 uA | -13.73 | 28.86 | 2.27 | 5.86 | 6.09 | 5.76 | 6.10 | 19.4 | 0.610 | 2.178 |

The crossings run without mismatch, and the stretch rows are not listed. gain_band is missed at six of the eight (17.50 dB at worst, ss_wcs_lo) and nf_low at all eight.

## Testbenches

Every deck feeds IBIAS and ITUNE from `{ibias}` and `{itune}`, loads RFOUT with `{cload}` and sets SEL1 and SEL2 from `{mode}`. Each RF bench reaches RFIN, and RFOUT where a port sits, through an ideal 1 F DC block, because RFIN carries M1's source DC. Every bench prints `m1_current_ua`.

| bench | deck | analysis | figures |
| --- | --- | --- | --- |
| sp | benches/lna/sp.sp | .sp, 30 points from 0.46 to 2.2 GHz on a copy whose output sees cload alone, then 600 points from 10 MHz to 6 GHz on the two-port written by `wrs2p`, read by benches/lna/sparam.py | s11_max_db, k_min, delta_max |
| ac | benches/lna/ac.sp | .ac from a 50 ohm source | gain_1g_db, gain_min_db (0.46 to 2.2 GHz), bw3db_ghz (the highest frequency 3 dB below the gain at 1 GHz), boost_0g46, boost_1g, boost_2g2 (\|v(VA)/v(RFIN)\|) |
| noise | benches/lna/noise.sp | .noise at 1 GHz with a noiseless 50 ohm source resistor, F = 1 + inoise²/(4 k 290 K 50 ohm) | nf_1g_db, and the share of the output noise of M1, MN, MP, RD and RA in percent |
| steps | benches/lna/steps.sp | .ac, 30 points from 0.46 to 2.2 GHz in modes 0, 1 and 2 by `alterparam`, the gains written by `wrdata` and read by benches/lna/bandsteps.py | step_hm_db, step_ml_db and the three gains at 1 GHz, and from the post script step_hm_band_db and step_ml_band_db (the step farthest from 6 dB), their least and greatest, and the steps at 0.46, 1 and 2.2 GHz |
| op | benches/lna/op.sp | .op | power_mw, inverter_current_ua, and the headroom figures of the table above |

At ss_hot the output noise comes from MP (36 %), MN (22 %), M1 (18 %), RD (4 %), RA (3 %) and the load, which is the rest with the cascode and the bias resistors. The boost against ITUNE is run by `studies/lna_boost.sh`.

The hand analysis of the paper's equations against these benches is in doc/hand_analysis.md.

Note that the rppd model (r3_cmc) prints a warning at the operating point that the voltage from a resistor's terminals to its bulk exceeds its vmax, for the resistors whose nodes sit highest above VSS (the load bank, RA and the gate bias resistors). The bulk of every rppd is VSS, as in the layout, and the warning is left standing.

## Blocks

The layout is drawn in two levels. `designs/lna/blocks.py` draws four blocks and the four coupling and decoupling arrays from the device list in `designs/lna/sizing.py`, each a cell with its own rings and pin labels, and `make lna` writes them to `build/lna/blocks/` with their netlists. The top cell that places and joins them is not drawn yet. Every device carries its name from the list, and every dummy is named after the device beside it with `_DL` or `_DR`.

| cell | devices | rings | ports |
| --- | --- | --- | --- |
| lna_stage | M1 and MC in one row sharing D1, RD left of M1's source | p+ around each | RFIN RFOUT G1 VDD VSS |
| lna_inverter | MN in 4 rows of 15 fingers, MP in 5 rows of 30 above it | p+ around MN, n+ in NWell around MP | VSS VDD VA GN GP |
| lna_load | the RL bank (RLF, RL1, RL2), MS1, CL1 and CL2 along its top edge, MS2 past its end | p+ around the bank, n+ in NWell around each switch | RFOUT SEL1 SEL2 VDD VSS |
| lna_bias | M1R, MNR and MNB0 to MNB6 in one ring, RDR over them, RB1, RBN, RBP and RA beside them, MPR | p+ around each nmos group and string, n+ in NWell around MPR | VR GN G1 GP VA IBIAS ITUNE VDD VSS |
| lna_cn, lna_cp, lna_cg, lna_cr | the MIM arrays CN, CP, CG and CR at their sized units | none | PLUS MINUS |

MC's drain is the right end of the stage, so that it can lie next to the bank's OUT strap in the top cell. The long bias resistors are drawn as single 40 um segments, as listed. Folding them into four columns would add about 2 % of heads and change the device list.

The sizes below are from `signoff run signoff/lna_blocks.toml` on commit 731a32d, which ended SIGNOFF PASS (DRC, LVS and extraction with wire resistance on all eight cells). The area is signoff's LVS figure, and width and height are the bounding box of the GDS.

| cell | width (um) | height (um) | area (um2) |
| --- | --- | --- | --- |
| lna_stage | 27.49 | 13.72 | 377.2 |
| lna_inverter | 22.63 | 35.11 | 794.5 |
| lna_load | 109.41 | 23.08 | 2525.2 |
| lna_bias | 54.81 | 62.44 | 3422.3 |
| lna_cn | 59.00 | 59.00 | 3481.0 |
| lna_cp | 67.00 | 67.00 | 4489.0 |
| lna_cg | 21.80 | 21.80 | 475.2 |
| lna_cr | 43.00 | 43.00 | 1849.0 |

![lna_stage](pictures/lna_stage.png)
![lna_inverter](pictures/lna_inverter.png)
![lna_load](pictures/lna_load.png)
![lna_bias](pictures/lna_bias.png)

The pictures are rendered by `make pictures` (designs/lna/render.py) with KLayout's own layout view and the kit's layer properties, outlines only, and are committed in doc/pictures/. The arrays' pictures are there too.

### One device list

`tests/test_lna_blocks.py` builds the blocks, joins their netlists at their pin nets (the arrays' PLUS and MINUS at the nets of their plates) and compares the result with the schematic written from `sizing.py`, device by device, with `olotiler/compare.py`. Names, models, sizes and nets must agree, the internal nets of a block map one to one onto the schematic's, and a device that the schematic lacks must be a named dummy with its gate on its source (or a resistor with both ends on one net). The 131 devices of the list match. The same test fails on copies of the list with one size changed (M1, MP, RD or CG), with one device dropped (MNB3, RA or CL2) and with two nets swapped (MC's drain and gate, or the gates of MN and MP). An rppd's two ends are compared as a pair, as in LVS, because the bank writes its branches from OUT and the list from the supply end.

### Inverter straps

The transistor's own source tracks (0.22 um of Metal2) and trunk (0.3 um of Metal3) would leave several ohms between the pin and the far sources. The inverter block therefore straps every row again on Metal3 and Metal4 (2.6 um wide, with a Via2 every 0.48 um along the source track), joins the rows in a 4 um Metal4 and Metal5 bus over the source trunk, and gives every source strip a second Via1 and Via2 below the tracks. The VDD and VSS pins are on the middle of the buses.

The figure is the largest drop from the pin to the source terminal of any finger, divided by the whole current, with every finger of MN (or MP) drawing an equal share, on the wiring resistors of the extracted netlist. It counts the strip's own contacts and vias, and is the same for any current, so the limit of 0.5 ohm holds at the inverter's current at ff_cold as at every other corner. `benches/lna_blocks/straps.py` computes it as a command bench of signoff/lna_blocks.toml, in the run named above.

| row | figure | limit |
| --- | --- | --- |
| strap_vss (MN, 60 fingers) | 0.448 ohm | 0.5 ohm |
| strap_vdd (MP, 150 fingers) | 0.234 ohm | 0.5 ohm |

The MN figure was checked once by hand with Magic's extraction values for SG13G2 (contact 17 ohm, Via1 and Via2 9 ohm, Metal3 and Metal4 88 mohm per square). An inner source strip carries two fingers' share, I/30. Its six contacts give 2.8 ohm, and its two via paths to the strap (Via1 and Via2 below the tracks, 18 ohm, and Via1 into the track with the track's Via2 cuts, about 14 ohm) give 7.9 ohm in parallel, so the strip alone drops 10.7 I/30 = 0.36 I. The row strap (about 3 squares of Metal3 and Metal4 in parallel) and the bus (1.5 squares from the pin to its end) add about 0.02 I each with the current spread along them. The sum, 0.40 ohm, is 11 % below the extracted 0.448 ohm. With one Via1 per strip, and MN in 2 rows of 30, the same bench gave 0.72 ohm, so the second via and the shorter rows were added.

## Not done yet

The top cell that places and joins the blocks, extraction of the whole LNA, the linearity benches (two-tone and compression) and the views are not built. Each open item is a row of `signoff/pending`.
