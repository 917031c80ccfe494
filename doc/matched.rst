Matched transistor primitives
=============================

``DiffPair`` and ``Mirror`` draw SKY130 nfet_01v8 or pfet_01v8 fingers in one
row over one diffusion. Each device is built from units of two fingers around
its own drain, with the source outside, so neighbouring units share a source
and every drain column lies between two fingers of its own device. A pattern
such as ABBA names the order of the units, so the pair ABBA has eight fingers
(A A B B B B A A). The finger count is given per device. ABBA gives each
device four, and a multiple of four repeats the pattern, so eight fingers per
device draw ABBAABBA. An odd count, or one that is not a multiple of the
pattern's, is refused. The diffusion runs through the dummy fingers at both row
ends. A dummy takes the node of its neighbour on both sides and its gate is
tied to the ring net, so it is off. The neighbour's node is the source, except
in a mirror whose odd ratio puts a drain at the row ends (see Patterns). An
NMOS row has a p-tap ring (net SUB), and a PMOS row an n-tap ring in its
n-well (net NW).

The gate nets run on met1 above and below the row. Every source and drain
net has a met2 track over the diffusion, which each contact column reaches
through met1 and a column of via1. Every track spans the whole row, so the two
drains of a pair see the same wiring. The tracks share the diffusion height
(up to 3 um each, above which met2 needs 0.28 um spacing), so a column reaches
its track through as many via1 as fit. In a pair the source track lies
between the two drain tracks. A mirror reference drain shares its net with
the gate, so its met1 strap runs up into the gate track, and the pin of that
net is placed on its drain track, so the reference current never runs along
the gate line.

The dummy count is given per row end. Without one, the generator takes the
least count whose stress spread the kit allows (Diffusion-edge stress,
below), which is 3 for the 4 um by 1 um NMOS pair and 6 for the PMOS one. The
generated cell name ends in the count (``DIFFPAIR_N_W4_L1_ABBA_D3``).

Every contact column carries the cuts that fit, except a column beside the
dummies that feeds one finger where the others feed two: it has every other
licon, mcon and via1 row, so each finger sees the same drop through its
contacts.

Patterns
--------

Every row is common centroid by finger, and each device has as many fingers
with its drain on the left as on the right, so a gradient across the row and
the stress of the two diffusion edges shift every device alike.
``DiffPair`` refuses any other pattern and names the reason. ABAB, AABB and
ABBAAB are refused because their centres differ, while ABBA, BAAB, ABBABAAB
and ABABBABA are accepted.

``Mirror --interdigitate`` builds its row from units as long as at most one
group has an odd unit count. The odd group then takes the middle. Where two
groups are odd, the larger one (by name on a tie) gives one finger to each
row end, so its drain lies at both ends and a half unit sits next to each
group of dummies. The other odd group takes the middle. By finger:

.. list-table::
   :header-rows: 1

   * - Ratio
     - Fingers
   * - 1:2
     - O1 O1 R R O1 O1
   * - 1:1
     - O1 R R O1
   * - 1:3
     - O1 O1 O1 R R O1 O1 O1
   * - 3:5
     - O1 O1 O1 R R O1 O1 R R O1 O1 R R O1 O1 O1
   * - 1:2:3
     - O2 O1 O1 O2 O2 R R O2 O2 O1 O1 O2

A ratio with three odd groups (1:1:1, 1:3:5) cannot be built this way and is
refused. Without ``--interdigitate`` the groups are placed side by side, as
asked.

Rings
-----

A ring's contacts are placed side by side. The top and bottom sides hold the
corner contacts, and the contacts of the left and right sides keep one
contact space (licon.2, 0.17 um) clear of them. Before this, the side
contacts were centred on the side alone, and at inner heights of 2.21 or
2.215 um plus a multiple of 0.34 um they came within 0.165 um of a corner
contact (``navap prim diffpair --kit sky130 --w 1.55 --l 0.5`` failed both
decks).

