# olotiler

olotiler draws analog layout on open PDKs from a few unit primitives, tiles them into arrays, and writes the SPICE netlist of exactly what it placed. That netlist is the LVS source and the schematic that the testbenches simulate, so a layout edit cannot drift away from its schematic. Layout is drawn with klayout.db. Layer numbers come from the PDK's KLayout layer properties and rule values from its DRC rule table, both read under `PDK_ROOT` at run time, and nothing of the PDK is copied into this repository.

The first product built with it will be an inductorless gm-boosted common-gate LNA for 460 MHz to 2.2 GHz on IHP SG13G2 at 1.2 V, with the mode control that drives its load switches from the 3.3 V domain. Today the library holds the SG13G2 kit table, the thin- and thick-oxide MOS finger, the rppd poly-resistor segment, the cap_cmim MIM unit, substrate and NWell taps and guard rings, a multi-finger transistor folded into rows, a stack of two transistors sharing a strip, a resistor string, five arrays (interdigitated pair, mirror, segmented RL bank, MIM array, ringed array), and helpers that place cells in a top cell and join their pins through vias up to TopMetal1. They are checked as the regression cells of `designs/tiles/` and reported in doc/tiles.md, together with the project's own layout rule scripts in `rules/`. The LNA is sized and signed off on its schematic at the five locked corners, over mismatch at the extreme corners and with its mode steps held across the band (doc/lna.md), with the paper's equations coded and compared with ngspice (doc/hand_analysis.md). Its four blocks and its four coupling and decoupling arrays are drawn and signed off one by one, and the LNA is laid out whole from them and signed off on its extracted netlist. There the gain steps hold at every corner, while NF at ss_hot, the gain over the band (below 20 dB at every corner and out of reach at this power) and four rows of its parasitic budget are still listed as missed.

## Setting up a fresh machine

Both commands run from the repository root. The first sets up a Python environment, builds every layout and netlist into `build/`, runs the project's own layout rules on them and runs sign-off on each design. The second sets up the same environment and runs the tests.

```
make setup all check-rules signoff
make setup test
```

The machine must have `PDK_ROOT` with `ihp-sg13g2` under it, and `ngspice`, `klayout`, `magic`, `netgen` and the `signoff` command on `PATH`. The Python environment (`.venv`) gets the PyPI packages `klayout`, `numpy`, `scikit-rf` and `pytest`. The S-parameter post script of the LNA runs in it, so `signoff run signoff/lna.toml` needs `.venv` in the repository root.

## Sign-off

The project needs the `signoff` command, which runs the PDK's DRC and LVS, extracts parasitics, runs the testbenches on the extracted netlists at the locked corners and holds every figure against the specification's limits. The project configures it in `signoff/NAME.toml` and never checks what it checks. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of figures and parts not met or not built yet. The locked limits in `signoff/*.limits.toml` are copies of the project's lock and are never edited here.

## Folders

| folder | contents |
| --- | --- |
| olotiler/ | the library: kit tables (olotiler/kits/), primitives, transistors, resistor strings, array compiler, routing and top-cell helpers, netlister |
| designs/tiles/ | the regression cells, one generator for every cell |
| designs/lna/ | the LNA: its device list and sizes (sizing.py), its layout blocks (blocks.py), the top cell that places and joins them (build.py), the picture script (render.py), and the paper's equations as code (hand.py) |
| benches/ | ngspice decks of each design and the scripts that read their output |
| rules/ | the project's own layout rule scripts in KLayout Python |
| signoff/ | the sign-off configuration of each design, the locked limits and the pending list |
| studies/ | runs outside CI, such as the corner crossings of the tiles and of the LNA, the hand analysis of the LNA, its device figures and saturation margins on the schematic, its boost against ITUNE and the mismatch of its inverter bias |
| doc/ | the regression array report (doc/tiles.md), the LNA (doc/lna.md) with its block pictures (doc/pictures/), its hand analysis (doc/hand_analysis.md) and the design review table |
| tests/ | pytest; tests/cases/ holds inputs the project writes, tests/fixtures/ files taken from elsewhere, tests/faults/ planted-fault patches |
| .ci/run | the CI job |

## Library

A cell is a function of its parameters and is named from them. A second call with the same parameters in one layout returns the cell already drawn, and the same name with other parameters raises `LayoutError`. Each primitive keeps a placement record (device kind, model, sizes and the net of each terminal), and the netlister reads only these records, never extracted geometry. The calls below can be imported from `olotiler` itself.

