Matched transistor primitives
=============================

``DiffPair`` and ``Mirror`` draw SKY130 nfet_01v8 or pfet_01v8 fingers in one
row over shared diffusion. Neighbouring fingers share a source or drain
wherever the pattern allows, and the diffusion is cut where it does not (ABAB
is cut twice, ABBA never). Dummy fingers sit in their own diffusion at both
row ends, with gate, source, drain and body on the ring net. An NMOS row has a
p-tap ring (net SUB), and a PMOS row an n-tap ring in its n-well (net NW).

The gate nets run on met1 above and below the row. Every source and drain
net has a met2 track over the diffusion, which each contact column reaches
through met1 and via1. A mirror reference drain shares its net with the gate,
so its met1 strap runs up into the gate track.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Ports
     - Size
   * - ``diffpair_abba``
     - nfet_01v8, 4 fingers of 4 um by 1 um in ABBA, 2 dummies
     - DA, DB, GA, GB, S, SUB
     - 12.3 um by 8.0 um
   * - ``diffpair_abba_p``
     - pfet_01v8, as ``diffpair_abba``, in an n-tap ring
     - DA, DB, GA, GB, S, NW
     - 12.5 um by 8.1 um
   * - ``mirror_1to2``
     - nfet_01v8, reference 2 fingers and output 4 fingers of 12 um by
       6 um in O R O, 2 dummies
     - G (gate and reference drain), D1, S, SUB
     - 54.9 um by 16.0 um

   * - ``guardring_pair``
     - ``diffpair_abba`` inside a p-tap ring over deep n-well, with an n-tap
       ring in n-well around it
     - as ``diffpair_abba``, with SUB now the isolated p-well, and VDD
     - 16.8 um by 12.4 um

All four pass drc, lvs, pex and lef in ``signoff run signoff/sky130.toml``.
In ``guardring_pair`` the n-well overlaps the deep n-well edge by 0.4 um
outside (nwell.5a) and 1.03 um inside (nwell.6).

Ring and dummy check
--------------------

``make check-rings`` runs ``navap.checks.rings`` on every built GDS. For each
cell whose name starts with ``DIFFPAIR_``, ``MIRROR_``, ``RESARRAY_`` or
``CAPARRAY_``, it looks for one tap polygon whose hole holds every device
shape, and for a dummy at both ends of every row whose gate (or resistor
head) connects to the ring through licon, li, mcon, met1 and via1. The fault
``ring_deleted`` removes the tap ring of the resistor array, and the check
reports ``no tap ring`` on it. A gap of 1.5 um cut into the top side of the
``rarray`` ring was reported at 100.000, 26.585 to 101.500, 27.085 um, and
the tap shapes read back with klayout.db showed no tap in that box and tap on
both sides of it. The layout was not opened in the KLayout viewer.

Matching
--------

The mirror bench forces 40 uA into G and holds D1 at the voltage of G. The
pair bench sinks 20 uA from S, holds both drains at VDD and drives GB until
the drain currents are equal. The figures below are from the whole
``signoff run signoff/sky130.toml`` on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - Row
     - Value
     - Limit
   * - mirror_ratio_corners, worst corner
     - 8.3e-10%
     - -1 to +1%
   * - mirror_ratio_3sigma, 40 samples at tt
     - 0.65%
     - 1.35%
   * - pair_offset_3sigma, 40 samples at tt
     - 5.2 mV
     - 7.5 mV

The mirror was first drawn at 4 um by 2 um fingers and then 8 um by 4 um, and
``signoff sim ... mirror --samples 40`` gave a ratio sigma of 1.44% (at 10 uA)
and 0.45% (at 40 uA). Longer fingers lower the sigma twice over, through area
and through a lower gm/ID, so 12 um by 6 um was taken (0.22%).
