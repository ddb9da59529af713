# Regression arrays

The regression cells of `designs/tiles/` place every array type of the compiler on SG13G2 in at least two sizes, each closed in its guard ring. They are built by `make tiles` into `build/tiles/` and judged by `signoff run signoff/tiles.toml` in DRC, LVS and extraction with wire resistance (`parasitics = "rc"`), and the mirrors are simulated on the extracted netlists.

## Cells

| cell | array | device | finger w x l (um) | fingers | ports |
| --- | --- | --- | --- | --- | --- |
| pair_n2 | interdigitated pair, ABBA | sg13_lv_nmos | 2 x 0.5 | 2 a side and 2 dummies | DA DB GA GB S VSS |
| pair_n8 | interdigitated pair, ABBA | sg13_lv_nmos | 2 x 0.5 | 8 a side and 2 dummies | DA DB GA GB S VSS |
| mirror_n4 | mirror 1:4 | sg13_lv_nmos | 4 x 4 | 2 and 8, 2 dummies | IN OUT1 VSS |
| mirror_n8 | mirror 1:8 | sg13_lv_nmos | 4 x 4 | 2 and 16, 2 dummies | IN OUT1 VSS |
| mirror_p4 | mirror 1:4 | sg13_lv_pmos | 4 x 2 | 2 and 8, 2 dummies | IN OUT1 VDD |
| mirror_p8 | mirror 1:8 | sg13_lv_pmos | 4 x 2 | 2 and 16, 2 dummies | IN OUT1 VDD |
| stack_n | two mirrors in one ring with a tap row between them, 1:2:4 below and 1:1 above | sg13_lv_nmos | 4 x 4 | 2, 4 and 8 below, 4 and 4 above | IN1 OUT1 OUT2 IN2 OUT3 VSS |

NMOS arrays sit in a p+ ring labelled VSS and PMOS arrays in an n+ ring inside an NWell labelled VDD. In a pair, the two dummies have their gate and outer strip on S and share the DA drain strip of the end fingers. In a mirror, the dummies are shorted to the source, the source strips join a Metal1 bus under the row that is merged with the ring, and every strip is also strapped on Metal2.

## Results

From `signoff run signoff/tiles.toml` on the extracted netlists, at tt, ss_hot and ff_cold, with 30 mismatch samples at tt.

| cell | DRC | LVS | area (um2) | wiring (fF) |
| --- | --- | --- | --- | --- |
| pair_n2 | clean | match | 40.5 | 4.6 |
| pair_n8 | clean | match | 94.9 | 17.6 |
| mirror_n4 | clean | match | 398.9 | 45.4 |
| mirror_n8 | clean | match | 649.8 | 83.1 |
| mirror_p4 | clean | match | 262.2 | 25.6 |
| mirror_p8 | clean | match | 416.1 | 46.7 |
| stack_n | clean | match | 1007.7 | 97.2 |

The mirror bench (`benches/tiles/mirror.sp`) feeds each NMOS reference with 60 uA and each PMOS reference with 30 uA from ideal sources, holds every output at its own input's voltage with a unity voltage follower, and prints the error of each output current against the drawn ratio in per cent. The figure `ratio_err_pct` of a run is the output error of largest magnitude among the seven outputs, taken by `benches/worst.py`. One value a run is needed because the mismatch row is a three-sigma statistic over samples, and because the largest of seven is taken, the three-sigma figure is wider than that of any single output.

| row | limit (%) | tt | ss_hot | ff_cold | 30 samples at tt |
| --- | --- | --- | --- | --- | --- |
| mirror_ratio | -2 to 2 | -0.060 | -0.049 | -0.076 | |
| mirror_ratio_mc, mean minus and plus three sigma | -3 to 3 | | | | -2.00 and 1.99 |

The nominal error is set by the drop on the source straps, which is largest in mirror_n8 (-0.060 % at tt). The single outputs over the same 30 samples have a sigma of 0.27 % (mirror_p4, mirror_p8) to 0.43 % (mirror_n8).

The pairs have no bench of their own. They are checked in DRC, LVS and extraction only, and the design that uses them will simulate them in place.

## Corner crossings

The locked corners pair slow devices with heat and fast devices with cold. `studies/tiles_crossings.sh` runs the mirror bench once on the extracted netlists at the two crossings that they leave out, outside CI. The tiles hold no passive device, so there is no crossing of passives against transistors, and every mirror holds one device type, so sf and fs give nothing that ss and ff do not.

| crossing | ratio_err_pct (%) | largest output |
| --- | --- | --- |
| ss at 1.14 V and -40 C | -0.069 | mirror_n8 |
| ff at 1.14 V and 85 C | -0.062 | mirror_n8 |

Both are within the 2 % of mirror_ratio, so no case was added as a row.
