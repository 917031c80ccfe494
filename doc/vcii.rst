VCII+ (vcii)
============

The ``vcii`` cell is the plus-type second-generation voltage conveyor of the
all-pass filter. A current into Y is absorbed by a flipped voltage follower
whose follower gate is held by a slow servo, so Y stays at AGND, and the
current that the follower's shunt device sinks is copied by matched, cascoded
NMOS devices into X1 and X2. A folded-cascode two-stage amplifier in unity gain
buffers X1 to Z. Every bias is a copy of the 10 uA at IREF. The cell is written
by ``Vcii`` in ``navap/blocks/vcii.py`` from a kit-independent topology and the
per-kit sizing table ``navap/blocks/vcii.toml``. Only SKY130 is sized, and only
the SPICE view exists, because the layout is not drawn yet.

Current into Y gives current into X1 and X2 of the same sign, so
beta = i(X1)/i(Y) and eta = i(X2)/i(Y) are +1, and alpha = v(Z)/v(X1) is +1.
The all-pass uses ``vcii`` as VCII1 and ``vcii_1x``, the same circuit without
X2, as VCII2.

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
     - analog ground, 1.05 V; only gates of the servo and the Z buffer's input side see it
   * - IREF
     - 10 uA drawn out of the cell by the chip's reference
   * - VDD, VSS
     - 1.8 V and 0 V

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices (um)
     - Current (uA)
   * - source into Y
     - 13 units of pfet 20/1, cascoded by pfet 20/0.5
     - 130
   * - follower
     - 8 units of pfet_01v8_lvt 15/0.5, source on Y, drain on A
     - 80
   * - follower sink
     - 8 units of nfet 2/2, cascoded by nfet 10/0.5
     - 80
   * - shunt and each X copy
     - nfet 39/2.7 on G, cascoded by nfet 20/0.5
     - 50
   * - mirror gate capacitor
     - nfet 20/4 on G
     -
   * - X sources
     - 5 units of pfet 20/1, cascoded
     - 50 each
   * - servo
     - nfet pair 8/2, pfet mirror 10/1, nfet 20/10 on its output, nfet follower 4/0.5 down to vb
     - 10 and 10
   * - Z buffer
     - nfet pair 20/0.5, two folded pfet sources of 20, nfet mirror 4/2 under 4/0.5
     - 20 tail, 40 in all
   * - Z output
     - nfet 30/0.5 against 6 cascoded pfet units, MiM 12 x 12 from Z to the source of the output-side mirror cascode
     - 60

- **Y stage.** A current into Y lifts the follower's drain A, which is also
  the mirror gate node G, so the shunt device takes the current. The shunt
  runs at 50 uA, which keeps it on at the 28 uA peak that VCII2 carries at fo
  with 20 uA in. With 2 pF on Y, the follower's transconductance against that
  capacitance sets the second pole of the loop. The follower current and the
  gate capacitor on G trade the loop's phase margin against the beta
  bandwidth. 80 uA with 80 um2 holds both rows at every corner, with 61.4
  degrees and 63.5 MHz at tt.
- **Low-threshold follower.** Y sits at AGND, so the follower's gate must be
  a VSG below 1.05 V. A standard pfet_01v8 at 30 uA with its source at 1.05 V
  needs its gate at -0.10 V at ss -40 C even at 80/0.5 um with its body on the
  source, and -0.33 V at 20/0.5 um with its body on VDD. pfet_01v8_lvt at
  20/0.5 um needs 0.14 V there. In the cell the servo places vb at 0.19 V at
  ss -40 C and 0.66 V at ff 125 C, and at 0.13 V at ss -40 C with AGND at
  1.0 V.
- **Servo.** An NMOS pair compares Y with AGND into a PMOS mirror, a 20/10 um
  gate capacitor on its output sets its slow pole, and an NMOS source
  follower shifts that output down to vb. Its gain multiplies the follower's
  loop gain at 10 kHz. With a 4/1 um pair and a 10/0.25 um mirror, an early
  sizing gave r_y + r_z of 7.7 to 21 Ohm, and the longer devices bring it to
  about 1 to 2.5 Ohm. Its input offset is the DC offset of Y, -3 to -5 mV
  without mismatch.
- **X outputs.** Each copy is the shunt device's size on the same gate node,
  cascoded from the same bias, so its drain sits at the shunt device's drain
  voltage. A cascoded 50 uA PMOS source supplies the bias current.