| call | module | draws |
| --- | --- | --- |
| `load_kit("ihp-sg13g2")` | olotiler.kits | the kit table, or `KitError` naming the kit or file that is missing or unreadable |
| `transistor(kit, layout, kind, w, l, fingers, rows=1, dummy="S")` | olotiler.transistors | one device of `fingers` fingers folded into `rows` equal rows, a dummy at each row end, every row's gates, drains and sources joined; ports `D G S B` |
| `stack(kit, layout, kind, lower, upper, dummy="S")` | olotiler.transistors | two devices in series in one row sharing the diffusion strip N, the lower from S to N with gate GL and the upper from N to D with gate GU, each of its own (w, l, fingers); ports `D GU GL S B` |
| `pair(kit, layout, kind, w, l, fingers)` | olotiler.arrays | two devices of `fingers` fingers each in the group order ABBA (fingers AABBBBAA), a dummy at each end with all its terminals on S |
| `mirror(kit, layout, kind, w, l, ratios, unit_fingers=2)` | olotiler.arrays | a diode-connected reference of `unit_fingers` fingers and one output for each ratio, fingers placed about the row's centre, with dummies |
| `resistor_string(kit, layout, w, l, series, parallel=1, fold=None)` | olotiler.resistors | `parallel` strings of `series` rppd segments of w x l from PLUS to MINUS in one row, a shorted dummy segment at each end, in a p+ ring; ports `PLUS MINUS B` |
| `rl_bank(kit, layout, w, l, branches)` | olotiler.resistors | rppd segments of w x l in one row, one branch for each (series, parallel) pair, every branch from OUT to its own port, a shorted dummy segment at each end, in a p+ ring |
| `mim_array(kit, layout, w, l, rows, columns)` | olotiler.capacitors | cap_cmim units of w x l in rows and columns on one Metal5 bottom plate, the top plates joined on TopMetal1 |
| `ringed(kit, layout, name, arrays)` | olotiler.arrays | transistor cells and arrays stacked with a tap row between each two, closed in a p+ ring (NMOS) or an n+ ring in NWell (PMOS) |
| `compare(placed, schematic, pins)` | olotiler.compare | the differences between two flat device lists (`flatten(read(text), top)` of a netlist, or `join(parts)` of several cells at their pin nets): names, models, sizes and nets, with internal nets mapped one to one and every extra device a named, inert dummy |
| `write_spice(cell, path, form="spice")` | olotiler.netlist | a `.subckt` for every placed cell and an `X` line where it is placed, with every device as an `X` line (`form="spice"`, read by signoff) or as an `M`, `R` or `C` line (`form="cdl"`, for the kit's own KLayout LVS deck, which fails cells with wholly shorted dummies, see doc/tiles.md) |

`write_spice` also takes a `Schematic` (olotiler.netlist), a name, a port list and a device list with no layout, which is how the LNA's netlist is written before its layout is drawn.

`ringed()`, `resistor_string()`, `rl_bank()` and `mim_array()` give cells with pin labels, which can be signed off on their own. Transistor, stack, pair and mirror cells hold no labels and no taps, and their bulk must be tied by the cell that places them. The resistor string and the RL bank carry their own ring, which ties the resistors' bulk terminal B. The MIM array has no tap, because neither plate needs one. A PMOS cell holds its own NWell, one over all its rows, so its subcircuit is true of the cell wherever it is placed.

A folded transistor is written as one line for the device, `XM D G S B` with `w` the total width of all its fingers and `ng` their count, whatever the number of rows, and one line for each end's dummies (`XMDL`, `XMDR`) with `ng` the number of rows. signoff's LVS merges the parallel fingers of the layout and compares the sums, so the sizes are exact. The rows are stacked bottom up, each with its gate heads above and its dummies' heads below, and are joined by Metal3 trunks beyond the row ends (D, and B when the dummies are on B, on the left; S and then G on the right), which are also pins of the cell. With an even number of fingers a row, every dummy terminal is on S (or on B with `dummy="B"`, which gives the dummies a Metal2 track of their own for `ringed()` to tie). With an odd number, the right end of each row is a drain strip, and the right dummy has its drain there and its gate and outer strip on S or B. A stack writes its two devices as `XML` and `XMU` and its dummies as `XMDL` and `XMDR`. Where the two widths differ, the narrower device takes its gate heads below the row, the wider diffusion ends 0.23 um (Act.c) beyond its own last gate, just past the shared strip, and the shared strip's contacts keep to the narrower width.

Every generator of devices takes the names that a schematic gives them. `transistor(..., device="MN")` writes `XMN` and the dummies `XMN_DL` and `XMN_DR`, and `stack(..., devices=("M1", "MC"))` writes `XM1`, `XMC`, `XM1_DL` and `XMC_DR`. `resistor_string(..., device="RDR")` writes `RDR_{string}_{segment}`, or `RD` alone for a single segment, with the dummies `RDR_DL` and `RDR_DR`. `rl_bank(..., devices=("RLF", "RL1", "RL2"))` names each branch and counts its segments from the branch's port, as a schematic writes a string from its supply end, with the dummies `RL_DL` and `RL_DR`, and `mim_array(..., device="CN")` writes `CN_{row}_{column}`. A name is letters, digits and underscores, starting with a letter, and is part of the cell's default name. `python -m olotiler.compare SCHEMATIC.spice TOP FILE:CELL:PORT=NET,...` compares a schematic with placed cells from the command line.

A resistor string starts every string at the top head of its first segment, so PLUS is a Metal2 strap above the row and MINUS is below the row for an odd number of segments a string and above it for an even number. Its devices are `R{string}_{segment}` and its dummies `RDL` and `RDR`. With `fold`, a segment longer than `fold` um is drawn as the fewest equal columns of at most `fold` um, joined head to head on Metal1, and each column is a segment of its own in the netlist. Every column adds two contacted heads, so a 0.5 x 40 um resistor folded at 10 um is about 2 % above a single 40 um segment (21.1 against 20.7 kohm by hand from the rppd model at tt, as in doc/tiles.md).

| argument | unit | accepted on SG13G2 |
| --- | --- | --- |
| `layout` | | a `klayout.db.Layout` with a database unit of 0.001 um |
| `kind` | | `nmos`, `pmos` (sg13_lv_nmos, sg13_lv_pmos), `nmos_hv` or `pmos_hv` (sg13_hv_nmos, sg13_hv_pmos, drawn in ThickGateOx) |
| `w` of a transistor | um, one finger | on the 0.005 um grid, and at least 0.865 for a transistor, 1.315 with `dummy="B"`, 1.32 for a pair and a stack, 1.77 for a stack with `dummy="B"`, and 0.865 + 0.45 n for a mirror of n outputs (`least_width(kit.draw, tracks, pin_below)` in olotiler.route, `pair_least_width(kit)`, `mirror_least_width(kit, n)`), so that the Metal2 tracks fit over the strips |
| `l` of a transistor | um | a multiple of 0.01, at least 0.13, or 0.45 for `nmos_hv` and 0.4 for `pmos_hv` |
| `fingers` of a transistor | fingers | a whole number of 1 or more that `rows` divides |
| `rows` | | a whole number of 1 or more |
| `dummy` | | `S` or `B`, the net of the dummies' gates and outer strips |
| `lower`, `upper` of a stack | (w, l, fingers) | each as for a transistor; the LayoutError names `lower` or `upper` |
| `fingers` of a pair | fingers a side | a multiple of 4, because two-finger groups share each drain and an odd number of groups a side cannot put both centroids on the centre with the dummies on S |
| `ratios` | | whole numbers of 1 or more |
| `unit_fingers` | fingers | an even whole number of 2 or more |
| `arrays` | | (cell, nets, ties) tuples; every port mapped, B on the ring's bulk, no two other ports on one net, no net other than the bulk shared by two arrays, and a port on the bulk listed in `ties` |
| `w`, `l` of an rppd segment | um | on the 0.005 um grid, at least 0.5 (Rppd.a, Rppd.e) |
| `series`, `parallel` | segments | whole numbers of 1 or more |
| `fold` | um | on the grid and at least 0.5, giving columns of l / k that lie on the grid and are at least 0.5 um |
| `branches` | (series, parallel) | at least two pairs of whole numbers of 1 or more, the fixed branch first |
| `gap` of a resistor row | um | 0.18 to 0.36, or 0.82 and more. Gat.b sets the least gap. Up to 0.36 the pSD and EXTBlock boxes of neighbouring segments merge (pSD.b, EXTB.b), and from 0.82 their salicide blocks keep Sal.b apart |
| `w`, `l` of a MIM unit | um | on the 0.005 um grid, at least 2.36 so that the top plate, drawn 0.36 inside the MIM, keeps the 1.64 um of TM1.a, and at most 5625 um2 a unit (MIM.g) |
| `rows`, `columns` of a MIM array | | whole numbers of 1 or more, with at most 174800 um2 of MIM in all (MIM.gR) |

A count may be given as a float with a whole value (`4.0`). Any other argument outside these limits raises `LayoutError` naming it before anything is drawn, and a failed `write_spice` leaves no file.

In a mirror, the centroid of every device lies on the row's centre when at most one device has an odd number of two-finger groups and the group count is odd, or at most two when it is even. Otherwise the offsets cannot all be zero and `cell.marks["centred"]` is false. The offset can then exceed half a finger pitch, for example two pitches for the outputs 2 and 3 of a 1:1:1 mirror. The offset of each device in um is kept in `cell.marks["centroid_offset"]` in every case, and `unit_fingers=4` always centres.

An RL bank's ports are `OUT`, then `FIX` for the fixed branch and `SW1`, `SW2` and so on for the switched branches, then `B`. Each branch is `parallel` strings of `series` segments, so its value is series / parallel segment values, and the branch ends are Metal2 straps where a switch is joined. A branch-end strap is at least 0.29 um long, the larger of the via's enclosure and the Metal2 area rule (M2.d) over the strap's height. A MIM array's ports are `PLUS` (top plate, TopMetal1) and `MINUS` (bottom plate, Metal5), and its netlist has one cap_cmim line a unit with the top plate first.

### Top cells

A top cell is a `Cell(name, kit, layout)` whose cells are placed with `place()` and joined with `path()`. Its netlist is the placed cells' netlists joined at the nets of their placement, which `write_spice` writes as one `X` line a placement, and its ports are the nets that `rail()` and `label()` pin, in the order drawn. signoff flattens the layout and keeps only the top cell's own labels, so every port must be labelled in the top cell.

| call | module | draws |
| --- | --- | --- |
| `place(top, name, cell, x, y, nets)` | olotiler.top | `cell` at (x, y) um with every port mapped to a net |
| `path(top, start, end, metal, width, name=None, bend="hv", through=None)` | olotiler.top | a wire on `metal` between two pins, straight where they allow it and otherwise with one bend (`hv` horizontal first, `vh` vertical first), or from pin to pin through the corners `through` with an elbow in `bend` order where an end is not in line with its corner, with the via stack at each end from the pin's metal up or down to `metal`; recorded in `top.marks["paths"][name]` |
| `rail(top, net, metal, left, bottom, right, top_edge, port=True)` | olotiler.top | a supply rail, pinned and labelled as `net`, or with `port=False` a pin that paths land on while the net is labelled once elsewhere, so that the port node of the extracted netlist lies at that label |
| `label(top, net, metal, x, y, port=True)` | olotiler.top | a pin label of `net` over metal already drawn at (x, y), and a port unless `port=False` (a probe of an inner net that a testbench reads after extraction) |
| `via_stack(cell, x, y, low, high, width=0.0, height=0.0)` | olotiler.route | as many cuts a level as fit in width x height, from metal `low` up to `high`, with a pad on every metal |
| `placed_rings(top)` | olotiler.top | the ring record of the top cell and of its placed cells, for rules/rings.py |
| `write_views(kit, make, folder, name)` | olotiler.top | the cell that `make(kit, layout)` draws in a layout of its own, written as NAME.gds, NAME.spice, NAME.cdl and NAME.rings.json |

A pin is named `INSTANCE.PORT` (the placed cell's pin shapes, moved by the placement) or by a net of the top cell's own rails and labels. `path()` takes the two pin shapes nearest each other, lands its first cut inside the pin shape and gives every level as many cuts as the wire's width and the pin allow.

| argument | unit | accepted on SG13G2 |
| --- | --- | --- |
| `name` of a placement | | a name without spaces or dots, placed once |
| `nets` of a placement | | every port of the cell mapped, and nothing else |
| `x`, `y`, rail edges | um | on the 0.005 um grid |
| `start`, `end` | | pins that exist and sit on one net, or the name of a path of that net already drawn, which the new path joins as a branch on its wire |
| `through` | um | a list of (x, y) corners on the grid, each sharing x or y with the one before |
| `metal` | | Metal1 to Metal5 or TopMetal1 |
| `width` of a path | um | on the grid and at least the metal's least width (M1.a 0.16, Mn.a 0.2, TM1.a 1.64) |
| rail | um | at least the metal's least width and area, touching no pin of another net |

`path()` also refuses a wire or pad that would touch another net's pin or path on its metal, a via stack pad on an intermediate metal that would touch metal of another net (a stack from below into a MIM's PLUS, which would land in its Metal5 bottom plate), and a cut within its via space of a cut already drawn. Each refusal is a `LayoutError` naming the argument, and nothing is drawn before every check has passed. Note that `path()` sees only pins and paths, not the other shapes of a placed cell, so a path on Metal1 or Metal2 can run across a cell's devices, which only DRC or LVS then finds. The LNA's blocks join neighbouring rings with Metal1 bridges across the gap between the ring edges instead.

Every dimension that the drawing code uses comes from the kit's `Drawing` table (`kit.draw`) or from its rule table by rule name, where the kit has a rule (contact, enclosure, endcap, via, implant and well margins, cut sizes and spaces), and is the project's own choice elsewhere (track pitch, head gap, pin size, trunk width). Ports are written in the order that each generator states, for example `DA DB GA GB S B` for a pair and `IN OUT1 ... S B` for a mirror. No subcircuit of the project is placed with `m=`, because ngspice can drop it, so parallel copies are repeated lines.

## LNA

`make lna` draws the LNA's layout blocks and arrays into `build/lna/blocks/`, each with its netlists and with `join.json`, the LNA's net on each of their ports, and the top cell that places and joins them (designs/lna/build.py) as `build/lna/lna.gds` with `lna.spice` and `lna.cdl`, the netlists of what was placed. It also writes `lna_sizing.spice`, the flat netlist of the device list in `designs/lna/sizing.py`, for the studies that probe devices. `signoff run signoff/lna_blocks.toml` signs off every block and array alone (DRC, LVS and extraction with wire resistance) and holds the inverter's strap resistance to 0.5 ohm with `benches/lna_blocks/straps.py`. `signoff run signoff/lna.toml` signs off the whole LNA on its netlist extracted with wire resistance, with the locked rows, the rows of the project's own over mismatch and across the band, and the parasitic budget of the layout read by `benches/lna/parasitics.py`, and runs its five faults. `make pictures` renders the blocks and the whole LNA into doc/pictures/. The benches in `benches/lna/` (sp, s11, ac, noise, steps and op) are plain ngspice decks that signoff runs at every locked corner. `benches/lna/sparam.py` reads the two-port that the sp bench writes with `wrs2p` and prints the least Rollett K and the largest |Δ| from 10 MHz to 6 GHz, with scikit-rf. `benches/lna/bandsteps.py` reads the three gain sweeps that the steps bench writes and prints the steps over 0.46 to 2.2 GHz. `studies/lna_schematic.sh` holds every row on the placed schematic and `studies/lna_flat.sh` on the flat one, `studies/lna_headroom.sh` prints the saturation margins of the signal path at the corners and crossings, `studies/lna_band_gain.sh` the high-gain transconductance and RFOUT's node at both band edges after extraction, and `studies/lna_rows.py` tables the worst schematic and extracted figure of each row. The sizing, the results by corner and the testbenches are described in doc/lna.md.

## Layout rules of the project

Three rule scripts in KLayout Python check every GDS that `make tiles` and `make lna` build, run by `make check-rules`. Each prints every violation with its rule, cell and place in um, ends with a summary line, and exits with 1 on a violation and 2 when a file, its record, the kit's layer table or rule table cannot be read. Limits are read from the kit's rule table.

| script | rule | figure printed |
| --- | --- | --- |
| rules/latchup.py | LU.b: every part of N+ diffusion outside NWell within 20 um of a contacted p+ substrate tie | the largest distance from N+ to a tie, for each cell |
| rules/wide_metal.py | M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM2.bR: the space beside a wide line over a parallel run | the least such space found up to twice the rule |
| rules/rings.py | every MOS gate inside a closed ring of its own type (p+ for NMOS, n+ in NWell for PMOS), and every ring and tap row that the generator recorded present and contacted | |

The kit's deck flags an N+ shape only when no part of it lies within 20 um of a tie, so rules/latchup.py also fails the part of a long shape that lies beyond. It also checks a space between two wide lines and TM2.bR, which the kit's deck leaves out or runs only as a recommendation. rules/rings.py reads the record `CELL.rings.json` that the tiles and blocks builds write beside each GDS from the generator's placement, so a ring or tap row that the generator meant to draw but left out is found.

## CI

`.ci/run` checks that the tools are present, creates the Python environment, runs `make all` (the tiles, the LNA's blocks and arrays, and the LNA's top cell), `make test` and `make check-rules`, runs `signoff run` on every configuration in `signoff/` (lna, lna_blocks and tiles) and prints `signoff/pending`. It fails when any step fails. On a clean clone held to 2 cores with `taskset -c 0,1` it took 1153 s (run of 2026-12-24 on commit 6a4e19d, with 869 tests, 25 tiles and the nine LNA blocks and arrays signed off, and the LNA signed off on its extracted netlist with its five faults). The LNA's sign-off took about 1045 s of it, 714 s in its benches at the five corners and over mismatch and 302 s in its faults.
