Specification
=============

hullcheck adds three layout checks to the IHP SG13G2 PDK that the kit's own
DRC and LVS decks do not make: guard-ring closure with the distance from each
device to its ring, tap devices that LVS extracts on the right nets, and a
minimum spacing between labelled charge-sensitive node pairs. The checks are
KLayout rule decks with Python drivers. You prove them on the project's
library of guard-ringed, upset-tolerant cells, which sit on a 5.46 um row
with full rings (the sg13g2_stdcell row is 3.78 um high and has tap stripes
but no closed rings), and on a critical-charge study of those cells against
the nearest sg13g2_stdcell gates.

The row, the layout generator, the first two groups of cells (with
schematics, LEF, Liberty at tt and ss and Verilog), the routed block, the
three decks with their cases and the scan of the kit's library are built,
and signoff checks them all. Parts marked *planned* are not built yet.
Each of them stands in the pending list of sign-off until it is built, and
only ``SIGNOFF PASS`` counts as signed off.

Row
---

Cells are placed on the site ``hc_site``. Rows are flipped, so that
neighbouring rows share a rail. The numbers of the row are kept once, in the
row module (``hullcheck/row.py``).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Value
   * - Site
     - ``hc_site``, 0.48 x 5.46 um, SYMMETRY Y
   * - Cell width
     - A whole number of sites, fixed in the cell source. Cells are
       SYMMETRY X Y.
   * - Rails
     - Metal1, 0.44 um wide, full cell width, centred on y = 0 (VSS) and
       y = 5.46 um (VDD)
   * - Metal1 tracks
     - Horizontal at y = 0.42 j um for j = 2 to 11. Tracks 1 and 12 are too
       close to the rails (M1.e), which leaves ten tracks, and the gate
       contact bands block some of them.
   * - Metal2 tracks
     - Vertical at x = 0.24 + 0.48 k um
   * - Pins
     - Metal1, each with at least two Via1 landing points on crossings of a
       Metal1 and a Metal2 track
   * - Devices
     - ``sg13_lv_nmos`` and ``sg13_lv_pmos``, L = 0.13 um
   * - Finger width
     - At most 0.95 um (NMOS) and 1.45 um (PMOS). More drive is drawn as
       more fingers.
   * - NWell
     - Lower edge as in the stack below, 0.39 um beyond the top edge and
       beyond each side edge
   * - pSD
     - Over the p+ ring and every PMOS, edges as in the stack below

The vertical stack follows the SG13G2 layout rules. Each gap is at least the
value of its binding rule, and ``tests/test_row.py`` holds each gap there
(0.005 um less fails).

.. list-table::
   :header-rows: 1
   :widths: 12 12 52 24

   * - From (um)
     - To (um)
     - Contents
     - Binding rule
   * - -0.15
     - 0.15
     - Bottom p+ ring stripe, contacted at y = 0 under VSS
     - Cnt.c
   * - 0.15
     - 0.48
     - Gap, pSD edge at 0.18
     - pSD.c1, pSD.j
   * - 0.48
     - 1.43
     - NMOS Activ
     -
   * - 1.43
     - 1.80
     - NMOS gate pads from 1.50, contacts from 1.57 to 1.73
     - Cnt.e, Cnt.d
   * - 1.80
     - 1.87
     - Gap
     - Gat.d
   * - 1.87
     - 2.17
     - Inner p+ ring stripe
     -
   * - 2.17
     - 2.41
     - Gap to the NWell edge
     - NW.f
   * - 2.41
     - 2.65
     - NWell enclosure of the inner n+ ring
     - NW.e
   * - 2.65
     - 2.95
     - Inner n+ ring stripe
     -
   * - 2.95
     - 3.02
     - Gap
     - Gat.d
   * - 3.02
     - 3.39
     - PMOS gate pads to 3.32, contacts from 3.09 to 3.25
     - Cnt.d, Cnt.e
   * - 3.39
     - 4.84
     - PMOS Activ
     -
   * - 4.84
     - 5.31
     - Gap, pSD edge at 5.14
     - pSD.i, pSD.d1
   * - 5.31
     - 5.61
     - Top n+ ring stripe, contacted at y = 5.46 under VDD
     - Cnt.c

Ring policy
-----------

Each cell closes both of its rings by itself, so that a cell is ringed alone
and in any abutment. The p+ ring (Activ with pSD, outside NWell) encloses
every NMOS and is made of the bottom stripe, the inner p+ stripe and two edge
segments. The n+ ring (Activ in NWell, without pSD) encloses every PMOS and is
made of the inner n+ stripe, the top stripe and two edge segments. The edge
segments are centred on the cell sides, where abutted cells share them. Ring
stripes and segments are drawn at the ring width of the rule decks.

No GatPoly crosses ring Activ. Each gate is contacted inside its own ring,
and the NMOS and PMOS gates are joined in Metal1, which crosses an inner
stripe only where that stripe carries no contact.

Ring Activ must lie within the latch-up distance of a contact, measured along
the Activ (LU.d, LU.d1). The outer stripes are contacted under the rails. The
edge segments carry no contact, because their Metal1 would end on the cell
side, and no Metal1 but the rails may reach a cell side. The inner stripes
reach the rail contacts through the edge segments within 2.0 um (p+) and
2.7 um (n+), so a cell up to about 6 um wide needs no inner contact. A wider
cell gets inner contacts inside the cell, with their Metal1 at least 0.09 um
from the side and clear of crossing Metal1.

Tap devices
~~~~~~~~~~~

Every ring is a tap device that the kit's LVS deck extracts. The p+ ring lies
under a ring-shaped Substrate marker (40/0) with a ``sub!`` text on TEXT
(63/0) inside the marker, and is extracted as a ``ptap1``. The NWell carries a
``well`` text on TEXT, and the n+ ring is extracted as an ``ntap1``. A cell
must contain no other p+ or n+ tie. A plain tie puts the substrate on VSS,
after which the kit's deck sees each ``ptap1`` with both ends on VSS and
drops it.

