Design review
=============

Before any part was built, the design review worked concrete cases through
the project's requirements and its architecture. It searched the whole design
for three kinds of failure (ordinary operation, limits and mode changes, and
the run-time budgets) and kept only faults that come with a failing case. The
later change of the ring policy, which made every ring a tap device that the
kit's LVS deck extracts, got a round of its own (R9 to R12). The architecture
was changed for each finding, and no requirement was eased.

A covering test that is named by its file exists in ``tests/``. Where the
covering test belongs to a part that is not built yet, the table says which
part brings it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``hc_fill_1`` is one site (0.48 um) wide, so its two 0.30 um ring edge
       segments leave a 0.18 um notch between them, below Act.b (0.21 um) and
       pSD.b (0.31 um). Two ringed cells placed two sites apart leave their
       NWells 0.18 um apart, below NW.b (0.62 um), and the OpenROAD placer
       leaves gaps of that size.
     - Blocks sign-off
     - ``hc_fill_1`` draws each ring region as solid tap Activ. The fill
       cells belong to the first group of cells, and the block flow fills
       every gap in a row before routing.
     - ``tests/test_layout.py`` (no ring notch under 0.21 um in
       ``hc_fill_1``), signoff drc and abutment on the fill cells, signoff
       routed on the block, and ``tests/test_block.py`` (no unfilled site in
       the placed block, and a DEF with one gap cut out fails).
   * - R2
     - With T1 and T1' as pass devices gated by REQ, a result that changes
       from F = 1 to F = 0 lets the latch pull the precharged, floating n2
       low through T1' before the tree discharges n1. Both rails are then
       low, the illegal code of Table 2 of A Static Latched DCVSL Circuit for
       Asynchronous Pipeline Schemes, and DONE rises on the old value.
     - Wrong result
     - n1 and n2 drive gates only. PMOS T1 and T1', gated by n1 and n2, write
       the latch, and DONE of ``hc_slao22_1`` is an OAI22 of (n2, Q_N) and
       (n1, Q). Cross-coupled PMOS keepers were added after a schematic
       simulation showed the rail that stays high floating above VDD.
     - A schematic simulation at tt and ss wrote and held the latch in both
       directions. The evaluate-twice testbench at every corner comes with
       the DCVSL cells.
   * - R3
     - About 1,400 node states per corner at 14 to 15 simulations each come
       to 37,000 to 43,000 transients for tt and ss. That is 60 to 70 minutes
       on two cores, more than the whole CI limit.
     - Budget overrun
     - Equivalent input states are merged, 1,000 fC is tried first, the
       search bisects on a log scale from C VDD / 2 to a 2 % bracket, and
       each cell and corner runs in one ngspice process. The study has its
       own line in the CI timing table.
     - The testbench prints its transient count, and the timing table
       records it. Both come with the critical-charge study.
   * - R4
     - A latch that was never written rests near VDD/2 and upsets at any
       charge, which an unguarded search reports as 0.1 fC. A latch that
       recovers after a glitch on Q reports above 1,000 fC, while the kit
       gate is judged by its output, so the two figures cannot be compared.
     - Wrong result
     - Each stored value is first written by an evaluation, and a run with
       no charge must keep the state. An upset at 0.1 fC fails the testbench.
       Our cells and the kit gates are all judged by any output crossing
       VDD/2 and by any flipped stored state.
     - Tests of the search at both ends of its range and the 10 fF capacitor
       check come with the critical-charge study.
   * - R5
     - The solver measured drains only, but x and y are the sources of T1 and
       T1'. A least-width order can put x 0.21 um from y, so the library's
       own cell fails SENS.spacing and each ``make decks`` fault already
       fails on a clean copy.
     - Blocks sign-off
     - Solver and deck share one definition of a node's diffusion (each
       source or drain region on its net). The spacing limit is a hard
       constraint, and the objective is the largest smallest spacing at a
       width of at most one site above the least feasible width.
     - ``tests/test_place.py`` (least feasible width found, an infeasible
       width fails), and ``make decks`` on every library cell in CI. The
       spacing deck measures every source or drain region of a net
       (``tests/test_decks.py``). The solver test with a pair that only a
       source-side placement separates comes with the DCVSL cells.
   * - R6
     - In ``hc_aoi22_1`` with A1 falling and A2 = 1, the delays for
       B1 B2 = 00 and 01 differ by 25 to 33 % at 0.3 pF. signoff compares a
       delay with the slowest side state, so a table without side states
       fails the arcs check.
     - Wrong result
     - One ``when`` table for each side state, with the slowest as the
       default table, and a 4 x 4 grid for constraints. The characterisation
       count was recomputed at about 21,000 transients.
     - signoff arcs, and a characteriser test that picks the slowest of
       unequal side states in both orders. Both come with Liberty
       characterisation.
   * - R7
     - Kit cells have no closed rings, so RING.closed flags nearly all of
       them. The kit scan would exit 1 on each run, and inside
       ``make decks`` no fault could be told apart from the scan.
     - Blocks CI
     - The kit scan compares its findings with a committed expected list and
       exits 0 when they are equal, 1 when they differ and 2 when a deck
       cannot run. The scan stays out of ``make decks``, and the kit's LVS
       deck runs once on a top cell that holds all kit cells apart.
     - ``make decks`` runs the library alone, and ``make kit-scan`` the
       kit. ``tests/test_kitscan.py``: the expected list with one finding
       added or removed exits 1, a garbled list or a missing kit layout
       exits 2.
   * - R8
     - A contact on a ring edge segment needs about 0.30 x 0.30 um of Metal1
       (M1.d), which ends on the cell side, and signoff's lef check refuses
       that. Tracks 1 and 12 lie 0.12 um from the 0.44 um rails (M1.e), so a
       cell has ten Metal1 tracks and not thirteen.
     - Blocks sign-off
     - Edge segments carry no contact. Inner stripes are contacted inside the
       cell, and only where the latch-up distance (LU.d) needs it. The row
       states ten Metal1 tracks.
     - ``tests/test_layout.py`` (no Metal1 but the rails reaches a cell side,
       each pin has two Via1 landing points), signoff drc and lef on the
       built cells.
   * - R9
     - The schematic holds the taps as R lines, but the kit's ngspice
       ``ptap1`` is a subcircuit that an R line cannot call. With the taps
       left out, ``sub!`` and ``nw`` float in simulation.
     - Blocks sign-off or wrong result
     - No change was needed. A feasibility run showed that
       ``signoff extract`` writes the MOS bodies on VDD and VSS and no tap
       device, so testbenches simulate the extracted netlist as written.
     - ``tests/test_extracted.py`` (MOS bodies of each extracted netlist on
       VDD or VSS only).
   * - R10
     - EXTBlock over only the inner p+ stripe of a four-site cell leaves a
       U-shaped ``ptap1`` on the right nets. 28 % of the tap Activ is no
       longer extracted, and a check for a device on each net passes.
     - Wrong result
     - TAP.seen compares the drawn tap Activ with the A of the extracted
       devices. Its first form, per tie net within 1 %, still missed a hidden
       ring in a block and was replaced (D3).
     - ``tests/test_decks.py``: each hiding layer over the whole p+ ring and
       over its inner stripe alone, and the ``tap_unseen`` fault of signoff.
   * - R11
     - Tap A and P grow with the cell width, so a schematic written before
       the solver chooses the width cannot match the layout.
     - Minor
     - The width is fixed in sites in the cell source, and A and P follow
       from it by the formula of the row module.
     - ``tests/test_sources.py`` (tap A and P from the row formula), signoff
       lvs on the built cells.
   * - R12
     - The kit scan's expected list is written by the project but was filed
       among the fixtures taken from elsewhere.
     - Minor
     - The list is kept as ``tests/cases/kit_scan_expected.txt``.
     - None needed.

