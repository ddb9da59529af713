# Hand analysis of the LNA

The LNA is the inductorless gm-boosted common-gate stage of Bouchoucha et al., "A wideband sub-6GHz continuously tunable gm-boosted CG Low Noise Amplifier in 28 nm FD-SOI CMOS technology", ESSCIRC 2023, Section III.A. M1 takes the signal at its source (RFIN), which RD terminates to ground. The inverter MN and MP sees RFIN through the MIM arrays CN and CP and drives the gate of M1 through CG, and the gate moves by -A times the source, which raises the stage's transconductance to gm1 (1 + A). The cascode MC passes the current of M1 to the load bank at RFOUT, of which only the fixed branch conducts in high-gain mode. RA loads the inverter output VA against VR, a node that the replica MNR and MPR holds at the DC level of VA and that CR decouples.

Equations (1) to (5) of that section are kept as printed in `designs/lna/hand.py`, next to the derived forms (2'), (3') and (4'). `studies/lna_hand.py` evaluates both from the operating point of the schematic and compares them with the ngspice figures of the same run.

## Small-signal model

The study reads the schematic netlist `build/lna/lna_sizing.spice`, which `make lna` writes, and runs ngspice once on it, in the tt corner of `signoff/lna.limits.toml` and in high-gain mode. Source and load are those of `benches/lna/ac.sp` and `benches/lna/noise.sp`, a noiseless 50 ohm source through an ideal DC block and cload at RFOUT. An AC current source at RFOUT stays idle until the noise analysis is done and then takes the output admittance. Every value of the model is read from that run, and the model follows the sizing without edits.

Each transistor gives gm, gmb, gds, sid and its capacitances. PSP reports the overlap capacitances cgsol and cgdol apart from the intrinsic cgs, cgd, cgb and cgg, and at these bias points the overlaps are the larger part. Every gate capacitance below is therefore a sum, with `Cgg = cgg + cgsol + cgdol`, `Cgs = cgs + cgsol` and `Cgd = cgd + cgdol`. Each rppd resistor is taken as its r_dc, the V/I that r3_cmc reports at the operating point. A string is the sum of its segments, and RL is the fixed branch XRLF_\*, its strings in parallel. Each MIM array is the sum of its units.

The boost `A = -v(VA)/v(RFIN)` is (1) with the following values.

| symbol in (1) | value used |
|---|---|
| GM | `gmn kn + gmp kp` |
| RDS | `RDS \|\| (RA + ZVR) \|\| RBP / (1 + kp/A)`, with `RDS = 1/(gdsn + gdsp)` |
| CGD | Cgd of MN and MP |
| CDS | cjd of MN and MP |
| CL1 | `CG (1 - kg)` |

The ratios and the VR node are taken as follows.

| quantity | value used |
|---|---|
| kn = v(GN)/v(RFIN) | `(CN - A Cgd,n) / (CN + Cgg,n + 1/(jω RBN))` |
| kp = v(GP)/v(RFIN) | `(CP - A (Cgd,p + 1/(jω RBP))) / (CP + Cgg,p + 1/(jω RBP))` |
| kg = v(G1)/v(VA) | `(CG - (Cgs,1 + Cgd,1 v(D1)/v(RFIN)) / A) / (CG + Cgg,1 + 1/(jω RB1))` |
| v(D1)/v(RFIN) | `Gb / (gm + gmb of MC)` |
| ZVR | `1 / (gm + gds of MPR + gds of MNR + jω CR)` |

kn is the divider of CN against the gate of MN with its Miller capacitance, since `kn = CN / (CN + Cgg,n + Cgd,n A/kn)` solves to the form above. kp counts RBP with Cgd,p because RBP also ties GP to VA. A and the ratios depend on each other and are solved together by iteration. Note that D1 is not a quiet node. Because the gm + gmb of the cascode is less than a tenth of the boosted transconductance of M1, D1 swings about ten times RFIN and opposite to G1, and Cgd of M1 loads G1 with the sum of both swings.

The boost at the gate of M1, `A1 = kg A`, is what (2) to (4) take, printed and derived alike. Each comparison then tests the form of the equation itself.

The input impedance is `Zin = 1 / (1/(2') + Yc)`. Here `(2') = 1 / (Gb + 1/RD)` with the branch conductance of M1 seen from RFIN, `Gb = (gm1 (1 + A1) + gmb1 + gds1) / (1 + gds1/(gm + gmb of MC))`, and `Yc = jω (CN (1 - kn) + CP (1 - kp) + Cgs,1 (1 + A1) + cjs,1)` is the admittance of the coupling arrays and of the gate-source path of M1. Because A has a phase at 1 GHz, the Miller part of Yc has a real part. Rin is the real part of Zin.

The gain (3') is evaluated as `Gb / Yout`, where Yout is the admittance at RFOUT as the load sees it. Gb stands in for the `gm1 (1 + A) + gmb1` of `hand.gain`, because the cascode hands the whole branch current of M1 to the load.

The noise factor (4') takes sid of M1, and sid of MN plus MP, from the operating point. F is referred to T0 = 290 K while every device sits at 27 °C, so the densities are divided by 4kT0 and the rd, ra and rl terms are multiplied by T/T0. RA enters as `|RA + ZVR|^2 / RA`, the resistance whose noise current equals that of the RA branch. The impedance za from VA to the gate of M1 is kg over the admittance that a current injected at VA sees with RFIN held, which adds the answer of the inverter through its own Cgd and RBP to the load of (1). The printed (4) takes a single gamma, sid/(4kT gm) of M1.

ngspice reports the channel noise of each transistor in two parts, `_idid` and `_igig`, which PSP splits by their correlation with the induced gate noise. Each hand term is therefore compared with the device's total entry.

## Output node

Yout is the sum of the parts below, with `Cout = Im(Yout)/ω` and the resistance to ground `1/Re(Yout)`.

| part | admittance used |
|---|---|
| fixed branch | own admittance of its strings, `1/RL` and their capacitance |
| cload | `jω cload` |
| cascode drain | `jω (cjd + Cgd)` of MC |
| cascode output | `1/zout`, `zout = zd + rds (1 + gmc zd)`, `zd = rout,1 \|\| 1/(jω CD1)` |
| branch 1, branch 2 | `Y11 - Y12^2 / (Y11 + YT)` of the off branch |

Here rds and gmc are 1/gds and gm + gmb of MC, and rout,1 is the output resistance of M1 degenerated by `Rs || RD`. CD1 is cjd and Cgd of M1 with cjs and Cgs of MC. For the output admittance the gates of M1 and MC are taken as AC ground, that of MC whichever net it is on. When MC's gate is on a net other than a supply, the study also prints its swing against D1 as a check. At 1 GHz CD1 shunts M1's output, so the cascode's output impedance is capacitive, and its static value rout holds only at low frequency.

Every rppd segment has a fixed capacitance to the substrate, which r3_cmc does not report at the operating point. It is taken from the rppd model card, which gives each end `ca a + cp p` with `a = (l + lhead) w / 2` and `p = l + lhead + w`. The study reads the card's cax, cpx and lhead (90 aF/um², 25 aF/um and 0.86 um) from the kit. A segment of the load bank (w = 2 um, l = 2.4 um) carries 0.425 fF at either end, 0.850 fF in all. A single segment simulated in ngspice at 1 GHz with both ends driven together shows the same 0.850 fF. The contact resistance in front of each end (5 % of a segment) is neglected.

A string of n equal segments with resistance R and capacitance C is a symmetric two-port. To first order in ωRC, which stays below 0.2 in the bank, its admittances are the following.

| admittance | value |
|---|---|
| own, at either end | `1/R + jω C (1 + (n - 1)(2n - 1)/(3n)) / (2n)` |
| mutual | `-1/R + jω C (n^2 - 1) / (6 n^2)` |

A long string tends to C/3 and C/6. The fixed branch adds its own admittance, as VDD holds its far end. In high-gain mode both switches are off (SEL1 = SEL2 = VDD). An off branch is its strings and its MIM (XCL1_\* or XCL2_\*, Cm) in parallel between RFOUT and the switch's drain, so `Y11` is the strings' own admittance plus jω Cm and `Y12` their mutual admittance minus jω Cm. The drain is loaded by `YT = gds + jω (cjd + Cgd)` of the off switch.

## Printed equations that do not hold

(1) holds in form. With the printed definitions, GM = gmn + gmp and RDS as the only load, it overstates |A| by about 70 %, because RA with ZVR loads VA to about half of RDS and the arrays pass only part of RFIN to the gates.

(2) has the wrong sign and misses (1 + A) in the RD correction. Expanded, its RD term is -(1 + A)/RD where the circuit has +1/RD, and `Rin = 1 / (gm1 (1 + A) (1 - 1/(gm1 RD)))` reads well above 50 ohm while the circuit is matched.

(3) is a static gain. At 1 GHz the output pole of RL and Cout is already below the signal (ω RL Cout is about 1.5), the branch conductance of M1 is 10 % below gm1 (1 + A) because of the weak cascode, and gmb1 is left out.

(4) divides the M1, inverter and RL terms by `|1 + Gin Rs|^2` with `Gin = gm1 (1 + A) + gmb1 + 1/RD`, which is about 4 at match, and it divides the RD term by `|1 + G Rs|^2`. The printed NF is therefore about 2.4 dB low.

## Results

The figures were made by `python3 studies/lna_hand.py` on the schematic at tt, high-gain mode, 1 GHz, with the sizing of commit d304cb9.

| quantity | hand (printed) | hand (derived) | ngspice | difference | tolerance | holds |
|---|---|---|---|---|---|---|
| \|A\| | 12.92 | 8.07 | 8.01 | +61.4 % / +0.9 % | 10 % | no / yes |
| arg A (deg) | -45.0 | -29.6 | -30.6 | -14.4 deg / +1.0 deg | – | – |
| \|kn\| = \|v(GN)/v(RFIN)\| | – | 0.952 | 0.952 | -0.0 % | – | – |
| \|kp\| = \|v(GP)/v(RFIN)\| | – | 0.910 | 0.911 | -0.1 % | – | – |
| \|kg\| = \|v(G1)/v(VA)\| | – | 0.960 | 0.958 | +0.3 % | – | – |
| \|v(D1)/v(RFIN)\| | – | 9.65 | 10.12 | -4.7 % | – | – |
| \|v(gate of MC)/v(D1)\| | – | 0 | 0.040 | – | – | – |
| Rin (ohm) | 51.6 | 37.7 | 37.7 | +36.7 % / -0.2 % | 10 % | no / yes |
| \|Zin\| (ohm) | 57.5 | 37.7 | 37.8 | +52.2 % / -0.2 % | – | – |
| G0 (dB) | 34.29 | 28.23 | 28.07 | +6.22 dB / +0.16 dB | 1 dB | no / yes |
| Cout (fF) | – | 116.6 | 118.0 | -1.2 % | – | – |
| RFOUT to ground (ohm) | – | 1976 | 1946 | +1.6 % | – | – |
| NF (dB) | 0.50 | 2.59 | 2.86 | -2.35 dB / -0.27 dB | 1 dB | no / yes |

Differences and holds read printed / derived. V_IIP3 of (5) is not compared, as no linearity bench exists yet.

| term | hand (4') | ngspice | difference | ngspice devices |
|---|---|---|---|---|
| rd | 0.0457 | 0.0457 | -0.0 % | XRD |
| m1 | 0.0779 | 0.1400 | -44.3 % | XM1 |
| inverter | 0.5895 | 0.6009 | -1.9 % | XMN, XMP |
| ra | 0.0225 | 0.0226 | -0.5 % | XRA |
| rl | 0.0791 | 0.1034 | -23.5 % | XRLF_\* |
| cascode | – | 0.0065 | – | XMC |
| bias resistors | – | 0.0089 | – | XRBN, XRBP, XRB1 |
| switched load branches, off | – | 0.0032 | – | XMS1, XMS2, XRL1_\*, XRL2_\* |
| bias replicas | – | 0.0005 | – | XM1R, XMNB\*, XMNR, XMPR, XRDR_\* |
| MIM series resistance | – | 0.0000 | – | XCN_\*, XCP_\*, XCG_\*, XCR_\*, XCL1_\*, XCL2_\* |
| other | – | 0.0001 | – | XMCA, XMCB, XRCA, XRCB, XCC_0_0, XCC_0_1, XCC_1_0, XCC_1_1 |
| F - 1 | 0.8147 | 0.9318 | -12.6 % | all |

| beyond (3') and (4') | hand | ngspice | difference |
|---|---|---|---|
| G0 (dB), (3') with gm1 (1 + A) + gmb1 in place of the branch conductance | 29.07 | 28.07 | +1.00 dB |
| G0 (dB), (3') with the simulated output admittance | 28.11 | 28.07 | +0.05 dB |
| m1, with 1 + Rs (1/RD + Yc) and gm1 (1 + A) + gmb1 + gds1 | 0.1375 | 0.1400 | -1.8 % |
| rl, with 1 + Rs / Zin and the branch conductance | 0.1026 | 0.1034 | -0.8 % |

| model value | at the operating point |
|---|---|
| RD, RA | 1133.4, 681.1 ohm |
| RL, fixed branch | 2070.8 ohm |
| RBN, RBP, RB1 | 20453, 20453, 20453 ohm |
| CN, CP, CG, CR | 9.651, 11.672, 1.546, 2.426 pF |
| gm1, gmb1, gds1 | 2.896, 0.319, 0.268 mS |
| gm + gmb of the cascode | 2.379 mS |
| gmn, gmp | 16.35, 18.31 mS |
| RDS | 519.3 ohm |
| CGD, CDS | 160.0, 71.7 fF |
| CL1 = CG (1 - kg) | 61.3 - 4.5j fF |
| ZVR | 1.3 - 65.6j ohm |
| load at VA | 290.9 - 12.1j ohm |
| GM = gmn kn + gmp kp | 32.20 + 1.11j mS |
| A at the gate of M1 | 6.75 - 3.81j |
| M1 branch conductance / (gm1 (1 + A) + gmb1) | 0.907 |
| Yc, coupling paths at RFIN | 4.93 + 10.87j mS |
| za, VA to the gate of M1 | 202.8 - 106.5j ohm |
| rout | 114.8 kohm |
| capacitance at D1 | 36.5 fF |
| cascode output impedance at 1 GHz | 28.9 - 45.2j kohm |
| rppd segment 2 x 2.4 um to the substrate | 0.850 fF, half at either end |
| Cout: cload, cascode drain, cascode output, fixed branch, branch 1, branch 2 | 50.0, 9.2, 2.5, 1.7, 30.9, 22.4 fF |
| cascode output, branch 1, branch 2 to ground at RFOUT | 99.6, 101.9, 305.1 kohm |
| gamma = sid / (4kT gm) of M1, MN, MP | 0.763, 0.848, 1.318 |

## Remaining differences

Every derived figure holds its tolerance. |A|, the coupling ratios and Rin agree within 1 %. v(D1) is 4.7 % low, as the hand ratio takes MC's gate as AC ground and leaves out the gds of the cascode. CC holds VC to 4.0 % of D1's swing, and the swing at RFOUT also moves D1 through the cascode's gds.

G0 (3') is 0.16 dB high. Cout is 1.4 fF (1.2 %) below the capacitance of ngspice's output admittance, and the resistance to ground is 1.6 % high. The substrate capacitance of the rppd segments gives about 25 fF of Cout. The off strings hold 25.5 fF between RFOUT and a drain that the MIM keeps close to RFOUT, so most of it reaches the output, while the fixed string adds about a third of its 5.1 fF. The off switches' drains are seen in series with the MIMs and strings, which takes little of their capacitance but gives the branches their 102 and 305 kohm to ground. The cascode's drain gives 9.2 fF, and the capacitance at D1 adds 2.5 fF through the cascode and lowers its resistance at 1 GHz to 100 kohm. The 1.4 fF left was not traced. With the simulated output admittance, (3') is within 0.05 dB, so what remains of the difference lies at RFOUT. With gm1 (1 + A) + gmb1 in place of the branch conductance, as `hand.gain` has it, (3') would be 1.00 dB high.

The rd, inverter and ra terms agree within 2 %. The m1 term is 44 % low. The noise current of M1 reaches the output in the share `Y / (Y + Gb)`, where Y is everything else at RFIN, and (4') counts only Rs and RD in Y. With `1 + Rs (1/RD + Yc)` in place of `1 + Rs/RD`, and gds1 added to the transconductance as the cascode requires, the term is within 2 %. The rl term is 24 % low, because (4') refers the noise of RL through gm1 (1 + A) + gmb1 and G + 1/RD, while the signal reaches the load through the branch conductance and leaves RFIN through the whole input admittance 1/Zin. With both, the term is within 1 %.

No term covers the cascode, the bias resistors (mostly RBP), the off branches of the bank, the bias replicas and the cascode's gate bias. Together they add about 0.02 to F. (4') leaves F - 1 13 % low and the NF 0.27 dB low.

## Not compared

V_IIP3 of (5) is not compared, because no linearity bench exists yet. Only tt, high-gain mode and 1 GHz on the schematic are compared. The medium- and low-gain modes, the band edges, the other corners and the extracted netlist are not. The phase of A, |Zin|, the coupling ratios, v(D1), Cout, the RFOUT resistance and, where it is printed, the swing at the gate of MC are checks of the model and carry no tolerance.