In the schematic each tap is an R element with the tie first and the A and P
of the ring Activ, where P includes the inner edge of the ring. NMOS bulks
are on ``sub!`` and PMOS bulks on ``nw``. MOS lines must begin with M, because
the kit's KLayout reader drops X-prefixed MOS lines without a warning. For a
four-site cell such as ``hc_inv_1`` the taps read:

.. code-block:: text

   R1 VSS sub! ptap1 A=2.364p P=15.76u
   R2 VDD nw ntap1 A=2.748p P=18.32u

A and P follow from the width in the cell source by the formula of the row
module, never from the drawn layout. A is the ring outline, which reaches half
a ring width beyond each side, less its hole, and P is the perimeter of both.
Each site adds 0.288 um2 to A and 1.92 um to P of each ring. Where a tap
region is drawn solid (``hc_tap_1`` and ``hc_fill_1``), A and P are those of
the solid region.

``signoff extract`` writes the MOS bodies on VDD and VSS and no tap device,
so the simulation decks need no tap model. The bodies of an extracted netlist
must be on VDD or VSS only. Abutted rings merge into one ``ptap1`` and one
``ntap1`` for each merged region, so the tap areas of a cell hold for the
cell alone and not in a block.

Tap and fill cells
~~~~~~~~~~~~~~~~~~

``hc_tap_1`` is two sites of solid, fully contacted tap Activ under the same
markers, which lowers the substrate and well resistance. In a block it is
placed at both ends of each row and at most 20 um apart. The fill cells
continue the rails and both rings. One site is too narrow for a ring with a
hole, so ``hc_fill_1`` draws each ring region as solid tap Activ. A gap of one
or two sites between ringed cells breaks the kit's DRC, and every gap in a
row must be filled before routing.

Cells
-----

Cell names begin with ``hc_``. Each cell is generated from its own source, a
TOML file with devices, sizes, sensitive pairs and function, and a schematic
that is written apart from the layout. The LEF is derived from the GDS. The
nearest kit gate is the one that the critical-charge study and the area,
delay and power comparison use.

.. list-table::
   :header-rows: 1
   :widths: 28 32 26 14

   * - Cell
     - Function
     - Nearest kit gate
     - Status
   * - ``hc_inv_1``
     - Y = !A
     - sg13g2_inv_1
     - built
   * - ``hc_tap_1``
     - Solid contacted ``ptap1`` and ``ntap1``, no logic
     - sg13g2_fill_2 (area only)
     - built
   * - ``hc_fill_1``, ``hc_fill_2``, ``hc_fill_4``
     - Rails and rings only
     - sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4
     - built
   * - ``hc_nand4_1``
     - Y = !(A & B & C & D)
     - sg13g2_nand4_1
     - built
   * - ``hc_aoi21_1``
     - Y = !((A1 & A2) | B1)
     - sg13g2_a21oi_1
     - built
   * - ``hc_slao22_1``
     - Static-latched DCVSL, dual-rail AO22
     - sg13g2_a22oi_1 with sg13g2_inv_1
     - planned
   * - ``hc_dcao22_1``
     - Plain DCVSL twin of ``hc_slao22_1``
     - sg13g2_a22oi_1 with sg13g2_inv_1
     - built, no Liberty yet
   * - ``hc_buf_2``, ``hc_tiehi``, ``hc_tielo``, ``hc_nor4_1``,
       ``hc_oai211_1``, ``hc_aoi22_1``
     - As named
     - sg13g2_buf_2, sg13g2_tiehi, sg13g2_tielo, sg13g2_nor4_1,
       sg13g2_o21ai_1, sg13g2_a22oi_1
     - planned, after the routed block passes

``hc_nand4_1`` and ``hc_aoi21_1`` have the device sizes of sg13g2_nand4_1
and sg13g2_a21oi_1 (NMOS 0.74 um, PMOS 1.12 um), so that their worst-case
pull-up and pull-down paths are no weaker than the kit gates'.

Layout generation
~~~~~~~~~~~~~~~~~

A device wider than the row's finger limit (0.95 um NMOS, 1.45 um PMOS) is
drawn as the least number of equal fingers whose width lies on the 5 nm
grid, and a width that no such count draws is refused. The NMOS fingers form
one row inside the p+ ring and the PMOS fingers one row inside the n+ ring.
The placement solver (OR-Tools CP-SAT, one worker, fixed seed, a limit of
200,000 conflicts) gives each finger a slot and an orientation. Two
neighbouring fingers may share their diffusion when the nets at their
touching ends are equal. The gate pitch is then 0.48 um when the shared net
has no other terminal and takes no contact (pads 0.30 um wide, Gat.b), and
0.51 um when it takes one (Cnt.f, Cnt.a, Cnt.f). Fingers on separate
diffusions are 1.02 um apart (Act.b), and a gate centre lies at least
0.765 um from the cell side. These pitches are derived in
``hullcheck/row.py`` from the rule values.

The least width in sites is found before the solver runs. Each finger is an
edge between its two diffusion nets, and a row is a chain of trails through
that graph joined by diffusion breaks. A connected part with k odd nets needs
max(1, k / 2) trails (Euler), and a trail passes each net inside it at that
net's gate pitch, so the least width of a row is exact, and a walk by
Hierholzer's method reaches it. Only fingers of one width share a diffusion,
because a shared region narrower than one of its gates would change that
gate's extracted width, so each width forms a graph of its own. Two fingers
that share a diffusion hold their other ends one gate pitch apart (0.64 um
between the regions), under the sensitive spacing, so a net whose fingers of
one width all lead to nets of one sensitive group is split into one net for
each of them before the trails are counted. A cell wider than 6 um also
needs a window in each row for an inner ring contact (below), which takes
one break, or cuts the row where it has none. The cell is also at least as many sites as
it has pins plus two, because a pin's Via1 landing cannot sit on an edge
track. The cell's fixed width may be at most one site above the least. Only
``hc_slao22_1`` may take two, with the reason in its source (key ``wider``)
and in ``signoff/pending``, because its 12 pins and keeper links are not
counted by the diffusion bound (Layout of ``hc_slao22_1``). The
solver then works in stages, each earlier result fixed. In a cell with sensitive pairs the
specification's spacing is a hard constraint and the largest smallest
spacing is the objective, measured between every source or drain region of
the two nets, the deck's own definition. Last, the spread of each net's
gates and diffusions is made least, with at most two gate nets jogging past
any gate, because the channel between the rows holds two free Metal1 tracks
(j = 5 and 6), and one more for each Metal2 track that neither a pin nor the
cell's edge takes. A row of more than eight fingers starts its search from
the order of its least width. A stage that ends without a proven optimum fails the build.

