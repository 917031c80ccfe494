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
     - analog ground, 0.6 V; sinks the 10 uA of the follower replica
   * - IREF
     - 10 uA drawn out of the cell by the chip's reference
   * - VDD, VSS
     - 1.8 V and 0 V

Circuit
-------

- **Y stage.** The follower (9 fingers of 4.5/1 um, 90 uA) has its source on
  Y and its drain on the mirror gate node. Its gate is one follower VGS above
  AGND, set by a one-finger replica at 10 uA whose source is AGND, and held by
  3.4 pF of gate capacitance. The shunt device (13/3.5 um, 50 uA) sinks the
  current into Y through a cascode, and a 40 uA sink on Y lets the follower run
  at 90 uA for a higher gm at Y.
- **Damping.** With 2 pF on Y the follower's gm alone leaves the Y loop at
  about 43 degrees. A series damper on Y (res_xhigh_po, 0.69 by 2.5 um, into
  700 um2 of pfet gate) and the extra follower current bring it above
  60 degrees at every corner. At 636.6 kHz the damper draws well below 0.1% of
  the input current.
- **X outputs.** Each copy is the shunt device's size on the same gate node,
  cascoded from the same bias, so its drain sits at the shunt device's drain
  voltage. A cascoded 50 uA PMOS source supplies the bias current.
- **Z buffer.** A PMOS pair (40/0.15 um, in its own well) folds into NMOS
  cascodes and a cascoded PMOS mirror, and drives an NMOS common-source stage
  against a 60 uA PMOS source. A 0.25 pF MiM capacitor compensates it. The
  short input devices keep the pair's VSG at 0.93 V or less at ss -40 C, which
  leaves the input range above 0.7 V.
- **Bias.** Every PMOS source and every NMOS bias copy is a whole number of
  unit fingers of its reference, and both reference diodes are cascoded like
  their copies. A single wide device carries up to 15% more than its count of
  units on this kit, because the models bin by finger width, and before this
  was done it left 7 to 10 uA of DC current in X1.

AGND level
----------

AGND is 0.6 V. The follower needs its drain, the mirror gate at about
0.86 V, to stay above Y, and the Z buffer's PMOS pair needs X1 below about
0.75 V at ss -40 C. The X copies need X1 above about 0.5 V. The THD of X1 and
Z was measured for a 100 kHz sine current into Y with 5 kOhm on X1 and
2.5 kOhm on Z (``studies/vcii.py``, output in ``studies/vcii_results.txt``):

- At 20 uA peak (X1 swings 100 mV) every THD at 0.6 V is below 0.2% at tt
  and ss -40 C, and 1.0 to 1.3% at ff and ss 125 C, where the X1 copies'
  cascodes run out of headroom at the bottom of the swing. Moving AGND to
  0.675 V brings the hot corners below 0.5% but raises r_y to 330 Ohm and
  lowers the beta path to 43 MHz at ff 125 C, so 0.6 V was kept. Lowering the
  NMOS cascode bias instead gave 0.44% hot but cost 10 to 12 MHz of beta
  bandwidth.
- At 40 uA peak (200 mV) Z clips at every corner and level, because its 60 uA
  class-A source cannot drive 2.5 kOhm that far. The stretch row thd_40ua
  needs a class-AB Z output stage.

In the all-pass, X1 swings 71 mV at fo for 20 uA, so the hot corners there are
expected below these 100 kHz figures. The all-pass bench decides.

Figures
-------