Later cases
-----------

Four more cases were found after the architecture had been fixed. Each rule
has been added to the Specification. D3 is met by the tap deck. The other
three lie in parts that are not built yet, and each stands in the pending
list until that part is built and its test passes.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``hc_slao22_1`` evaluates A1 = 0, A2 = 1, B1 = B2 = 0. REQ rises, n1
       falls, DONE rises with Q = 0, and the next stage takes Q = 0. A
       new operand arrives 200 ps later (A1 rises and A1_N falls, once each),
       which an operand rule of "monotonic while REQ is high" permits. The
       tree pulls n2 low, the keeper restores n1 and Q turns to 1. Liberty
       modelled a latch enabled by REQ with F as data, so setup was checked
       only at REQ falling and OpenSTA accepted the late operand.
     - Wrong result
     - Operands must be stable from before REQ rises until after it falls.
       Both DCVSL cells carry setup to REQ rising and hold to REQ falling in
       Liberty. Rule in the Specification, section The DCVSL AO22 pair. Case
       in the pending list.
     - Comes with the DCVSL cells and their Liberty.
   * - D2
     - DONE of ``hc_dcao22_1`` was the NAND of n1 and n2, with Q a separate
       inverter on n2. With the largest load on Q and the smallest on DONE,
       DONE rises while Q is still below VDD/2. Its testbench also demanded
       that Q not cross VDD/2 on an unchanged result, which a cell that
       returns to the spacer cannot meet, and it named no loads.
     - Wrong result
     - DONE of ``hc_dcao22_1`` is Q OR Q_N. The lead of the output over DONE
       is required of both cells with the largest Liberty load on Q and on
       Q_N in turn and the least load on the other outputs. The
       unchanged-result limit applies to ``hc_slao22_1`` only. Rule in the
       Specification, section The DCVSL AO22 pair. Case in the pending list.
     - Comes with the DCVSL cells.
   * - D3
     - A block of about 60 instances holds about 213 um2 of p+ tap on VSS, so
       1 % of the tie net is 2.1 um2. EXTBlock over 2.0 um2 of one
       inverter's ring of about 2.4 um2 lowers the extracted area by
       0.94 %, and TAP.seen passes with most of that ring unseen.
     - Wrong result
     - TAP.seen compares each connected tap region on its own, within
       0.1 um2, below the least legal Activ area (Act.d). Rule in the
       Specification, section Rule decks.
     - ``tests/test_decks.py``: EXTBlock over 0.090 um2 of a ring passes and
       over 0.105 um2 is flagged.
   * - D4
     - In ``hc_nor4_1`` with all inputs at 0, the inner nodes of the PMOS
       stack hold 1 but touch only p+ diffusion in an NWell at VDD. A strike
       there can only push them up, yet a current drawn from the node to VSS
       gave a finite critical charge for an upset that cannot occur.
     - Wrong result
     - The strike direction follows the diffusion type of the struck node,
       and a node that does not upset is reported as above the top of the
       search range. Rule in the Specification, section Critical-charge
       study. Case in the pending list.
     - Comes with the critical-charge study.

