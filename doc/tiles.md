# Regression arrays

The regression cells of `designs/tiles/` place every array type of the compiler on SG13G2 in at least two sizes, a folded transistor of each type, a stack, two resistor strings and a small top cell. Every transistor cell, resistor string and RL bank is closed in its guard ring. They are built by `make tiles` into `build/tiles/` and judged by `signoff run signoff/tiles.toml` in DRC, LVS and extraction with wire resistance (`parasitics = "rc"`), and the mirrors, RL banks and MIM arrays are simulated on the extracted netlists. `make check-rules` runs the project's own layout rules on the same GDS files.

## Cells

| cell | array | device | finger w x l (um) | fingers | ports |
| --- | --- | --- | --- | --- | --- |
| pair_n4 | interdigitated pair | sg13_lv_nmos | 2 x 0.5 | 4 a side and 2 dummies | DA DB GA GB S VSS |
| pair_n8 | interdigitated pair | sg13_lv_nmos | 2 x 0.5 | 8 a side and 2 dummies | DA DB GA GB S VSS |
| pair_nmin | interdigitated pair at the least width | sg13_lv_nmos | 1.32 x 0.13 | 4 a side and 2 dummies | DA DB GA GB S VSS |
| pair_pmin | interdigitated pair at the least width | sg13_lv_pmos | 1.32 x 0.13 | 4 a side and 2 dummies | DA DB GA GB S VDD |
| pair_n4s | interdigitated pair with S tied to the ring | sg13_lv_nmos | 2 x 0.5 | 4 a side and 2 dummies | DA DB GA GB VSS |
| mirror_n3 | mirror 1:3 | sg13_lv_nmos | 4 x 4 | 2 and 6, 2 dummies | IN OUT1 VSS |
| mirror_n4 | mirror 1:4 | sg13_lv_nmos | 4 x 4 | 2 and 8, 2 dummies | IN OUT1 VSS |
| mirror_n8 | mirror 1:8 | sg13_lv_nmos | 4 x 4 | 2 and 16, 2 dummies | IN OUT1 VSS |
| mirror_n23 | mirror 1:2:3 | sg13_lv_nmos | 4 x 4 | 2, 4 and 6, 2 dummies | IN OUT1 OUT2 VSS |
| mirror_p4 | mirror 1:4 | sg13_lv_pmos | 4 x 2 | 2 and 8, 2 dummies | IN OUT1 VDD |
| mirror_p8 | mirror 1:8 | sg13_lv_pmos | 4 x 2 | 2 and 16, 2 dummies | IN OUT1 VDD |
| stack_n | two mirrors in one ring with a tap row between them, 1:2:4 below and 1:1 above | sg13_lv_nmos | 4 x 4 | 2, 4 and 8 below, 4 and 4 above | IN1 OUT1 OUT2 IN2 OUT3 VSS |
| mos_n15r3 | one transistor folded into 3 rows, dummies on S | sg13_lv_nmos | 2 x 0.13 | 15, 5 a row, and 2 dummies a row | D G S VSS |
| mos_p16r2 | one transistor folded into 2 rows, dummies on the bulk | sg13_lv_pmos | 2 x 0.13 | 16, 8 a row, and 2 dummies a row | D G S VDD |
| stack_m1mc | two transistors in series sharing a strip, sized as the LNA's M1 and MC | sg13_lv_nmos | 2.25 x 0.13 below, 2 x 0.13 above | 20 and 5, 2 dummies | D GU GL S VSS |
| pair_hvn4 | interdigitated pair | sg13_hv_nmos | 2 x 0.45 | 4 a side and 2 dummies | DA DB GA GB S VSS |
| pair_hvp4 | interdigitated pair | sg13_hv_pmos | 2 x 0.4 | 4 a side and 2 dummies | DA DB GA GB S VDD |