From ``signoff run signoff/sky130.toml`` on the schematic (SIGNOFF OPEN, the
vcii rows pending only because the layout is not drawn), with 2 pF on Y,
X1 and X2 held at AGND and 2.5 kOhm from Z to AGND.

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
     - 340
     - 340
     - 340
     - 341
     - 341
     - 340
     - 340
     - at most 400
   * - beta path -3 dB (MHz)
     - 71.1
     - 88.1
     - 53.8
     - 89.2
     - 55.1
     - 86.4
     - 52.0
     - 60 at tt, 48
   * - eta path -3 dB (MHz)
     - 71.1
     - 88.2
     - 53.7
     - 89.3
     - 55.1
     - 86.5
     - 51.9
     - 40
   * - alpha path -3 dB (MHz)
     - 77.5
     - 108
     - 52.0
     - 100
     - 48.3
     - 113
     - 55.2
     - 60 at tt, 48
   * - Y loop phase margin (deg)
     - 62.5
     - 60.7
     - 65.8
     - 60.2
     - 65.1
     - 61.3
     - 66.7
     - 60
   * - Z loop phase margin (deg)
     - 65.1
     - 60.8
     - 69.5
     - 61.7
     - 70.1
     - 60.3
     - 69.2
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
     - 0.9948
     - 0.9995
     - 0.9956
     - 0.9990
     - 0.9932
     - 0.99 to 1.01
   * - r_y at 10 kHz (Ohm)
     - 52
     - 34
     - 93
     - 32
     - 84
     - 36
     - 105
     - rin_y, at most 200 (stretch)
   * - r_y + r_z (Ohm)
     - 55
     - 36
     - 106
     - 33
     - 95
     - 39
     - 122
     - at most 15, missed
   * - r_x (kOhm)
     - 4364
     - 6494
     - 628
     - 6065
     - 517
     - 5950
     - 788
     - rout_x, at least 68 (stretch)

The crossing ss 125 C with low R and C gives the ss 125 C figures, with the
alpha path at 61.6 MHz. Over 40 mismatch samples at tt the relative sigma is
0.19% for beta, 0.19% for eta and 0.006% for alpha, against 0.45%, 0.45% and
0.1%. The shunt device and each copy are 45.5 um2 at a gm/ID of about 6. alpha
is set by the Z loop gain, so its sigma does not depend on the input pair's
area.

r_y + r_z is the one row that is missed. It is the series resistance that
VCII2's Y and VCII1's Z add to R2, and the fo budget takes 15 Ohm. At
55 Ohm (tt) it lowers the all-pass gain by 0.19 dB and fo by 1.1%, and at
122 Ohm (ff 125 C) by 0.42 dB and 2.4%. r_y is set by the follower's output
resistance, which limits the Y loop gain to about 30. The follower current
that damps the loop with 2 pF lowers that resistance, so r_y and the phase
margin trade against each other (``studies/vcii_results.txt``). Only VCII1
sees the 2 pF of the source, so a VCII2 sized without the extra follower
current (r_y 25 to 74 Ohm in a trial run) is the next step for the all-pass.

Loop measurement
----------------

Both loops are opened inside ``vcii_core``, whose mirror gate node (G), its
driver (A) and the Z amplifier's inverting input (ZN) are ports. ``vcii`` ties
A to G and ZN to Z. The bench instantiates a second copy of ``vcii_core`` and
opens each loop with a 0 V voltage injection in series and a current
injection at the same node, in two AC runs, and combines them by
Middlebrook's double injection. No DC path is opened. The formula is checked
against a two-pole loop worked by hand in ``tests/test_loop_gain.py``. After
layout the extracted netlist is flat, so the loop figures will need these
nets kept apart in the layout.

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
     - 310
     - 64.7, 45.4
     - 60.3
     - 208
     - 1.15
   * - 5 (chosen)
     - 340
     - 71.1, 52.0
     - 60.2
     - 105
     - 1.26
   * - 6
     - 370
     - 75.1, 54.5
     - 60.5
     - 69
     - 1.37
   * - 7
     - 400
     - 76.9, 54.2
     - 60.9
     - 53
     - 1.48

The alpha path does not depend on this current (77.5 MHz at tt, 48.3 MHz at
ss 125 C). Five units is the lowest point that holds every bandwidth row at every
corner. The block estimate is two VCIIs and 20 uA for the IREF splitter:
701 uA (1.26 mW) at tt and 702 uA at the highest corner, which is 131 uA
(16%) inside the limit of 833 uA. The goal of 1.0 mW at tt is missed by
26%. Reaching it needs about 268 uA per VCII. The candidates are a class-AB Z
output stage (60 uA of class-A source now), a VCII2 without the unused X2
copy (60 uA with its source), and the extra follower current (40 uA), which
only VCII1 needs.