Review of the generator and characteriser change
------------------------------------------------

The first generator could draw only the inverter, so the layout generation
and the characterisation were planned anew and reviewed on the same terms.
A script-drawn NAND4 on this row came first: it was clean in the kit's DRC
and LVS in 7 sites, in Metal1 alone, with its output crossing the channel on
a free column at the end of the row.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The DCVSL constraints fail signoff's arcs check, and half of them are
       never simulated. A probe of signoff with draft Liberty showed that no
       one Liberty form lets signoff simulate the whole operand rule.
     - Blocks sign-off
     - The DCVSL cells are modelled as they behave, the characteriser writes
       the constraints that signoff simulates, and the project's own
       one-point bench holds the rest of the operand rule.
     - Comes with the DCVSL Liberty.
   * - G2
     - Yosys cannot map logic onto an inverter, a NAND4 and an AOI21 alone:
       ABC aborts until a 2-input NAND and NOR exist.
     - Blocks the routed block
     - The block keeps a hand-written netlist until ``hc_nand2_1``,
       ``hc_nor2_1`` and ``hc_buf_2`` exist.
     - signoff routed on the hand-written block, which now uses
       ``hc_nand4_1`` and ``hc_aoi21_1``. Synthesis comes with the 2-input
       gates.
   * - G3
     - CI on two cores ran past 60 minutes in the budget once
       characterisation and the study were counted.
     - Budget overrun
     - The budget was recomputed, and each step's cost is measured as it
       lands.
     - ``reports/ci_timing.md``, measured at each landing.
   * - G4
     - The placement counted the wrong resource. A diffusion contact sits
       0.255 um from the gate contact beside it, so an output cannot leave
       its row on its own column, and channel tracks j = 4 and 7 lie within
       M1.b of the gate contacts.
     - Wrong result
     - The router's grid keeps every node of a net M1.b from every other
       net's Metal1, so an output finds a free column by itself. The
       placement allows at most two gate nets to jog past any gate and makes
       the width at least the pin count plus two. A placement that does not
       route is excluded and the next is tried.
     - ``tests/test_place.py`` (least widths, shared diffusion, sensitive
       spacing), ``tests/test_route.py`` (a walled net and a pin without
       room are named), and signoff drc, lvs and lef on both new cells.
   * - G5
     - Each fault rebuilt the whole library, so the solver ran for every
       cell once for each fault.
     - Budget overrun (minor)
     - ``make cells ONLY=NAME`` regenerates one cell and rewrites the
       library file from the cells' own GDS. Each fault rebuilds only the
       cell that its patch touches.
     - ``tests/test_layout.py`` (a one-cell rebuild keeps the library whole)
       and the faults' time in signoff's report.
   * - G6
     - ``hc_inv_1`` fall_transition at 1.263 ns and 0.001 pF read 149.6 ps,
       not 142.3 ps, because the input ramp set a 50 ps step.
     - Wrong result
     - The step follows the shorter of ramp and output edge.
     - Bench ``fine_step``.
   * - G7
     - ``hc_dcao22_1`` with REQ high keeps its old result at lower
       temperatures, with slow devices or at the low supply, against the
       keeper that the discharged rail holds on.
     - Wrong claim
     - Following is claimed at tt and ss only.
     - No test.

