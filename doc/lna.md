# LNA on SG13G2

The LNA is an inductorless, single-ended, gm-boosted common-gate amplifier for 0.46 to 2.2 GHz at 1.2 V. M1 takes the input at its source on RFIN and drives RFOUT through a cascode. An inverter (MN over MP) amplifies RFIN through two MIM coupling arrays and drives M1's gate through a third, so the input sees gm1(1 + A). RD carries M1's current from RFIN to VSS. The load is an RL bank with a fixed branch and two branches switched at the VDD end by PMOS switches, which sets three gain modes 6 dB apart. Each switched branch carries a MIM across its string, so that the load halves in every mode over the whole band and not at 1 GHz alone. The LNA is laid out whole and signed off on the netlist extracted from its layout, where the gain steps hold at every corner and over the band. The noise figure at ss_hot, the gain over the band (missed at every corner, and out of reach at this power) and four rows of the parasitic budget are still missed (Layout below).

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
| MS1, MS2 | sg13_lv_pmos | 10 x 2 and 12 x 2 / 0.13 um | T1 SEL1 VDD, T2 SEL2 VDD | load switches |
| M1R | sg13_lv_nmos | 1 x 1.8 / 0.13 um | IBIAS IBIAS SR | replica of M1, diode |
| MNB0 to MNB6 | sg13_lv_nmos | 7 in series, each 5 x 2 / 0.13 um | ITUNE ITUNE NB1, ..., NB6 ITUNE VSS | bias copy of MN, one diode of 7 devices in series |
| MNR, MPR | sg13_lv_nmos, sg13_lv_pmos | 2.4 and 4.0 / 0.13 um | VR ITUNE VSS, VR VR VDD | replica of the inverter at 1/50, holds VR at VA's DC level |
| MCA, MCB | sg13_lv_nmos | 1.5 / 0.13 um each | VC VC VCM, VCM VCM VCB | the cascode's gate bias, two diodes in series |
| RD | rppd | 2 x 8.5 um, 1.13 kohm | RFIN VSS | carries M1's current, sets the match with M1 |
| RDR | rppd | 20 segments of 2 x 8.5 um in series | SR VSS | replica of RD |
| RA | rppd | 2 x 5 um, 0.68 kohm | VA VR | inverter load, sets A |
| RLF, RL1, RL2 | rppd | segments of 1 x 1.07 um (0.345 kohm): 6 in series, 5 in series, 2 strings of 5 | VDD RFOUT, T1 RFOUT, T2 RFOUT | RL bank, fixed and switched branches |
| RBN, RBP, RB1 | rppd | 0.5 x 40 um, 20 kohm | ITUNE GN, VA GP, IBIAS G1 | gate bias resistors |
| RCA, RCB | rppd | 0.5 x 18 and 0.5 x 16 um, 9.2 and 8.2 kohm | VDD VC, VCB VSS | the cascode's gate bias, ends of the divider |
| CN, CP | cap_cmim | 4 x 4 units of 20 and 22 um, 9.7 and 11.7 pF | GN RFIN, GP RFIN | coupling of RFIN to the inverter |
| CG | cap_cmim | 2 x 2 units of 16 um, 1.5 pF | G1 VA | coupling of the inverter to M1's gate |
| CR | cap_cmim | 4 x 4 units of 10 um, 2.4 pF | VR VSS | decoupling of RA's far end |
| CC | cap_cmim | 2 x 2 units of 10 um, 0.6 pF | VC VSS | decoupling of the cascode's gate |
| CL1, CL2 | cap_cmim | one unit of 10.0 and of 15.5 um, 0.15 and 0.36 pF | RFOUT T1, RFOUT T2 | branch capacitance, equal R times C in every mode |

Resistances are at tt. M1's gate is biased from the diode M1R through RB1, and M1R sits on RDR, 20 times RD, so M1 carries 20 times IBIAS at the current density of its replica. MN's gate is biased from the copy MNB0 to MNB6 through RBN, and MP's gate from the inverter output through RBP, so the output settles where MP carries MN's current. RA runs from the inverter output to VR, which the 1/50 replica MNR and MPR holds at the output's own DC level and CR decouples, so no DC current flows in RA.

MC's gate sits on VC, which RCA, MCA, MCB and RCB hold near half of VDD plus one gate-source drop, 1.126 V at tt with some 8 uA in the divider. VC follows VDD with a slope of RCB over RCA plus RCB, about 0.47, and the diodes' drop follows the threshold of M1 and MC over process and temperature, so VC is 1.094 V at ss_hot and 1.157 V at ff_cold. RCA is an eighth longer than RCB to set VC a little lower for MC at the fast crossings. CC decouples VC to VSS. A gate on VDD left MC 3 mV short of saturation at ff_cold and 85 mV short at the crossing ff, 1.14 V, 85 C with 11 uA references, and no gate voltage fixed from VSS holds both ss_hot and ff_cold (Design review, case 37). The margins are under Headroom below.

