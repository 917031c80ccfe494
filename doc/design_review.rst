Design review
=============

As the design review of the architecture records it, the plan was reviewed by
three reviewers who had no part in it. One took normal operation at the
typical corner, one the limits, errors and mode changes, and one the budgets.
Each worked concrete cases by hand and with short scripts, and overlapping
findings were merged into the twelve below. The architecture carries every fix
of that review. A second review read the plan and the specification and
simulated nothing. It added two cases. Neither review was repeated here.

The all-pass is built as a schematic on SKY130 and measured at every corner
in ``signoff run signoff/sky130.toml`` of 2026-12-25 (``doc/allpass.rst``,
"the all-pass run" below). Its layout, SG13G2 and the comparator are not built
yet, so the covering runs that need them are marked "not run yet".

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - fo had no budget. Lag in the beta1, alpha1 and beta2 path of
       ``allpass`` moves the -90 degree crossing down. Three 40 MHz poles
       with r_x1 of 1 MOhm, 15 Ohm in r_z1 + r_y2 and 0.3 pF at X1 put fo
       5.4% below 1/(2 pi R1 C) at ss_cold, so fo_track fails.
     - high
     - An fo budget of 4.1% at the worst corner. The three poles are placed
       at 100 MHz or more at typical, or a capacitor across R2 cancels the
       typical lag.
     - Row fo_track in the all-pass run: within 5% at 7 of 8 corners,
       -6.01% at ff_hot (pending, from the VCII as sized). The
       vcii rows vcii_beta_bw, vcii_alpha_bw and vcii_eta_bw hold the path
       bandwidths at every corner on the schematic (signoff run, SKY130).
   * - 2
     - A Y pole at 88 MHz against 2.2 pF of mirror gates needs about 120 uA
       per branch in ``vcii``. The total then rises to about 780 uA
       (1.40 mW on SKY130 and 0.94 mW on SG13G2) against the power limits
       of 1.5 mW and 1.0 mW.
     - high
     - The VCII study shows bandwidth and power together at the worst
       corners before layout. Class-AB output stages are the first
       candidate.
     - Row power in the all-pass run, 1.145 mW at worst (ff_hot). The VCII study
       (``studies/vcii.py``, ``doc/vcii.rst``) gives bandwidth against
       supply current at four corners. The block estimate is 1.26 mW, inside
       the limit and over the 1.0 mW goal.
   * - 3
     - A self-biased reference had no operating point. A VGS-over-R core
       needs 2.0 to 2.1 V on SKY130 at ss_cold. A constant-gm core with
       res_xhigh_po (TC1 -2.47e-3/K) draws 2.7 times its 27 C current at
       125 C and 0.57 times at -40 C.
     - high
     - Every bias is mirrored from the IREF pin, which is fed by the chip's
       reference.
     - Rows power and thd_20ua at all corners in the all-pass run: power
       met, thd_20ua missed at 5 of 8 corners (pending, VCII2's shunt bias).
   * - 4
     - With AGND at VDD/2 on SKY130, X1 swings from 0.80 to 1.00 V at
       20 uA. An NMOS pair needs 0.90 V at ss_cold and a PMOS pair works
       only below 0.37 V, so Z1 clips on the negative half-wave.
     - high
     - AGND is placed from the headroom table, at about 1.1 V on SKY130 and
       0.65 V on SG13G2. The VCII design moved SKY130 to 0.6 V with a PMOS
       input pair in the Z buffer (see the review of the VCII below).
     - Row thd_20ua in the all-pass run, 0.23% at ss_cold. Stretch row
       thd_40ua, 2.81% at ss_cold (missed). The AGND sweep of the VCII
       study.
   * - 5
     - A 1.25 kOhm res_xhigh_po unit in ``rarray`` is shorter than one
       square. One strip at W = 5.73 um gives 0.75%, and 0.65% on the
       R1/R2 ratio. The gain sigma is then 2.2% (0.56 dB at 3 sigma) and
       gain_lf_mismatch fails.
     - high
     - Each unit is drawn as parallel strips with at least 100 um2 of body.
     - rarray bench, rows rarray_ratio_corners and rarray_ratio_3sigma in
       the SKY130 signoff configuration. gain_lf_mismatch in the all-pass
       run, 0.19 dB at 3 sigma.
   * - 6
     - The plan's gain sigma of 1.9% is 0.494 dB at 3 sigma. A sigma taken
       from 40 samples scatters by about 11%, so 43% of seed sets fail
       gain_lf_mismatch. The gain formula also carried a spurious factor
       of 2.
     - medium
     - A design sigma of 1.5%, split over the R1/R2 ratio, beta1, beta2,
       eta1 and alpha1. The formula is corrected.
     - Row gain_lf_mismatch in the all-pass run, 0.19 dB at 3 sigma over
       40 samples. A Monte Carlo run with a new seed at
       each review, kept as a score (not run yet).
   * - 7
     - x2_short_z could not fail gain_min. With IOUT held at AGND, Z1
       either drives +60 dB or clips to a flat 0 dB. In both cases the
       -90 degree measurement fails and voids the run, and a crash does not
       count as a catch.
     - medium
     - The allpass bench always prints fo_hz, which is 0 when the phase
       does not cross in band. The fault aims at fo_typ and is planted once
       by hand on each kit before its entry is committed.
     - x2_short_z, caught by fo_typ in the faults check of the all-pass
       run (SKY130, schematic); planted once at tt, fo_hz = 0. SG13G2 not
       run yet.
   * - 8
     - x_mirror could pass both gain rows. One device of the push-pull X1
       copy scaled to 1.2 gives an X gain of 1.1, which is -0.91 dB and
       +0.82 dB, both inside gain_min and gain_max.
     - medium
     - Every device of the X1 copy of VCII1 is scaled to 1.2 (6 fingers
       against 5), which gives +2.9 dB at 10 kHz.
     - x_mirror, caught by gain_max in the faults check of the all-pass
       run (SKY130, schematic); planted once at tt, +2.60 dB. SG13G2 not
       run yet.
   * - 9
     - IOUT was a 1 kOhm output. With R3 tied to AGND inside ``allpass``, a
       following section with 200 Ohm input takes 1k/1.2k of the current
       (-1.58 dB), and VOUT falls below the comparator offset.
     - medium
     - The far end of R3 is brought out on pin R3N. It is left open for
       current-mode use and strapped to AGND for the transimpedance output.
     - allpass bench, case with 200 Ohm on IOUT, in the all-pass run: the
       gain at 10 kHz moves by 0.008 dB or less and fo by 0.11% or less.
   * - 10
     - With constant alpha, beta and eta the sympy model misses the loop
       lags. At 1 MHz with 40 MHz poles it is off by 0.38 dB and 3.1
       degrees, against the 0.1 dB and 1 degree it must meet.
     - medium
     - Frequency-dependent parameters (single-pole fits, R + sL) in both the
       sympy and the Verilog-A model.
     - ``studies/transfer.py`` at tt, 10 kHz to 10 MHz: within 0.0028 dB
       and 0.009 degrees with every term per frequency, 0.0945 dB and 0.35
       degrees with single-pole and R + sL fits at 1 MHz
       (``studies/transfer_results.txt``).
   * - 11
     - A comparator offset of 10 mV, the comp_offset limit, moves each edge
       by 30 degrees against 20 mV peak at VOUT. The offset of the Z2
       buffer adds to it.
     - medium
     - Stretch row edge_error at 5 degrees, which needs about 1.7 mV at
       3 sigma for the Z2 buffer and ``comparator`` together.
     - shifter bench, edge_error (not run yet).
   * - 12
     - The CI time budget was not shown. Separate op, ac and transient
       decks at seven corners, 80 Monte Carlo samples and about 21 fault
       runs would each load the models again.
     - medium
     - One deck per block, the two kits run side by side, and the first
       issue times a whole run.
     - CI timing of the first issue, stated in its closing note.

Second review
-------------

Both cases are conditions that no corner or bench of the plan exercises. S1
revises the fo budget in the architecture, section Non-ideal model.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The fo budget was taken at 636.6 kHz. On SKY130 at 125 C the body
       TC1 of res_xhigh_po (-2.47e-3/K) lowers R1 to about 3.78 kOhm, so fo
       is about 843 kHz with nominal C and about 1.04 MHz with R and C each
       10% low. Three 100 MHz poles cost about 2.5% at 843 kHz (3.2% with
       gm 20% low) and more at 1.04 MHz. With 0.8% from 15 Ohm against R2
       and 1% from stray capacitance, the total is 5.0 to 5.9% against the
       5% of fo_track.

       A one-strip run in ngspice 45 showed that the simulation cannot
       show this case. The kit's model card gives the body tc1, but the
       body resistor's value is an expression of its own voltage and
       ngspice then applies no temperature coefficient. The strip falls by
       0.15% from 25 C to 125 C, where the model card gives about 22%.
     - high
     - The fo budget is computed at 125 C with low R and C and slow
       transistors. The VCII pole and lag-cancellation targets are set from
       it, and that crossing is run in the VCII schematic step before
       layout.
     - Row allpass_fo_track_hot_low_rc at ss_hot_lowrc in the all-pass
       run, -4.50%. The crossing with the card's TC is held on the variant
       ``allpass_hot`` (row allpass_hot_fo_track): -7.63%, missed and
       pending, because no one Cc holds it and the cold crossing
       (``doc/allpass.rst``, Crossings).
   * - S2
     - No bench puts the source's 2 pF on IIN. Driven by a current source,
       the Y loop has two integrations, and 2 pF lowers its natural
       frequency by about 3.3 times against 0.2 pF of wiring. A loop
       compensated without it can ring or oscillate while the AC and THD
       rows pass.
     - high
     - The allpass AC and THD benches are run with 0 and 2 pF on IIN and
       report the worse case. A current-step run at every corner fails on
       sustained or slowly decaying ringing. The vcii bench measures the Y
       loop phase margin with 2 pF on Y.
     - Row allpass_iin_2pf_settle in the all-pass run, 0.0008% at worst
       (ss_hot). Row vcii_y_loop_pm holds the Y loop of the vcii schematic to
       60 degrees with 2 pF on Y at every corner (signoff run, SKY130,
       lowest 60.2 degrees at ss_cold).

Review of the first signed-off cells
------------------------------------

After the first five SKY130 cells passed, their layouts were read back with
klayout.db and Magic and simulated with the drawn SA and SB, and the ring and
dummy check was run on 67 mutated layouts (seed 7130). Findings 13 to 19 are
mended in the primitives below, and finding 20 in the ring and dummy check.
Findings 21 and 22 come from the later review
of the change for layout-dependent effects and bear on the same repair.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 13
     - Diffusion-edge stress was not matched. The end dummies sat in their
       own diffusion, so the outer A fingers of ``diffpair_abba`` were
       0.285 um from an edge and the B fingers 1.565 and 2.845 um. With the
       drawn SA and SB the NMOS pair had -6.6 mV of offset, the PMOS pair
       -22 mV and ``mirror_1to2`` a ratio error of -0.85%. Magic writes no
       SA or SB, so the signed-off run showed none of it.
     - high
     - The diffusion runs through the dummies, with 3 at each end of the
       NMOS pair and 6 of the PMOS pair. ``make build`` extracts the pairs
       and the mirror with Magic and adds each device's SA and SB, and
       signoff simulates that netlist (``extracted``).
     - Rows pair_offset_corners and pair_p_offset_corners (at most 1 mV)
       and mirror_ratio_corners (at most 0.2%) in ``signoff run
       signoff/sky130.toml``, and the fault ``dummy_split``. The old cells
       extracted the same way gave -6.59 mV, -22.2 mV and -0.848%
       (``doc/matched.rst``).
   * - 14
     - R1 and 2 R2 carried unequal wire resistance, about 4.8 Ohm more on
       2 R2. With ``parasitics = "rc"`` the ratio error was -0.10% to
       -0.13% over the corners.
     - high
     - Each group's junction tracks carry met2 in proportion to its units,
       and ``rarray`` is extracted at ``rc``.
     - Row rarray_ratio_corners (at most 0.05%) at ``rc`` in ``signoff run
       signoff/sky130.toml``, -0.0019% to -0.0025% (``doc/rarray.rst``).
   * - 15
     - The ABBA drains were unbalanced. DA took both end columns and a met2
       track across the row, DB one middle column, and C(DA) was 8.20 fF
       against 5.05 fF for C(DB).
     - medium
     - Each device is built from two-finger units around its own drain, and
       every met2 track spans the whole row with the source track between
       the two drains.
     - Rows pair_drain_balance and pair_p_drain_balance (at most 5% of the
       mean) in ``signoff run signoff/sky130.toml``, -0.29% and -0.63% at
       worst.
   * - 16
     - Ring corner contacts broke licon.2 at 30 of 1000 inner heights (2.21
       or 2.215 um plus a multiple of 0.34 um), where the centred side
       contacts came within 0.165 um of a corner contact. ``navap prim
       diffpair --kit sky130 --w 1.55 --l 0.5`` failed both decks.
     - high
     - The top and bottom sides hold the corner contacts, and the side
       contacts keep one contact space clear of them.
     - ``test_corner_contacts_at_failing_heights`` and
       ``test_corner_contacts_every_height`` (700 heights at three ring
       widths), and the cells ``diffpair_n_w1p55_l0p5`` and
       ``guardring_n_w1p55_l0p5``, which pass drc in the signoff run of
       commit e6c5bc5.
   * - 17
     - Odd mirror ratios fell back silently to a row that is not common
       centroid. 1:3 was drawn O1 O1 R O1 by unit, with centres 3.04 um
       apart, and passed lvs and the ring check.
     - medium
     - The row is built by finger. Where two groups are odd, the larger
       gives one finger to each row end, so 1:3 is O1 O1 O1 R R O1 O1 O1.
       Three odd groups are refused.
     - ``test_odd_ratio_by_finger`` (1:3, 3:1, 1:1, 3:5, 1:2:3),
       ``test_odd_ratio_refused``, and the cells ``mirror_n_1to3_w4_l2``,
       ``mirror_n_3to5_w2_l1`` and ``mirror_n_1to1_w1p55_l0p5`` in the
       signoff run of commit e6c5bc5.
   * - 18
     - A PMOS primitive got a p-tap further ring, whose net had no label,
       and deep n-well under it joined NW to the n-well ring, which failed
       nwell.2a and lvs.
     - medium
     - The further ring follows the well. Around PMOS it is an n-tap ring
       in the primitive's n-well, joined to the primitive's own ring by a
       met1 strap, and deep n-well is refused. ``navap prim guardring
       --around`` picks the kind from the contents and refuses a
       contradicting ``--kind`` or ``--dnw``.
     - ``test_ring_follows_the_well``, ``test_pmos_with_deep_nwell_refused``
       and the command-line tests in ``tests/test_ringed.py``, and the cells
       ``guardring_p_w4_l1`` and ``guardring_p_w1p55_l0p5`` in the signoff
       run of commit e6c5bc5.
   * - 19
     - ABAB and AABB were accepted. In ABAB both B fingers pointed the same
       way.
     - medium
     - ``DiffPair`` refuses a row whose devices do not share one centre by
       finger or do not have as many fingers with the drain on the left as
       on the right, and names which.
     - ``test_pattern_not_centroid_refused``, ``test_drain_direction_refused``
       (both orders) and ``test_pattern_centroid_accepted``.
   * - 20
     - The ring and dummy check passed 19 of 67 broken layouts (corners that
       meet at a point, a ring without li, met1 or implant, a deleted n-well,
       an unlabelled ring, dummies that are floating, short, narrow, moved or
       only touching the diffusion, an unknown cell name) and failed a
       correct ring with a shared bar.
     - high
     - The tap is opened at the tap width with corner points kept apart, the
       ring is checked on li, met1, contacts, implant and well, its net must
       carry one label, every end dummy is judged on size, row, diffusion
       and terminals, and cells that hide devices fail (``doc/matched.rst``,
       Ring and dummy check).
     - ``test_case`` on the 20 cases of ``tests/cases/rings``; every built
       cell in ``make check-rings``.
   * - 21
     - A dummy in shared diffusion cannot have every terminal on the ring
       net, because its inner terminal is the neighbour's node.
     - high
     - A dummy takes its neighbour's node on both sides and its gate on the
       ring net. ``MosRow`` refuses any other dummy.
     - ``test_dummy_off_and_in_neighbours_node``; lvs of every cell.
   * - 22
     - Equal SA and SB sets cannot be reached in one row.
     - medium
     - The number of dummies is set from the simulated residue (about
       0.4 mV for both pairs). Two cross-coupled rows are not drawn yet.
     - pair_offset_corners and pair_p_offset_corners.

Review of the repair for diffusion-edge stress and wiring
---------------------------------------------------------

The repair above (two-finger units, diffusion through the dummies, our own
extraction with SA and SB, balanced array tracks) was given to one reviewer
who had no part in it. The reviewer built cells at other sizes in a copy of
the project, extracted them with ``navap.extract``, ran the benches at tt
with scratch scripts and one whole signoff run, and stopped at five faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - ``mirror_1to2`` met its 0.2% row only because two errors cancelled.
       At tt the stress alone gave -0.199% and the wire resistance alone
       +0.243%, the sum +0.044%. The wire error came from the source
       columns, each reaching its track through one via1, where the inner
       columns carry twice the current of the end ones, and from the
       reference current running along the gate line.
     - high
     - Tracks share the diffusion height, so every column reaches its track
       through as many via1 as fit. The pin of a diode-connected net sits on
       its drain track, so no current runs along the gate line. The mirror
       has two dummies at each end. Each effect is now held on its own.
     - ``test_mirror_effects_each_inside`` (stress alone at ``c``, wire
       resistance alone at ``rc``, both at most 0.2%), and
       mirror_ratio_corners with both. The effects now read -0.086% and
       +0.093% at tt. A 4 um by 2 um mirror still gives +0.26% at ``rc``
       alone. No row holds that size, so it is named in the closing note.
   * - L2
     - The default dummy count left a pair outside its row with no error.
       ``DiffPair(kit)`` had 2 dummies, so -1.55 mV (NMOS) and -5.27 mV
       (PMOS), and 0 dummies were accepted.
     - medium
     - The count defaults by polarity to the one the pair rows were met
       with (6 NMOS, 12 PMOS). A smaller count is still drawn when asked
       for, and the rows judge it.
     - ``test_dummies_set_the_offset``; pair_offset_corners and
       pair_p_offset_corners.
   * - L3
     - Patterns that are not common centroid are accepted. AABB and ABAB
       units build and show no offset from stress, and ``Mirror`` falls back
       to O1 O1 R O1 for 1:3.
     - medium
     - None in this change. These are findings 17 and 19, which the work
       on refusals mends.
     - Not covered yet.
   * - L4
     - An array with a group of one unit stayed unbalanced. ``R1:2s,R2:1s``
       extracted at ``rc`` gave +0.365% at tt, with no error.
     - medium
     - ``ResArray`` refuses a group of one unit beside groups with
       junctions.
     - ``test_single_unit_group_refused``.
   * - L5
     - The cell name did not carry the dummy count, so two different
       layouts shared ``DIFFPAIR_N_W4_L1_ABBA``.
     - low
     - The name ends in the dummy count (``DIFFPAIR_N_W4_L1_ABBA_D6``).
     - ``test_guardring_dnw`` and the committed views.

Review of the VCII change
-------------------------

The VCII design moved SKY130's AGND from about 1.1 V to 0.6 V, with a
flipped-voltage-follower Y stage and a PMOS-input folded-cascode Z buffer
(``doc/vcii.rst``). The change was given to one reviewer who had no part in
it, with the netlist, the bench, the design note, the study and the plan. The
reviewer ran the cell alone and two ``vcii`` cells in the all-pass with ideal
R1, R2 and C, and stopped at five faults. The all-pass figures below are
from those runs, with both VCIIs of one sizing and an ideal IREF.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The bias could rest at zero current. The PMOS cascode bias was made
       from nb, and nb came through a PMOS copy cascoded from that bias. A
       supply ramp with IREF drawn by a transistor sink stayed at 115 to
       130 uA against 340 uA at ss_cold, tt and ff_hot.
     - high
     - The reference diode and the branch into nb carry no cascode, so nb
       exists as soon as IREF draws current.
     - Row vcii_startup (supply ramp with a sink that is off at 0 V). The
       old bias gives a ratio of 0.34 to 0.38 in that bench, the new one
       1.00 at every corner.
   * - V2
     - THD of i_AP at fo with 20 uA peak is above 1%: 1.10% at tt, 2.66% at
       ss 125 C and 3.84% at ff 125 C. VCII2's Y input is nonlinear,
       because the Y current peak of 28 uA at fo takes the 50 uA shunt bias
       down to 22 uA.
     - high
     - None yet. VCII2 needs a shunt bias of 60 uA or more and a higher Y
       loop gain. This is left to the all-pass work and listed with the
       thd_20ua row.
     - thd_20ua (pending, the all-pass is not built).
   * - V3
     - Low-frequency gain outside 1 dB: -1.15 dB at ff 125 C with R and C
       low, -0.95 dB at ff 125 C and -0.81 dB at ss 125 C with nominal R.
       r_y + r_z of 122 Ohm against R2 of 1.95 kOhm is 12.5%.
     - high
     - None yet. The row vcii_ry_rz holds r_y + r_z to the 15 Ohm budget and
       is missed (33 to 135 Ohm). Listed with the gain rows.
     - vcii_ry_rz (missed), gain_min (pending).
   * - V4
     - fo cannot hold 5% with any one lag-cancelling capacitor. With 7 pF
       across R2 the fo error runs from +2.28% at ss_cold to -7.90% at
       ff 125 C with R and C low, a spread of 10.2 points against 10.
     - high
     - None yet. The spread of the path lags over corners must shrink,
       which needs higher bandwidth at 125 C (50 to 54 MHz now) and a
       smaller r_y. Listed with fo_track.
     - fo_track (pending).
   * - V5
     - The study reported THD from transients that had started in the
       zero-current state of V1 (59.5% at ss_cold, AGND 0.65 V).
     - medium
     - The study rejects any run whose supply current lies outside 300 to
       380 uA, and the sweep was run again after V1 was mended.
     - ``tests/test_study.py``; ``studies/vcii_results.txt`` as committed.

The reviewer did not check AGND moving by 50 mV, the supply at 1.62 or
1.98 V, or the figure table of the note against the bench.

Review of the repair for sizes, patterns and rings
--------------------------------------------------

The repair of findings 16 to 19 (ring corner contacts, patterns refused or
built by finger, rings that follow the well, every generator at several
sizes) was given to one reviewer who had no part in it. The reviewer built 12
further cells (mirrors at 1:5, 5:7 and 2:3:5, PMOS pairs and mirrors, and
``Ringed`` cells of both polarities) and ran signoff's drc, lvs, pex and lef
and the ring check on them, drew 9 command-line rings over their contents
through drc and lvs, swept p-tap and deep n-well rings through drc at seven
widths and ten heights, and tried 867 mirror ratios and twelve pair patterns
in Python. All of these passed except the cases below. The reviewer ran no
simulation and not the IHP kit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A cell with two PMOS rows in n-wells of their own, on bodies NW and
       NWB, got an n-tap ring whose n-well was one box over both, which
       failed lvs with NW shorted to NWB. ``--kind ptap`` was refused.
     - medium
     - The ring shares the n-well only when all the diffusion lies in one
       n-well. Otherwise it is a p-tap ring.
     - ``test_two_pmos_wells_get_a_ptap_ring``
   * - R2
     - ``Ringed(DiffPair(kit, ring=False))`` stopped with a KeyError. A row
       drawn without its own ring also has untied dummy gates, and a PMOS
       row has no n-well, so a ring around it failed drc and lvs.
     - low
     - ``DiffPair`` and ``Mirror`` refuse ``ring=False``, and ``Ringed``
       refuses anything but a transistor row, which also covers
       ``Ringed(ResArray)`` (an AttributeError before).
     - ``test_row_without_ring_refused``, ``test_ringed_takes_a_transistor_row``
   * - R3
     - ``--around`` with ``--dnw`` on a cell that already sits in deep
       n-well was refused for having n-well, which is not the reason.
     - low
     - Deep n-well in the contents is looked for first and named.
     - ``test_deep_nwell_contents_refused_with_reason``
   * - R4
     - A ``GuardRing`` of kind ntap with a well ring of its own broke
       nwell.1 at ring widths of 0.41 and 0.45 um and nwell.2a in holes
       below about 1.6 um. The command line no longer draws this ring.
     - low
     - Such a ring is refused below 0.48 um width (nwell.1 with difftap.10
       on both sides) and below a 1.63 um inner size (nwell.2a in the hole).
       A PMOS row's own ring now shares its n-well, as the row drew it.
     - ``test_own_well_ring_limits`` (just below and at each limit)

Review of the VCII redesign
---------------------------

The VCII+ was redesigned for AGND at 1.05 V (``doc/vcii.rst``): a
low-threshold PMOS follower held by a servo, 39/2.7 um NMOS copies, an
NMOS-input folded-cascode Z buffer with its Miller capacitor on the mirror
cascode's source, and each unit as its own instance. The change was given to
one reviewer who had no part in it, with the netlists, the benches, the limits
and the statement of the circuit. The reviewer ran ``signoff sim`` and own
decks on the schematic over the corners, with AGND at 1.0 and 1.1 V, the
supply at 1.62 and 1.98 V, start-up ramps, overloads and both loops of each
VCII+ inside the block, and stopped at five faults. The reviewer ran no
Monte Carlo, no noise and no supply or AGND steps.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - ``signoff sim ... allpass --corner tt_cold``: fo_track -100% and
       power -829 mW. The operating point put strips of R2 at about 117 V,
       where the kit's voltage term makes their resistance negative.
     - high
     - ``.nodeset`` of IIN, IOUT and VOUT at AGND in the all-pass decks. A
       first nodeset on Z1 and Y2 voided every run of the fault x2_short_z,
       which removes Z1, so only ports are set.
     - fo_track and power at tt_cold, and the fault x2_short_z, in the
       signoff run of ``doc/allpass.rst``
   * - W2
     - VCII2's Y loop inside the block, where Y2 sees Cc (5 pF) towards Z1,
       has 48.9 degrees at tt and 45.6 at ss_cold, and VCII1's Z loop 59.9
       degrees at ff_cold in the reviewer's deck. The vcii bench holds only
       2 pF on Y and 2.5 kOhm on Z.
     - medium
     - None yet. Seven VCII2 sizings (more gate capacitance, more follower
       current, a larger Miller capacitor, Cc of 6 pF) each broke the hot
       crossing's fo or THD or the other loop (``doc/allpass.rst``, Loops in
       the block). Both loops are now rows of the all-pass bench. In the
       signoff run the Z loop holds (62.6 degrees at ff_cold) and the Y loop
       misses (45.5 to 58.6 degrees).
     - allpass_y2_loop_pm (missed, listed), allpass_z1_loop_pm
   * - W3
     - ``vcii`` at ff 125 C with VDD 1.62 V and AGND 1.1 V at once: the
       servo output sits 0.11 V below the supply, its loop gain falls from
       36 to 6.6 dB, and r_y + r_z is 32.5 Ohm against 15 Ohm.
     - medium
     - None yet. Neither move alone misses, and no row moves both. A
       low-threshold NMOS level shifter would lower the servo output by
       about 0.2 V. Named in the closing note of the change.
     - not covered
   * - W4
     - The X outputs carry -2.4 to -3.2 uA of DC current at every corner,
       and IOUT -1.1 to -2.3 uA in the block, because the PMOS sources run at
       0.27 V and their reference diode at 1.11 V. With R3 that is 1.2 to
       2.0 mV at VOUT against 20 mV of signal.
     - medium
     - None yet. No row of the all-pass holds the DC current. It counts
       into the edge error of the shifter, which is not built.
     - not covered
   * - W5
     - THD at 40 uA is 1.5 to 20% (stretch row). The Z buffer clips at X1
       +145 mV into 2.5 kOhm, and VCII2's shunt and X copy cut off.
     - medium
     - None. The stretch row needs class-AB stages in VCII1's Z output and
       VCII2's Y stage, which the power row cannot carry at class A.
     - thd_40ua (stretch, missed)

