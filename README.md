# olotiler

olotiler draws analog layout on open PDKs from a few unit primitives, tiles them into arrays, and writes the SPICE netlist of exactly what it placed. That netlist is the LVS source and the schematic that the testbenches simulate, so a layout edit cannot drift away from its schematic. Layout is drawn with klayout.db. Layer numbers come from the PDK's KLayout layer properties and rule values from its DRC rule table, both read under `PDK_ROOT` at run time, and nothing of the PDK is copied into this repository.

The first product built with it will be an inductorless gm-boosted common-gate LNA for 460 MHz to 2.2 GHz on IHP SG13G2 at 1.2 V, with the mode control that drives its load switches from the 3.3 V domain. Today the library holds the SG13G2 kit table, the MOS finger, substrate and NWell taps, guard rings, and three arrays (interdigitated pair, mirror, ringed array), checked as the regression cells of `designs/tiles/`.

## Setting up a fresh machine

Both commands run from the repository root. The first sets up a Python environment, builds every layout and netlist into `build/` and runs sign-off on each design. The second sets up the same environment and runs the tests.

```
make setup all signoff
make setup test
```

The machine must have `PDK_ROOT` with `ihp-sg13g2` under it, and `ngspice`, `klayout`, `magic`, `netgen` and the `signoff` command on `PATH`. The Python environment (`.venv`) gets the PyPI packages `klayout` and `pytest`.

## Sign-off

The project needs the `signoff` command, which runs the PDK's DRC and LVS, extracts parasitics, runs the testbenches on the extracted netlists at the locked corners and holds every figure against the specification's limits. The project configures it in `signoff/NAME.toml` and never checks what it checks. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of figures and parts not met or not built yet. The locked limits in `signoff/*.limits.toml` are copies of the project's lock and are never edited here.

## Folders

| folder | contents |
| --- | --- |
| olotiler/ | the library: kit tables (olotiler/kits/), primitives, array compiler, routing helpers, netlister |
| designs/tiles/ | the regression arrays, one generator for every cell |
| benches/ | ngspice decks of each design and the scripts that read their output |
| signoff/ | the sign-off configuration of each design, the locked limits and the pending list |
| studies/ | runs outside CI, such as the corner crossings of the tiles |
| doc/ | the regression array report (doc/tiles.md) and the design review table |
| tests/ | pytest; tests/cases/ holds inputs the project writes, tests/fixtures/ files taken from elsewhere, tests/faults/ planted-fault patches |
| .ci/run | the CI job |

## Library

A cell is a function of its parameters and is named from them, so the same parameters give the same cell. Each primitive keeps a placement record (device kind, model, sizes and the net of each terminal), and the netlister reads only these records, never extracted geometry.

| call | draws |
| --- | --- |
| `load_kit("ihp-sg13g2")` | the kit table, or `KitError` naming the kit or file that is missing or unreadable |
| `pair(kit, layout, kind, w, l, fingers)` | two devices of `fingers` fingers each in ABBA order, a dummy at each end with its gate on the source |
| `mirror(kit, layout, kind, w, l, ratios)` | a diode-connected reference and one output for each ratio, in units of two fingers spread about the row's centre, with dummies |
| `ringed(kit, layout, name, arrays)` | arrays stacked with a tap row between each two, closed in a p+ ring (NMOS) or an n+ ring in NWell (PMOS) |
| `write_spice(cell, path)` | a `.subckt` for every placed array and an `X` line where it is placed |

Widths are the width of one finger in um. Ports are written in the order that each generator states, for example `DA DB GA GB S B` for a pair and `IN OUT1 ... S B` for a mirror. No subcircuit of the project is placed with `m=`, because ngspice can drop it, so parallel copies are repeated lines.

## CI

`.ci/run` checks that the tools are present, creates the Python environment, runs `make all` and `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. It fails when any step fails. On a clean clone it took 23 s on 8 cores and 37 s when held to 2 cores with `taskset -c 0,1` (runs of 2026-12-23 on the commit that added the tiles crossing study).