The copy of MN is seven devices of MN's own finger (2 x 0.13 um) in series, 35 fingers in all, which act as one diode of 9.1 um2 of gate. A single copy at MN's current density would be 1.1 um wide, 1/109 of MN, and its threshold mismatch alone gave the inverter current a sigma of 13 % (see Mismatch below). The stack carries ITUNE at no extra current, and with MN's finger width it tracks MN over the corners better than a copy of wider fingers does (the ratio of inverter current at ff_cold to ss_hot is 1.26, against 1.31 for the single copy).

The load holds its steps over the band because every mode has about the same R times C at RFOUT. After extraction RFOUT holds 118.6 fF with cload and 1.93 kohm at 2.2 GHz at tt in high gain (Gain over the band), which puts the high-gain pole near 0.7 GHz. Branch 1 adds about the fixed branch's conductance, and CL1 about the node's capacitance. Branch 2 adds about twice both. Each MIM sits across its string, from RFOUT to the switch node, so an off branch adds its MIM in series with the switch node, which the off switch's drain, the string and their wiring load. In high gain that node follows RFOUT, so its capacitance lands on RFOUT almost whole. The strings are therefore drawn from 1 um wide segments, which hold 0.32 fF each in the rppd model against 0.85 fF for a 2 x 2.4 um segment of the same resistance, and the switches are no wider than the steps need. The string values allow for the on-resistance of the switches, and CL1 and CL2 are sized for the capacitance that the layout adds to RFOUT and to the switch nodes, so the steps lie about 1 dB higher on the schematic than after extraction.

The design departs from the plan in three places, each for the NF at ss_hot and the power at ff_cold. A is near 8 at tt instead of 5, because a higher RA and larger coupling arrays raise the boost at less current than a wider inverter. The fixed branch is 2.07 kohm rather than 1 kohm and M1 carries 0.19 mA rather than 0.3 mA, which keeps 0.39 V across the load and lowers the load's share of the noise. The pole of A lies near 3 GHz rather than above 6 GHz on the schematic, so A falls by about a quarter from 0.46 to 2.2 GHz there and by half after extraction, and S11 still holds over the band. With the high-gain output pole near 0.7 GHz, the gain row over the band (gain_band) is missed at every corner after extraction (Gain over the band).

## Results on the schematic

`studies/lna_flat.sh` runs `signoff run` of signoff/lna.toml with the flat netlist of `sizing.py` as its schematic and no layout. In its run at commit 80ab08c, S11 (-11.18 dB at worst, ff_cold, low gain), the gain at 1 GHz (26.81 dB at ss_hot), NF (3.710 dB at ss_hot), K, delta and power (2.185 mW at ff_cold) hold at every corner, and so do power_mc (2.303 mW), nf_mc (3.759 dB), s11_mc (-10.75 dB) and gain_mc (26.54 dB) over 30 mismatch samples at ss_hot and ff_cold. The gain over the band is 19.47 dB at ss_hot and 22.08 to 24.66 dB at the other corners. The steps are 6.69 to 7.76 dB at 1 GHz and 6.85 to 8.28 dB over the band, above 7 dB at every corner but ss_hot, because the load is sized for what its layout adds (Circuit above). The placed schematic, which adds the dummies of every array, and the extracted netlist are compared under Results after extraction. The stretch row nf_low (2 dB) is missed at every corner.

The operating point in high gain is printed by `studies/lna_devices.sh` (Testbenches below), here from its run at commit 80ab08c.

| operating point, high gain | tt | ss_hot | ff_cold | sf | fs |
| --- | --- | --- | --- | --- | --- |
| M1 current, uA | 187.7 | 166.2 | 209.6 | 186.5 | 189.4 |
| inverter current, uA | 1341 | 1158 | 1461 | 1347 | 1317 |
| RFIN, V | 0.213 | 0.172 | 0.259 | 0.211 | 0.215 |
| M1 VDS, V | 0.282 | 0.283 | 0.272 | 0.273 | 0.290 |
| cascode VDS, V | 0.317 | 0.370 | 0.259 | 0.329 | 0.303 |
| cascode gate VC, V | 1.126 | 1.094 | 1.157 | 1.141 | 1.111 |
| inverter output, V | 0.691 | 0.607 | 0.773 | 0.723 | 0.657 |

The cascode keeps 0.26 V of VDS at ff_cold in high gain, 87 mV above its VDSAT (Headroom below), which leaves it the least room for a large signal there. No row covers high-gain compression.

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

`studies/lna_crossings.sh` runs every bench of a binding row once on the placed schematic at the crossings that the specification's ranges allow and the locked corners leave out, through `studies/lna_crossings.toml`, which adds these corners to `signoff/lna.toml`. Each crossing is run with IBIAS and ITUNE both at 9 uA and both at 11 uA, since the low references harm gain, NF and S11 at the slow end and the high ones harm power. The crossings are ss_cold (ss, 1.14 V, -40 C, bcs), ff_hot_low_vdd (ff, 1.14 V, 85 C, wcs), ss_wcs (ss, 1.14 V, 85 C, wcs) and ff_bcs (ff, 1.26 V, -40 C, bcs), each with _lo (9 uA) and _hi (11 uA). Its run at commit 80ab08c prints these rows, the worst over the crossings and modes.