The reviewer's passing cases were every vcii row at the 8 corners, with AGND
at 1.0 and 1.1 V and at 1.62 and 1.98 V at tt, ss -40 C and ff 125 C;
start-up with slow and fast supply ramps, IREF late or slow, and AGND before
or after VDD; steps of 40 to 200 uA into IIN with recovery within 1 us; and a
flat gain from 10 Hz to 100 kHz.

Review of the matched cells at every size
-----------------------------------------

After the sizes landed, the pair and mirror size cells were extracted with
their drawn SA and SB and simulated at tt, and the statement of work's
commands were run as typed. Two findings came out of it. Finding 27 was
taken up with the review, and finding 26 in the change that added the size
rows.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 26
     - No bench measures the size cells. With their SA and SB at tt, five of
       the seven mirror sizes miss 0.2% (``mirror_n_1to4_w6_l0p5``
       -0.646%, ``mirror_p_1to2_w4_l2`` +0.462%).
     - high
     - Every pair and mirror size is extracted with its SA and SB and
       measured at every corner by one deck per kind. The default dummy
       count is the least that keeps the stress spread within a kit limit,
       the column beside the dummies has every other cut, and the extraction
       no longer joins a dummy's two sides. Every size now meets its rows
       (``doc/matched.rst``, Size rows).
     - the 29 rows ``size_<cell>_offset``, ``size_<cell>_drain_balance`` and
       ``size_<cell>_ratio`` of ``signoff/sky130.sizes.toml`` at eight
       corners, the faults ``source_cuts`` and ``stress_spread``, and
       ``tests/test_size_rows.py``
   * - 27
     - ``navap prim diffpair --kit sky130 --w 4 --l 1 --fingers 4 --pattern
       ABBA --dummies 2`` was refused for its finger count, and
       ``navap.prims.DiffPair`` did not exist. Two dummies counted over the
       whole row gave -1.55 mV.
     - high
     - ``fingers`` counts each device's fingers and ``dummies`` the dummies
       at each end. ``navap.prims`` exports ``DiffPair`` and ``Mirror``.
       The command's cell ``DIFFPAIR_N_W4_L1_ABBA_D2`` is signed off.
     - ``tests/test_statement.py``, which runs the six commands and the
       Python lines as typed and holds the four that wait as strict expected
       failures, and the row ``size_diffpair_n_w4_l1_abba_d2_offset``