``Ringed`` draws a further ring around a primitive, of the primitive's own
kind. An NMOS primitive gets a p-tap ring, which may sit in deep n-well with
an n-tap ring over the deep n-well edge. A PMOS primitive gets an n-tap ring
in one n-well with the row, and deep n-well under it is refused, because it
would join the primitive's n-well to the n-well ring. A met1 strap on the
left joins the further ring to the primitive's own ring, so both reach the
labelled pin of the body net. ``navap prim guardring --around`` chooses the
kind in the same way. It draws an n-tap ring in the cell's n-well only when
all the diffusion lies in one n-well, because a well over two would join their
nets, and a p-tap ring otherwise. It refuses a ``--kind`` that contradicts
this, and ``--dnw`` over any n-well or deep n-well. A row is always drawn
with its own ring, since that ring ties the dummy gates and, for PMOS, holds
the n-well.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Ports
     - Size
   * - ``diffpair_abba``
     - nfet_01v8, 8 fingers of 4 um by 1 um in ABBA units, 3 dummies at
       each end
     - DA, DB, GA, GB, S, SUB
     - 21.5 um by 8.0 um
   * - ``diffpair_abba_p``
     - pfet_01v8, as ``diffpair_abba`` with 6 dummies at each end, in an
       n-tap ring
     - DA, DB, GA, GB, S, NW
     - 29.3 um by 8.1 um
   * - ``mirror_1to2``
     - nfet_01v8, reference 2 fingers and output 4 fingers of 12 um by
       6 um in O R O units, 2 dummies at each end
     - G (gate and reference drain), D1, S, SUB
     - 66.3 um by 16.0 um
   * - ``guardring_pair``
     - ``diffpair_abba`` inside a p-tap ring over deep n-well, with an n-tap
       ring in n-well around it
     - as ``diffpair_abba``, with SUB now the isolated p-well, and VDD
     - 25.9 um by 12.4 um

All four pass drc, lvs, pex and lef in ``signoff run signoff/sky130.toml``.
In ``guardring_pair`` the n-well overlaps the deep n-well edge by 0.4 um
outside (nwell.5a) and 1.03 um inside (nwell.6).

Sizes
-----

``make build`` also writes every generator at the sizes below
(``navap.build.sizes``), and each is a cell of ``signoff/sky130.toml``, so
drc, lvs, pex and lef run on all of them. Every pair and mirror size is also
measured with its drawn SA and SB (Size rows, below). A pair or
mirror row takes w from 1.34 um, where its three 0.32 um met2 tracks fit over
the diffusion, and l from 0.26 um, where the gate contacts of neighbouring
fingers keep poly.2. A resistor unit holds at least 100 um2 of body in
strips of at most 250 um. The upper bounds are kit data, in the ``[limits]``
table of the kit file, and the command's help names them: on sky130 w and l
reach 100 um, where the model bins end, a pair or mirror takes at most 64
fingers, 64 dummies at each end and 64 mirror units, a resistor array 64
units of at most 16 strips, a capacitor array 400 units, and a ring a side
of 30 mm and a width of 10 um. A size past a bound, or a width whose met2
tracks do not fit, is refused with its reason before anything is drawn. The areas are those of the whole signoff run of
``signoff/sky130.toml`` on 2026-12-25, on the tree of the change that added
the size rows, where all 28 passed drc, lvs, pex and lef.

