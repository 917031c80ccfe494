VCII+ (vcii)
============

The ``vcii`` cell is the plus-type second-generation voltage conveyor of the
all-pass filter. A current into Y is held at AGND by a flipped voltage
follower, and the current that the follower's shunt device sinks is copied by
matched, cascoded NMOS devices into X1 and X2. A folded-cascode two-stage
amplifier in unity gain buffers X1 to Z. Every bias is a copy of the 10 uA at
IREF. The cell is written by ``Vcii`` in ``navap/blocks/vcii.py`` from a
kit-independent topology and the per-kit sizing table
``navap/blocks/vcii.toml``. Only SKY130 is sized, and only the SPICE view
exists, because the layout is not drawn yet.

Current into Y gives current into X1 and X2 of the same sign, so
beta = i(X1)/i(Y) and eta = i(X2)/i(Y) are +1, and alpha = v(Z)/v(X1) is +1.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - Y
     - current input, held at AGND
   * - X1, X2
     - current outputs, cascoded on both sides
   * - Z
     - voltage output, follows X1
   * - AGND
     - analog ground, 0.6 V; takes about 12 uA from the cell, most of it the follower replica's
   * - IREF
     - 10 uA drawn out of the cell by the chip's reference
   * - VDD, VSS
     - 1.8 V and 0 V

Circuit
-------

- **Y stage.** The follower (9 fingers of 4.5/1 um, 90 uA) has its source on
  Y and its drain on the mirror gate node. Its gate is one follower VGS above
  AGND, set by a one-finger replica at 10 uA whose source is AGND, and held by
  about 3.4 pF of gate capacitance. The shunt device (13/3.5 um, 50 uA) sinks the
  current into Y through a cascode, and a 40 uA sink on Y lets the follower run
  at 90 uA for a higher gm at Y.
- **Damping.** With 2 pF on Y and none of the three measures below, a trial
  sizing had 43 degrees in the Y loop. A series damper on Y (res_xhigh_po,
  0.69 by 2.5 um, into 700 um2 of pfet gate), the extra follower current and
  the capacitor on the follower gate bring it above 60 degrees at every
  corner. At 636.6 kHz the damper takes 0.14% of the input current at tt and
  0.28% at ff 125 C, in quadrature (by hand, from r_y and about 6 pF).
- **X outputs.** Each copy is the shunt device's size on the same gate node,
  cascoded from the same bias, so its drain sits at the shunt device's drain
  voltage. A cascoded 50 uA PMOS source supplies the bias current.
- **Z buffer.** A PMOS pair (40/0.15 um, in its own well) folds into NMOS
  cascodes and a cascoded PMOS mirror, and drives an NMOS common-source stage
  against a 60 uA PMOS source. A 0.23 pF MiM capacitor compensates it. The
  short input devices keep the pair's VSG at 0.93 V or less at ss -40 C, which
  leaves the input range above 0.7 V.
- **Bias.** Every PMOS source and every NMOS bias copy is a whole number of
  unit fingers of its reference. A single wide device carries up to 15% more
  than its count of units on this kit, because the models bin by finger
  width, and it left 7 to 10 uA of DC current in X1. The PMOS reference diode
  and the PMOS branch into the NMOS bias carry no cascode, because the PMOS
  cascode bias is made from the NMOS bias and a cascode there let the cell
  rest at zero current. The PMOS sources therefore run about 3% below their
  count, which leaves 1.0 to 1.9 uA of DC current in X1.

AGND level
----------

AGND is 0.6 V. The follower needs its drain, the mirror gate at about
0.86 V, to stay above Y, and the Z buffer's PMOS pair needs X1 below about
0.75 V at ss -40 C. The X copies need X1 above about 0.5 V. The THD of X1 and
Z was measured for a 100 kHz sine current into Y with 5 kOhm on X1 and
2.5 kOhm on Z (``studies/vcii.py``, output in ``studies/vcii_results.txt``):

