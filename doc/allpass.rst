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
     - current input, the Y of VCII1, held at AGND
   * - IOUT
     - current output, held by the next stage; 0 V source at AGND in the benches
   * - R3N
     - far end of R3 from IOUT: open for current mode, strapped to AGND for the transimpedance output
   * - VOUT
     - voltage output, Z of VCII2, follows IOUT
   * - AGND
     - analog ground, 1.05 V
   * - IREF
     - 10 uA drawn out of the cell, copied once into each VCII
   * - VDD, VSS
     - 1.8 V and 0 V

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
``MC_MM_SWITCH`` (``.csparam``) and skips the transients and the loop runs in
a sample. This takes a sample from about 70 s to 7 s.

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
   * - y2_loop_pm_deg, z1_loop_pm_deg
     - phase margins of VCII2's Y loop and VCII1's Z loop in a second all-pass built from the two cores, opened as in ``benches/vcii.sp`` (double injection at the mirror gates and at the Z amplifier's inverting input)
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

``benches/allpass_thd.sp`` runs the same THD block at 20 uA only, for the
rows that move AGND or the supply. It takes AGND from the row's ``at``
setting and sets none of its own, because a ``.param`` in the deck comes after
signoff's and would override it.

Figures per corner
------------------

From ``signoff run signoff/sky130.toml`` of 2026-12-25 on the tree of the
commit that adds this page (``build/signoff/sky130/spec/allpass/*/run.log``).
Gains are of i(IOUT)/i(IIN).

.. list-table::
   :header-rows: 1

   * - Corner
     - Power mW
     - R1 Ohm
     - C pF
     - fo kHz
     - fo track %
     - Gain max dB
     - Gain min dB
     - Gain 10 kHz dB
     - THD 20 uA %
     - THD 40 uA %
     - Ring %
     - Tail %
   * - tt
     - 1.121
     - 5060.2
     - 50.00
     - 633.3
     - +0.67
     - -0.388
     - -0.739
     - -0.388
     - 1.11
     - 9.67
     - 0.0002
     - 0.49
   * - tt_cold
     - 1.102
     - 5059.1
     - 50.00
     - 643.8
     - +2.32
     - -0.260
     - -0.889
     - -0.260
     - 0.47
     - 8.63
     - 0.0001
     - 0.49
   * - tt_hot
     - 1.143
     - 5052.9
     - 50.00
     - 612.6
     - -2.76
     - -0.261
     - -0.794
     - -0.794
     - 3.04
     - 11.39
     - 0.0003
     - 0.46
   * - ss_cold
     - 1.101
     - 5811.3
     - 56.22
     - 503.7
     - +3.40
     - -0.216
     - -1.022
     - -0.216
     - 0.23
     - 2.81
     - 0.0003
     - 1.64
   * - ss_hot
     - 1.141
     - 5804.3
     - 56.22
     - 485.0
     - -0.56
     - -0.421
     - -0.700
     - -0.676
     - 1.54
     - 7.18
     - 0.0008
     - 1.55
   * - ff_cold
     - 1.102
     - 4306.9
     - 44.12
     - 843.5
     - +0.71
     - -0.328
     - -0.699
     - -0.328
     - 0.97
     - 16.25
     - 0.00002
     - 0.08
   * - ff_hot
     - 1.145
     - 4301.5
     - 44.12
     - 788.2
     - -6.01
     - -0.033
     - -1.008
     - -1.008
     - 5.61
     - 16.87
     - 0.00006
     - 0.07
   * - ss_hot_lowrc
     - 1.141
     - 4301.5
     - 44.12
     - 800.9
     - -4.50
     - -0.051
     - -0.829
     - -0.829
     - 4.09
     - 16.48
     - 0.00005
     - 0.07

With 200 Ohm on IOUT the gain at 10 kHz moves by 0.008 dB or less and fo by
0.11% or less at every corner (load200 figures of the same runs).

The 40 mismatch samples at tt give a gain at 10 kHz of -0.381 dB mean with a
sigma of 0.065 dB, so mean minus and plus 3 sigma are -0.574 and -0.187 dB.

Crossings
---------

From the same run (``build/signoff/sky130/spec/crossing/*/run.log``):

.. list-table::
   :header-rows: 1

   * - Variant
     - Corner
     - R1 Ohm
     - fo kHz
     - fo track %
   * - ``allpass_hot``
     - ss_hot_lowrc
     - 3405.9
     - 978.4
     - -7.63
   * - ``allpass_cold``
     - ss_cold
     - 6849.8
     - 430.1
     - +4.07

The hot crossing misses the 5% of the row. Cc moves both crossings the same
way, so it cannot close the spread. ``signoff sim signoff/sky130.toml crossing``
in copies of the project with CC_UNITS changed gave:

.. list-table::
   :header-rows: 1

   * - Cc pF
     - Hot, ss_hot_lowrc %
     - Cold, ss_cold %
   * - 5
     - -9.36
     - +1.83
   * - 7
     - -7.63
     - +4.07
   * - 9
     - -5.78
     - +6.47
   * - 11
     - -3.81
     - +9.05

The hot crossing needs Cc of about 9.8 pF and the cold one at most 7.8 pF, so
no value holds both. The spread of 11.7 points comes from the VCII as sized:
r_y + r_z in series with R2 is 102 Ohm at ss 125 C against 36 Ohm at ss -40 C
(the ``vcii_ry_rz`` row, 15 Ohm), and R2 of the hot variant is only 1.7 kOhm,
so this term alone lowers the hot fo by about 3% (half of 102/1703) and the
cold one by about 0.5%. The rest is the lag of the VCII paths, whose poles sit
near 50 MHz at the hot corners (``vcii_beta_bw``, ``vcii_alpha_bw``) against
the 100 MHz of the architecture's budget, at the highest fo. The circuit change
that closes it is the VCII redesign of the next step (r_y + r_z and faster
paths). Cc stays at 7 pF, where the main block holds fo_track at 7 of 8 corners.

Transfer model
--------------

``studies/transfer.py`` compares the sympy H(s) of ``navap.analysis.transfer``
with the ngspice AC of the all-pass at tt from 10 kHz to 10 MHz
(``studies/transfer_results.txt``, plot ``doc/transfer_model.png``). The VCII
terms (beta1, eta1, alpha1, r_z1, r_x1, beta2, r_y2) are measured per
frequency on both cells seated as in the all-pass, not on ``benches/vcii.sp``,
because r_y2 there is 50.4 Ohm against 55 Ohm in the cell's own bench.

.. list-table::
   :header-rows: 1

   * - Model
     - Worst dB
     - Worst degrees
     - Target 0.1 dB and 1 degree
   * - every term per frequency
     - -0.0028 at 4.22 MHz
     - +0.009 at 668 kHz
     - met
   * - one pole or one inductor per term, fitted at 1 MHz
     - -0.0945 at 10 MHz
     - +0.350 at 10 MHz
     - met
   * - per frequency, Cc left out
     - +1.09 at 4.47 MHz
     - -5.64 at 10 MHz
     - missed
   * - ideal
     - +0.73 at 9.44 MHz
     - +8.38 at 10 MHz
     - missed

Margins
-------

Each row's worst figure over the corners against its limit, from the run
above. A negative margin is a miss.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Margin
     - State
   * - fo_typ
     - 572.9 to 700.3 kHz at tt
     - 633.3 kHz
     - 60.4 kHz
     - met on the schematic
   * - fo_track
     - within 5%
     - -6.01% at ff_hot
     - -1.01 points
     - missed
   * - gain_max
     - at most 1 dB
     - -0.033 dB at ff_hot
     - 1.03 dB
     - met on the schematic
   * - gain_min
     - at least -1 dB
     - -1.022 dB at ss_cold
     - -0.022 dB
     - missed (also ff_hot)
   * - gain_lf_mismatch
     - at most 0.5 dB at 3 sigma
     - 0.19 dB
     - 0.31 dB
     - met on the schematic
   * - thd_20ua
     - at most 1%
     - 5.61% at ff_hot
     - -4.61 points
     - missed at 5 of 8 corners
   * - power
     - at most 1.5 mW
     - 1.145 mW at ff_hot
     - 0.355 mW
     - met on the schematic
   * - thd_40ua (stretch)
     - at most 1%
     - 16.87% at ff_hot
     - -15.87 points
     - missed at every corner
   * - allpass_fo_track_hot_low_rc
     - within 5% at ss_hot_lowrc
     - -4.50%
     - 0.50 points
     - met on the schematic
   * - allpass_iin_2pf_settle
     - at most 1%
     - 0.0008% at ss_hot
     - 0.999 points
     - met on the schematic
   * - allpass_hot_fo_track
     - within 5% at ss_hot_lowrc
     - -7.63%
     - -2.63 points
     - missed
   * - allpass_cold_fo_track
     - within 5% at ss_cold
     - +4.07%
     - 0.93 points
     - met on the schematic

THD, the gain at ff_hot and fo_track at ff_hot miss for the reasons that the
VCII page lists under Open points: VCII2's shunt bias at the Y current peak
and r_y + r_z. The gain at ss_cold misses at 10 MHz, the top of the sweep,
with 0 pF on IIN (-0.79 dB at 1 MHz, from a rerun of that corner's deck).

Faults
------

Each is a patch in ``tests/faults/`` that signoff plants in a copy of the
project, on the schematic until the block is laid out. Each was also planted
once in a copy and simulated at tt with ``signoff sim``:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Row
     - At tt
   * - r2_units
     - R2 built from two units of 1.5 kOhm in an array of its own, 2.4 units
     - gain_min
     - -3.78 dB
   * - x_mirror
     - every device of VCII1's X1 copy 1.2 times as wide per finger
     - gain_max
     - +2.60 dB
   * - x2_short_z
     - X2 shorted to Z in VCII1
     - fo_typ
     - 0 Hz, no crossing in band

In the signoff run above, the faults check caught x_mirror and x2_short_z.
It did not judge r2_units, because gain_min already misses on the schematic
at ss_cold and ff_hot, so a catch cannot be told from the clean figure; it
stays on the pending list until gain_min is met.

Run time
--------

One run of ``benches/allpass.sp`` takes 26 to 28 s on one thread at tt, and
``benches/crossing.sp`` about 10 s. The spec group of the whole signoff run
took 298 s on 6 cores in the run above.