- **Z buffer.** The NMOS pair works at X1 around 1.05 V. It folds into
  cascoded PMOS sources and a cascoded NMOS mirror and drives an NMOS
  common-source stage against a cascoded 60 uA source. The Miller capacitor
  goes from Z to the low-impedance source of the mirror cascode, which leaves
  no right-half-plane zero and needs no series resistor.
- **Bias.** Every PMOS source and every NMOS bias copy is a whole number of
  units of its reference, and each unit is its own instance in the netlist.
  The models bin on the instance's width, so an nf device does not carry its
  count of units: nfet 2/2 carried 6.2 uA a finger at nf=2 and 7.5 uA at
  nf=4 in one test, and nf=3 (w=6) stopped ngspice with a negative Pclm in
  its bin. The PMOS reference diode and the PMOS branch into the NMOS bias
  carry no cascode, because the PMOS cascode bias is made from the NMOS bias
  and a cascode there let the cell rest at zero current.

Two ways of compensating were dropped. A res_xhigh_po strip in series with
the Miller capacitor, and the series R and C damper on Y of the earlier
design, each let a transient run off to kilovolts on their inner node: the
kit's voltage term, 1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2) with bp2 = -0.1228,
turns a strip's resistance negative when a Newton step puts several volts
across it, and the run then settles on that branch. Neither element is in the
cell now.

AGND level
----------

AGND is 1.05 V. Its lower limit is the follower, whose gate vb falls to
0.13 V at ss -40 C with AGND at 1.0 V, where the level shifter's sink is left
little room. Its upper limit is the headroom of the cascoded PMOS sources
into Y and X at 1.62 V, and of the servo output, which sits at 1.42 V at
ff 125 C (1.49 V with AGND at 1.1 V). THD of the all-pass with AGND 50 mV low
and high and with the supply at 1.62 and 1.98 V is in ``doc/allpass.rst``.

Figures
-------

From ``signoff run signoff/sky130.toml`` of 2026-12-25 on the tree of the
commit that adds this page (SIGNOFF OPEN, the vcii rows pending because the
layout is not drawn), with 2 pF on Y, X1 and X2 held at AGND and 2.5 kOhm
from Z to AGND.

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
     - ss 125 low RC
     - Row
   * - supply current (uA)
     - 377
     - 374
     - 379
     - 373
     - 379
     - 374
     - 380
     - 379
     - at most 400
   * - beta path -3 dB (MHz)
     - 63.5
     - 70.2
     - 54.1
     - 69.5
     - 53.6
     - 70.7
     - 54.6
     - 53.6
     - 60 at tt, 48
   * - eta path -3 dB (MHz)
     - 63.6
     - 70.4
     - 54.2
     - 69.7
     - 53.6
     - 70.9
     - 54.6
     - 53.6
     - 40
   * - alpha path -3 dB (MHz)
     - 115.6
     - 136.2
     - 88.2
     - 117.0
     - 75.8
     - 158.5
     - 102.6
     - 100.6
     - 60 at tt, 48
   * - Y loop phase margin (deg)
     - 61.4
     - 62.7
     - 62.5
     - 63.2
     - 63.2
     - 62.1
     - 61.8
     - 63.2
     - 60
   * - Z loop phase margin (deg)
     - 72.9
     - 72.3
     - 73.3
     - 76.2
     - 76.7
     - 68.0
     - 69.5
     - 69.1
     - 60
   * - beta, eta at 10 kHz
     - 0.9998
     - 0.9998
     - 0.9987
     - 0.9999
     - 0.9986
     - 0.9998
     - 0.9988
     - 0.9986
     - 0.995 to 1.005
   * - alpha at 10 kHz
     - 0.9999
     - 1.0000
     - 0.9997
     - 1.0000
     - 0.9997
     - 1.0000
     - 0.9997
     - 0.9997
     - 0.99 to 1.01
   * - start-up current ratio
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 0.98 to 1.02
   * - r_y + r_z (Ohm)
     - 1.17
     - 0.95
     - 2.16
     - 1.00
     - 2.12
     - 0.95
     - 2.31
     - 2.12
     - at most 15

r_x is 12.3 to 13.8 MOhm (the stretch row rout_x asks 68 kOhm), and r_y
alone is 0.83 to 1.60 Ohm (rin_y, at most 200 Ohm, stretch). The thinnest
margins are the beta path at typical (63.5 against 60 MHz) and the Y loop at
tt (61.4 against 60 degrees).