A row of more than eight fingers, or a cell wider than 6 um, is placed by
simulated annealing instead, because the slot model found no placement of
``hc_slao22_1`` within 900 s, and CP-SAT over each finger's successor found
none within 100,000 conflicts. The search makes 60,000 moves (swap, flip,
reverse or move a run of fingers) from the Euler order with a fixed seed,
and weighs, in this order, the width over the cell's, a missing window, the
spacing under the limit, the smallest spacing up to twice the limit, and the
spread of each net. An arrangement that does not fit or misses the limit
fails the build. Each break that still fits is then widened to the window's
pitch, to leave a free Metal1 column in it, and the smallest spacing is
measured on the regions so placed. It is not proven the largest.

In a cell wider than 6 um, one break in each row is widened to 1.19 um, so
that a Metal1 strap 0.16 um wide keeps M1.b from the contact columns on
both sides. The strap runs from the rail to a contact on the inner stripe
(y = 2.02 um for p+, 2.80 um for n+). Its middle must lie where the contact
keeps every point of the inner stripe within 6 um of a contact along the
Activ, with 0.2 um to spare, and the two rows' windows lie at least 1.0 um
apart, because the NMOS strap blocks channel track j = 5 and the PMOS strap
tracks j = 6 and 7.

The router works on a grid of Metal1 nodes: every gate, contact and Metal2
track column crossed with the Metal1 tracks, the gate contact rows and the
contact rows of each diffusion. Two nets may not use nodes whose Metal1
would come closer than M1.b (0.22 um from the rails, M1.e), and no signal
Metal1 comes within 0.12 um of a cell side. A diffusion takes a contact at
each of its places that the net's Metal1 covers, and at least one. Each pin
covers two Via1 landing points on a Metal2 track of its own. Nets are routed
as trees of shortest paths and routed again, with the cost of contested
nodes raised, for at most 40 rounds. When no round is free of conflicts in
Metal1 alone, the nets are routed again with Metal2 (0.20 um, vertical, on
the Metal2 tracks) and Via1 at the crossings of the Metal1 tracks, with
Metal2 kept off every pin's track and each Metal2 piece stretched along its
track to M2.d (0.144 um2). The cell's Metal2 goes into its LEF as an
obstruction. No routed cell of the library needs it yet; the drawn
``hc_dcao22_1`` carries Metal2. If that fails too, the
next best placement is tried, up to 12. A cell that none of them routes
fails the build, and the message names the nets that clash. CP-SAT was tried
first on the same grid and was given up: on
the first placement of ``hc_aoi21_1`` it found no route within 20,000
conflicts (16 s with the linear relaxation off), nor within 100 s with it
on.

Sensitive nodes are labelled ``sensitive:GROUP:NET`` on TEXT over the node's
Metal1, and the nets of one group form the pairs. The diffusion of a node is
each source or drain region on its net, for the solver and the deck alike.

Drawn layouts
~~~~~~~~~~~~~

A cell source may give its layout in a ``[layout]`` table: each finger's
gate centre and orientation (``nmos``, ``pmos``), the middle of each row's
inner ring contact (``windows``), each pin's Metal2 track and lower Metal1
track (``pins``), and every Metal1 and Metal2 wire (centre lines at the rule
widths) and Via1 (with the orientation of its Metal1 and Metal2 end caps).
The placement solver and the router do not run for such a cell; the
generator draws the devices, rings and inner contacts as for any cell, puts
a contact at every diffusion place that the net's Metal1 covers, and refuses
the cell (``hullcheck/layout/drawn.py``) when:

- two neighbouring fingers lie under their pitch, a gate lies within 0.765 um
  of a side, a finger is missing, or the width is more than one site over the
  least (two for a cell with a ``wider`` reason);
- an inner contact lies outside its row's range (LU.d) or the two lie under
  1.0 um apart;
- a sensitive pair is closer than the specification's spacing, which is
  reported as drawn;
- a diffusion has no Metal1 over any of its contact places, a net is in more
  than one piece through its Via1, two nets' Metal1 come closer than M1.b
  (M1.e beside Metal1 wider than 0.3 um) or their Metal2 closer than M2.b,
  or a Metal1 or Metal2 piece is under its least area (M1.d, M2.d);
- cell Metal2 comes within M2.b of a pin's access window (below).

The row rules of every generated cell then run as well. Two of them bear on
Metal2: no Metal2 space or notch under M2.b, a net's own included, and no
Metal2 within 0.355 um of a rail's centre. The block's power grid puts a
Via1 and a Via2 on the rails wherever a Metal4 strap crosses a row, and
their Metal2 pad reaches 0.145 um from the rail's centre, so M2.b from it
leaves cell Metal2 the band from 0.355 um to 5.105 um.
``tests/test_drawn.py`` moves each limit by 0.005 um.

Pin access
~~~~~~~~~~

Each input and output pin is Metal1 that covers at least two Via1 landing
points on one Metal2 track. Its access window is the 0.72 um of that track
over both landing points: a 0.20 um Metal2 wire over them, stretched to M2.d
(0.144 um2) about their middle, which holds a Via1, a Via2 and their end
caps. Cell Metal2 may cross a pin's track, but it must keep M2.b (0.21 um)
from the window. The router has vertical Metal2 only, on the tracks that no
pin takes, so a routed cell never crosses a pin's track. A drawn cell may,
and the generator refuses it when its Metal2 comes within M2.b of a window.

Access is shown in three ways:

- the generator refuses a blocked window (above);
- OpenROAD's ``pin_access`` finds at least two access points for every pin
  of every library cell, placed N and FS (``make access``, which runs
  ``flow/pin_access.tcl`` in both orientations and holds the counts with
  ``python -m hullcheck.access``), and ``reports/cells.md`` gives the least
  over each cell's pins;