.. list-table::
   :header-rows: 1

   * - Cell
     - Generator and size
     - Area, um2
   * - ``diffpair_n_w1p55_l0p5``
     - ``DiffPair``, NMOS ABBA, 1.55 um by 0.5 um
     - 88.11
   * - ``diffpair_n_w1p4_l0p26``
     - ``DiffPair``, NMOS ABBA, 1.4 um by 0.26 um
     - 70.941
   * - ``diffpair_n_w2_l0p3_f8``
     - ``DiffPair``, NMOS ABBABAAB, 2 um by 0.3 um
     - 83.181
   * - ``diffpair_n_w8_l2``
     - ``DiffPair``, NMOS ABBA, 8 um by 2 um
     - 369.255
   * - ``diffpair_n_w10_l4``
     - ``DiffPair``, NMOS ABBA, 10 um by 4 um
     - 765.855
   * - ``DIFFPAIR_N_W4_L1_ABBA_D2``
     - ``DiffPair``, NMOS ABBA, 4 um by 1 um, 2 dummies at each end
     - 150.255
   * - ``diffpair_p_w1p55_l0p5``
     - ``DiffPair``, PMOS ABBA, 1.55 um by 0.5 um
     - 125.496
   * - ``diffpair_p_w2_l0p26``
     - ``DiffPair``, PMOS ABBA, 2 um by 0.26 um
     - 107.201
   * - ``diffpair_p_w6_l4``
     - ``DiffPair``, PMOS ABBA, 6 um by 4 um
     - 639.514
   * - ``diffpair_p_w10_l2``
     - ``DiffPair``, PMOS ABBA, 10 um by 2 um
     - 628.341
   * - ``mirror_n_1to1_w1p55_l0p5``
     - ``Mirror``, NMOS 1:1, 1.55 um by 0.5 um
     - 105.27
   * - ``mirror_n_1to3_w4_l2``
     - ``Mirror``, NMOS 1:3, 4 um by 2 um
     - 426.915
   * - ``mirror_n_3to5_w2_l1``
     - ``Mirror``, NMOS 3:5, 2 um by 1 um
     - 310.471
   * - ``mirror_n_1to4_w6_l0p5``
     - ``Mirror``, NMOS 1:4, 6 um by 0.5 um
     - 314.619
   * - ``mirror_n_1to2to3_w2_l1``
     - ``Mirror``, NMOS 1:2:3, 2 um by 1 um
     - 295.239
   * - ``mirror_p_1to2_w4_l2``
     - ``Mirror``, PMOS 1:2, 4 um by 2 um
     - 470.462
   * - ``mirror_p_1to3_w2_l0p5``
     - ``Mirror``, PMOS 1:3, 2 um by 0.5 um
     - 201.737
   * - ``mirror_p_1to5_w8_l0p5``
     - ``Mirror``, PMOS 1:5, 8 um by 0.5 um
     - 514.359
   * - ``guardring_n_w1p55_l0p5``
     - ``Ringed(DiffPair)``, NMOS 1.55 um by 0.5 um, deep n-well
     - 202.613
   * - ``guardring_n_w4_l1``
     - ``Ringed(DiffPair)``, NMOS 4 um by 1 um
     - 218.432
   * - ``guardring_p_w4_l1``
     - ``Ringed(DiffPair)``, PMOS 4 um by 1 um
     - 295.786
   * - ``guardring_p_w1p55_l0p5``
     - ``Ringed(DiffPair)``, PMOS 1.55 um by 0.5 um
     - 171.112
   * - ``guardring_mirror_n_1to3_w4_l2``
     - ``Ringed(Mirror)``, NMOS 1:3, 4 um by 2 um, deep n-well
     - 718.654
   * - ``rarray_500_a4_b2``
     - ``ResArray``, 500 Ohm units, A:4s, B:2s, 5 strips
     - 4160.91
   * - ``rarray_2k_a2_b2``
     - ``ResArray``, 2000 Ohm units, A:2s, B:2s, 5 strips
     - 7351.97
   * - ``rarray_10k_a3_b2``
     - ``ResArray``, 10000 Ohm units, A:3s, B:2s, 5 strips
     - 33622.2
   * - ``rarray_5k_a2_b2_c4``
     - ``ResArray``, 5000 Ohm units, A:2s, B:2s, C:4s, 5 strips
     - 25737.1
   * - ``rarray_20k_r1_8_r2_4_s3``
     - ``ResArray``, 20000 Ohm units, R1:8s, R2:4s, 3 strips
     - 47962.6

The statement of work's pair is the cell that its command writes,
``navap prim diffpair --kit sky130 --w 4 --l 1 --fingers 4 --pattern ABBA
--dummies 2``, under the command's own cell name. ``make build`` writes it
to ``build/sky130/diffpair_n_w4_l1_abba_d2.*`` without a wrapping cell,
because SPICE names are case-blind and a wrapper named after the file would
clash with the subcircuit. It is measured with the other NMOS pair sizes
(Size rows, below).

Findings 16 to 18 of the review of the first signed-off cells are covered
here (``doc/design_review.rst``): ``diffpair_n_w1p55_l0p5`` and ``guardring_n_w1p55_l0p5`` have the
ring height that failed licon.2, ``mirror_n_1to3_w4_l2`` and
``mirror_n_3to5_w2_l1`` the odd ratios, and ``guardring_p_w4_l1`` and
``guardring_p_w1p55_l0p5`` a PMOS pair in its further ring.

Diffusion-edge stress
---------------------

