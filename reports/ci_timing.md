# CI timing

The figures come from two clean-clone runs of `.ci/run` with an empty HOME, both at commit 104277d ("Specification: the DCVSL cells follow an operand that changes while REQ is high at tt and ss only"). The run on all eight cores had the machine to itself, and the run pinned to two cores with `taskset -c 0,1` followed it, also alone. Times are wall seconds, read from the `make:` step lines, the characteriser's summary, pytest's own count and signoff's own report.

| step | 8 cores | 2 cores |
|---|---|---|
| install, venv | 29 | 28 |
| cells and LEF (eight cells) | 8 | 7 |
| extraction | 1 | 2 |
| characterisation, tt and ss | 58 | 176 |
| Verilog, kit gate extraction | 3 | 3 |
| block: flow, parasitics, timing, row check, GDS, decks | 18 | 16 |
| pytest (378 tests) | 76 | 217 |
| kit LVS of the eight cells | 7 | 23 |
| decks on the library | 10 | 9 |
| access points in N and FS | 6 | 6 |
| kit scan (84 cells) | 26 | 25 |
| `signoff run`, whole | 207 | 556 |
| whole `.ci/run` | 449 | 1068 |

The characteriser ran 980 transients, 490 at each corner, and left out `hc_dcao22_1`, which has no Liberty yet. On eight cores that took 369.3 s of ngspice, 0.377 core-s a transient, in 56.8 s of wall time, 1.23 times the ngspice time shared out over the cores. On two cores it took 342.7 s of ngspice in 174.4 s, 1.02 times.

## pytest

pytest runs its tests across the cores with pytest-xdist (`-n` set to the core count, idle workers taking queued tests), and the tests marked `long` start first. pytest's own count was 75.6 s on eight cores and 216.8 s on two, against a goal of 90 s on eight cores. Earlier clean-clone runs on eight cores with the machine to itself took 84.3 s (d2c1b21) and 96.4 s (aa746d7), and two runs that shared the machine with layout work on up to four cores took 81.5 s (322a640) and 106.2 s (88c8423). The goal is therefore not counted as met from run to run (`signoff/pending`, row `scope:goal:pytest_time`).

The longest tests of the eight-core run are the evaluate-twice runs on the schematic of `hc_slao22_1` (eight transients of 13 to 22 s, and 26 s for the test of its measure line) and the placements of the two DCVSL cells by the annealing search (19 and 20 s), which stay in pytest until that cell joins the library and signoff's bench runs them on its extracted netlist. pytest runs no bench on the schematic of `hc_dcao22_1`, because signoff runs it on that cell's extracted netlist.

## signoff

signoff's time for each check in the same runs. The checks run side by side, so on two cores the times overlap:

| check | 8 cores | 2 cores |
|---|---|---|
| drc (eight cells) | 14 | 42 |
| abutment | 42 | 82 |
| lvs | 2 | 4 |
| pex | 2 | 4 |
| logic | 39 | 436 |
| arcs | 25 | 476 |
| routed (block DRC and LVS) | 14 | 63 |
| spec (the critical-charge study, the evaluate-twice bench of `hc_dcao22_1` and the fine-step bench, at tt and ss) | 160 | 478 |
| faults (four, each rebuilding one cell) | 47 | 78 |
| lef, original, liberty, rebuilt | 1 | 1 |

Both runs ended in `SIGNOFF OPEN hullcheck (not signed off): 11 passed; open: liberty, arcs; not applicable: lock, goals`, open only on the rows of `signoff/pending` for the Liberty of `hc_dcao22_1`. The clones had no locked files beside them, so their lock check had nothing to compare, and `signoff lock` in the working copy at the same commit passed.
