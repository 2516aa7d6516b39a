# CI timing

The figures come from two clean-clone runs of `.ci/run` with an empty HOME, both at commit d026d50 ("Fail a deck report that lacks a rule, put hits ahead of not applicable, guard supply straps"). The first ran on all eight cores of the machine, the second pinned to two cores with `taskset -c 0,1`. Times are wall seconds.

| step | 8 cores | 2 cores |
|---|---|---|
| install, venv | 40 | 35 |
| pytest (111 tests, with cells, extraction and the block) | 91 | 120 |
| whole `.ci/run` | 250 | 380 |

signoff's own times for each check in the same runs:

| check | 8 cores | 2 cores |
|---|---|---|
| drc (5 cells) | 14 | 32 |
| abutment | 15 | 60 |
| lvs, pex | 1 | 5 |
| logic | 9 | 33 |
| routed (block DRC and LVS) | 17 | 50 |
| faults (3) | 53 | 100 |
| lock, lef, original, rebuilt | 0 | 0 |

The OpenROAD flow of `hc_block` took 1.8 s of wall time and 0.58 GB at its peak on eight cores. Generating the five cells takes well under a second, and the three decks on the whole library take about 11 s, most of it one run of the kit's LVS deck.
