# hullcheck

hullcheck is a set of extra KLayout rule decks, with Python drivers, for upset-tolerant, guard-ringed standard cells on the IHP SG13G2 PDK. It catches what the kit's own DRC and LVS decks do not: guard rings that are not closed or lie too far from their devices, tap devices that LVS does not see or sees on the wrong nets, and labelled charge-sensitive node pairs drawn closer than their minimum spacing.

The decks are proved on a small library of the project's own, drawn on a 5.46 um row (13 Metal1 pitches, ten of them usable tracks) in which every cell closes a p+ ring around its NMOS and an n+ ring around its PMOS. Both rings are tap devices (`ptap1` and `ntap1`) that the kit's LVS deck extracts. A critical-charge study sets the cells against the nearest gates of the kit's sg13g2_stdcell. The row, the ring policy and the limits are given in `doc/specification.rst`, and the design review in `doc/design_review.rst`.

## Set-up

You need the tools of an IHP SG13G2 open-source flow on `PATH` (KLayout, Magic, Netgen, ngspice and OpenROAD), the kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that judges what the project builds. Python packages are pinned in `requirements.txt`; `.ci/run` shows the whole installation. The first `make` creates the Python environment in `.venv` from `requirements.txt`, and makes it again whenever that file is newer. If you give another interpreter with `make PYTHON=...`, it is used as it is and `.venv` is left alone.

```
make        # build every cell (GDS, LEF, Verilog), compare each with its schematic in the kit's LVS deck, run the decks,
            # count each pin's access points in OpenROAD and route the block
make test   # the above, then pytest, the extraction, and a whole signoff run
```

Everything is built into `build/`, which is never committed. `lef/`, `lib/` and `verilog/` hold the committed views, and signoff compares them with the rebuilt ones. The Liberty of each corner is characterised in ngspice from the netlists that `signoff extract` writes, and the Verilog delays are taken from the tt Liberty. After a deliberate change of a cell, `make views` copies the rebuilt views over the committed ones.

## Sign-off

`signoff run signoff/hullcheck.toml` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, which CI prints after each run. That list also holds every cell, deck, fault, study and report of the specification that is not built yet, so the library is complete only when the list is empty.

## Cells

Each cell is generated from two sources in `cells/`. `NAME.toml` gives the devices, the width in sites and the function. `NAME.spice` is the schematic, written apart from the layout. Its taps are R elements whose A and P follow from the cell's width by the formula in `hullcheck/row.py`.

| cell | function | sites | area (um2) | nearest kit cell | kit area (um2) |
|---|---|---|---|---|---|
| `hc_inv_1` | Y = !A | 4 | 10.48 | sg13g2_inv_1 | 5.44 |
| `hc_nand4_1` | Y = !(A & B & C & D) | 7 | 18.35 | sg13g2_nand4_1 | 10.89 |
| `hc_aoi21_1` | Y = !((A1 & A2) \| B1) | 6 | 15.72 | sg13g2_a21oi_1 | 9.07 |
| `hc_dcao22_1` | plain DCVSL AO22 in dual rail, with DONE (no Liberty yet) | 21 | 55.04 | sg13g2_a22oi_1 + sg13g2_inv_1 | 16.33 |
| `hc_tap_1` | solid, fully contacted ptap1 and ntap1 | 2 | 5.24 | sg13g2_fill_2 | 3.63 |
| `hc_fill_1` | rails and solid ring regions | 1 | 2.62 | sg13g2_fill_1 | 1.81 |
| `hc_fill_2` | rails and rings | 2 | 5.24 | sg13g2_fill_2 | 3.63 |
| `hc_fill_4` | rails and rings | 4 | 10.48 | sg13g2_fill_4 | 7.26 |

The areas are the LEF sizes that `python -m hullcheck report` writes into `reports/cells.md`, which names the build that made it, with each cell's least width and solver figures. The kit's areas are the sizes in its LEF.

A placement solver (OR-Tools CP-SAT) orders and flips the fingers of each row, sharing diffusion where it can, and a grid router joins the nets in Metal1. Rows of more than eight fingers are ordered by a seeded annealing search instead, and a cell wider than 6 um gets an inner ring contact strapped to its rail in each row. A cell source may instead give its placement and every wire in a `[layout]` table, which the generator draws and checks (specification, section Drawn layouts).

The DCVSL twin `hc_dcao22_1` is in the library with a layout drawn in its source. Its Metal2 crosses the Metal2 tracks of its pins, but keeps clear of each pin's access window (specification, section Pin access). It has no Liberty until the DCVSL pair is characterised, so the characteriser and the kit comparison leave it out and OpenSTA times the block around it. The static-latched `hc_slao22_1` has its sources in `cells/dcvsl/`, outside the library, with a layout drawn at 31 sites that the generator still refuses for one Metal2 spacing (specification, section Layout of hc_slao22_1). You can run the evaluate-twice testbench of either cell on a schematic or netlist by hand:

```
.venv/bin/python -m hullcheck.twice --netlist cells/dcvsl/hc_slao22_1.spice --corner tt
```

