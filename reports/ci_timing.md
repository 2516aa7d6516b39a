# CI timing

The figures come from two clean-clone runs of `.ci/run` with an empty HOME, both at commit 3ced7fa ("Specification: the checks of the drawn twin on its evidence branch"). The run on all eight cores shared the machine only with one OpenSTA run of a few seconds. The run pinned to two cores with `taskset -c 0,1` followed it. Times are wall seconds, read from the `make:` step lines, the characteriser's summary and signoff's own report.

| step | 8 cores | 2 cores |
|---|---|---|
| install, venv | 42 | 41 |
| cells and LEF (seven cells, placement and routing) | 10 | 11 |
| extraction | 2 | 4 |
| characterisation, tt and ss | 21 | 74 |
| Verilog, kit gate extraction | 3 | 5 |
| block: flow, parasitics, timing, row check, GDS, decks | 20 | 19 |
| pytest (269 tests) | 533 | 647 |
| kit LVS of the seven cells | 13 | 39 |
| decks on the library | 17 | 17 |
| kit scan (84 cells) | 46 | 40 |
| `signoff run`, whole | 358 | 1147 |
| whole `.ci/run` | 1076 | 1862 |

The characteriser ran 980 transients, 490 at each corner. On eight cores that took 127.9 s of ngspice, 0.131 core-s a transient, in 19.6 s of wall time, 1.23 times the ngspice time shared out over the cores. On two cores it took 143.4 s of ngspice, 0.146 core-s a transient, in 72.6 s, 1.01 times.

pytest has 269 tests, 36 more than at eb01e1e. This session added 34: the drawn-layout checks (27 cases, about 2 s in all), three more cases of the block merge's pad growth, a garbled `layout` or `liberty` key in a cell source (two cases), the Verilog model of a cell not yet characterised, and a hand check of the critical-charge study struck into the node (one ngspice search). Most of pytest's time is still the placement of the two DCVSL cells and the evaluate-twice testbench on their schematics.

signoff's time for each check in the same runs. The checks run side by side, so on two cores the times overlap:

| check | 8 cores | 2 cores |
|---|---|---|
| drc (seven cells) | 43 | 109 |
| abutment | 53 | 263 |
| lvs | 2 | 6 |
| pex | 2 | 6 |
| logic | 52 | 646 |
| arcs | 56 | 667 |
| routed (block DRC and LVS) | 63 | 171 |
| spec (the critical-charge study at tt and ss) | 274 | 823 |
| faults (three, each rebuilding one cell) | 86 | 134 |
| lock, lef, original, liberty, rebuilt | 4 | 4 |

The critical-charge study ran 2,037 transients at tt and 1,961 at ss in these runs. On two cores it sets the length of signoff's run. Both runs ended in `SIGNOFF PASS hullcheck: 14 passed; not applicable: goals`.