- At 20 uA peak (X1 swings 100 mV) both THDs at 0.6 V are 0.13% or less at
  tt and ss -40 C, and 0.7 to 1.0% at ff and ss 125 C, where the cascodes of
  the X1 copies run out of headroom at the bottom of the swing. The windows
  below 0.5% are 0.55 to 0.85 V at tt and 0.475 to 0.85 V at ss -40 C, only
  0.675 to 0.7 V at ss 125 C, and none at ff 125 C (0.56% at best, at
  0.65 V).
- Moving AGND to 0.675 V gave the hot corners below 0.5% in an earlier run,
  but raised r_y to 330 Ohm and lowered the beta path to 43 MHz at ff 125 C.
  Lowering the NMOS cascode bias instead gave 0.44% hot but cost 10 to
  12 MHz of beta bandwidth. We kept 0.6 V.
- At 40 uA peak (200 mV) Z clips at every corner and level, because its
  60 uA class-A source cannot drive 2.5 kOhm that far. The stretch row
  thd_40ua needs a class-AB Z output stage.

This single-cell sweep does not drive a VCII's Y through R2, so it does not
show VCII2's distortion in the all-pass (see Open points).

Figures
-------

From ``signoff run signoff/sky130.toml`` on the schematic (SIGNOFF OPEN, the
vcii rows pending because the layout is not drawn), with 2 pF on Y, X1 and X2
held at AGND and 2.5 kOhm from Z to AGND.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt -40
     - tt 125
     - ss -40
     - ss 125
     - ff -40
     - ff 125
     - Row
   * - supply current (uA)
     - 330
     - 327
     - 332
     - 328
     - 332
     - 326
     - 331
     - at most 400
   * - beta path -3 dB (MHz)
     - 68.9
     - 84.7
     - 52.2
     - 85.9
     - 53.6
     - 83.0
     - 50.3
     - 60 at tt, 48
   * - eta path -3 dB (MHz)
     - 68.9
     - 84.8
     - 52.2
     - 86.0
     - 53.6
     - 83.1
     - 50.3
     - 40
   * - alpha path -3 dB (MHz)
     - 78.4
     - 108
     - 53.1
     - 100
     - 49.3
     - 113
     - 56.5
     - 60 at tt, 48
   * - Y loop phase margin (deg)
     - 62.7
     - 60.9
     - 66.1
     - 60.4
     - 65.4
     - 61.5
     - 67.1
     - 60
   * - Z loop phase margin (deg)
     - 65.1
     - 60.9
     - 69.4
     - 61.9
     - 70.0
     - 60.5
     - 69.1
     - 60
   * - beta, eta at 10 kHz
     - 0.9998
     - 0.9998
     - 0.9997
     - 0.9998
     - 0.9996
     - 0.9998
     - 0.9998
     - 0.995 to 1.005
   * - alpha at 10 kHz
     - 0.9989
     - 0.9993
     - 0.9954
     - 0.9995
     - 0.9963
     - 0.9989
     - 0.9939
     - 0.99 to 1.01
   * - start-up current ratio
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 0.98 to 1.02
   * - r_y at 10 kHz (Ohm)
     - 57
     - 37
     - 105
     - 34
     - 93
     - 40
     - 120
     - rin_y, at most 200 (stretch)
   * - r_y + r_z (Ohm)
     - 60
     - 38
     - 116
     - 36
     - 102
     - 42
     - 135
     - at most 15, missed
   * - r_x (kOhm)
     - 5188
     - 7355
     - 813
     - 6800
     - 646
     - 6744
     - 1045
     - rout_x, at least 68 (stretch)

The crossing ss 125 C with low R and C gives the ss 125 C figures, with the
alpha path at 62.8 MHz. Over 40 mismatch samples at tt the relative sigma is
0.18% for beta, 0.15% for eta and 0.007% for alpha, against 0.45%, 0.45% and
0.1%. The shunt device and each copy are 45.5 um2 at a gm/ID of about 6.
alpha is set by the Z loop gain, so its sigma does not depend on the input
pair's area.