| cell | array | device | unit w x l (um) | units | ports |
| --- | --- | --- | --- | --- | --- |
| rlbank_s4 | RL bank, branches of 4, 4 and 2 in series | rppd | 2 x 10 | 10 and 2 dummies | OUT FIX SW1 SW2 B |
| rlbank_p3 | RL bank, branches of 3, 3 and two parallel strings of 3 | rppd | 3 x 6 | 12 and 2 dummies | OUT FIX SW1 SW2 B |
| rlbank_min | RL bank at the least width, branches of 4, 4 and 2 | rppd | 0.5 x 4 | 10 and 2 dummies | OUT FIX SW1 SW2 B |
| string_rb | one 0.5 x 40 um resistor folded at 10 um, as the LNA's bias resistors | rppd | 0.5 x 10 | 4 columns and 2 dummies | PLUS MINUS B |
| string_rdr | a string of 20 in series, as the LNA's RDR | rppd | 2 x 8 | 20 and 2 dummies | PLUS MINUS B |
| mim_2x2 | MIM array, 2 rows of 2 | cap_cmim | 10 x 10 | 4 | PLUS MINUS |
| mim_3x4 | MIM array, 3 rows of 4 | cap_cmim | 10 x 10 | 12 | PLUS MINUS |

| cell | places | joined by | ports |
| --- | --- | --- | --- |
| top_join | mirror_n4 and mirror_p4 (1:4, each in its ring) and a 2 x 2 MIM array | the two outputs on Metal3, that net up to the MIM's PLUS on TopMetal1, and the MIM's MINUS from Metal5 down to the NMOS ring on Metal1, with 2, 7, 5, 5 and 1 cuts on Via1, Via2, Via3, Via4 and TopVia1 | INN INP OUT VSS VDD |

NMOS arrays sit in a p+ ring labelled VSS and PMOS arrays in an n+ ring inside an NWell labelled VDD. Every PMOS array cell also holds its own NWell, 0.31 um (NW.c) beyond its diffusion, so that it can be placed without a ring. A thick-oxide row lies in one ThickGateOx box 0.34 um (TGO.c) beyond its diffusion and gate heads, and a thick-oxide PMOS row has its NWell 0.62 um (NW.c1) beyond its diffusion.

Fingers are placed in groups of two that share a drain strip. A pair uses the group order ABBA (fingers AABBBBAA), repeated, so both centroids lie on the row's centre, each drain has the same number of strips and gate edges, and the two dummies touch only S. In a mirror, the reference takes the centre group and the outputs take groups in symmetric pairs outward. When the group count is even and two devices have an odd number of groups (1:3, 1:2:3), the row ends in drain strips of one finger each, taken by the second of them, and the end dummies sit on that output's drain. The centroid offset of every device is kept in the cell's marks and is zero in every mirror listed here. The dummies are shorted to the source, the mirror's source strips join a Metal1 bus under the row that is merged with the ring, and every strip is also strapped on Metal2.

A folded transistor stacks its rows bottom up, each with its gate heads above and its dummies' heads below, and joins them on Metal3 trunks beyond the row ends (D on the left, S and then G on the right, and B on the far left when the dummies are on the bulk). One pSD box and one NWell cover every row of a PMOS cell. With 5 fingers a row, mos_n15r3 ends each row in a drain strip, so its right dummies have their drain on D and their gate and outer strip on S. stack_m1mc draws the LNA's M1 (20 fingers, gate GL) and its cascode MC (5 fingers, gate GU) in one row with their shared drain strip N between them. MC, the narrower, has its gate heads below the row, and the diffusion of M1 ends 0.23 um (Act.c) beyond M1's last gate, just past the shared strip, whose contacts keep to MC's 2 um.