Review of the repair for the sizes
----------------------------------

The repair for finding 26 (default dummies from the stress spread, every
other cut beside the dummies, the dummies' off channels split in the
extraction) was worked by a reviewer who had no part in it, on a scratch
copy of the tree. With the default dummy count, 196 pairs (w 1.34 to 20 um,
l 0.26 to 8 um, four patterns, three finger counts, both polarities) were
run at all eight corners and 212 mirrors (14 ratios, eight sizes, both
polarities) at seven of them (not ``ss_hot_lowrc``), 48 pairs of long gates
at tt, ``ss_cold`` and ``ff_hot``, and ten mirrors each at 10 and 100 uA a
unit. Pairs were extracted at ``c`` and mirrors at ``rc`` with
``navap.extract``, and measured with the size decks. Every pair offset and
every NMOS mirror up to 8 um by 0.5 um met its row. DRC of KLayout's deck
was clean on two cells with halved columns. Magic's DRC and LVS were not run
in the review. The findings below come from the scripts of the review. The
fix of finding 28 was measured with a script adapted from them on 98 PMOS
mirrors (ten ratios at ten sizes, two refused for their track count) and 50
NMOS mirrors at the former NMOS limit of 0.007/um, at tt, ``ss_cold`` and
``ff_cold``. None of these scripts is committed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 28
     - PMOS mirrors of wide, short fingers miss 0.2% from stress alone:
       ``Mirror(kit, ratio='1:5', w_um=8.0, l_um=0.5, polarity='pmos')``
       +0.201% at tt and +0.232% at ``ff_cold``, ``1:16`` +0.274% at
       ``ss_cold``. Near weak inversion the ratio moves by 31% to 46% per
       1/um of spread, against 14.8% for the sizes the limit was set from.
     - high
     - The kit's limits are now 0.0025/um for PMOS mirrors and 0.005/um for
       NMOS mirrors, set from the widest sizes of ``studies/stress.py``.
       The 98 PMOS mirrors then read at most +0.163%, apart from finding
       29, and the NMOS ones at most -0.147% at the former limit.
     - the row ``size_mirror_p_1to5_w8_l0p5_ratio`` of a new size cell, and
       ``studies/stress_results.txt``
   * - 29
     - ``Mirror(kit, ratio='1:16', w_um=1.5, l_um=4.0)`` reads +0.432% at
       tt (PMOS +0.280%). At ``c`` it reads -0.015%, so the error is the
       IR drop along 200 um of met2 tracks 0.37 um high, which halved cuts
       do not reach. ``ratio='1:16', w_um=10.0, l_um=8.0`` misses only at
       ``ss_cold`` (+0.238%) and was not traced.
     - high
     - None in this change. A long, narrow row needs a source strap on a
       higher metal, which the generator does not draw yet.
     - ``test_long_narrow_mirror_ratio``, a listed miss
   * - 30
     - ABBA pairs of 8 to 12 um gates and 1.34 to 3 um fingers miss the 5%
       drain balance (``DiffPair(kit, w_um=1.34, l_um=8.0)`` -5.24%). C(DB)
       exceeds C(DA) by about 0.75 fF whatever the dummy count, and
       ABABBABA at the same sizes reads -2.1% to -3.3%.
     - high
     - None in this change. The coupling that grows on DB was not traced.
     - ``test_long_gate_pair_drain_balance``, a listed miss
   * - 31
     - At 10 uA a unit, below the rows' bias, three PMOS mirrors read
       +0.205% to +0.238% at ``ss_cold`` (limit then 0.0065/um).
     - medium
     - The rows hold the block's bias of 40 uA a unit. The tighter PMOS
       limit of finding 28 was not run at 10 uA.
     - not covered
   * - 32
     - In mirrors of 1.34 um by 0.26 um fingers the outermost dummy keeps
       one node, because Magic folds the edge column into it and its only
       resistor (7.6 Ohm) runs to the inner side.
     - low
     - None. The node has no other resistor, so no current can pass the
       dummy through it. A node with resistors on one side only is left as
       it is.
     - ``test_one_sided_dummy_kept``
   * - 33
     - ``Mirror(kit, ratio='1:32', w_um=2.0, l_um=0.26, polarity='pmos')``
       takes 31 dummies at each end for 66 active fingers, and 52 under the
       tighter limit of finding 28.
     - low
     - None. The dummies hold the row, and a user who wants less area gives
       ``dummies=``. The default stops with an error above 64.
     - ``test_default_dummies_least_within_the_spread``

Findings on the all-pass documents
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 34
     - 2 pF on VOUT oscillates at ff -40 C. 10 pF on IIN peaks the gain at
       1.36 dB. fo_track and thd_20ua were quoted with resistors at 27 C.
     - medium
     - ``doc/allpass.rst`` states them.
     - uncommitted decks; the crossing bench
