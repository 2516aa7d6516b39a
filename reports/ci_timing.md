# CI timing

The figures come from two clean-clone runs of `.ci/run` with an empty HOME, both at commit a256b5a ("Credit a tap to a region that can hold it, step times in make, CI timing report"). The first ran on all eight cores of the machine, the second pinned to two cores with `taskset -c 0,1`. Times are wall seconds, read from the `make:` step lines and signoff's own report.

| step | 8 cores | 2 cores |
|---|---|---|
| install, venv | 44 | 43 |
| cells, LEF, Verilog, extraction | 6 | 8 |
| block: flow, row check, GDS, decks | 16 | 17 |
| pytest (112 tests) | 107 | 118 |
| kit LVS of the five cells | 12 | 30 |
| decks on the library | 16 | 15 |
| `signoff run`, whole | 82 | 157 |
| whole `.ci/run` | 283 | 387 |

signoff's time for each check in the same runs:

| check | 8 cores | 2 cores |
|---|---|---|
| drc (five cells) | 16 | 44 |
| abutment | 17 | 59 |
| lvs | 2 | 5 |
| pex | 2 | 5 |
| logic | 10 | 18 |
| routed (block DRC and LVS) | 18 | 57 |
| faults (three) | 63 | 96 |
| lock, lef, original, rebuilt | 0 | 0 |

The OpenROAD flow of `hc_block` took 1.8 s of wall time and 0.58 GB at its peak. Generating the five cells takes well under a second. The three decks on the whole library take 11 to 16 s, most of it one run of the kit's LVS deck.
