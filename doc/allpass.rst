All-pass filter (allpass)
=========================

The ``allpass`` cell is the first-order current-mode all-pass of the
quadrature phase shifter, built from two VCII+ cells. VCII1 takes the input
current at Y and copies it into X1, which drives R1 parallel to C, and into
X2, which drives IOUT. Its Z buffers X1 and drives R2 into the Y of VCII2, a
virtual ground at AGND, whose X also drives IOUT. With R1 = 2 R2 the output
current is H(s) = (1 - s C R1)/(1 + s C R1) times the input, so the phase
crosses -90 degrees at fo = 1/(2 pi R1 C) = 636.6 kHz with unit gain.
The Z of VCII2 buffers IOUT onto VOUT, so with R3N strapped to AGND the block
also gives VOUT - AGND = R3 i_AP.

``Allpass`` in ``navap/blocks/allpass.py`` writes the SPICE view of the block
and of every cell under it. Only the schematic exists on SKY130. The layout is
not drawn yet, so every figure below is of the schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - IIN
     - current input, the Y of VCII1, held at AGND; up to 2 pF from the source
   * - IOUT
     - current output, held by the next stage; 0 V source at AGND in the benches
   * - R3N
     - far end of R3 from IOUT: open for current mode, strapped to AGND for the transimpedance output
   * - VOUT
     - voltage output, Z of VCII2, follows IOUT; drives only a small capacitive load, such as the comparator's input
   * - AGND
     - analog ground, 1.05 V
   * - IREF
     - 10 uA drawn out of the cell, copied once into each VCII
   * - VDD, VSS
     - 1.8 V and 0 V

Every figure on this page is taken with VOUT unloaded and with at most 2 pF
on IIN. Two decks run with ``signoff sim`` on the schematic on 2026-12-26, not
committed, show where the two port limits come from:

- A 10 uA step into IIN in transimpedance, with 2 pF on IIN and a capacitor
  from VOUT to ground, VOUT peak to peak from 1.5 to 2 us. With 1 pF VOUT
  settles at every corner. With 2 pF it oscillates at ff -40 C, 60 mV peak to
  peak.
- The AC sweep of ``benches/allpass.sp`` with 10 pF on IIN. The gain from
  10 kHz to 10 MHz peaks at +1.36 dB at ff 125 C, past the 1 dB of gain_max,
  and at +0.63 dB at tt.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Contents
   * - xvcii1
     - ``vcii``
     - VCII1, two X copies (``doc/vcii.rst``)
   * - xvcii2
     - ``vcii_1x``
     - VCII2, the same circuit with one X copy and 400 um2 of gate capacitance on its mirror gates (80 um2 in VCII1), because its Y sees Cc towards Z1
   * - xr12
     - ``rarray``
     - R1 = 4 and R2 = 2 units of 1.25 kOhm res_xhigh_po, interleaved in common centroid (``doc/rarray.rst``)
   * - xr3
     - ``r3``
     - R3 = 1 kOhm, one unit of the same material
   * - xc
     - ``carray``
     - C = 50 and Cc = 5 units of 1 pF cap_mim_m3_1 (``CapArray``, SPICE view only); C from X1 to AGND, Cc across R2 with its bottom plate on Z1
   * - xmpin ... xmnref2
     - kit MOS
     - IREF splitter: one PMOS diode and copy, one NMOS diode and two copies into iref1 and iref2

Cc sets a lead of Cc/(2 C) that cancels the typical lag of the VCII paths
(the architecture, section Non-ideal model). No ideal element is
inside the block.

