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