```
row s11, met on the schematic: -12.1981 dB (at most -10) at ff_bcs_hi mode=2; 24 values from -20.826 to -12.198
row k, met on the schematic: 22.7826 (at least 1) at ff_hot_low_vdd_hi mode=0; 24 values from 22.783 to 364.01
row delta, met on the schematic: 0.459323 (at most 1) at ff_bcs_hi mode=0; 24 values from 0.24679 to 0.45932
row gain, met on the schematic: 27.8539 dB (at least 20) at ss_wcs_lo mode=0; 8 values from 27.854 to 31.002
row gain_band, missed on the schematic: 19.6923 dB (at least 20) at ss_wcs_lo mode=0; 8 values from 19.692 to 23.919, 1 outside
row nf, met on the schematic: 3.5542 dB (at most 4) at ss_wcs_lo mode=0; 8 values from 2.1671 to 3.5542
row nf_low, missed on the schematic: 3.5542 dB (at most 2) at ss_wcs_lo mode=0; 8 values from 2.1671 to 3.5542, 8 outside
row step_hm, missed on the schematic: 7.5838 dB (at least 5, at most 7) at ff_hot_low_vdd_lo; 8 values from 6.7131 to 7.5838, 4 outside
row step_ml, missed on the schematic: 7.3576 dB (at least 5, at most 7) at ff_hot_low_vdd_lo; 8 values from 6.7755 to 7.3576, 4 outside
row step_hm_band, missed on the schematic: 8.030326 dB (at least 5, at most 7) at ff_hot_low_vdd_lo; 8 values from 6.8939 to 8.0303, 6 outside
row step_ml_band, missed on the schematic: 7.504881 dB (at least 5, at most 7) at ff_hot_low_vdd_lo; 8 values from 6.9309 to 7.5049, 6 outside
row power, met on the schematic: 2.18828 mW (at most 2.4) at ff_bcs_hi mode=2; 24 values from 1.4139 to 2.1883
```

S11, the gain at 1 GHz, NF, K, delta and power hold at every crossing. On the schematic the steps lie above 7 dB at four to six crossings, as at the locked corners, because the load is sized for what its layout adds. The same steps bench on the extracted netlist, `signoff sim studies/lna_crossings.toml steps --samples 0 --corner` with the eight crossings, prints these rows at the same commit.

```
row step_hm, met: 6.4158 dB (at least 5, at most 7) at ff_hot_low_vdd_lo; 8 values from 5.622 to 6.4158
row step_ml, met: 6.507 dB (at least 5, at most 7) at ff_hot_low_vdd_lo; 8 values from 6.0025 to 6.507
row step_hm_band, met: 5.211738 dB (at least 5, at most 7) at ss_cold_hi; 8 values from 5.2117 to 6.4218
row step_ml_band, met: 5.237491 dB (at least 5, at most 7) at ss_wcs_hi; 8 values from 5.2375 to 6.5235
```

The crossings run without mismatch. The gain over the band is missed on the schematic at ss_wcs_lo, and nf_low at all eight.

## Headroom

`studies/lna_headroom.sh` runs studies/lna_headroom.sp on the flat schematic at the five locked corners and the eight crossings of Corner crossings, in every mode, and `studies/lna_headroom.py` prints VDS - VDSAT of M1, MC, MN and MP from PSP's own vds and vdss. Each margin must be at least 50 mV at the locked corners and above zero at the crossings. The script refuses a line whose vdss lies outside 0.7 to 1.6 times 2 Id/gm, which a swapped or wrong column would give. At tt in high gain M1's vdss is 148.6 mV against 2 Id/gm of 129.6 mV (187.7 uA, 2.896 mS). The table below is as it prints, in mV, from its run at commit 80ab08c.