- the routed block connects every pin of each cell that carries Metal2,
  with a logic cell on both sides of it and one of them in a flipped row
  (Routed block).

The DCVSL AO22 pair
-------------------

*Partly built.* ``hc_dcao22_1`` is in the library with a drawn layout,
without Liberty until the pair is characterised with its latch and operand
constraints. ``hc_slao22_1`` has its schematic, evaluate-twice testbench
and a drawn layout that the generator still refuses in ``cells/dcvsl/``,
outside the library. Both cells compute F = A1 A2 + B1 B2 in dual rail, after the
static-latched DCVSL gate of A Static Latched DCVSL Circuit for Asynchronous
Pipeline Schemes (section III.2), resized for 1.2 V ``sg13_lv`` devices.
``hc_slao22_1`` is the static-latched cell and ``hc_dcao22_1`` its plain DCVSL
twin.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Port
     - Direction
     - Meaning
   * - ``REQ``
     - input
     - Low: precharge. High: evaluate.
   * - ``A1``, ``A1_N``, ``A2``, ``A2_N``, ``B1``, ``B1_N``, ``B2``, ``B2_N``
     - input
     - Dual-rail operands, legal only as complementary pairs
   * - ``Q``, ``Q_N``
     - output
     - F and its complement
   * - ``DONE``
     - output
     - High once the result is at Q and Q_N, low in precharge

While REQ is low, P1 and P2 precharge n1 and n2. When REQ rises, the NMOS
tree above the REQ-gated foot discharges n2 if F is true (A1 A2 in parallel
with B1 B2) and n1 if F is false ((A1_N + A2_N)(B1_N + B2_N)). Cross-coupled
PMOS keepers of 0.50 um (the keeper of n1 gated by n2, and the reverse) hold
the rail that was not discharged at VDD through the hold phase in both
cells. Without them that rail floats and is coupled above VDD.

In ``hc_slao22_1``, n1 and n2 drive gates only. PMOS T1', gated by n2, sets Q
in the cross-coupled inverter latch (x, y) when n2 falls, and PMOS T1, gated
by n1, sets Q_N when n1 falls. In precharge both are off and the latch holds
the last result. DONE is an OAI33 of (n2, Q_N, QB) and (n1, Q, QNB), where QB
and QNB are small inverters on the Q and Q_N pins. It rises only after a rail
has fallen and both outputs show the new value. An OAI22 of (n2, Q_N) and
(n1, Q) senses only the output that falls, so with a heavy load on the
output that rises it lets DONE rise before that output has crossed VDD/2.

In ``hc_dcao22_1``, Q and Q_N are inverters on n2 and n1 and there is no
latch. Both outputs are low in precharge (the spacer). DONE is Q OR Q_N,
formed from the outputs themselves, because a DONE taken from n1 and n2 can
rise before a heavily loaded output has crossed.

The devices, in um of width (all 0.13 um long):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Devices
     - ``hc_slao22_1``
     - ``hc_dcao22_1``
   * - NMOS tree and REQ foot
     - 0.74
     - 0.74
   * - Precharge P1, P2 and keepers
     - 0.50
     - 0.50
   * - T1 and T1'
     - 1.45
     - none
   * - Latch NMOS and PMOS
     - 0.42 and 0.40
     - none
   * - Output inverters, NMOS and PMOS
     - 0.42 and 0.60
     - 0.42 and 0.60
   * - DONE gate and the inverters QB, QNB
     - 0.42 and 0.60
     - none
   * - DONE NOR2 and inverter
     - none
     - 0.42 and 0.60

At tt and ss the keepers let both cells follow an operand that changes while
REQ is high: once the other rail falls, the rail that was discharged is
pulled back up, so their evaluation is not monotonic, and the models say so.
At lower temperatures, with slow devices or at the low supply,
``hc_dcao22_1`` fails to follow and keeps its old result, because its tree
cannot pull the second rail low against the keeper that the first rail holds
on. There the models hold only for operands that are stable while REQ is
high, as the pipeline requires. ``hc_slao22_1`` is a latch transparent while
REQ is high, with Q = F and Q_N = (A1_N + A2_N)(B1_N + B2_N) as data and
DONE = REQ.
``hc_dcao22_1`` is combinational, with Q = REQ F, Q_N = REQ (A1_N + A2_N)(B1_N
+ B2_N) and DONE = Q + Q_N. In sign-off both carry ``legal`` with the four
complementary pairs and no ``precharge``, which would tell sign-off that
evaluation is monotonic and keep its logic check from moving operands while
REQ is high. The pipeline's rule that operands are stable from before REQ
rises until after REQ falls is a protocol rule of the stage.

The sensitive pairs are (n1, n2) in both cells and (x, y) in
``hc_slao22_1``.

The evaluate-twice testbench (``python -m hullcheck.twice``) evaluates three
times in a row at each corner: once to write the starting result, once to
the opposite result and once to the same result. It runs in both directions,
each with the largest load of the Liberty tables (0.3 pF) on Q and then on
Q_N, and the least (0.001 pF) on the other outputs, which makes four
transients a cell and corner. Every figure is taken from the stored
waveforms, and a crossing that is missing stops the bench with exit 2. An
output that changes carries the new result, so on a change of result both
outputs of ``hc_slao22_1`` are measured, and in ``hc_dcao22_1`` the output
that rises from the spacer.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Limit
     - Cells
   * - The output that carries the new result crosses VDD/2 at least 20 ps
       before DONE rises.
     - both
   * - Q and Q_N do not cross VDD/2 when the result is unchanged.
     - ``hc_slao22_1``
   * - n1 and n2 are never both below VDD/2.
     - both
   * - Neither n1 nor n2 rises above VDD + 0.1 V.
     - both

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``lead_ps``
     - The least time from an output that carries the new result crossing
       VDD/2 to DONE rising through VDD/2
   * - ``unchanged_margin_v``
     - The least distance of Q and Q_N from VDD/2, on the side of the value
       held, while the result stays the same
   * - ``rails_margin_v``
     - The least of max(n1, n2) - VDD/2 over the run
   * - ``rail_overshoot_mv``
     - The largest of max(n1, n2) - VDD over the run