The kit models shift threshold and mobility with the distances SA and SB
from each gate to the two diffusion edges along its channel, but Magic writes
neither. ``make build`` therefore extracts the pairs and the mirror with our
own Magic script (``navap/magic/extract.tcl``) and ``navap.extract`` adds the
SA and SB of every device, read off the flattened GDS at the position that
Magic reports for it. The netlists go to ``build/sky130/lod/``, and
``signoff/sky130.toml`` names them as ``extracted``, so every pair and mirror
row is measured with the stress. Devices are matched to positions by the
order in which Magic writes both files, and each match is checked by model,
size and nets, and at ``rc`` also by the place of the gate's own piece of its
net. Any disagreement stops the build. An unlabelled substrate (``VSUBS``,
under a PMOS cell) is tied to ground.

In one row the A units are always outermost, so SA and SB cannot be equal for
A and B. The kit's models move each finger's threshold and mobility with
1/(SA + L/2) + 1/(SB + L/2), so a device sees the mean of that term over its
fingers, and the spread of the means between the devices of a row
(``stress_spread`` in ``navap/prims/matched.py``) sets the residue.
``studies/stress.py`` draws every pair and mirror size, and two wide
mirrors of short fingers, with 3, 6 and 10 dummies at each end, extracts
each with its SA and SB at ``c`` and simulates it at tt with the size decks.
Over the three counts the figure divided by the spread stays within 3% of
one value for each size (``studies/stress_results.txt``, from that script on
the tree of the change that added the size rows):

.. list-table::
   :header-rows: 1

   * - Kind
     - Figure per 1/um of spread, over the sizes
     - Spread allowed by the default count, 1/um
   * - NMOS pair
     - -8.5 to -9.7 mV of offset
     - 0.05
   * - PMOS pair
     - -29.1 to -32.5 mV
     - 0.015
   * - NMOS mirror
     - -6.0 to -20.0% of ratio
     - 0.005
   * - PMOS mirror
     - +11.6 to +46.0%
     - 0.0025

Mirrors of wide, short fingers are the most sensitive, because 40 uA into
two such fingers puts them near weak inversion, where the threshold term
weighs most (the PMOS 1:2:2 mirror of 20 um by 0.26 um fingers moves by 46%
per 1/um). The limits were first set from the sizes alone, and the review of
the repair found PMOS mirrors of 8 um by 0.5 um fingers past 0.2% (finding
28). Without a count from the user, the generator
takes the least that keeps the spread within the kit's limit (``[stress]`` of
``navap/kits/sky130.toml``), which holds each figure to about half of its row
at tt. Short fingers have a small pitch and need more dummies for the same
distance to the edge: 9 for the PMOS pair of 2 um by 0.26 um and 13 for the
NMOS 1:4 mirror, while the 4 um by 1 um pairs of the block keep 3 (NMOS) and
6 (PMOS). ABBABAAB gives A and B the same mean, so its spread is zero and it
keeps the one dummy a side that the ring check asks for. Two cross-coupled
rows (ABBA over BAAB) would cancel the stress exactly and are not drawn yet.

The extraction was checked twice. The SA and SB that it writes for the
pair agree with a hand calculation from the rule values (end region
licon.5c + licon.1 + licon.11 = 0.285 um, pitch 1.28 um) and with the edges
read off the GDS for the first A finger (test ``test_sa_sb_by_hand``). The
cells as they stood before this change, built from commit 5711594 and
extracted the same way, gave -6.59 mV for the NMOS pair, -22.2 mV for the
PMOS pair and -0.848% for the mirror at tt, against -6.6 mV, -22 mV and
-0.85% in finding 13 of the review of the first signed-off cells, which were
obtained without our code. The fault ``dummy_split`` puts the end dummies
back into their own diffusion, and ``pair_offset_corners`` catches it at
-5.3 mV.

Magic's resistance extraction gives a dummy, whose source and drain are one
net, a single terminal node joined to the diffusion on both of its sides,
which is a wire through the off channel. Through it the column beside the
dummies reached the contacts of every dummy column: in
``mirror_p_1to2_w4_l2``, as drawn before this change with six dummies a side
and full cuts, the resistance from an end finger's source terminal
to S came to 29.7 Ohm, against 64.3 Ohm without the dummies' resistors and
64.8 Ohm for an inner finger (computed from the extracted resistor network by
a scratch script that was not committed). ``navap.extract`` now gives each
side of such a device a node of its own, by the side of the gate's centre
line on which Magic places the other node of each resistor, and stops when a
node lies on that line or has no position (``tests/test_extract.py``). A node
with resistors on one side only is a stub that carries no current, and is
left as it is (finding 32 of the review of the repair for the sizes).