| Corner | Mode | M1 (mV) | MC (mV) | MN (mV) | MP (mV) | Least (mV) | Device | Status |
|---|---|---|---|---|---|---|---|---|
| tt | 0 (high gain) | 133.4 | 140.8 | 532.2 | 342.5 | 133.4 | M1 | met |
| tt | 1 (medium) | 146.7 | 339.3 | 532.2 | 342.5 | 146.7 | M1 | met |
| tt | 2 (low) | 152.0 | 428.7 | 532.2 | 342.5 | 152.0 | M1 | met |
| ss_hot | 0 (high gain) | 128.8 | 192.4 | 442.3 | 356.5 | 128.8 | M1 | met |
| ss_hot | 1 (medium) | 139.6 | 351.2 | 442.3 | 356.5 | 139.6 | M1 | met |
| ss_hot | 2 (low) | 144.2 | 423.5 | 442.3 | 356.5 | 144.2 | M1 | met |
| ff_cold | 0 (high gain) | 135.5 | 87.2 | 625.8 | 337.4 | 87.2 | MC | met |
| ff_cold | 1 (medium) | 150.4 | 332.0 | 625.8 | 337.4 | 150.4 | M1 | met |
| ff_cold | 2 (low) | 155.9 | 441.2 | 625.8 | 337.4 | 155.9 | M1 | met |
| sf | 0 (high gain) | 128.8 | 157.4 | 568.1 | 308.3 | 128.8 | M1 | met |
| sf | 1 (medium) | 141.4 | 355.8 | 568.1 | 308.3 | 141.4 | M1 | met |
| sf | 2 (low) | 146.4 | 444.8 | 568.1 | 308.3 | 146.4 | M1 | met |
| fs | 0 (high gain) | 140.8 | 125.0 | 497.5 | 379.5 | 125.0 | MC | met |
| fs | 1 (medium) | 154.4 | 324.9 | 497.5 | 379.5 | 154.4 | M1 | met |
| fs | 2 (low) | 159.9 | 415.1 | 497.5 | 379.5 | 159.9 | M1 | met |
| ss_cold_lo | 0 (high gain) | 139.4 | 244.4 | 414.8 | 464.7 | 139.4 | M1 | met |
| ss_cold_lo | 1 (medium) | 147.4 | 408.3 | 414.8 | 464.7 | 147.4 | M1 | met |
| ss_cold_lo | 2 (low) | 150.7 | 482.3 | 414.8 | 464.7 | 150.7 | M1 | met |
| ss_cold_hi | 0 (high gain) | 78.4 | 181.9 | 400.0 | 469.5 | 78.4 | M1 | met |
| ss_cold_hi | 1 (medium) | 88.3 | 381.7 | 400.0 | 469.5 | 88.3 | M1 | met |
| ss_cold_hi | 2 (low) | 92.3 | 471.9 | 400.0 | 469.5 | 92.3 | M1 | met |
| ff_hot_low_vdd_lo | 0 (high gain) | 105.6 | 78.1 | 560.1 | 213.7 | 78.1 | MC | met |
| ff_hot_low_vdd_lo | 1 (medium) | 121.3 | 272.0 | 560.1 | 213.7 | 121.3 | M1 | met |
| ff_hot_low_vdd_lo | 2 (low) | 127.5 | 359.1 | 560.1 | 213.7 | 127.5 | M1 | met |
| ff_hot_low_vdd_hi | 0 (high gain) | 35.0 | 12.6 | 543.8 | 220.6 | 12.6 | MC | met |
| ff_hot_low_vdd_hi | 1 (medium) | 54.8 | 245.3 | 543.8 | 220.6 | 54.8 | M1 | met |
| ff_hot_low_vdd_hi | 2 (low) | 62.0 | 350.5 | 543.8 | 220.6 | 62.0 | M1 | met |
| ss_wcs_lo | 0 (high gain) | 83.8 | 145.6 | 442.3 | 356.5 | 83.8 | M1 | met |
| ss_wcs_lo | 1 (medium) | 96.9 | 332.0 | 442.3 | 356.5 | 96.9 | M1 | met |
| ss_wcs_lo | 2 (low) | 102.2 | 416.5 | 442.3 | 356.5 | 102.2 | M1 | met |
| ss_wcs_hi | 0 (high gain) | 13.5 | 79.3 | 426.2 | 363.0 | 13.5 | M1 | met |
| ss_wcs_hi | 1 (medium) | 29.6 | 304.7 | 426.2 | 363.0 | 29.6 | M1 | met |
| ss_wcs_hi | 2 (low) | 35.9 | 407.2 | 426.2 | 363.0 | 35.9 | M1 | met |
| ff_bcs_lo | 0 (high gain) | 252.4 | 206.3 | 640.7 | 332.3 | 206.3 | MC | met |
| ff_bcs_lo | 1 (medium) | 262.3 | 380.3 | 640.7 | 332.3 | 262.3 | M1 | met |
| ff_bcs_lo | 2 (low) | 266.3 | 457.9 | 640.7 | 332.3 | 266.3 | M1 | met |
| ff_bcs_hi | 0 (high gain) | 191.7 | 144.0 | 625.8 | 337.4 | 144.0 | MC | met |
| ff_bcs_hi | 1 (medium) | 203.8 | 354.5 | 625.8 | 337.4 | 203.8 | M1 | met |
| ff_bcs_hi | 2 (low) | 208.6 | 448.4 | 625.8 | 337.4 | 208.6 | M1 | met |

Every margin holds. The least at the locked corners is MC's 87.2 mV at ff_cold in high gain, and at the crossings MC's 12.6 mV at ff_hot_low_vdd_hi. There M1 and MC share 47.6 mV in high gain, because RL drops most of the supply at 1.14 V with 11 uA references, and no gate bias gives both 50 mV. That crossing is not a locked corner and its margins are above zero, but 50 mV there needs headroom from RL or RD, which is not found yet. MN and MP keep at least 213 mV everywhere, and the medium and low modes, with less drop across the load, give MC 240 mV or more.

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

