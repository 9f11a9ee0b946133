Analog primitives
=================

The array's periphery and the later retention monitor are built from four primitives: a matched pair,
a cross-coupled pair, a current mirror, and the tap and guard rings that tie them. Each is one function
in ``lapwing/primitives/`` that takes a kit and sizes and returns a drawing and its ports. Like the
bitcell generator, the primitives place devices, contacts, vias and taps only through the kit's drawer,
our own on SKY130 and the SG13_dev PCells on SG13G2, and name no kit, layer or rule value. We sign off
one instance of each inside its rings on both kits (``lapwing/cells/analog.py``), with schematics from
``lapwing/netlist/templates/``.

The row of fingers
------------------

The pairs and the mirror share one floorplan (``lapwing/primitives/fingers.py``). All fingers stand in
one row with the same orientation, and a dummy finger stands at each end. Every drain and source column
of diffusion drops on the local layer to a horizontal track of its net below the row, and every gate
rises through its own poly contact to a track of its net above the row. The tracks are on the rail
layer (metal 1 on SKY130, Metal2 on SG13G2). So every finger is wired the same way, and two devices
differ only in which tracks their fingers land on. A net with tracks on both sides, such as the
reference of a mirror, is strapped on the layer above the tracks at both ends of the row.

On SKY130 neighbouring fingers share their diffusion columns, so the columns alternate between source
and drain. Every column between fingers of different devices is then the common source, and an order
of fingers is only drawable where all those columns fall on the same parity. On SG13G2 the PCells
cannot share diffusion, so each finger is a device of its own, and the two facing terminals of a column
are joined on the local layer at the via. Both kits use the same order and the same nets, so the two
drawings are the same circuit.

Where the fingers are too close for a poly contact on every gate at one height, as on SKY130 at a length
under 0.2 um, the contacts alternate between two heights.

The dummies have their gates on the rail of their type (VSS for n-channel, VDD for p-channel) and their
diffusion on the column beside them, so nothing floats. The schematic lists them too. Where that column
is the rail, a dummy is wholly shorted, and LVS drops it on both sides.

Matched pair
------------

``matched_pair(kit, kind, width, length, fingers)`` draws devices A and B of one type with ``fingers``
fingers each, their sources joined. The order is ABBA, in units of two fingers around one drain where
the count is a multiple of four (AABBBBAA for four fingers), so that the row starts and ends on the
source. Otherwise it is ABBA finger by finger (ABBA for two fingers), and the row ends on A's drain
at both ends. Either way the centroids of A and B coincide. An odd count has no common centroid and is
refused.

.. list-table:: Ports of the matched pair
   :header-rows: 1

   * - Port
     - Use
   * - DA, DB
     - drains of A and B
   * - GA, GB
     - gates of A and B
   * - S
     - the joined sources
   * - VSS or VDD
     - the dummies' gates, for the ring to tie

Cross-coupled pair
------------------

``cross_coupled_pair`` is the matched pair with A's gate on DB and B's gate on DA, the latch of a sense
amplifier. Its ports are DA, DB, S and the rail of the dummies. Both cross connections are strapped at
both ends of the row, so the latch stays symmetric.

Current mirror
--------------

``current_mirror(kit, kind, width, length, reference, ratio)`` draws ``reference`` diode-connected unit
fingers on REF and ``ratio`` times as many output fingers on OUT, every gate on REF and every source on
the rail. The fingers are interdigitated in an order that reads the same from both ends, in units of two
fingers where the counts allow, so the reference sits at the centroid of the output. For 1:4 with two
reference fingers the order is OOOORROOOO. A ratio that is not a whole number is refused, and so is a
count with no symmetric order that keeps the source between unlike fingers, such as a single reference
finger.

.. list-table:: Ports of the current mirror
   :header-rows: 1

   * - Port
     - Use
   * - REF
     - the reference's drain and every gate
   * - OUT
     - the output's drain
   * - VSS or VDD
     - the sources and the dummies' gates, tied by the ring

Tap and guard rings
-------------------

``tap_ring(drawing, kind, box)`` draws a closed ring of substrate (``"p"``) or n-well (``"n"``) taps
around a box, contacted all round and strapped on the rail layer. It keeps clear of the box by the
largest spacing that its taps need from the devices and wires inside, plus the reach of its own implant
and well beyond its diffusion. ``guard_ring(drawing, box)`` draws substrate taps around an n-well at the
kit's spacing of a substrate tap from the well. A box smaller than one tap is refused.

The pair and mirror draw no ties of their own. A p-channel section sits in an n-well tied only by the
n-tap ring inside it, with the guard ring outside the well, and an n-channel section sits in a ring of
substrate taps. A removed ring therefore leaves a body floating, which LVS sees.

Refusals
--------

.. list-table::
   :header-rows: 1

   * - Input
     - Error
   * - an odd finger count for a pair
     - a common centroid needs an even number of fingers per device
   * - a finger under the kit's smallest width or length
     - the size is under the minimum
   * - a mirror ratio that is not a whole number
     - the ratio is not a whole number
   * - a ring around a box smaller than one tap
     - the box is smaller than one tap