Source wiring
-------------

A source column between two units feeds two fingers and the one beside the
dummies feeds one, so with equal contacts an inner finger sees twice the
drop. In ``mirror_p_1to2_w4_l2`` at 40 uA a unit the inner source columns sat
2.6 mV below S and the outer 0.8 mV (finding 26 of the review of the matched
cells at every size). The contacts take most of it: Magic's rules give 585
Ohm to a p+ licon and 185 Ohm to an n+ one. The column beside the dummies
now has every other licon, mcon and via1 row, so it carries the current of
one finger at the current density of the others. The fault ``source_cuts``
gives it full cuts again, and ``size_mirror_p_1to2_w4_l2_ratio`` catches it
at +0.23% to +0.31% over the eight corners, where the cell reads +0.061% to
+0.082% with the cuts. The fault ``stress_spread`` widens the NMOS mirror
limit tenfold, and ``size_mirror_n_1to4_w6_l0p5_ratio`` catches it at -0.44%
to -0.62%. Both figures are from the run of the table below.

Size rows
---------

Every pair and mirror size is extracted with its SA and SB (pairs at ``c``,
mirrors at ``rc``) and measured at every corner by one deck per kind, written
by ``python3 -m navap.sizes`` with the cells, benches and rows of
``signoff/sky130.sizes.toml``: ``benches/sizes_pair_n.sp``,
``sizes_pair_p.sp``, ``sizes_mirror_n.sp`` and ``sizes_mirror_p.sp``. Each
deck instances every size of its kind with the bias of the block's benches
(20 uA of tail current, 40 uA into each reference unit), so each corner
loads the models once. The rows are those of the block's cells:
``size_<cell>_offset`` (1 mV) and ``size_<cell>_drain_balance`` (5%) for
each pair, and ``size_<cell>_ratio`` (0.2%) for each mirror output. The four
decks make 32 runs over the eight corners. Run one after another on one
core of this machine, they took 45.7 s together, 0.6 to 3.1 s each (timed
with ``date`` around ``ngspice -b`` on the decks of the run below).

.. include:: size_figures.rst

Ring and dummy check
--------------------

``make check-rings`` runs ``navap.checks.rings`` on every built GDS. It
checks every cell whose name starts with ``DIFFPAIR_``, ``MIRROR_``,
``RESARRAY_`` or ``CAPARRAY_`` against the rules below. Connectivity is
extracted flat from the file's top cell with klayout.db, so the labels of a
wrapping cell count, while the ring and the dummies must be drawn in the
primitive cell itself.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
   * - Ring
     - Every device shape lies in a hole of a tap polygon. The tap is first
       opened at the tap width (difftap.1, 0.15 um), and shapes that meet
       only at a point are kept apart, so a sliver or a corner contact does
       not close a ring. One polygon may hold several rows, one in each hole.
   * - Ring layers
     - li and met1 close over the ring in the same way, and no point of the
       ring lies more than 1 um from a licon or an mcon.
   * - Implant and well
     - A p-tap ring lies under psdm alone and outside n-well, an n-tap ring
       under nsdm alone and inside n-well. n+ devices need a p-tap ring and
       p+ devices an n-tap ring. p+ diffusion must lie in n-well and n+
       diffusion outside it.
   * - Ring net
     - The ring's net carries exactly one label. A second label means that a
       signal is joined to the ring, and the dummies are then not judged.
   * - MOS dummies
     - A gate is poly that overlaps diffusion, and poly that only touches it
       fails. Each row end starts with a dummy whose gate is on the ring net.
       Every end dummy is as long as the active fingers, spans the same part
       of the row, shares a diffusion island with an active finger, and has
       source and drain on one net that is the ring or a terminal of an
       active finger.
   * - Array dummies
     - The end units of a row have every resistor head, or the MiM top
       plate, on the ring net, and are as large as the active units.
   * - Names
     - A cell outside every primitive that draws gates, polyres or capm
       fails, and so does a cell whose name starts like a kind in another
       case or spelling (``Mirror_1to2``, ``DIFFPAIR-N``) unless it wraps a
       primitive.