Device figures are taken on the schematic only, by `studies/lna_devices.sh`. It runs studies/lna_devices.sp in high gain at the five locked corners with `signoff sim --schematic --samples 0`, through studies/lna_devices.toml, which adds the deck to signoff/lna.toml as the bench `devices`. The deck prints the currents of M1 and of the inverter (MN's drain current), the VDS of M1 and of the cascode, the cascode's gate VC, RFIN and the inverter output, and the shares of the output noise at 1 GHz. Its run on the netlist of commit 80ab08c gives the operating-point table under Results on the schematic at every corner, and these noise shares.

| share of the output noise, % | tt | ss_hot | ff_cold | sf | fs |
| --- | --- | --- | --- | --- | --- |
| MP | 40.9 | 37.8 | 44.0 | 40.8 | 41.2 |
| MN | 23.8 | 22.6 | 24.2 | 24.2 | 23.6 |
| M1 | 15.1 | 16.9 | 13.4 | 14.8 | 15.0 |
| RD | 4.9 | 4.4 | 5.4 | 5.0 | 4.9 |
| RA | 2.4 | 3.0 | 2.0 | 2.4 | 2.5 |

The rest comes from the load, the cascode and the bias resistors. studies/lna_mismatch.py reads the inverter current of its samples from its own deck, studies/lna_gmid.sp, on the schematic. The boost against ITUNE is run by `studies/lna_boost.sh`.

The hand analysis of the paper's equations against these benches is in doc/hand_analysis.md.

Note that the rppd model (r3_cmc) prints a warning at the operating point that the voltage from a resistor's terminals to its bulk exceeds its vmax, for the resistors whose nodes sit highest above VSS (the load bank, RA and the gate bias resistors). The bulk of every rppd is VSS, as in the layout, and the warning is left standing.

## Blocks

The layout is drawn in two levels. `designs/lna/blocks.py` draws four blocks and the five coupling and decoupling arrays from the device list in `designs/lna/sizing.py`, each a cell with its own rings and pin labels, and `make lna` writes them to `build/lna/blocks/` with their netlists. The top cell places and joins them (Layout below). Every device carries its name from the list, and every dummy is named after the device beside it with `_DL` or `_DR`.

| cell | devices | rings | ports |
| --- | --- | --- | --- |
| lna_stage | M1 and MC in one row sharing D1, RD left of M1's source | p+ around each | RFIN RFOUT G1 VC VSS |
| lna_inverter | MN in 4 rows of 15 fingers, MP in 5 rows of 30 above it | p+ around MN, n+ in NWell around MP | VSS VDD VA GN GP |
| lna_load | the RL bank (RLF, RL1, RL2), MS2 and MS1 past its end at its foot, CL2 and CL1 above them | p+ around the bank, n+ in NWell around each switch | RFOUT SEL1 SEL2 VDD VSS |
| lna_bias | M1R, MNR and MNB0 to MNB6 in one ring, RDR over them, RB1, RBN, RBP and RA beside them, MPR, then MCA and MCB in one ring with RCA and RCB | p+ around each nmos group and string, n+ in NWell around MPR | VR VC GN G1 GP VA IBIAS ITUNE VDD VSS |
| lna_cn, lna_cp, lna_cg, lna_cr, lna_cc | the MIM arrays CN, CP, CG, CR and CC at their sized units | none | PLUS MINUS |

MC's drain is the right end of the stage, so that it can lie next to the bank's OUT strap in the top cell. The long bias resistors are drawn as single 40 um segments, as listed. Folding them into four columns would add about 2 % of heads and change the device list.

The sizes below are from `signoff run signoff/lna_blocks.toml` at commit 80ab08c, whose DRC, LVS and extraction with wire resistance pass on all nine cells. The area is signoff's LVS figure, and width and height are the bounding box of the GDS.

| cell | width (um) | height (um) | area (um2) |
| --- | --- | --- | --- |
| lna_stage | 28.51 | 14.22 | 405.4 |
| lna_inverter | 22.63 | 35.11 | 794.5 |
| lna_load | 66.06 | 24.78 | 1637.0 |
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
| stage | 28.29 | 1.05 | 56.80 | 15.27 |
| load | 57.80 | 0.00 | 123.86 | 24.78 |
| bias | 0.00 | 44.11 | 62.40 | 107.05 |
| CR | 65.40 | 44.11 | 108.40 | 87.11 |
| CC | -24.80 | 44.11 | -3.00 | 65.91 |

![lna](pictures/lna.png)

The cell is 191.8 um wide and 204.8 um high (39 267 um2, against the stretch row area of 5900 um2). Most of it is the MIM arrays and the space that their placement leaves beside the bias block and CR.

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
| VDD | rail and three paths | TopMetal1 | 1.64 to 3.0 | a rail in the channel, joined to the inverter's bus, the load's fixed-string line and MPR's ring |
| VSS | three rails and six paths | Metal3, Metal5 | 1.0 to 3.0 | a rail in the channel and one under the rf row, joined beyond the load, to the inverter's bus and every ring |

Each supply is labelled once, on the inverter's own bus, and its rails are pins for paths that carry no label (`rail(..., port=False)`). The extracted netlist puts the port node where the label is, so the inverter's 1.3 mA reaches its pin without crossing the rails. The inverter's VSS bus rises to the channel rail 10 um from the bias block's ring, so MN's sources and those of its copy in the bias block are joined by a short length of rail that carries only the copy's current. In a first drawing every rail carried a label and the inverter's VSS bus went down to the rail under the rf row, which reached the bias block only through the rail beyond the load. After extraction the inverter then carried about 20 % less current, and power at tt fell from 1.90 to 1.54 mW.

`make check-rules` runs the project's own rules on lna.gds: LU.b is met with 6.26 um at most from N+ to a tie, the least wide-metal spaces are 0.40 um on Metal3 and 0.34 um on Metal5, and every gate lies in a closed ring of its type. signoff's DRC finds no violation, and its LVS matches 176 devices and 8 ports (the list of `sizing.py` and the dummies of every array). `tests/test_lna.py` compares the placed netlist with the list device by device, as tests/test_lna_blocks.py does for the blocks, and fails on a copy of the list without CG.

### Parasitic budget

Each figure is read from signoff's extracted netlist by `benches/lna/parasitics.py`, a command bench of signoff/lna.toml, and held by a row of the project's own. A capacitance is the sum of the wiring capacitors on every piece of the net, device capacitance excluded. A resistance is the largest drop from the pin to a device terminal of the net over the whole current, every finger or unit drawing an equal share. The figures are from the run named under Results after extraction.

| row | figure | budget | status |
| --- | --- | --- | --- |
| rfout_cap | 15.6 fF | 15 fF | listed |
| rfin_cap | 72.0 fF | 100 fF | met |
| va_cap | 131.0 fF | 15 fF | listed |
| rfin_feed_cn | 0.036 ohm | 0.25 ohm | met |
| rfin_feed_cp | 0.010 ohm | 0.25 ohm | met |
| rail_vdd | 0.234 ohm | 0.25 ohm | met |
| rail_vss | 0.448 ohm | 0.25 ohm | listed |
| m1_source | 5.38 ohm | 2.5 ohm | listed |

The budgets of VA and of the resistances are half the plan's, because NF at ss_hot pays for all of them at once. In the blocks' run at commit 80ab08c the load gives 11.4 fF of RFOUT and the stage 3.6 fF, and the inverter 103.8 fF of VA. RFIN holds 72.0 fF since the coupling arrays' top plates face it.

The gate path of M1 (budget 5 ohm) runs between inner nets, G1 and CG's top plate, with no pin of the LNA to measure from, so it is not held on the whole cell. It is to be held on the stage alone, in signoff/lna_blocks.toml, where no row covers it yet. The top cell adds little of its own. The VA route round the bias block and CG's bottom plate give most of the 27 fF that VA carries beyond the inverter, and the rfin path and rail about 3 ohm of M1's source path. The blocks are brought within their shares in a later step, and each listed row stays in signoff/pending with its figure until then.

The RFOUT figure was also worked from the output pole by `studies/lna_rfout_cap.sh` at tt in high gain, in a run on the layout before the cascode bias, when the sum was 23.6 fF. On the placed schematic the pole (ac.pole_ghz) is 0.2730 GHz, and 0.2495 GHz with 20 fF added at RFOUT, which gives a node of 212.5 fF with cload and 1/pole linear in the added capacitance (40 fF added works back to 39.05 fF). The extracted pole of 0.2517 GHz then stands for 18.0 fF added, against the 23.6 fF summed, a ratio of 0.76. The two do not agree within the 20 % that the check asks. The study traced the difference on scratch copies of the extracted netlist. Of the 23.6 fF, 8.1 fF couples RFOUT to the load's own nodes (T1 4.1 fF, T2 1.1 fF and the string taps 2.9 fF), which follow RFOUT in high gain, where the switches are off and CL1 and CL2 tie T1 and T2 to RFOUT. Removing them moved the pole by the equivalent of 0.9 fF, while removing the 13.9 fF to VSS and VDD moved it by 14.2 fF. The rest is the net of two large effects of opposite sign, the extracted devices' own models (pre_layout=0, rppd postsim=1) and the wire resistance, which lowers the peak gain from which the pole is measured. So the summed figure overstates the load on the pole, and rfout_cap is kept on the sum, which is the stricter of the two. The pole also takes in more than RFOUT's own node: a current driven into RFOUT (Gain over the band) finds 121.6 fF with cload at 0.46 GHz at tt in high gain after extraction, not the 212.5 fF that the pole works back to.

### Results after extraction

The table gives the worst figure of every row on the placed schematic and on the extracted netlist, with where each lies, as printed by `python3 studies/lna_rows.py`. The schematic figures are from `studies/lna_schematic.sh` (signoff/lna.toml with the layout left out, so that every row is held by its item ROW/schematic) and the extracted figures from `signoff run signoff/lna.toml`, both at commit 80ab08c.

| Row | Limit | Unit | Schematic | Where | Extracted | Where | Extracted meets |
|---|---|---|---|---|---|---|---|
| s11 | at most -10 | dB | -11.195 | ff_cold mode=2 | -12.04 | ff_cold mode=2 | yes |
| gain | at least 20 | dB | 26.671 | ss_hot mode=0 | 23.721 | ss_hot mode=0 | yes |
| nf | at most 4 | dB | 3.7162 | ss_hot mode=0 | 4.3338 | ss_hot mode=0 | no |
| step_hm | 5 to 7 | dB | 7.6951 | ff_cold | 6.5269 | ff_cold | yes |
| step_ml | 5 to 7 | dB | 7.4565 | ff_cold | 6.627 | ff_cold | yes |
| step_hm_mc | 5 to 7 | dB | 7.2096 | tt sample 15 | 6.069 | tt sample 22 | yes |
| step_ml_mc | 5 to 7 | dB | 7.1323 | tt sample 28 | 6.304 | tt sample 10 | yes |
| k | at least 1 |  | 40.403 | ff_cold mode=0 | 38.477 | ff_cold mode=0 | yes |
| delta | at most 1 |  | 0.43247 | ff_cold mode=0 | 0.43385 | ss_hot mode=0 | yes |
| power | at most 2.4 | mW | 2.1848 | ff_cold mode=2 | 2.2253 | ff_cold mode=2 | yes |
| gain_band | at least 20 | dB | 19.219 | ss_hot mode=0 | 13.604 | ss_hot mode=0 | no |
| nf_low (stretch) | at most 2 | dB | 3.7162 | ss_hot mode=0 | 4.3338 | ss_hot mode=0 | no |
| iip3_lg (stretch) | at least -10 | dBm | not run |  | not run |  | not run |
| p1db_lg (stretch) | at least -15 | dBm | not run |  | not run |  | not run |
| area (stretch) | at most 5900 | um2 | not run |  | 39267 | the bounding box of lna | no |
| power_mc | at most 2.4 | mW | 2.3107 | ff_cold mode=2 sample 7 | 2.3124 | ff_cold mode=2 sample 17 | yes |
| nf_mc | at most 4 | dB | 3.796 | ss_hot mode=0 sample 25 | 4.4095 | ss_hot mode=0 sample 11 | no |
| s11_mc | at most -10 | dB | -10.679 | ff_cold mode=2 sample 23 | -11.713 | ff_cold mode=2 sample 18 | yes |
| gain_mc | at least 20 | dB | 26.41 | ss_hot mode=0 sample 28 | 23.407 | ss_hot mode=0 sample 11 | yes |
| step_hm_band | 5 to 7 | dB | 8.183 | ff_cold | 5.095 | ss_hot | yes |
| step_ml_band | 5 to 7 | dB | 7.6492 | ff_cold | 5.1791 | ss_hot | yes |
| rfout_cap | at most 15 | fF | not run |  | 15.628 | tt | no |
| rfin_cap | at most 100 | fF | not run |  | 72.014 | tt | yes |
| va_cap | at most 15 | fF | not run |  | 131.01 | tt | no |
| rfin_feed_cn | at most 0.25 | ohm | not run |  | 0.035864 | tt | yes |
| rfin_feed_cp | at most 0.25 | ohm | not run |  | 0.010314 | tt | yes |
| rail_vdd | at most 0.25 | ohm | not run |  | 0.23352 | tt | yes |
| rail_vss | at most 0.25 | ohm | not run |  | 0.44765 | tt | no |
| m1_source | at most 2.5 | ohm | not run |  | 5.3846 | tt | no |

Rows not named otherwise are in high gain. S11, the gain at 1 GHz, the steps at 1 GHz, over mismatch and over the band, K, delta, power and the rows over mismatch of power, S11 and gain are met after extraction. NF at ss_hot (4.334 dB, 3.39 dB at tt) and the gain over the band (13.60 dB at ss_hot, 16.24 dB at tt) are missed, and stay in signoff/pending with these figures, as do the parasitic rows above that are listed. VA's 131 fF lowers the boost, which costs gain and NF, most at 2.2 GHz. The extraction lowers the steps by about 1 dB, and the load is sized for that, so on the placed schematic the steps lie above 7 dB at ff_cold. The placed schematic differs from the flat one of Results on the schematic by the dummies of the arrays, and its 30 samples draw other values, so nf_mc reads 3.796 dB on the placed schematic against 3.759 dB on the flat one.

### Gain over the band

The specification's gain row holds over the band that the LNA serves, and the lock holds it as gain_band, the least |v(RFOUT)/v(RFIN)| from 0.46 to 2.2 GHz in high gain. After extraction it is least at 2.2 GHz and below 20 dB at every corner. `studies/lna_band_gain.sh` runs studies/lna_band_gain.sp on the extracted netlist in high gain at the five corners. The deck prints the gain and the boost at both band edges, the capacitance and resistance of RFOUT with cload, from a current driven into RFOUT with the source at rest, and the transconductance into the load, which is the gain over the magnitude of RFOUT's impedance. The table is as the script prints it, from its run at commit 80ab08c.

| corner | gain 0.46 GHz, dB | gain 2.2 GHz, dB | boost 0.46 GHz | boost 2.2 GHz | RFOUT 0.46 GHz, fF | RFOUT 2.2 GHz, fF | RFOUT 2.2 GHz, ohm | gm 0.46 GHz, mS | gm 2.2 GHz, mS |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 31.73 | 16.24 | 8.761 | 4.366 | 121.57 | 118.59 | 1925.30 | 23.15 | 11.15 |
| ss_hot | 28.97 | 13.61 | 7.665 | 3.755 | 122.37 | 118.86 | 1776.50 | 17.85 | 8.32 |
| ff_cold | 34.57 | 18.82 | 9.964 | 4.983 | 120.78 | 118.36 | 2083.20 | 30.45 | 14.88 |
| sf | 31.98 | 16.44 | 8.873 | 4.403 | 121.20 | 118.33 | 1933.60 | 23.77 | 11.39 |
| fs | 31.74 | 16.24 | 8.723 | 4.342 | 121.80 | 118.78 | 1921.70 | 23.21 | 11.17 |

At ss_hot RFOUT's 118.86 fF and 1776.5 ohm make an impedance of 576 ohm at 2.2 GHz, and the gain of 13.61 dB (4.79) over it is 8.32 mS, as printed. The transconductance falls from 17.85 mS at 0.46 GHz to 8.32 mS at 2.2 GHz because the boost falls from 7.67 to 3.75. Worked as one pole, the two boosts put the boost's pole at 1.12 GHz and its low-frequency value at 8.3, a gain-bandwidth of 9.3 GHz, which is the inverter's GM over the capacitance of VA (MN's and MP's drains, the 131 fF of va_cap and M1's gate through CG). 20 dB at 2.2 GHz asks for a product of 10. With cload alone on RFOUT at the same resistance, the impedance would be 1122 ohm and the gain 19.4 dB, so no load reaches the row while the boost falls as it does. With RFOUT as it is, the transconductance at 2.2 GHz would have to double to 17.4 mS, about its value at 0.46 GHz, which S11 at ff_cold bounds (-12.04 dB in low gain), and power (2.312 mW over mismatch against 2.4 mW) leaves the inverter no current for a wider gain-bandwidth.