Signed-off instances
--------------------

Each instance is a primitive inside its rings, listed as a cell in both signoff configurations, and
passes drc, lvs and pex there. The n-channel ones sit in a substrate ring (VSS). The p-channel mirror
sits in an n-well with an n-tap ring (VDD) and a substrate guard ring (VSS) around the well. The
primitive's tracks of the ring's net run out to the ring, which is their only tie to the body.

.. list-table::
   :header-rows: 1

   * - Cell
     - Primitive
     - Fingers
     - Finger W/L, SKY130
     - Finger W/L, SG13G2
     - Size, SKY130
     - Size, SG13G2
   * - ``lw_pair_n``
     - n-channel matched pair
     - 4 a side
     - 1.0/0.2 um
     - 0.5/0.15 um
     - 7.00 x 5.39 um, 37.73 um2
     - 11.75 x 4.81 um, 56.52 um2
   * - ``lw_xpair_n``
     - n-channel cross-coupled pair
     - 4 a side
     - 1.0/0.2 um
     - 0.5/0.15 um
     - 8.89 x 5.41 um, 48.05 um2
     - 15.47 x 4.81 um, 74.41 um2
   * - ``lw_mirror_p4``
     - p-channel mirror 1:4
     - 2 reference, 8 output
     - 1.0/1.0 um
     - 1.0/1.0 um
     - 21.20 x 6.50 um, 137.80 um2
     - 29.99 x 6.94 um, 208.13 um2
   * - ``lw_mirror_n1``
     - n-channel mirror 1:1
     - 2 reference, 2 output
     - 1.0/2.0 um
     - 0.3/2.0 um
     - 17.77 x 5.01 um, 88.94 um2
     - 22.41 x 4.20 um, 94.12 um2

The ports of each cell are those of its primitive, with the ring's net in place of the rail.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - ``lw_pair_n``
     - DA DB GA GB S VSS
   * - ``lw_xpair_n``
     - DA DB S VSS
   * - ``lw_mirror_p4``
     - REF OUT VDD VSS
   * - ``lw_mirror_n1``
     - REF OUT VSS

Every port is labelled on the rail layer, on its track or on the ring.

.. figure:: primitives/lw_pair_n_sky130.png

   ``lw_pair_n`` on SKY130. From the bottom the tracks are DB, DA and S below the row, then the row
   with its dummy at each end, then GA, GB and VSS above it. The substrate ring closes round all.

.. figure:: primitives/lw_pair_n_ihp.png

   ``lw_pair_n`` on SG13G2, where each finger is a PCell device of its own.

.. figure:: primitives/lw_xpair_n_sky130.png

   ``lw_xpair_n`` on SKY130, with the straps of DA and DB to the other side's gates at both ends.

.. figure:: primitives/lw_xpair_n_ihp.png

   ``lw_xpair_n`` on SG13G2.

.. figure:: primitives/lw_mirror_p4_sky130.png

   ``lw_mirror_p4`` on SKY130, inside its n-tap ring and the substrate guard ring around the n-well.

.. figure:: primitives/lw_mirror_p4_ihp.png

   ``lw_mirror_p4`` on SG13G2.

.. figure:: primitives/lw_mirror_n1_sky130.png

   ``lw_mirror_n1`` on SKY130.

.. figure:: primitives/lw_mirror_n1_ihp.png

   ``lw_mirror_n1`` on SG13G2.

``make pictures`` renders these from the GDS that ``make`` draws.

Sizing the pair for offset
--------------------------

The sense amplifier will be sized against the pair's offset, so we sized its fingers for a sigma of
the offset near 10 mV. Pelgrom's estimate from the kit's own coefficients
(``lapwing/measure/pelgrom.py``) gives 10.77 mV on SKY130 at 1.0/0.2 um and 10.07 mV on SG13G2 at
0.5/0.15 um, four fingers a side. At the kit's smallest finger the same pair would give 39.2 mV on
SKY130 and 19.7 mV on SG13G2. The larger fingers cost little area, because the tracks and the ring
take most of the cell. Drawn at the smallest finger, ``lw_pair_n`` measures 34.13 um2 on SKY130 and
55.53 um2 on SG13G2, against the 37.73 and 56.52 um2 of the signed-off cells, 11% and 2% more, as the
generator at commit 3d15207 drew it. A probe of that commit drew all four instances at each kit's smallest finger, and the pairs with 2 and 6 fingers a side and
the mirrors of 4:4 and 2:6, and signoff found them clean in drc and lvs on both kits.

Characterisation
----------------

Signoff runs three benches on the extracted cells, with rows in the project's configurations.

``pair_offset`` holds both drains of ``lw_pair_n`` at VDD, sets the gate common mode at VDD as on a
precharged bitline pair, and draws a 20 uA tail from S. One sweep of the gate difference from -150 to
+150 mV finds where the two drain currents cross, by interpolation between the points on either
side. That difference is the offset of the sample. Its sigma over 40 mismatch samples at tt is a
stretch row. Each run also prints the offset over Pelgrom's estimate of its sigma, so that the sigma
of that figure over the same samples is the measured sigma over the estimate. That ratio is a binding
row between 0.67 and 1.5, since a stretch row never fails.