It prints `lead_ps`, `unchanged_margin_v`, `rails_margin_v` and `rail_overshoot_mv`, whose limits are in the specification, and exits 2 when a simulation or a crossing is missing. signoff runs it on the extracted netlist of each library cell (the bench `twice_dcao22`). `--run N` runs only the Nth of the four runs, and the figures are then those of that run. After a change to one cell, `make cells ONLY=NAME` rebuilds that cell and the library file. Adding a cell takes its two sources, its name in `signoff/hullcheck.toml` and its use in `flow/block.v`. The block flow and the GDS merge find the cells in `cells/`.

## The decks

`python -m hullcheck check LAYOUT.gds [--cell NAME] [--report FILE.lyrdb] [--work FOLDER]` runs the three decks of `decks/` on each top cell of a layout and prints a line for each cell and rule, with a line as each deck starts and ends. It exits 0 when the layout is clean, 1 on a violation and 2 when a deck cannot run. Each run works in a new folder under `build/check` unless `--work` names one. Open the report database in KLayout's marker browser to see where each finding lies.

| deck | rules |
|---|---|
| `rings.drc` | RING.closed, RING.width, RING.distance |
| `taps.lvs` | TAP.seen, TAP.net, TAP.well (runs the kit's LVS deck in net-only mode) |
| `sensitive.lvs` | SENS.spacing, between nets labelled `sensitive:GROUP:NET` on TEXT 63/0 |

The limits are in `decks/limits.toml`. `make decks` checks the library, and `make cases` draws every clean and violating case of `tests/cases/layouts.py` and prints its hits. `python -m hullcheck kit-scan` runs the decks over the kit's sg13g2_stdcell layout, compares the findings with `tests/cases/kit_scan_expected.txt` and writes `reports/kit_scan.md`; `make kit-scan` runs it.

## Critical charge

`make critical-charge` runs the study at tt and ss on the extracted netlists and writes `reports/critical_charge.md`. It strikes every net that touches a source or drain of each logic cell and of its nearest kit gate with a double-exponential current (5 ps and 50 ps), out of the node for n+ diffusion and into it for p+, in every merged input state, and searches each node's critical charge to 2 %. All strikes of one cell and corner run in one ngspice process, with the search in its `.control` loop. signoff runs the same study as the bench `critical_charge` and holds its hand check (an ideal 10 fF capacitor at 1.2 V upsets at 6.0 fC), the least critical charge (at least 0.1 fC) and the count of transients (at most 3,000 a corner). The ratio of each cell's least critical charge to its kit gate's is printed against the library's goal of 2.0 and gates nothing. By hand, for one corner:

```
.venv/bin/python -m hullcheck.upset --corner tt --json build/upset/tt.json
```

## The routed block

`make block` places and routes `hc_block` (`flow/block.v`), a block that uses every row cell, with OpenROAD (`flow/block.tcl`), extracts the parasitics of the routed wires, times the block with OpenSTA, the tt Liberty and the constraints of `flow/block.sdc` (`flow/sta.tcl`, report in `build/block/sta.rpt`), checks that every row is filled and tapped (`python -m hullcheck.rows`), merges the routed DEF with the cells' GDS (`flow/def2gds.py`) and runs the decks on the result. The block holds no register, so a virtual clock of 2 ns times its inputs and outputs. signoff's `routed` check holds the block's GDS to the kit's DRC and LVS. Everything is written to `build/block`.

## Command line

| command | what it does |
|---|---|
| `python -m hullcheck cells` | draws every cell into `build/gds` and writes the placement report to `build/place` |
| `python -m hullcheck lef` | writes `build/lef` from the GDS alone |
| `python -m hullcheck verilog` | writes the functional models into `build/verilog` |
| `python -m hullcheck kit-lvs` | runs the kit's LVS deck, flat, on each cell against its schematic, one run folder a cell |
| `python -m hullcheck report` | writes `reports/cells.md` from the built placement reports, LEF and access reports, with a run of the sensitive deck |
| `python -m hullcheck.access` | holds every pin of every cell to two access points in the reports of `flow/pin_access.tcl` |
| `python -m hullcheck characterize` | writes the Liberty of each corner into `build/lib` from the extracted netlists |
| `python -m hullcheck compare` | writes `reports/kit_comparison.md` from the Liberty and the kit's |
| `python -m hullcheck.finestep` | simulates one transition entry of a one-input cell's Liberty again at a fixed step of 1 ps and prints its error over the bound of 5 % or 2 ps |
| `python -m hullcheck check` | runs the three decks (above) |
| `python -m hullcheck kit-scan` | runs the decks over the kit's library and compares the findings with the expected list |
| `python -m hullcheck.upset` | the critical-charge study of one corner, or with `--report` its report from the JSON of each corner |
| `python -m hullcheck.twice` | the evaluate-twice testbench of a DCVSL cell on a netlist |

Each command exits 2 with a message on a missing or unreadable source.

## Packages

Placement uses OR-Tools CP-SAT (`ortools`), which is served, so no substitute was needed for it. pytest runs its tests across the cores with `pytest-xdist`, and the tests marked `long` start first.
