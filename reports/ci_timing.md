# CI timing

The figures come from two clean-clone runs of `.ci/run` with an empty HOME, both at commit d2c1b21 ("hc_slao22_1 drawn at 31 sites in its source, outside the library while the generator refuses one Metal2 spacing of its bottom lane"). The run on all eight cores had the machine to itself, and the run pinned to two cores with `taskset -c 0,1` followed it, also alone. Times are wall seconds, read from the `make:` step lines, the characteriser's summary, pytest's own count and signoff's own report.

| step | 8 cores | 2 cores |
|---|---|---|
| install, venv | 35 | 45 |
| cells and LEF (eight cells) | 7 | 11 |
| extraction | 3 | 4 |
| characterisation, tt and ss | 19 | 65 |
| Verilog, kit gate extraction | 4 | 4 |
| block: flow, parasitics, timing, row check, GDS, decks | 20 | 21 |
| pytest (340 tests) | 84 | 282 |
| kit LVS of the eight cells | 10 | 24 |
| decks on the library | 14 | 10 |
| access points in N and FS | 8 | 7 |
| kit scan (84 cells) | 36 | 33 |
| `signoff run`, whole | 267 | 627 |
| whole `.ci/run` | 508 | 1134 |

The characteriser ran 980 transients, 490 at each corner, and left out `hc_dcao22_1`, which has no Liberty yet. On eight cores that took 119.6 s of ngspice, 0.122 core-s a transient, in 18.2 s of wall time, 1.22 times the ngspice time shared out over the cores. On two cores it took 124.3 s of ngspice in 63.1 s, 1.02 times.

## pytest

pytest runs its tests across the cores with pytest-xdist (`-n` set to the core count, idle workers taking queued tests), and the tests marked `long` start first. pytest's own count was 84.3 s on eight cores and 282.4 s on two, against a goal of 90 s on eight cores. A later clean-clone run on eight cores, of aa746d7, which differs from d2c1b21 in this report, the pending list and one test helper, also had the machine to itself and took 96.4 s for pytest and 566 s for the whole of `.ci/run`. Two more runs on eight cores, which shared the machine with layout work on up to four cores, took 81.5 s (322a640) and 106.2 s (88c8423). The goal is therefore not counted as met from run to run (`signoff/pending`, row `scope:goal:pytest_time`).

The longest tests of the eight-core run are the placements of the two DCVSL cells by the annealing search (19 to 35 s each) and the evaluate-twice runs on the schematic of `hc_slao22_1` (eight transients of 17 to 23 s), which stay in pytest until that cell joins the library and signoff's bench runs them on its extracted netlist. pytest runs no bench on the schematic of `hc_dcao22_1`, because signoff runs it on that cell's extracted netlist.

## signoff

signoff's time for each check in the same runs. The checks run side by side, so on two cores the times overlap:

| check | 8 cores | 2 cores |
|---|---|---|
| drc (eight cells) | 32 | 498 |
| abutment | 56 | 440 |
| lvs | 2 | 5 |
| pex | 2 | 5 |
| logic | 60 | 534 |
| arcs | 55 | 535 |
| routed (block DRC and LVS) | 31 | 500 |
| spec (the critical-charge study and the evaluate-twice bench of `hc_dcao22_1`, at tt and ss) | 196 | 532 |
| faults (four, each rebuilding one cell) | 69 | 92 |
| lock, lef, original, liberty, rebuilt | 1 | 1 |

Both runs ended in `SIGNOFF OPEN hullcheck (not signed off): 12 passed; open: liberty, arcs; not applicable: goals`, open only on the rows of `signoff/pending` for the Liberty of `hc_dcao22_1`.