Probe of the built decks
------------------------

The built decks were later run on layouts that no test drew: transformed and
repeated instances, blocks inside an outer guard ring, geometry at diagonal
corners, runs side by side, and 40 single-defect mutants of the library
drawn at random. Each fault below was seen in a run and is fixed at its
cause. Every case named is drawn by ``tests/cases/layouts.py`` and judged in
``tests/test_decks.py``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Two ring stripes that overlap at a corner only by d x d leave a
       diagonal neck of d times 1.414. Necks of 0.297 um and 0.198 um
       passed RING.width, which measured by projection.
     - Miss
     - RING.width measures in the Euclidean metric.
     - ``ring_neck_0.297`` and ``ring_neck_0.198`` (flagged),
       ``ring_neck_0.301`` (clean).
   * - P2
     - A channel diagonally off a convex ring corner, 1.506 um and 1.697 um
       from the ring, passed RING.distance, because growing the ring by
       sizing keeps square corners (up to 1.5 x 1.414 um passes).
     - Miss
     - The ring is grown by a disc, the hull of the grid points within
       1.5 um, so the distance is Euclidean and exact on the grid.
     - ``ring_corner_at`` (0.9, 1.2 um off the corner, exactly 1.5 um,
       clean), ``ring_corner_past`` (0.903, 1.204 um, 1.505 um) and
       ``ring_corner_1.697`` (flagged).
   * - P3
     - RING.distance measured channels only, while the kit's latch-up rules
       (LU.a to LU.d1) measure from the diffusion. A drain could lie past
       the limit while its channel lay within it.
     - Miss
     - Every point of each MOS's Activ is measured. Rule in the
       Specification, section Rule decks.
     - ``ring_corner_past``: its channel lies 1.35 um from the ring and its
       drain corner 1.505 um.
   * - P4
     - A layout that holds a labelled cell twice (two instances, or a 1 x 3
       array) exited 2 with "label 'sensitive:pair:n1' appears twice", and a
       pair 0.995 um apart in that cell went unreported.
     - Wrong result
     - Labels are grouped by the placement of the cell that holds them, and
       each finding names its placement. A label repeated within one cell
       still exits 2.
     - ``sens_two_instances`` (placed twice, once turned and mirrored,
       clean), ``sens_array_inside`` (three findings, one for each
       placement), ``sens_duplicate`` (exit 2 with its message).
   * - P5
     - A block of abutting cells inside a 0.3 um outer p+ guard ring gave
       "ptap1 region of 27.414 um2 has 52.254 um2 of extracted tap" and
       "ptap1 region of 24.840 um2 has 0.000 um2", although the kit's LVS
       extracted every region. A device was credited by the centre of its
       box, which for a ring lies in the box of a larger region inside it.
     - False flag
     - The kit's deck runs through a wrapper that saves its extraction
       database. Each tap is credited to the drawn region that its tie
       shapes overlap, and a region's unseen area is the part that no tap's
       shapes cover.
     - ``tap_block_in_guard_ring`` and ``tap_island_fills_ring`` (a 4 um2
       island inside a ring of 3.48 um2), both clean.
   * - P6
     - Two checks of files with the same name, run side by side, swapped
       verdicts, because both worked in ``build/check/<file stem>``.
     - Wrong result
     - Each run gets a folder of its own unless ``--work`` names one.
     - ``test_concurrent_runs_of_same_named_files``.
   * - P7
     - A gap cut into a ring of a fill cell was flagged by no rule. Five of
       the 40 random mutants (seed 20261220) were such gaps.
     - Miss
     - RING.closed also flags a ring region with tap Activ on two opposite
       sides of a space wider than 0.2 um that is not a hole. Solid tap
       regions and plain stripes with small steps are not flagged. A ring cut
       into two straight bars is still not flagged by RING.closed, which
       stands as a listed miss.
     - ``ring_gap_fill_p``, ``ring_gap_fill_n``, ``ring_gap_fill_corner``
       and ``ring_row_fill_gap`` (flagged); ``tap_fill_1_clean``,
       ``tap_clean``, ``tap_stripes_clean`` and ``ring_row_clean`` (clean);
       ``ring_gaps_fill_sides`` (listed miss, flagged only by TAP.net).
   * - P8
     - The Specification defined a closed ring both as an Activ polygon with
       a hole and as p+ Activ with pSD around the channel. The two disagree
       when other Activ merges with the ring.
     - Ambiguous rule
     - One definition: a ring is the tap-doped Activ, and a channel must lie
       in a hole of it. Reason in the Specification, section Rule decks.
     - ``ring_psd_gap`` (pSD cut across the inner stripe, Activ whole,
       flagged) and ``ring_butted_source`` (clean).
   * - P9
     - A layout that used cells it did not define passed as clean.
     - Wrong result
     - Undefined cells exit 2 and are named.
     - ``test_undefined_cell_fails``.
   * - P10
     - A hidden area of exactly 0.100 um2 was flagged, because the areas
       were subtracted in floating point.
     - False flag
     - Areas are compared in database units.
     - ``tap_hidden_0.100`` (clean), ``tap_hidden_0.105_part`` and
       ``tap_hidden_0.105`` (flagged).
   * - P11
     - A run that exited 2 left an older ``--report`` file in place.
     - Stale result
     - The report is removed before the run.
     - ``test_report_of_a_failed_run_is_removed``.

Tests that did not check what they claimed were made to fail on the break
that they missed: the command line now runs on missing, garbled and
``nokit`` sources (``tests/test_sources.py``); byte-identical builds are
compared over every cell from two processes started in different seconds
(``tests/test_layout.py``); the Via1 landing size is derived from the kit's
rule values; each bad sensitive label is held to its own message; a line of
the kit's netlist that does not parse stops the tap deck; and each extracted
netlist must hold the cell's devices, while the schematic test compares
models, sizes and nets.