On the schematics (``python -m hullcheck.twice --netlist`` on the sources
of commit c4453ee, as ``tests/test_twice.py`` runs it for a cell that has
no layout yet), both cells meet every limit:

.. list-table::
   :header-rows: 1
   :widths: 28 12 15 15 15 15

   * - Cell, corner
     - ``lead_ps``
     - rising, falling output (ps)
     - ``unchanged_margin_v``
     - ``rails_margin_v``
     - ``rail_overshoot_mv``
   * - ``hc_slao22_1``, tt
     - 262
     - 312, 262
     - 0.576
     - 0.554
     - 43.9
   * - ``hc_slao22_1``, ss
     - 456
     - 555, 456
     - 0.519
     - 0.501
     - 47.6
   * - ``hc_dcao22_1``, tt
     - 60
     -
     -
     - 0.554
     - 54.9
   * - ``hc_dcao22_1``, ss
     - 97
     -
     -
     - 0.504
     - 60.9

Sign-off holds a library cell to these limits on the netlist that
``signoff extract`` writes, with the bench ``twice_dcao22`` and its rows in
``signoff/hullcheck.toml``. On the extracted ``hc_dcao22_1`` (``signoff run``
at commit c5bdafc):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - ``lead_ps``
     - ``rails_margin_v``
     - ``rail_overshoot_mv``
   * - tt
     - 74.9
     - 0.483
     - 36.6
   * - ss
     - 123.4
     - 0.438
     - 45.3

Layout of ``hc_dcao22_1``
~~~~~~~~~~~~~~~~~~~~~~~~~

The router found no route for the twin, so its placement and wires are
drawn in its source (Drawn layouts). The tree is one diffusion in the order
REQ B2 B1 A1 A2 B2_N A2_N A1_N B1_N, with n2 and n1 each rising on a Metal1
column between two gates 0.81 and 0.87 um apart, over which no pin stands;
the eight operand pins and REQ's stand on the gates' own tracks in the
channel, REQ's at the left end. f joins its three regions on a Metal2 lane
over the NMOS row and m its two on a Metal1 lane under it. In the PMOS row the
two precharge devices stand between the rails' columns, joined on the gate
row, and the keepers outside them; the keeper links run over the PMOS row,
and REQ reaches MP2 on a Metal2 lane under the PMOS gates, so that REQ runs
beside neither rail. The output inverters share a VSS column that carries
the inner p+ contact; the NOR and DONE's inverter share their diffusion, with
the gates of Q_N, Q and o over each other in both rows and joined by straps.
The pins of Q_N, Q and DONE stand over the PMOS row. The smallest (n1, n2)
spacing that the sensitive deck measures is 1.63 um, in both rows
(``reports/cells.md`` at commit c5bdafc); the goal of 2 um is not reached, because in
the one-diffusion tree only the regions t1, f and m lie between n2 and n1, and
the NMOS row has 0.13 um to spare at 21 sites.

REQ runs beside neither rail because n1 and n2 float at VDD while REQ rises,
so any coupling from REQ lifts them towards the specification's overshoot
limit of VDD + 0.1 V. The drawing therefore keeps REQ's wires off both rails
and leaves the keeper links over the PMOS row, where they couple n1 to n2
rather than REQ to either.

Its Metal2 crosses the tracks of all twelve pins, outside their access
windows (Pin access). With twelve pins on 19 of the 21 tracks, no cell Metal2
fits between two pin tracks (0.19 um between their columns, under Metal2's
0.20 um). The tree's f and m need two links under its gate row, where the
0.74 um devices leave one Metal1 lane, and a column between two gates costs
0.17 um that the NMOS row does not have. A layout that kept Metal2 off every
pin's whole track, as the router does, would therefore need more than one
site over the least width.

The cell passes the kit's LVS deck (``make kit-lvs``) and sign-off's drc,
abutment, lvs, pex, lef, original, logic and routed checks, and its
extracted netlist meets the evaluate-twice limits (above). OpenROAD finds 3
access points for REQ and each operand pin, 4 for Q and DONE and 5 for Q_N,
the same in N and FS (``reports/cells.md`` at commit c5bdafc).

Layout of ``hc_slao22_1``
~~~~~~~~~~~~~~~~~~~~~~~~~

The latch takes 31 sites, two over its least width of 29, and it is the
one cell of the library allowed that. A layout drawn in its source at 30
sites placed all 39 fingers and wired the tree, the precharge devices, the
keepers and REQ as in the twin, but its DONE gate was one Metal2 track
short:

- The nine input pins stand on neighbouring tracks, so every tree gate must
  lie within 0.075 um of its pin's track, or a neighbouring pin comes within
  M1.b of its gate contact. Only one of n1 and n2 can therefore rise through
  the pin band, and the tree cannot be widened.
- With DONE as one Metal1 column at the right end, seven nets (n2, Q_N
  twice, QB, Q, n1 and y) must pass that column, against six free Metal2
  heights beside the DONE pin's access window.
- A DONE pin over the NMOS row would free those heights, but it needs the
  NMOS row to reach the DONE stack 0.155 um sooner than it can at 30 sites.
- A mirrored DONE stack leaves the PMOS row one finger short.

The 31st site gives each row 0.48 um more. The table drawn at 31 sites keeps
the tree, the precharge devices and the keepers of the twin at the left, puts
the latch and the four inverters in the middle (NMOS MNX MNQN MNQNB MNY MNQ
under MPT2 MPX MPY MPQN MPQNB MPQ) and the DONE gate at the right, split at
DONE in both rows, so that each of its gate pairs is one straight strap and
DONE is one Metal1 column in the break. n2 reaches the DONE gate on a Metal2
lane near the top of the cell and n1 on one near the bottom, both kept
0.355 um from the rails' centres. The generator refuses the table for one
rule alone (``tests/test_drawn.py``): n1's lane at 0.455 um comes within
M2.b of QNB's lane at 0.80 um between x = 7.475 and 9.735 um. Under the
Via1 of Q's NMOS drain only that one Metal2 track is free, and both QNB's
and Q's drains are closed in by y's wires, so the latch must be routed again
before the cell joins the library.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Corner
     - Supply
     - Temperature
     - Status
   * - tt
     - 1.20 V
     - 25 C
     - in use
   * - ss
     - 1.08 V
     - 125 C
     - in use
   * - ff
     - 1.32 V
     - -40 C
     - planned, added with the remaining cells