The row is a row of the locked limits, to which the project adds no out_of_reach records, so its attempts are recorded here and the row stays in signoff/pending with its figure. Each attempt was built, extracted by `signoff run signoff/lna.toml --only drc,lvs,pex`, and run with the sweeps of the ac and steps benches at the five corners. Attempts 2 and 3 are not in the tree.

| attempt | change | gain_band at ss_hot, dB | other rows | kept |
| --- | --- | --- | --- | --- |
| start | the load of 2 x 2.4 um segments, RL1 in 2 strings of 10, switches of 16 and 14 fingers (commit 1468b83) | 11.84 | steps at ss_hot 4.70 and 4.82 dB, band steps 4.23 and 4.02 dB | |
| 1 | the bank of 1 x 1.07 um segments in strings of 6, 5 and 2 x 5, switches of 7 and 8 fingers, CL1 9.25 and CL2 13.4 um, the switches past the bank's end | 14.24 | step_hm_band 4.67 dB and step_ml_band 4.60 dB at ss_hot | retuned |
| 1, retuned | switches of 10 and 12 fingers, CL1 10.0 and CL2 15.5 um | 13.60 | every step row met, 5.10 to 6.63 dB | yes |
| 2 | attempt 1 with MP at 120 fingers in 4 rows and MPR at 3.2 um | 14.70 | VA's wiring 116.5 fF, rail_vdd 0.279 ohm against 0.25 ohm | no |
| 3 | the retuned load with RA at 5.75 um, at 6.5 um, or with MC at 5 fingers | 13.64, 13.67, 13.62 | S11 at ff_cold -11.60 and -11.26 dB with the longer RA | no |

### Faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project before `make lna`, and a [[fault]] entry of signoff/lna.toml. The results are from `signoff run signoff/lna.toml` at commit 80ab08c with its documents, which ran every entry.

| fault | patch | must fail | result |
| --- | --- | --- | --- |
| m1_half_width | M1 at 10 fingers in sizing.py, its replica unchanged | spec:s11 | escapes, S11 -12.79 dB at worst (ss_hot, high gain), listed |
| open_gate_lvs | the path `gate` left out of build.py | lvs | caught, CG's top plate is a net of its own |
| open_gate_gain | the same | spec:gain | caught, gain 1.22 dB at best |
| rl_segment_missing | RL1_0_4 left undrawn and out of the netlist, so the single string of RL1 is open | spec:step_hm | caught, step_hm 4.856 dB at ss_hot |
| rl_segment_rejoined | RL1_0_4 strapped across on Metal1 and its ends joined, so the string is one segment shorter | spec:step_hm_mc | escapes, step_hm 6.225 to 6.266 dB at tt over mismatch, listed |

With RL1 open, CL1 and the switch still carry branch 1 at 1 GHz, so the step falls from 5.56 to 4.86 dB at ss_hot and lies between 4.86 and 6.03 dB over the five corners. The string one segment shorter raises step_hm_mc at tt from 6.03 to 6.07 dB without the fault to 6.23 to 6.27 dB, within the row. An earlier form of the rejoined patch drew the row one column short, which moved the load's paths and failed the build, so the patch straps the segment across and keeps the row as drawn.

## Not done yet

The blocks within their parasitic budgets, 50 mV of headroom for M1 and MC at the crossing ff_hot_low_vdd_hi, the linearity benches (two-tone and compression) and the views are not built. Each open item is a row of `signoff/pending`.
