# Regression arrays

The regression cells of `designs/tiles/` place every array type of the compiler on SG13G2 in at least two sizes, each closed in its guard ring. They are built by `make tiles` into `build/tiles/` and judged by `signoff run signoff/tiles.toml` in DRC, LVS and extraction with wire resistance (`parasitics = "rc"`), and the mirrors are simulated on the extracted netlists.

## Cells

| cell | array | device | finger w x l (um) | fingers | ports |
| --- | --- | --- | --- | --- | --- |
| pair_n4 | interdigitated pair | sg13_lv_nmos | 2 x 0.5 | 4 a side and 2 dummies | DA DB GA GB S VSS |
| pair_n8 | interdigitated pair | sg13_lv_nmos | 2 x 0.5 | 8 a side and 2 dummies | DA DB GA GB S VSS |
| pair_nmin | interdigitated pair at the least width | sg13_lv_nmos | 1.32 x 0.13 | 4 a side and 2 dummies | DA DB GA GB S VSS |
| pair_pmin | interdigitated pair at the least width | sg13_lv_pmos | 1.32 x 0.13 | 4 a side and 2 dummies | DA DB GA GB S VDD |
| mirror_n3 | mirror 1:3 | sg13_lv_nmos | 4 x 4 | 2 and 6, 2 dummies | IN OUT1 VSS |
| mirror_n4 | mirror 1:4 | sg13_lv_nmos | 4 x 4 | 2 and 8, 2 dummies | IN OUT1 VSS |
| mirror_n8 | mirror 1:8 | sg13_lv_nmos | 4 x 4 | 2 and 16, 2 dummies | IN OUT1 VSS |
| mirror_n23 | mirror 1:2:3 | sg13_lv_nmos | 4 x 4 | 2, 4 and 6, 2 dummies | IN OUT1 OUT2 VSS |
| mirror_p4 | mirror 1:4 | sg13_lv_pmos | 4 x 2 | 2 and 8, 2 dummies | IN OUT1 VDD |
| mirror_p8 | mirror 1:8 | sg13_lv_pmos | 4 x 2 | 2 and 16, 2 dummies | IN OUT1 VDD |
| stack_n | two mirrors in one ring with a tap row between them, 1:2:4 below and 1:1 above | sg13_lv_nmos | 4 x 4 | 2, 4 and 8 below, 4 and 4 above | IN1 OUT1 OUT2 IN2 OUT3 VSS |

NMOS arrays sit in a p+ ring labelled VSS and PMOS arrays in an n+ ring inside an NWell labelled VDD. Every PMOS array cell also holds its own NWell, 0.31 um (NW.c) beyond its diffusion, so that it can be placed without a ring.

Fingers are placed in groups of two that share a drain strip. A pair uses the group order ABBA (fingers AABBBBAA), repeated, so both centroids lie on the row's centre, each drain has the same number of strips and gate edges, and the two dummies touch only S. In a mirror, the reference takes the centre group and the outputs take groups in symmetric pairs outward. When the group count is even and two devices have an odd number of groups (1:3, 1:2:3), the row ends in drain strips of one finger each, taken by the second of them, and the end dummies sit on that output's drain. The centroid offset of every device is kept in the cell's marks and is zero in every mirror listed here. The dummies are shorted to the source, the mirror's source strips join a Metal1 bus under the row that is merged with the ring, and every strip is also strapped on Metal2.

## Results

From `signoff run signoff/tiles.toml` on the extracted netlists, at tt, ss_hot and ff_cold, with 30 mismatch samples at tt.

| cell | DRC | LVS | area (um2) | wiring (fF) |
| --- | --- | --- | --- | --- |
| pair_n4 | clean | match | 58.6 | 7.4 |
| pair_n8 | clean | match | 94.9 | 16.2 |
| pair_nmin | clean | match | 34.3 | 5.1 |
| pair_pmin | clean | match | 47.7 | 5.8 |
| mirror_n3 | clean | match | 336.2 | 39.1 |
| mirror_n4 | clean | match | 398.9 | 45.4 |
| mirror_n8 | clean | match | 649.8 | 83.1 |
| mirror_n23 | clean | match | 461.6 | 59.3 |
| mirror_p4 | clean | match | 263.3 | 25.6 |
| mirror_p8 | clean | match | 417.1 | 46.7 |
| stack_n | clean | match | 1007.7 | 101.7 |

The mirror bench (`benches/tiles/mirror.sp`) feeds each NMOS reference with 60 uA and each PMOS reference with 30 uA from ideal sources, holds every output at its own input's voltage with a unity voltage follower, and prints the error of each output current against the drawn ratio in per cent. The figure `ratio_err_pct` of a run is the output error of largest magnitude among the ten outputs, taken by `benches/worst.py`. One value a run is needed because the mismatch row is a three-sigma statistic over samples, and because the largest of ten is taken, the three-sigma figure is wider than that of any single output.

| row | limit (%) | tt | ss_hot | ff_cold | 30 samples at tt |
| --- | --- | --- | --- | --- | --- |
| mirror_ratio | -2 to 2 | -0.060 | -0.049 | -0.076 | |
| mirror_ratio_mc, mean minus and plus three sigma | -3 to 3 | | | | -2.36 and 2.24 |

The nominal error is set by the drop on the source straps, which is largest in mirror_n8 (-0.060 % at tt). The single outputs over the same 30 samples have a sigma of 0.30 % (mirror_p8) to 0.52 % (the 1:1 output of stack_n), and the new 1:3 and 1:2:3 outputs 0.33 % to 0.36 %.

The pairs have no bench of their own. They are checked in DRC, LVS and extraction only, and the design that uses them will simulate them in place.

## Corner crossings

The locked corners pair slow devices with heat and fast devices with cold. `studies/tiles_crossings.sh` runs the mirror bench once on the extracted netlists at the two crossings that they leave out, outside CI. The tiles hold no passive device, so there is no crossing of passives against transistors, and every mirror holds one device type, so sf and fs give nothing that ss and ff do not.

The table is from one run of the study, made outside CI after the 1:3 and 1:2:3 mirrors were added, so it covers all ten outputs.

| crossing | ratio_err_pct (%) | largest output |
| --- | --- | --- |
| ss at 1.14 V and -40 C | -0.069 | mirror_n8 |
| ff at 1.14 V and 85 C | -0.062 | mirror_n8 |

Both are within the 2 % of mirror_ratio, so no case was added as a row.

## Kit LVS on the CDL form

`studies/kit_lvs.sh` builds every tile with its CDL netlist (`write_spice(..., form="cdl")`) and runs the PDK's own KLayout LVS deck (`run_lvs.py`) on it, outside CI. In its one run after the 1:3 and 1:2:3 mirrors were added, the deck took 3 to 5 s a cell.

| cell | kit LVS | unmatched |
| --- | --- | --- |
| pair_n4, pair_n8, pair_nmin, pair_pmin | match | |
| mirror_n3, mirror_n23 | match | |
| mirror_n4, mirror_n8, mirror_p4, mirror_p8 | no match | the two end dummies (MDL, MDR), and the source rail |
| stack_n | no match | the two end dummies of the 1:1 mirror, and VSS |

The deck removes every device whose terminals all share one net from the layout netlist, and never from the schematic. A mirror dummy has its drain, gate and source on S, and S and B are both the rail, so it is dropped from the layout side only. The pair dummies keep their bulk apart from S, and in the 1:3 and 1:2:3 mirrors the end dummies sit on an output's drain, so these cells match. The CDL form keeps every device of the X form, and signoff's own LVS matches all eleven cells, so this stays open as a `tool:` row of signoff/pending.