The project's testbenches and the critical-charge study run at each corner.

Liberty and Verilog delays
~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m hullcheck characterize`` writes ``hullcheck_tt.lib`` and
``hullcheck_ss.lib`` from the netlists that ``signoff extract`` writes, with
the kit's models of the corner. The thresholds (50 % for delay, 20 to 80 %
for transition) and the 7 x 7 index grids are those of the sg13g2_stdcell
Liberty of the same corner, and the input is a straight ramp whose 20 to
80 % time is the index. Each transient drives one input up and then down
with the other inputs held in one side state, and measures both output
edges, the supply charge of each and the input's charge. The largest time
step of a transient is a fortieth of the shorter of the input ramp and a
rough output edge of 15 ns/pF times the load, and lies between 2 and 50 ps.
The ramp comes from a behavioural source, which sets no breakpoints, because
at such steps ngspice 45 stops with "Timestep too small" at the breakpoints
of a PWL source. An arc whose delay
depends on its side inputs gets one ``when`` table for each side state, and
its default table takes, at each grid point and edge, the state with the
longest delay. Internal energy is the supply energy less leakage and, for a
rising output, the load's C VDD^2. Pin capacitance is the input's charge
over the swing at a slew of 0.0966 ns and a load of 0.0234 pF. Leakage is
taken in every input state, and the cell's figure is their mean. Every
measurement must parse, every output must settle within 10 % of its rail
before the next edge and by the end, and each output transition must span at
least four largest steps, or the characteriser stops with exit 2 and names
the cell. Each arc runs in a deck of its own, one ngspice thread
each, decks side by side up to the core count. Constraints (a 4 x 4 grid)
come with the DCVSL cells.

The Verilog ``specify`` delays are the rise and fall entries of the default
tables of the tt Liberty at a slew of 0.0966 ns and a load of 0.0234 pF.

signoff's arcs check simulates each table again at one grid point and at
sharp bends. The bench ``fine_step`` adds an entry at a slow input and the
lightest load, where the output edge is short against the input ramp:
``hc_inv_1`` A to Y ``fall_transition`` at 1.263 ns and 0.001 pF. It simulates
that entry again at each corner with a fixed step of 1 ps and a PWL ramp
(``python -m hullcheck.finestep``), and the table must lie within 5 % or
2 ps of the result, which the bench prints as its error over that bound.

``python -m hullcheck compare`` writes ``reports/kit_comparison.md``: each
logic cell beside its nearest kit gate at each corner, from the project's
Liberty and the kit's, at the same point. Each kit gate's layout, extracted
by signoff, is also run through the project's own bench at that point. The
kit's tables are slower than that bench on the kit's own layout, by 4 to
13 %, so the 5 % check of a kit figure is a listed miss, and the bench rows
are the fair comparison of delay.

Rule decks
----------

You run all three decks on each top cell of a layout with::

   python -m hullcheck check LAYOUT.gds [--cell NAME] [--report FILE.lyrdb]

The command writes a KLayout report database (``.lyrdb``) for the marker
browser and prints one line for each cell and rule: pass, fail with the
count, or not applicable with the reason (a fill cell has no device to
judge). It prints a line as each deck starts and its time as it ends. It
exits 0 when the layout is clean, 1 on any violation and 2 when a deck cannot
run. A missing or unreadable file, a cell that is used but not defined, a
cell that is not there, a ``sensitive:`` label that is garbled, repeated
or without its partner, a line of the kit's netlist that does
not parse, and a deck that crashes each give a message and exit 2. The report
named by ``--report`` is removed before the run, so a report on disk always
belongs to the last run. Each run works in a folder of its own under
``build/check`` unless ``--work`` names one, so two runs side by side never
share files. The limits are kept once, in ``decks/limits.toml``.
``make decks`` runs the command on every library cell.

Each deck also runs on its own from KLayout::

   klayout -b -r decks/rings.drc -rd input=CELL.gds -rd topcell=NAME -rd report=rings.lyrdb

The ring and tap decks run once on a scan cell that holds every checked cell
apart, so the kit's LVS deck starts only once for a whole library.

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Rule
     - Flagged
     - Limit
   * - RING.closed
     - An NMOS channel outside the hole of a p+ ring, a PMOS channel
       outside the hole of an n+ ring in NWell, or a ring region opened by
       a gap, whether or not a device lies inside it
     - closed ring; an opened ring leaves a space wider than 0.2 um
   * - RING.width
     - Ring Activ narrower than the ring width, in the Euclidean metric, so
       a neck across a corner counts
     - 0.30 um
   * - RING.distance
     - A point of a MOS's Activ (source, drain or channel) farther than the
       limit from the nearest ring Activ of its kind, in the Euclidean
       metric
     - 1.5 um
   * - TAP.seen
     - Tap Activ that the kit's LVS deck does not extract as part of a
       ``ptap1`` or ``ntap1``. For each connected tap region, the drawn
       Activ area is compared with the sum of A of the devices extracted
       from it.
     - 0.1 um2 for each region
   * - TAP.net
     - A ``ptap1`` whose tie is not on VSS, an ``ntap1`` whose tie is not on
       VDD, or a tie on a signal
     - none allowed
   * - TAP.well
     - A MOS whose nearest tap region of its kind holds no tap device on
       the MOS body net
     - none allowed
   * - SENS.spacing
     - Source or drain diffusion of one net of a sensitive pair closer than
       the limit to that of the other net
     - 1.0 um

The TAP.seen tolerance is absolute and lies below the least Activ area of
the layout rules (Act.d, 0.122 um2), so a hidden tap of legal size always
shows. A tolerance relative to the whole tie net would let a block hide most
of one ring.

