# CI timing

The figures come from two clean-clone runs of `.ci/run` with an empty HOME. The run on all eight cores of the machine was at commit c5f3c69 ("Kit scan report, specification and README"). The run pinned to two cores with `taskset -c 0,1` was at commit 78bb992, which changes only the specification's text after c5f3c69. Times are wall seconds, read from the `make:` step lines, the characteriser's summary and signoff's own report.

| step | 8 cores | 2 cores |
|---|---|---|
| install, venv | 37 | 35 |
| cells and LEF (seven cells, placement and routing) | 12 | 9 |
| extraction | 2 | 4 |
| characterisation, tt and ss | 21 | 63 |
| Verilog, kit gate extraction | 4 | 4 |
| block: flow, parasitics, timing, row check, GDS, decks | 18 | 15 |
| pytest (200 tests) | 291 | 278 |
| kit LVS of the seven cells | 13 | 31 |
| decks on the library | 15 | 12 |
| kit scan (84 cells) | 44 | 36 |
| `signoff run`, whole | 106 | 173 |
| whole `.ci/run` | 568 | 665 |

The characteriser ran 980 transients, 490 at each corner: 49 for hc_inv_1, 196 for hc_nand4_1 and 245 for hc_aoi21_1 at each. On eight cores that took 135 s of ngspice, 0.138 core-s a transient, in 19 s of wall time, 1.12 times the ngspice time shared out over the cores. On two cores it took 124 s of ngspice, 0.126 core-s a transient, in 62 s, 1.00 times.

signoff's time for each check in the same runs:

| check | 8 cores | 2 cores |
|---|---|---|
| drc (seven cells) | 18 | 26 |
| abutment | 21 | 44 |
| lvs | 2 | 5 |
| pex | 2 | 5 |
| logic | 15 | 49 |
| arcs | 17 | 54 |
| routed (block DRC and LVS) | 17 | 50 |
| faults (three, each rebuilding one cell) | 84 | 118 |
| lock, lef, original, liberty, rebuilt | 3 | 2 |

The OpenROAD flow of `hc_block` took 3.2 s of wall time on two cores. Both runs ended in `SIGNOFF PASS hullcheck: 13 passed; not applicable: spec, goals`.
