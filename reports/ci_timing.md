# CI timing

The figures come from two clean-clone runs of `.ci/run` with an empty HOME, both at commit 6ce9227 ("pytest: the first deck case starts with the long tests, so that no worker waits for the check of the cases"). The run on all eight cores had the machine to itself. The run pinned to two cores with `taskset -c 0,1` followed it, and for its first six minutes (up to the middle of pytest) it shared the machine with runs of single test files on the other six cores. Times are wall seconds, read from the `make:` step lines, the characteriser's summary, pytest's own count and signoff's own report.

| step | 8 cores | 2 cores |
|---|---|---|
| install, venv | 40 | 32 |
| cells and LEF (seven cells, placement and routing) | 11 | 10 |
| extraction | 2 | 4 |
| characterisation, tt and ss | 16 | 51 |
| Verilog, kit gate extraction | 4 | 4 |
| block: flow, parasitics, timing, row check, GDS, decks | 16 | 15 |
| pytest (314 tests) | 107 | 248 |
| kit LVS of the seven cells | 10 | 22 |
| decks on the library | 10 | 9 |
| kit scan (84 cells) | 32 | 23 |
| `signoff run`, whole | 241 | 493 |
| whole `.ci/run` | 489 | 911 |

The characteriser ran 980 transients, 490 at each corner. On eight cores that took 111.7 s of ngspice, 0.114 core-s a transient, in 15.3 s of wall time, 1.10 times the ngspice time shared out over the cores. On two cores it took 99.5 s of ngspice, 0.102 core-s a transient, in 50.3 s, 1.01 times.

## pytest

pytest runs its tests across the cores with pytest-xdist (`-n` set to the core count, idle workers taking queued tests). The tests marked `long` start first, so that none of them is left running alone at the end. The deck cases are drawn and checked once for the whole run, by the first worker that needs them. pytest's own count was 105.8 s on eight cores and 247.4 s on two, against a goal of 90 s on eight cores. A later clean-clone run on eight cores, of df9c70b, which differs from 6ce9227 only in this report and the pending list, took 78.1 s for pytest and 379 s for the whole of `.ci/run`, with every other step faster as well. The machine's speed varies that much from run to run, so the goal is not counted as met (`signoff/pending`, row `scope:goal:pytest_time`).

Eight cores cannot finish the tests much faster, because they take about 680 core-seconds in all. This figure was measured with `/usr/bin/time` on each test file alone at 6ce9227, six workers on six cores. Three files take most of it:

| test file | core-s | what takes the time |
|---|---|---|
| `tests/test_decks.py` | 224 | the three decks on every deck case (one run), and a KLayout run for each refused input |
| `tests/test_twice.py` | 206 | the evaluate-twice testbench on the two DCVSL schematics at tt and ss (16 transients of 8 to 19 core-s each in the eight-core run) and its check against a `.meas` line |
| `tests/test_place.py` | 71 | the placement of the two DCVSL cells, which are not built yet |

The DCVSL runs leave pytest once the two cells are in the library, where the build places them and signoff's benches run the testbench on their extracted netlists.

## signoff

signoff's time for each check in the same runs. The checks run side by side, so on two cores the times overlap:

| check | 8 cores | 2 cores |
|---|---|---|
| drc (seven cells) | 18 | 18 |
| abutment | 25 | 421 |
| lvs | 1 | 4 |
| pex | 1 | 4 |
| logic | 22 | 417 |
| arcs | 24 | 422 |
| routed (block DRC and LVS) | 24 | 416 |
| spec (the critical-charge study at tt and ss) | 187 | 407 |
| faults (three, each rebuilding one cell) | 53 | 70 |
| lock, lef, original, liberty, rebuilt | 1 | 2 |

The critical-charge study ran 2,037 transients at tt and 1,961 at ss. Both runs ended in `SIGNOFF PASS hullcheck: 14 passed; not applicable: goals`.