The cases of ``tests/cases/rings`` are made by ``make_cases.py`` beside
them, with seed 7130, from the cells that ``make build`` writes. Each is a
built cell and a short list of edits with the verdict and reason that the
check must give, and it carries a digest of its cell, so a change of a
generator makes the test ask for the cases to be made again. The 18 broken
cases are the blind spots of finding 20 of the design review (corners that
meet at a point, a gap bridged by a 0.005 um sliver, a ring without li, a
side without mcon and met1, no or the wrong implant, a PMOS row without
n-well, an unlabelled ring, a dummy gate joined to a signal, a floating dummy
terminal, short, narrow and moved dummies, poly that only touches the
diffusion, dummies cut off from the row's diffusion, ``CMIRROR_1to2`` beside a
good cell, and a name that only looks like a kind). The two correct cases are
two rows whose rings share the middle tap bar and the dummies in shared
diffusion as built. The check before this change, run on the same 20 cases,
passed 17 of the broken ones, stopped with an error on the renamed cell and
failed the shared bar. The check now gives every case its expected verdict
and reason (``test_case`` in ``tests/test_rings.py``). The fault
``ring_deleted`` removes the tap ring of the resistor array, and the check
reports ``no tap ring`` on it.

Matching
--------

The benches are written by ``python3 -m navap.sizes``, with the same two
deck functions as the size benches below. The mirror bench forces 40 uA into
G and holds D1 at the voltage of G. The
NMOS pair bench sinks 20 uA from S, holds both drains at VDD and drives GB
until the drain currents are equal. The PMOS pair bench sources 20 uA into S
at an input common mode of VDD/3 and holds both drains at ground. Both pair
benches then open the loop and drive each drain alone at 1 MHz, and the
imaginary part of its current gives the drain capacitance, with device,
junction and wiring capacitance together. The pairs are simulated at ``c``
and the mirror at ``rc``, all with the drawn SA and SB. The figures below
are from the whole signoff run of ``signoff/sky130.toml`` on 2026-12-25, on
the tree of the change that added the size rows, over the eight corners of
the configuration.

.. list-table::
   :header-rows: 1

   * - Row
     - Value
     - Limit
   * - pair_offset_corners
     - -0.416 to -0.421 mV
     - -1 to +1 mV
   * - pair_p_offset_corners
     - -0.427 to -0.430 mV
     - -1 to +1 mV
   * - pair_drain_balance (C(DA) 13.4 fF at tt)
     - -1.29 to -1.39%
     - -5 to +5%
   * - pair_p_drain_balance (C(DA) 11.3 fF at tt)
     - -2.06 to -2.17%
     - -5 to +5%
   * - mirror_ratio_corners
     - -0.056 to -0.085%
     - -0.2 to +0.2%
   * - mirror_ratio_3sigma, 40 samples at tt
     - 0.81%
     - 1.35%
   * - pair_offset_3sigma, 40 samples at tt
     - -4.53 to +4.00 mV about the mean
     - 7.5 mV

Before the units around own drains, C(DA) and C(DB) of the NMOS pair were
7.78 fF and 4.72 fF in the same bench (the old cell, extracted as above).
The taller tracks that the mirror needs moved the NMOS pair's balance from
-0.3% to -1.3% in the same bench. Which coupling grew more on DB was not
traced.

The mirror row sees diffusion-edge stress and wire resistance together, and
the two have opposite signs. ``test_mirror_effects_each_inside`` holds each
alone. At tt the stress gives -0.086% (``c``) and the wiring +0.016% (``rc``
without SA and SB), from the functions of that test run by hand on the tree
of the change that added the size rows. The wiring gave +0.093% before the
dummies' off channels were split in the extraction and the columns beside
the dummies took every other cut, and +0.243% before the via1 columns and
the drain-track pin.

The mirror was first drawn at 4 um by 2 um fingers and then 8 um by 4 um, and
``signoff sim ... mirror --samples 40`` gave a ratio sigma of 1.44% (at 10 uA)
and 0.45% (at 40 uA). Longer fingers lower the sigma twice over, through area
and through a lower gm/ID, so 12 um by 6 um was taken (0.22%).