``rings.drc`` works on layers alone. A p+ ring is the Activ under pSD outside
NWell, and an n+ ring the Activ in NWell outside pSD, in each case where no
GatPoly crosses it. A channel is enclosed when it lies in a hole of such a
region. Activ of the other doping that merges with a ring, such as a butted
NMOS source, is not part of the ring, so it neither closes a ring nor opens
one. Only the tap-doped Activ is extracted as a ``ptap1`` or ``ntap1`` and
collects carriers, and a piece of n+ Activ in a p+ ring breaks the tap path
although the Activ polygon still has a hole.

A gap cut into a ring removes its hole, so each device inside is flagged.
A ring with no device inside (a fill cell) is flagged as opened when its
region has tap Activ on two opposite sides of a space wider than 0.2 um that
is not a hole. A legal hole is at least Act.b (0.21 um) across, and the
former hole of an opened ring is such a space, while a plain tie stripe has
steps of a few tens of nanometres at most (0.03 um in the kit's cells) and a
solid tap region has none. A ring cut in two places into two straight bars
looks exactly like two plain stripes and is not flagged by this rule. In the
library, the uncontacted inner bar of such a fill cell is then flagged by
TAP.net instead.

The width is measured in the Euclidean metric, corner to corner. The
distance is measured from every point of a device's Activ, because the
latch-up rules of the kit (LU.a to LU.d1) measure from the diffusion. The
ring is grown by a disc of the limit's radius, drawn as the hull of the grid
points within that radius, so that a point exactly at the limit passes and a
point one grid step past it is flagged.

``taps.lvs`` runs the kit's LVS deck (``sg13g2.lvs``) from its place in the
PDK in net-only mode and compares the extracted taps with the tap regions of
the layout. It does not copy the kit's deck. A two-line wrapper, written
into the run folder, includes the deck by its path and saves its extraction
database, which holds the shapes of every device terminal. The tap deck
reads both the netlist and that database, and exits 2 when a line of the
netlist does not parse or when the two list different taps. Each drawn tap
region is then compared with the tie shapes of the taps extracted from it:
the area of the region that no extracted tap covers must not exceed the
tolerance. Areas are compared in database units, so a hidden area of exactly
0.100 um2 passes. A device is credited to the drawn region that its shapes
overlap, so a ring around a block or around a tap island takes only its own
area. A tap drops out of the extracted netlist, while the kit's DRC stays
silent, when its label is missing or on another layer, when EXTBlock, RES,
PolyRes, Recog, TRANS or SalBlock covers it, or when the NWell lacks its
``well`` label. Each of these is a case of TAP.seen. A ``ptap1`` tied to VDD
in Metal1 passes signoff's LVS and is a case of TAP.net.

``sensitive.lvs`` extracts connectivity (Activ through Cont, Metal1, Via1 and
Metal2), maps the ``sensitive:`` labels to nets and measures the spacing of
the two nets' source and drain regions. A pair of a group is formed in the
lowest cell that holds labels of both nets, once for each placement of that
cell in the top cell. A cell used many times, turned, mirrored or in an array,
therefore forms its pairs once for each placement, and a pair whose two labels
lie in different child cells is formed in their parent. Each finding names
the placement (``CELL@X,Y``, the origin of the placed cell in um). The
regions of a net are taken from the whole top cell, so wiring above the
placement that adds diffusion to a net is measured too. A group with one
labelled net anywhere under the top cell, a label that meets no label of the
other net in any cell above it, and a net labelled twice within one cell or
under the cell that forms the pair each give exit 2.

Each rule has a clean and a violating case in ``tests/cases/``, drawn by
Python. A gap cut into a ring must be flagged, and so must a sensitive pair
moved 0.005 um inside its limit, whose clean twin sits exactly at the limit.

Sign-off also plants four faults in a copy of the project, each a patch under
``tests/faults/`` that draws one library cell wrongly, and ``make decks``
must name the rule that it breaks.

.. list-table::
   :header-rows: 1
   :widths: 22 56 22

   * - Fault
     - What the patch draws
     - Rule
   * - ``ring_gap``
     - A gap in the inner p+ stripe of ``hc_inv_1``
     - RING.closed
   * - ``tap_unseen``
     - ``hc_tap_1`` without its ``sub!`` label, so that the kit's LVS sees no
       ``ptap1``
     - TAP.seen
   * - ``tap_wrong_supply``
     - ``hc_tap_1`` with its p+ region tied to VDD
     - TAP.net
   * - ``sensitive_inside``
     - A tab of n2's PMOS diffusion in ``hc_dcao22_1`` that reaches to 0.997 um
       of n1's. The generator measures only the placed regions, so the cell
       still builds.
     - SENS.spacing

Kit scan
~~~~~~~~

``python -m hullcheck kit-scan`` runs the decks over every cell of the
kit's sg13g2_stdcell layout, placed apart in one scan cell so that the kit's
LVS deck runs once, and writes ``reports/kit_scan.md``: for each cell and
rule a pass, a fail with its count, or not applicable with the reason, and a
summary by rule. Kit cells have plain tie stripes and no closed rings, so
RING.closed flags each transistor channel, TAP.seen each tie region and
TAP.well each transistor, and the report says what follows for each rule.
Because findings are the expected outcome there, they are compared with
``tests/cases/kit_scan_expected.txt``, which was labelled by reading each
record against the layout. The command exits 0 when they are equal, 1 when
they differ (printing the difference) and 2 when a deck cannot run or the
list cannot be read. ``make kit-scan`` runs it in CI, outside ``make decks``.

Critical-charge study
---------------------

The study (``python -m hullcheck.upset``) runs on the netlists that
``signoff extract`` writes, for the project's logic cells and for the
nearest kit gates, as a sign-off bench at each corner. ``make
critical-charge`` runs it at tt and ss and writes
``reports/critical_charge.md``. The DCVSL pair is not measured yet, because
its layouts do not exist. A double-exponential current is injected at one
node::

   I(t) = I0 (exp(-t/tf) - exp(-t/tr)),  tr = 5 ps,  tf = 50 ps

Its charge is I0 (tf - tr).

- The struck nodes are the nets that touch a source or drain diffusion,
  except VDD and VSS.
- The current direction follows the diffusion type of the struck node. For
  n+ diffusion the current flows out of the node to VSS, and for p+
  diffusion it flows from VDD into the node. A net that touches both is
  struck in each direction in turn.
- Input states that leave the same devices conducting around the struck
  node are merged, and the merged list and its count are printed. The
  devices around a node are those channel-connected to it, reached through
  sources and drains without crossing a supply, because they decide how the
  node is driven. The first state of each group is simulated.
- ``hc_slao22_1`` and ``hc_dcao22_1`` are measured in precharge (REQ low)
  and in hold (REQ high, evaluated, operands steady).
- A storage cell is first written with each stored value by a full
  evaluation and then put in the state under test. A run without charge
  comes first and must keep the state, or the bench fails.
- An upset is any output crossing VDD/2, with a load of four ``hc_inv_1``
  inputs, or any stored state that has flipped 2 ns after the strike. The
  same definition applies to the project's cells and the kit gates.
- The search tries 1,000 fC first, and a node that does not upset there is
  reported as above 1,000 fC. Otherwise the search bisects on a log scale
  down to 0.1 fC, starting from the node's extracted C VDD / 2, until the
  bracket is within 2 %. An upset at 0.1 fC is
  reported as below 0.1 fC and fails the bench.
- All strikes of one cell and corner run in one ngspice process, in one
  ``.control`` loop, and cells run side by side. The charge starts 20 ps
  after a settled DC point, and each transient runs 1.2 ns with a largest
  step of 2 ps. The search steps by a factor of 4 from C VDD / 2, where C
  is the sum of the node's extracted wiring capacitance (at least 0.5 fF),
  and then bisects. Each node's current follows a DC control source that
  ``alter`` sets, so one netlist serves every strike.
- The nearest kit gate of ``hc_inv_1``, ``hc_nand4_1`` and ``hc_aoi21_1``
  is sg13g2_inv_1, sg13g2_nand4_1 and sg13g2_a21oi_1. sg13g2_a22oi_1 with
  sg13g2_inv_1 behind it is measured as the AO22 reference of the DCVSL
  pair, with the load on the inverter's output and the nodes of both gates
  struck.
- For the least node of each cell the report also gives the critical
  charge with the 20 ps / 500 ps pulse of ngspice's own SEE generator
  (``seegen``), so that the figures can be set beside work that uses it.
  Its period must outlast the run, or it never fires.

The report gives the critical charge for each node, state and direction, the
least value for each cell, and its ratio to the nearest kit gate at the same
corner. The method is checked at one point against a calculation: an ideal
10 fF capacitor with no restoring device, holding 1 at 1.2 V with the
current drawn out of it, upsets at C VDD / 2 = 6.0 fC. The hand check keeps
its own 1.2 V supply at every corner.

Sign-off holds three rows at each corner: the hand check within 2 %, no
node of the library's cells below 0.1 fC, and at most 3,000 transients. The
ratio of each cell's least critical charge to that of its nearest kit gate
is a stretch row with the library's goal of 2.0, printed and gating
nothing. In the run of ``make critical-charge`` at commit 66e0b53 the least
values were:

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Cell
     - tt (fC)
     - ss (fC)
     - Ratio tt
     - Ratio ss
   * - ``hc_inv_1``
     - 25.8
     - 17.9
     - 1.01
     - 1.01
   * - ``hc_nand4_1``
     - 18.6
     - 13.8
     - 1.00
     - 1.02
   * - ``hc_aoi21_1``
     - 19.0
     - 13.9
     - 1.00
     - 1.00

The cells have the device sizes of their kit gates, and the least node is
the output in each, so the rings leave the critical charge where it was and
every ratio falls short of the goal. The study took 2,037 transients at tt
and 1,961 at ss, at 0.28 and 0.25 core-seconds each.

Routed block and next release
-----------------------------

``make block`` has OpenROAD place and route ``hc_block`` (``flow/block.v``),
which uses every row cell on ``hc_site``. ``flow/block.tcl`` floorplans four
rows of 60 sites, alternately flipped, lays the tracks of the row, puts ``hc_tap_1`` at both ends of
each row and at most 20 um apart, draws Metal1 rails along the rows with
Metal4 straps as the supply pins, places the cells, fills each gap with
``hc_fill_*`` cells before routing and routes with the detailed router. It
stops when an input is missing or when the router leaves a violation. The
parasitics of the routed wires are extracted with the platform's rules and
written as SPEF, and OpenSTA times the block with the tt Liberty and
``flow/block.sdc``, a virtual clock of 2 ns with input and output delays,
because the block holds no register.
``hullcheck.rows`` then holds every row to no unfilled site, a tap at both
ends and no site more than 20 um from a tap. ``flow/def2gds.py`` merges the
routed DEF with the cells' GDS and stretches along Metal2 each Metal2 pad
that the detailed router leaves under M2.d (0.144 um2) where it stacks Via1
and Via2, after checking M2.b to every other piece (a pad with no room fails
the merge), the decks run on the result, and signoff's
``routed`` check holds it to DRC and LVS.

The block places each DCVSL cell by hand, before the other cells, between
the two inverters that drive its first operand pairs, so that its pins are
reached with a logic cell on both sides. ``hc_dcao22_1`` stands in the
flipped row 1. ``tests/test_block.py`` holds every cell that carries Metal2
to logic neighbours on both sides, with one such cell in a flipped row.
OpenSTA treats a cell without Liberty as a black box and names it in
``build/block/sta.rpt``, and any other cell missing from the Liberty stops the
timing run. In the next release the block
grows into an asynchronous FIFO stage after Design of an Asynchronous Library
and an Interface for Heterogeneous Systems (section III) and the dual-rail,
half-handshake pipeline of A Static Latched DCVSL Circuit for Asynchronous
Pipeline Schemes (section IV). It adds a Muller C-element (``hc_c2_1``) and a
completion gate.