``mirror_p4`` and ``mirror_n1`` feed a 5 uA reference into REF, hold OUT at half the supply, and print
the output current over the ratio times the reference, less one, in percent. We chose 5 uA as a
current that a low-power monitor can afford, so ``lw_mirror_p4`` gives 20 uA. The error is a stretch
row at every corner without mismatch, and its sigma over 40 mismatch samples at tt is another.

These figures come from ``signoff run`` on both configurations at commit 287f4ba.

.. list-table:: Offset of ``lw_pair_n`` at tt, 40 mismatch samples
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - sigma of the offset
     - 10.70 mV
     - 7.52 mV
   * - Pelgrom's estimate
     - 10.77 mV
     - 10.07 mV
   * - measured over estimate, within 0.67 to 1.5
     - 0.994
     - 0.747

The SG13G2 ratio is low because of which 40 draws the fixed seeds give. Over 1000 seeds, in a probe
kept outside the repository, the extracted SG13G2 pair gave a sigma of 10.18 mV, a ratio of 1.01,
and the SKY130 schematic 11.07 mV, a ratio of 1.03. With 40 samples a sigma carries about 11% of
statistical spread, so 0.67 lies about three such spreads under 1. A layout change that renumbers the
extracted devices redraws the samples, and the figure will move. The estimate leaves out the kit's
current-factor terms, which add about 2% on SG13G2 at this bias and are not drawn on SKY130.

.. list-table:: Mirror ratio error at each corner, percent
   :header-rows: 1

   * - Corner
     - ``lw_mirror_p4``, SKY130
     - ``lw_mirror_p4``, SG13G2
     - ``lw_mirror_n1``, SKY130
     - ``lw_mirror_n1``, SG13G2

   * - tt
     - -0.60
     - +0.14
     - +0.76
     - +0.86
   * - tt cold
     - -0.71
     - +0.11
     - +0.68
     - +1.05
   * - tt hot
     - -0.40
     - +0.30
     - +0.92
     - +0.55
   * - ss cold
     - -0.71
     - -0.23
     - +0.51
     - -0.05
   * - ss hot
     - -0.42
     - -0.02
     - +0.75
     - -0.37
   * - ff cold
     - -0.71
     - +0.54
     - +0.85
     - +2.24
   * - ff hot
     - -0.37
     - +0.69
     - +1.08
     - +1.55
   * - sf cold
     - -0.79
     - +0.32
     - +0.91
     - +0.49
   * - sf hot
     - -0.50
     - +0.49
     - +1.13
     - +0.07
   * - fs cold
     - -0.63
     - -0.07
     - +0.45
     - +1.63
   * - fs hot
     - -0.29
     - +0.13
     - +0.71
     - +1.03
   * - sigma over 40 samples at tt
     - 2.61
     - 1.34
     - 2.55
     - 2.92

The n-channel mirror first had 1.0/1.0 um fingers on both kits. In ``signoff run`` on a working
tree of commit 3d15207 with the mirror benches added, it read +10.65% at tt on SG13G2, because at 2.5 uA a finger the device sits in weak inversion at
0.37 V, where the drain's pull on the barrier makes the output current rise by about 48% a volt, and
the output stands 0.23 V above the reference. Longer, narrower fingers run at a higher overdrive with
less of that pull. At 0.3/2.0 um the error is +0.86% and its sigma 2.9% in the run at commit 287f4ba,
against a sigma of 5.7% at 1.0/1.0 um in the earlier run. On SKY130 we took 1.0/2.0 um, which reads
+0.76% at commit 287f4ba against +1.78% at 1.0/1.0 um in the earlier run, with a sigma of 2.6% against
6.6%.

Second sources
--------------

The tests compare each kind of figure with a second source, on the schematic, with these tolerances.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second source
     - Agreement
   * - offset of one mismatch sample
     - a servo that forces the two drain currents equal in one operating point
     - within 5 uV on both kits
   * - offset against a known shift
     - one finger's gate moved by 10 mV either way, half the difference of the two offsets
     - within 0.5% of 2.5 mV
   * - Pelgrom's estimate
     - the formula written out in the test with the kit's numbers
     - exact
   * - mirror ratio error
     - one unit finger at the reference's bias and at half the supply
     - within 0.002 points on all four mirrors

The sigma of the offset has the Pelgrom ratio row as its second source in signoff itself, and a planted
fault (``tests/faults/pelgrom_fingers.patch``, an estimate that forgets to average the fingers) makes
that row fail on both kits.

Not measured yet
----------------

``lw_xpair_n`` has no bench of its own. The latch's regeneration and its share of the sense
amplifier's offset will be measured with the sense amplifier. The drain tracks of the pairs are not
equidistant from the row: DA's track lies one track pitch nearer than DB's, and GA's than GB's, so B's
stubs are longer by that pitch, about 0.46 um on SKY130 and 0.41 um on SG13G2. The pairs' DC figures
do not see it. Its share of a dynamic offset is not measured.