Mismatch
--------

Over 40 mismatch samples at tt the relative sigma is 0.30% for beta,
0.33% for eta and 0.027% for alpha, against 0.45%, 0.45% and 0.1%. The
kit gives the nfet one mismatch term, on Vt (``sw_mm_vth0``, 3.356 mV um).
``studies/vcii.py`` compares beta's sigma with a Pelgrom estimate from that
slope and the operating point (``studies/vcii_results.txt``):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Pelgrom estimate
     - Monte Carlo, 40 samples
   * - DC copy ratio ID(mnx1)/ID(mny)
     - 0.555%
     - 0.511%
   * - beta at 10 kHz
     - 0.278%
     - 0.297%

The estimate takes sigma(dVt) = 0.456 mV for the pair (3.356 mV um over the
square root of 105 um2, times the kit's delvto factor of 0.986 and the square
root of 2) at gm/ID = 12.2 /V from the operating point, and adds the
cascodes' share through gds/ID.

A Vt shift moves gm by half as much as it moves the drain current, so the
small-signal beta spreads half as much as the DC copy ratio. The copies were
26/1.8 um in the first sizing, where beta's sigma was 0.45% (the limit) in
the signoff run. At the same W/L and twice the area (39/2.7 um) the gate
voltage at the current peak stays the same and the sigma falls by the
square root of the area.

Power
-----

The split per branch at tt from the same study:

.. list-table::
   :header-rows: 1

   * - Branch
     - vcii (uA)
     - vcii_1x (uA)
   * - bias generator
     - 39.7
     - 39.7
   * - Y stage (source into Y)
     - 124.9
     - 124.9
   * - servo and level shift
     - 19.7
     - 19.7
   * - X1 copy
     - 48.0
     - 48.0
   * - X2 copy
     - 48.0
     - -
   * - Z buffer core
     - 38.6
     - 38.6
   * - Z output
     - 57.6
     - 57.6
   * - total, equal to the supply current
     - 376.6
     - 328.6

The block takes two cells, ``vcii`` and ``vcii_1x``, and the 20 uA IREF
splitter, 1.319 mW at ff 125 C against 1.5 mW (``doc/allpass.rst``).

Loop measurement
----------------

Both loops are opened inside ``vcii_core``, whose mirror gate node (G), its
driver (A) and the Z amplifier's inverting input (ZN) are ports. ``vcii`` ties
A to G and ZN to Z. The bench instantiates a second copy of ``vcii_core`` and
opens each loop with a 0 V voltage injection in series and a current
injection at the same node, in two AC runs, and combines them by
Middlebrook's double injection. No DC path is opened, and the servo stays
closed inside the measured loop. The formula is checked against the
closed-form return ratio of a two-pole loop in ``tests/test_loop_gain.py``.
The extracted netlist of a layout holds only ``vcii``, so this part of the
bench will not run after extraction as it stands. The layout must keep
``vcii_core`` as a cell of its own, or the loops must be opened another way.

Open points
-----------

- THD at 40 uA (the stretch row thd_40ua) is missed at every corner. At the
  current peak VCII2's shunt, its X copy and their cascodes cut off, and so
  does VCII1's Z output device, whose 60 uA source meets 56 uA of peak
  current into R2 (``studies/vcii_results.txt``). More Y-stage or follower
  current does not change it. The row needs class-AB output stages in both
  places.
- The layout needs the lvtn implant for the follower, which the MOS rows of
  ``navap.prims`` do not draw yet, and each unit as a finger of its own.
- ``vcii_1x`` carries VCII1's sizing. Its Z drives only VOUT, so its 60 uA
  output source could be smaller. In the block its Y sees Cc towards Z1, and
  its Y loop has 45.5 to 58.6 degrees there (``doc/allpass.rst``, Loops in the
  block).
- With VDD at 1.62 V and AGND at 1.1 V together at ff 125 C, the servo output
  sits 0.11 V below the supply and r_y + r_z rises to 32.5 Ohm
  (``doc/design_review.rst``, W3). No row moves both.
- X1 and X2 carry -2.4 to -3.2 uA of DC current, because the PMOS sources
  run at about 0.27 V across and their reference diode at 1.11 V.
- The servo's input offset sets a DC current through R2, which reaches VOUT
  through R3 and moves the comparator's edges (the architecture, The
  comparator). Its Monte Carlo is not run yet.