r_y + r_z is the one own row that is missed. It is the series resistance
that VCII2's Y and VCII1's Z add to R2, and the fo budget takes 15 Ohm. r_y is
set by the follower's output resistance, and the follower current that damps
the Y loop with 2 pF lowers that resistance, so r_y and the phase margin trade
against each other (``studies/vcii_results.txt``).

Loop measurement
----------------

Both loops are opened inside ``vcii_core``, whose mirror gate node (G), its
driver (A) and the Z amplifier's inverting input (ZN) are ports. ``vcii`` ties
A to G and ZN to Z. The bench instantiates a second copy of ``vcii_core`` and
opens each loop with a 0 V voltage injection in series and a current
injection at the same node, in two AC runs, and combines them by
Middlebrook's double injection. No DC path is opened. The formula is checked
against the closed-form return ratio of a two-pole loop in
``tests/test_loop_gain.py``. The extracted netlist of a layout holds only
``vcii``, so this part of the bench will not run after extraction as it
stands. The layout must keep ``vcii_core`` as a cell of its own, or the loops
must be opened another way.

Bandwidth against power
-----------------------

The sweep of ``mirror_units`` (the current of the shunt device and of each X
copy in 10 uA units) in ``studies/vcii_results.txt`` gives, with the other
sizes fixed and the lowest value over tt, ss -40 C, ff 125 C and ss 125 C:

.. list-table::
   :header-rows: 1

   * - mirror_units
     - supply at tt (uA)
     - beta path, tt and lowest (MHz)
     - Y loop margin, lowest (deg)
     - r_y, highest (Ohm)
     - two VCIIs and splitter at tt (mW)
   * - 4
     - 301
     - 62.2, 42.8
     - 60.6
     - 252
     - 1.12
   * - 5 (chosen)
     - 330
     - 68.9, 50.3
     - 60.4
     - 120
     - 1.22
   * - 6
     - 358
     - 73.1, 53.4
     - 60.6
     - 76
     - 1.33
   * - 7
     - 387
     - 75.1, 53.4
     - 61.0
     - 57
     - 1.43

The alpha path does not depend on this current (78.4 MHz at tt, 49.3 MHz at
ss 125 C). Five units is the lowest point that holds every bandwidth row at every
corner. The block estimate is two VCIIs and 20 uA for the IREF splitter:
679 uA (1.22 mW) at tt and 684 uA at ss 125 C, which is 149 uA (18%) inside
the limit of 833 uA. The goal of 1.0 mW at tt is missed by 22%. Reaching it
needs about 268 uA per VCII. The candidates are a class-AB Z output stage
(60 uA of class-A source now), a VCII2 without the unused X2 copy (50 uA
with its source), and the extra follower current (40 uA), which only VCII1
needs.

Open points
-----------

The VCII meets its own rows, but a review run of two ``vcii`` cells in the
all-pass with ideal R1, R2 and C (``doc/design_review.rst``, V2 to V4) shows
that, as sized, they do not close the all-pass rows:

- THD of i_AP at fo and 20 uA is 1.10% at tt and up to 3.84% at ff 125 C,
  because VCII2's 50 uA shunt bias falls to 22 uA at the Y current peak.
- The gain at 10 kHz is -0.95 dB at ff 125 C and -1.15 dB with R and C low,
  from r_y + r_z in series with R2.
- The spread of the fo error over the corners is 10.2 points, against the
  10 points of fo_track, so no one lag-cancelling capacitor holds it.

The next step is a VCII2 sizing with a shunt bias of 60 uA or more, no extra
follower current and no X2 copy, and a higher Y loop gain for both (r_y is set
by the follower's output resistance, which limits that loop gain to about
30). The all-pass work must carry these, and the rows stay pending until it
does.