In the signoff runs, R1 and R2 are the extracted ``rarray`` layout, not the
netlist's own copy: signoff's cell file holds the extracted ``rarray`` ahead of
the all-pass netlist, and ngspice takes that one. A change to the netlist's
copy of the array (R2's strips 1.2 times as long) left every figure at tt
unchanged, which is why the fault ``r2_units`` builds R2 as an array of its own.

Variants
--------

signoff's corner runs hold every resistor at its 27 C value, because ngspice
drops the body TC of res_xhigh_po (``navap:tool:sky130/res_tc``). Two variants
therefore carry strips drawn to the model card's value at the crossing
temperature, computed by ``navap.analysis.polyres``:

.. list-table::
   :header-rows: 1

   * - Cell
     - Strips drawn for
     - R1 at its corner
     - Held at
   * - ``allpass_hot``
     - 125 C, low R
     - 3405.9 Ohm at ss_hot_lowrc
     - ss_hot_lowrc
   * - ``allpass_cold``
     - -40 C, high R
     - 6849.8 Ohm at ss_cold
     - ss_cold

Each uses its own ``rarray_hot`` or ``rarray_cold`` and ``r3_hot`` or
``r3_cold``. These arrays have no layout yet, so they are simulated as
written.

Benches
-------

``benches/allpass.sp`` is one deck for every row of the block. It runs from
the operating point with one thread, ``noopiter`` and Gear integration. Three
measures keep ngspice away from the voltage range in which the kit's voltage
term turns a res_xhigh_po strip's resistance negative, because a run that
steps there settles on that branch:

- ``noopiter``. Without it, mismatch sample 21 of an earlier sizing stopped on
  the first Newton step with an out-of-range power in the body expression.
- ``.nodeset`` of IIN, IOUT and VOUT at AGND. Without it, the operating point
  at tt_cold came out with strips of R2 at about 117 V and a supply power of
  -829 mW. Inner nets are left out, because the fault x2_short_z removes Z1.
- Gear integration. With the trapezoidal rule one 40 uA case at tt ended
  with Y2 at -18 V.

A mismatch sample feeds only gain_lf_mismatch, so the deck reads
``MC_MM_SWITCH`` (``.csparam``) and skips the transients in a sample. A sample
took 7 s against about 70 s for a whole run at tt_cold, each alone on one
thread.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is taken
   * - power_mw
     - VDD current at the operating point
   * - r1_ohm, c_pf
     - real part of the impedance of a second ``rarray`` R1 and susceptance of a second ``carray`` C at 10 kHz, in the same deck
   * - fo_hz, fo_track_pct
     - -90 degree crossing of i(IOUT)/i(IIN), AC 10 kHz to 10 MHz at 100 points a decade, against 1/(2 pi R1 C); the worse of 0 and 2 pF on IIN. fo_hz = 0 and fo_track_pct = -100 where the phase does not cross in band
   * - gain_max_db, gain_min_db
     - highest and lowest gain over the same sweep, worse of 0 and 2 pF
   * - gain_lf_db
     - gain at 10 kHz, the one further from 0 dB of 0 and 2 pF
   * - load200_*
     - the same with 200 Ohm between IOUT and the 0 V source, printed and held by no row
   * - thd20_pct, thd40_pct
     - 20 and 40 uA peak at 636.6 kHz, 2.5 periods from the operating point; harmonics 1 to 9 of the last period by direct sums on 128 points a period with the period's mean removed; the largest of current mode and transimpedance at 0 and 2 pF (``benches/allpass_thd.inc``)
   * - iin2pf_ring_pct
     - 10 uA step into IIN in transimpedance with 0 and 2 pF; peak difference of VOUT between the two runs from 1.5 to 2 us, in % of the step
   * - iin2pf_tail_pct
     - the 2 pF run's own peak deviation from its 2 us value over the same window, printed only

The ringing figure is a difference of two runs because the filter's own
answer to a step, 1 - 2 exp(-t/(R1 C)), is still 0.5% to 2% of the step at
1.5 us (iin2pf_tail_pct below), which would hide any ringing from the 2 pF.
The THD sums are compared with a hand value in ``tests/test_allpass_bench.py``
(a sine with 1.118% of harmonics, and cases at 0.98% and 1.02%).

``benches/crossing.sp`` holds ``allpass_hot`` and ``allpass_cold`` in one deck
with their own R1 and ``carray``, and prints hot_fo_track_pct and
cold_fo_track_pct, each the worse of 0 and 2 pF on IIN.

``benches/allpass_loops.sp`` builds the all-pass a second time from its two
cores and opens VCII2's Y loop at its mirror gates and VCII1's Z loop at its
inverting input, as ``benches/vcii.sp`` opens them, and prints
y2_loop_pm_deg and z1_loop_pm_deg. It holds the block itself, idle, because a
row about ``allpass`` needs a bench that holds it. The loops were first part
of ``benches/allpass.sp``, where the second copy doubled the time of every
transient.

``benches/allpass_thd.sp`` runs the same THD block at 20 uA only, for the
rows that move AGND or the supply. It takes AGND from the row's ``at``
setting and sets none of its own, because a ``.param`` in the deck comes after
signoff's and would override it.

Figures per corner
------------------

From ``signoff run signoff/sky130.toml`` of 2026-12-25 on the tree of the
commit that adds the VCII+ redesign (``build/signoff/sky130/spec/allpass/*/run.log``),
with the VCII+ of ``doc/vcii.rst``, AGND at 1.05 V and Cc of 5 pF. Gains are
of i(IOUT)/i(IIN). These runs hold R1, R2 and R3 at their 27 C values
(Variants), so the worst fo tracking and THD are those of the crossings below,
not of this table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power mW
     - fo track %
     - Gain max dB
     - Gain min dB
     - THD 20 uA %
     - THD 40 uA %
     - Y2 loop deg
     - Z1 loop deg
     - Ring %
   * - tt
     - 1.289
     - +0.76
     - -0.020
     - -0.555
     - 0.27
     - 9.0
     - 48.9
     - 68.3
     - 0.00004
   * - tt -40
     - 1.265
     - +1.31
     - -0.017
     - -0.616
     - 0.24
     - 10.7
     - 48.2
     - 64.3
     - 0.00003
   * - tt 125
     - 1.314
     - -0.30
     - -0.049
     - -0.554
     - 0.37
     - 6.7
     - 53.1
     - 69.0
     - 0.00005
   * - ss -40
     - 1.260
     - +2.09
     - -0.017
     - -0.682
     - 0.17
     - 1.5
     - 45.5
     - 65.5
     - 0.00006
   * - ss 125
     - 1.310
     - +0.78
     - -0.050
     - -0.682
     - 0.28
     - 1.9
     - 49.9
     - 67.6
     - 0.00012
   * - ff -40
     - 1.269
     - +0.17
     - -0.018
     - -0.504
     - 0.33
     - 19.9
     - 51.8
     - 62.6
     - 0.00001
   * - ff 125
     - 1.319
     - -1.89
     - -0.051
     - -0.374
     - 0.49
     - 15.1
     - 57.1
     - 69.2
     - 0.00001
   * - ss 125 low RC
     - 1.310
     - -2.02
     - -0.052
     - -0.385
     - 0.53
     - 15.5
     - 58.6
     - 67.1
     - 0.00001

fo at tt is 634.0 kHz. With 200 Ohm on IOUT the gain at 10 kHz moves by
0.001 dB or less at every corner (load200 figures of the same runs). The 40
mismatch samples at tt give a gain at 10 kHz of -0.041 dB mean with a sigma
of 0.079 dB, so mean minus and plus 3 sigma are -0.280 and +0.197 dB.

AGND and supply
---------------

THD at 20 uA from ``benches/allpass_thd.sp`` in the same run, the worst of
current mode and transimpedance at 0 and 2 pF, in %:

.. list-table::
   :header-rows: 1

   * - Corner
     - AGND 1.0 V
     - 1.05 V
     - 1.1 V
   * - tt
     - 0.27
     - 0.27
     - 0.26
   * - tt -40
     - 0.25
     - 0.24
     - 0.24
   * - tt 125
     - 0.37
     - 0.37
     - 0.37
   * - ss -40
     - 0.18
     - 0.17
     - 0.17
   * - ss 125
     - 0.28
     - 0.28
     - 0.28
   * - ff -40
     - 0.34
     - 0.33
     - 0.32
   * - ff 125
     - 0.50
     - 0.49
     - 0.49
   * - ss 125 low RC
     - 0.54
     - 0.53
     - 0.53

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD 1.62 V
     - 1.8 V
     - 1.98 V
   * - tt
     - 0.27
     - 0.27
     - 0.26
   * - ss -40
     - 0.18
     - 0.17
     - 0.17
   * - ff 125
     - 0.45
     - 0.49
     - 0.50

The ff 125 C case at 1.62 V is the statement's crossing of fast and hot at
low supply (row allpass_thd_fast_hot_low_supply).

Crossings
---------

From the same run (``build/signoff/sky130/spec/crossing/*/run.log``):

.. list-table::
   :header-rows: 1

   * - Variant
     - Corner
     - fo track %
   * - ``allpass_hot``
     - ss_hot_lowrc
     - -3.94
   * - ``allpass_cold``
     - ss_cold
     - +2.57

Cc moves both crossings the same way, by about 1.1 points a pF, so 5 pF
puts the pair near the middle of the 5% window. THD at 20 uA at the hot
crossing is 0.67% (``studies/vcii_results.txt``), which the crossing bench does
not measure.

Loops in the block
------------------

``benches/allpass_loops.sp`` opens VCII2's Y loop and VCII1's Z loop in the
block. VCII1's Z loop holds 62.6 degrees or more. VCII2's Y loop
misses at every corner, 45.5 degrees at ss_cold, because Y2 sees Cc towards
Z1, 5 pF against the 2 pF of the vcii bench, and its mirror gates carry one
copy fewer. The reviewer's deck showed a peak of 1.6 dB near 34 MHz in the
response from Y2 to IOUT, above the band, and the step ringing row stays at
0.00012% or less. Seven sizings of VCII2 were tried
on ``allpass_hot`` with a copy of the all-pass deck that held the loops then,
with the strips of the hot variant, at ss_hot_lowrc, tt, ss_cold and ff_cold:

.. list-table::
   :header-rows: 1

   * - VCII2 change (Miller MiM side, Cc)
     - Y2 loop, lowest deg
     - Z1 loop, lowest deg
     - hot fo track %
     - hot THD %
   * - gate capacitor 400 um2 (13 um, 5 pF)
     - 63.3
     - 63.5
     - -6.67
     - 1.26
   * - 12 follower units (13 um, 5 pF)
     - 54.0
     - 55.8
     - -4.30
     - 0.76
   * - 16 follower units (13 um, 5 pF)
     - 58.4
     - 50.1
     - -4.51
     - 0.90
   * - 12 follower units, gate 180 um2 (13 um, 5 pF)
     - 60.3
     - 57.5
     - -5.14
     - 0.95
   * - 14 follower units, gate 120 um2 (13 um, 5 pF)
     - 59.1
     - 53.7
     - -4.75
     - 0.91
   * - 12 follower units, gate 180 um2 (14 um, 6 pF)
     - 57.1
     - 61.8
     - -4.37
     - 0.95
   * - 12 follower units, gate 180 um2 (13 um, 6 pF)
     - 57.0
     - 59.1
     - -4.17
     - 0.96

A slower Y2 loop lags at the hot crossing, where fo is 1 MHz, and a faster
one leaves VCII1's Z loop less margin, because Z1 drives Cc into Y2. No sizing
held all four, so the cell keeps the sizing of VCII1 and the row
allpass_y2_loop_pm stays listed.

Transfer model
--------------

``studies/transfer.py`` compares the sympy H(s) of ``navap.analysis.transfer``
with the ngspice AC of the all-pass at tt from 10 kHz to 10 MHz
(``studies/transfer_results.txt``, plot ``doc/transfer_model.png``), with the
VCII terms measured per frequency on both cells seated as in the all-pass.

.. list-table::
   :header-rows: 1

   * - Model
     - Worst dB
     - Worst degrees
     - Target 0.1 dB and 1 degree
   * - every term per frequency
     - -0.0026 at 4.22 MHz
     - +0.009 at 668 kHz
     - met
   * - one pole or one inductor per term, fitted at 1 MHz
     - -0.190 at 10 MHz
     - +0.254 at 10 MHz
     - missed
   * - per frequency, Cc left out
     - +0.81 at 4.47 MHz
     - -3.08 at 10 MHz
     - missed
   * - ideal
     - +0.55 at 10 MHz
     - +13.7 at 10 MHz
     - missed

The one-pole fit met the target with the earlier VCII+ (-0.095 dB). The new
cell's paths are not single poles above a few MHz, so only the per-frequency
model holds.

Margins
-------

Each row's worst figure over the corners against its limit, from the run
above. fo_track and thd_20ua take the figures of the crossings (Crossings).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Margin
   * - fo_typ
     - 572.9 to 700.3 kHz at tt
     - 634.0 kHz
     - 61.1 kHz
   * - fo_track
     - within 5%
     - -3.94% at the hot crossing, +2.57% at the cold one
     - 1.06 points
   * - gain_max
     - at most 1 dB
     - -0.017 dB at tt_cold
     - 1.02 dB
   * - gain_min
     - at least -1 dB
     - -0.683 dB at ss_cold
     - 0.32 dB
   * - gain_lf_mismatch
     - at most 0.5 dB at 3 sigma
     - 0.28 dB
     - 0.22 dB
   * - thd_20ua
     - at most 1%
     - 0.67% at the hot crossing
     - 0.33 points
   * - power
     - at most 1.5 mW
     - 1.319 mW at ff_hot
     - 0.181 mW
   * - thd_40ua (stretch)
     - at most 1%
     - 19.9% at ff_cold
     - missed at every corner
   * - allpass_fo_track_hot_low_rc
     - within 5% at ss_hot_lowrc
     - -2.02%, resistors at their 27 C values
     - 2.98 points
   * - allpass_iin_2pf_settle
     - at most 1%
     - 0.0001% at ss_hot
     - 1.0 point
   * - allpass_hot_fo_track
     - within 5% at ss_hot_lowrc
     - -3.94%
     - 1.06 points
   * - allpass_cold_fo_track
     - within 5% at ss_cold
     - +2.57%
     - 2.43 points
   * - allpass_y2_loop_pm
     - at least 60 degrees
     - 45.5 at ss_cold
     - missed at every corner
   * - allpass_z1_loop_pm
     - at least 60 degrees
     - 62.6 at ff_cold
     - 2.6 degrees
   * - allpass_thd_fast_hot_low_supply
     - at most 1% at ff_hot, 1.62 V
     - 0.45%
     - 0.55 points
   * - allpass_thd_agnd
     - at most 1%, AGND 1.0 and 1.1 V
     - 0.54% at ss_hot_lowrc, 1.0 V
     - 0.46 points
   * - allpass_thd_supply
     - at most 1%, 1.62 and 1.98 V
     - 0.50% at ff_hot, 1.98 V
     - 0.50 points

THD at 40 uA is limited by cut-off: VCII2's shunt and X copy and VCII1's Z
output device (``doc/vcii.rst``, Open points). One run of that case at
tt_cold gave 77% in an earlier signoff run, and the same deck run again gave
10.7%; the overload is sensitive to the solver's path.

Faults
------

Each is a patch in ``tests/faults/`` that signoff plants in a copy of the
project, on the schematic until the block is laid out:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Row
   * - r2_units
     - R2 built from two units of 1.5 kOhm in an array of its own, 2.4 units
     - gain_min
   * - x_mirror
     - every unit of VCII1's X1 copy 1.2 times as wide
     - gain_max
   * - x2_short_z
     - X2 shorted to Z in VCII1
     - fo_typ

In the signoff run above the faults check caught all three, with the ring and
dummy faults of the primitives (6 of 6 items). r2_units is judged now that
gain_min holds at every corner.

Run time
--------

``.ci/run`` on a clean clone of commit 7cb0b98 on 2 cores (``taskset -c 2,3``)
took 1190 s, of which signoff took 1143 s (spec 689 s, faults 453 s). Run
folders and their seconds, from the times of each run's deck and log:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds summed
   * - allpass, 8 corners
     - 8
     - 358
   * - allpass, 40 mismatch samples
     - 40
     - 347
   * - allpass_loops
     - 8
     - 97
   * - allpass_thd
     - 22
     - 110
   * - vcii, 8 corners and 40 samples
     - 48
     - 370
   * - crossing
     - 2
     - 15
   * - faults r2_units and x_mirror (all-pass, 8 corners each)
     - 16
     - 771
   * - fault x2_short_z
     - 1
     - 61

Two runs share the two cores, so a run's seconds here are up to twice its
time alone. At commit ad2d4d8, with the loop copy still inside
``benches/allpass.sp``, the same run took 2574 s.