An RL bank places its segments in one row at a gap of 0.35 um, so that the salicide blocks of neighbours merge, in the order of its branches with a dummy segment at each end. Each segment has a contacted head at each end 0.2 um from the salicide block (Rppd.c), and the segments of a string are joined head to head on Metal1. Every string starts on the OUT strap above the row, and ends on its branch's strap above or below the row, depending on whether its series count is even or odd. The dummies have both heads on the ring, which ties every segment's bulk terminal. A resistor string is drawn as an RL bank with one branch from PLUS to MINUS. string_rb folds its 40 um resistor into four columns of 10 um joined head to head, each a segment of its own in the netlist, and rlbank_min is an RL bank at the least width of 0.5 um (Rppd.a), whose branch-end straps are 0.29 um long (the via's enclosure and the Metal2 area rule, M2.d) so that neighbouring ends keep M2.b. A MIM array places its units at 0.6 um (MIM.b) on one Metal5 plate, which carries the MINUS label on its margin below the units, and joins the top plates in one TopMetal1 sheet labelled PLUS.

## Results

From `signoff run signoff/tiles.toml` on the extracted netlists, at tt, ss_hot and ff_cold, with 30 mismatch samples at tt (run at 43bb6a5).

| cell | DRC | LVS | area (um2) | wiring (fF) |
| --- | --- | --- | --- | --- |
| pair_n4 | clean | match | 58.6 | 7.4 |
| pair_n8 | clean | match | 94.9 | 16.2 |
| pair_nmin | clean | match | 34.3 | 5.1 |
| pair_pmin | clean | match | 47.7 | 5.8 |
| pair_n4s | clean | match | 58.6 | 6.2 |
| mirror_n3 | clean | match | 336.2 | 39.1 |
| mirror_n4 | clean | match | 398.9 | 45.4 |
| mirror_n8 | clean | match | 649.8 | 83.1 |
| mirror_n23 | clean | match | 461.6 | 59.3 |
| mirror_p4 | clean | match | 263.3 | 25.6 |
| mirror_p8 | clean | match | 417.1 | 46.7 |
| stack_n | clean | match | 1007.7 | 101.7 |
| mos_n15r3 | clean | match | 98.1 | 14.4 |
| mos_p16r2 | clean | match | 104.9 | 15.8 |
| stack_m1mc | clean | match | 88.3 | 17.4 |
| pair_hvn4 | clean | match | 67.4 | 6.9 |
| pair_hvp4 | clean | match | 77.8 | 7.7 |
| rlbank_s4 | clean | match | 520.4 | 40.8 |
| rlbank_p3 | clean | match | 631.1 | 46.3 |
| rlbank_min | clean | match | 141.4 | 9.9 |
| string_rb | clean | match | 129.1 | 8.6 |
| string_rdr | clean | match | 752.0 | 59.4 |
| mim_2x2 | clean | match | 475.2 | 11.0 |
| mim_3x4 | clean | match | 1393.2 | 26.0 |
| top_join | clean | match | 3447.1 | 79.9 |

The mirror bench (`benches/tiles/mirror.sp`) feeds each NMOS reference with 60 uA and each PMOS reference with 30 uA from ideal sources, holds every output at its own input's voltage with a unity voltage follower, and prints the error of each output current against the drawn ratio in per cent. The figure `ratio_err_pct` of a run is the output error of largest magnitude among the ten outputs, taken by `benches/worst.py`. One value a run is needed because the mismatch row is a three-sigma statistic over samples, and because the largest of ten is taken, the three-sigma figure is wider than that of any single output.

| row | limit (%) | tt | ss_hot | ff_cold | 30 samples at tt |
| --- | --- | --- | --- | --- | --- |
| mirror_ratio | -2 to 2 | -0.060 | -0.049 | -0.076 | |
| mirror_ratio_mc, mean minus and plus three sigma | -3 to 3 | | | | -2.36 and 2.24 |

The nominal error is set by the drop on the source straps, which is largest in mirror_n8 (-0.060 % at tt). The single outputs over the same 30 samples have a sigma of 0.30 % (mirror_p8) to 0.52 % (the 1:1 output of stack_n), and the new 1:3 and 1:2:3 outputs 0.33 % to 0.36 %.

The RL bank bench (`benches/tiles/rlbank.sp`) drives three copies of each bank from VDD/4 with OUT held at ground, one copy a mode: FIX alone (R1), FIX and SW1 (R1/2), and all three branches (R1/4), with the other branch ends left open. It prints each bank's R1 and the error of the ratios R1 to R1/2 and R1/2 to R1/4 against 2 in per cent, and `ratio_err_pct` is the largest of the four errors in magnitude. Because each branch sees the same voltage in every mode, the rppd voltage coefficient does not enter the ratio.

| row | limit (%) | tt | ss_hot | ff_cold | 30 samples at tt |
| --- | --- | --- | --- | --- | --- |
| rl_ratio | -1 to 1 | -0.186 | -0.204 | -0.171 | |
| rl_ratio_mc, every sample | -1 to 1 | | | | -0.675 to 0.622 |

The nominal error comes from rlbank_s4's ratio of R1/2 to R1/4 (rlbank_p3 gives -0.03 % or less). Extraction adds about 12 ohm where a string meets its strap and 5.6 ohm at each head-to-head joint, so a string's added resistance does not scale with its series count, and the 2-segment branch of rlbank_s4 carries relatively more than the 4-segment ones. On the schematic both banks are within 0.05 %, and rlbank_p3, whose strings are all 3 in series, stays there after extraction. A bank whose branches are made of equal strings in parallel therefore keeps its ratio best. Over mismatch the four errors have sigmas of 0.18 % to 0.26 %, with segment areas of 20 um2 (rlbank_s4) and 18 um2 (rlbank_p3). Narrower segments tried first (1 x 4 um and 0.5 x 2 um) gave sigmas of 0.5 % and 1 % and missed rl_ratio_mc.

The MIM bench (`benches/tiles/mimarray.sp`) drives each top plate with 1 V of AC on the supply with the bottom plate grounded, takes the capacitance from the current at 1 MHz, and prints each array's error against its unit count times the unit of mim_2x2, the smallest array, whose own error is zero by construction.

| row | limit (%) | tt | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| mim_ratio | -1 to 1 | -0.198 | -0.220 | -0.181 |

| cell | model, hand (fF) | extracted at tt (fF) |
| --- | --- | --- |
| mim_2x2 | 606.4 | 611.6 |
| mim_3x4 | 1819.2 | 1831.1 |

The hand value is 1.5 fF/um2 of area and 0.04 fF/um of perimeter for each 10 x 10 um unit (151.6 fF), from the kit's cap_cmim model. The extracted arrays add 5.2 fF and 11.9 fF of plate wiring, which is not in proportion to the unit count and gives the -0.2 % of mim_3x4.

For R1, the kit's rppd model at tt gives 260 ohm/sq over the body, w + 0.006 um wide, and 35 ohm um / w at each head, so 1331 ohm for a 2 x 10 um segment and 542 ohm for a 3 x 6 um one. R1 of rlbank_s4 is then 5324 ohm by hand, 5333 ohm extracted at tt, and R1 of rlbank_p3 is 1627 ohm by hand, 1649 ohm extracted. tests/test_resistors.py holds the schematic value within 1 % of the hand value.

The pairs, the folded transistors, the stack, the resistor strings, rlbank_min and top_join have no bench of their own. They are checked in DRC, LVS and extraction only, and the design that uses them will simulate them in place.

## Own layout rules and faults

`make check-rules` finds no violation in any tile. The largest distance from N+ diffusion to a substrate tie (LU.b) is 3.78 um (mos_n15r3, whose middle row lies farthest from the ring), 3.05 um (the mirrors and top_join) and 2.39 um (pair_hvn4), and the only wide-metal space found near its rule is 0.39 um on Metal1 in rlbank_s4 and rlbank_min, against 0.22 um. rules/rings.py checks every gate of a cell, and reads the rings of top_join's placed cells from the record that `placed_rings()` writes.

Two planted faults are [[fault]] entries of signoff/tiles.toml. Each patch is applied to a copy of the tree, the tiles are rebuilt, and `make check-rules` must fail with the rule's message.

| fault | patch | caught by make check-rules | caught by the kit's DRC |
| --- | --- | --- | --- |
| guard ring missing | tests/faults/ring_missing.patch drops the ring of pair_n4 | yes, every gate of pair_n4 lies in no closed ptap ring, and the ring is open | yes, LU.b at (4.4, 1.45) |
| tap row missing | tests/faults/tap_row_missing.patch drops the tap row of stack_n | yes, the tap row is missing | no |

The kit's DRC column is from one run of `signoff run --only drc` on the two patched cells, outside CI. pair_n4 without its ring holds no tie at all, so the kit's LU.b flags it. In stack_n the ring still lies within 20 um of every N+ area, so no kit rule sees the missing tap row.

## Corner crossings

The locked corners pair slow devices with heat and fast devices with cold. `studies/tiles_crossings.sh` runs the mirror, RL bank and MIM benches once on the extracted netlists at the two crossings that they leave out, outside CI. The ss_hot corner carries bcs passives and ff_cold wcs passives, so the crossings also move the passives against temperature. No tile holds both transistors and passives, so there is no crossing of passives against transistors inside a tile, and every mirror holds one device type, so sf and fs give nothing that ss and ff do not.

The table is from one run of the study, made outside CI after the RL banks and MIM arrays were added.

| crossing | mirror ratio_err_pct (%) | RL bank ratio_err_pct (%) | MIM ratio_err_pct (%) |
| --- | --- | --- | --- |
| ss, bcs passives, at 1.14 V and -40 C | -0.069 (mirror_n8) | -0.207 | -0.220 |
| ff, wcs passives, at 1.14 V and 85 C | -0.062 (mirror_n8) | -0.168 | -0.181 |

All are within the limits of mirror_ratio (2 %), rl_ratio and mim_ratio (1 %), so no case was added as a row.

## Kit LVS on the CDL form

`studies/kit_lvs.sh` builds every tile with its CDL netlist (`write_spice(..., form="cdl")`, with M, R and C lines) and runs the PDK's own KLayout LVS deck (`run_lvs.py`) on it, outside CI. The table is from its run at 09d5f58, where the deck took 4 to 6 s a cell.

| cell | kit LVS | unmatched |
| --- | --- | --- |
| pair_n4, pair_n8, pair_nmin, pair_pmin, pair_hvn4, pair_hvp4 | match | |
| pair_n4s | no match | the two end dummies, reported as one device of 4 um, and VSS |
| mirror_n3, mirror_n23 | match | |
| mirror_n4, mirror_n8, mirror_p4, mirror_p8 | no match | the two end dummies (MDL, MDR), reported as one device of 8 um, and the source rail |
| stack_n | no match | the four end dummies of both mirrors, reported as one device of 16 um, and VSS |
| mos_n15r3, mos_p16r2, stack_m1mc | match | |
| rlbank_s4, rlbank_p3, rlbank_min, string_rb, string_rdr | no match | an end dummy segment, and B |
| mim_2x2, mim_3x4 | match | |
| top_join | no match | the end dummies of both mirrors, VSS and VDD |

The deck removes every device whose terminals all share one net from the layout netlist, and never from the schematic, so it fails exactly the cells that hold such a dummy. A mirror dummy has its drain, gate and source on S, and a mirror's S and B are both the rail, so it is dropped from the layout side only. So is the dummy segment of an RL bank or a resistor string, whose heads and bulk are all on B. A pair's dummies have every terminal but the bulk on S, so a pair matches while S is a net of its own and fails when S is tied to the ring (pair_n4s). The dummies of mos_n15r3 sit on its own S, those of mos_p16r2 have their inner strip on S and the rest on the bulk, those of stack_m1mc have their gate and outer strip on S and their inner strip on N or D, and in the 1:3 and 1:2:3 mirrors the end dummies sit on an output's drain, so these cells match. The CDL form keeps every device of the X form, and signoff's own LVS matches all 25 cells, so this stays open as a `tool:` row of signoff/pending.
