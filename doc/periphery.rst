Column periphery
================

Every bitline pair of the tile gets a precharge, which pulls both bitlines to VDD and equalises them
between accesses, and a write driver, which pulls one of them to ground to write. We design both on one
column before the tile exists, where a wrong size costs one rerun of a bench rather than a new tile. This
note describes the two cells, the word-line strap that the column needed in the bitcell, the ``column``
bench that judges them, and the figures of that bench at every corner on both kits.

Each periphery cell has two forms from one generator. The core is exactly one bitcell pitch wide (1.82 um
on SKY130, 2.20 um on SG13G2) and carries no taps. Its BL and BLB run on the bitline layer over its whole
height at the bitcell's bitline tracks, so they meet the array's bitlines by abutment, and its supplies and
control lines run edge to edge on the rail layer. The tile will place eight cores in a row, odd ones
mirrored, inside one n-tap ring and one substrate guard ring for the section. The signed-off cell is one
core inside its own rings, with an n-tap ring around the core's n-well, the n-well drawn over that ring,
and a substrate guard ring around the well. Since a core has no tap of its own, its n-well is tied only through
the ring, and a missing ring leaves the well floating, which LVS reports as an open bulk.

Both cells are cells of both configurations, extracted with wire resistance like the bitcell, and pass
drc, lvs and pex. Their schematics come from ``lw_precharge.spice.j2`` and ``lw_write_driver.spice.j2``,
with sizes from ``lapwing/cells/periphery_sizes.py``.

The precharge
-------------

``lw_precharge`` (``lapwing/cells/precharge.py``) holds three PMOS with their gates on PRE_N, which is
active low. One pulls BL to VDD, one pulls BLB to VDD, and an equaliser joins BL and BLB. The two pull-ups stand side
by side under the VDD rail, with their sources on the core's edges, where on SKY130 they share diffusion
with the mirrored neighbour as the bitcell's do. A poly bar joins the three gates, the equaliser sits
below the pull-ups, and the PRE_N line runs under it with one gate contact in the middle of the pitch.
Wider devices make the core taller, never wider, and a length that cannot fit the pitch is refused with
the device named.

.. figure:: periphery/lw_precharge_sky130.png
   :alt: layout of lw_precharge on SKY130
   :width: 45%

   ``lw_precharge`` on SKY130, the core inside its n-tap ring and its substrate guard ring.

.. figure:: periphery/lw_precharge_ihp.png
   :alt: layout of lw_precharge on SG13G2
   :width: 45%

   ``lw_precharge`` on SG13G2.

.. list-table:: Ports of ``lw_precharge``
   :header-rows: 1

   * - Port
     - Layer (SKY130 / SG13G2)
     - Use
   * - BL, BLB
     - met2 / Metal3, vertical
     - bitlines
   * - PRE_N
     - met1 / Metal2, across the core
     - precharge, active low
   * - VDD
     - met1 / Metal2, the n-tap ring
     - supply and n-well tie
   * - VSS
     - met1 / Metal2, the guard ring
     - substrate tie

The write driver
----------------

``lw_write_driver`` (``lapwing/cells/write_driver.py``) pulls BLB low to write a 1 and BL low to write a 0
while WE is high. Each bitline reaches ground through an enable NMOS on WE, next to the bitline, in series
with a data NMOS on DIN for BLB or on DINB for BL. An inverter inside the cell makes DINB from DIN, and its
PMOS is the cell's only PMOS. The core is a stack of bands, with the NMOS at the bottom, a gap for the section's
n-tap ring, and the inverter's PMOS on top in an n-well from edge to edge. Only DIN and DINB cross the gap,
DINB on the bitline layer in the free track between the bitlines and DIN on the layer above it, so the
ring's rail never meets them. DIN reaches the core's bottom edge, where the tile will take each column's
data in.

.. figure:: periphery/lw_write_driver_sky130.png
   :alt: layout of lw_write_driver on SKY130
   :width: 45%

   ``lw_write_driver`` on SKY130, with the n-tap ring around its PMOS band and the guard ring around the
   whole.

.. figure:: periphery/lw_write_driver_ihp.png
   :alt: layout of lw_write_driver on SG13G2
   :width: 45%

   ``lw_write_driver`` on SG13G2.

.. list-table:: Ports of ``lw_write_driver``
   :header-rows: 1

   * - Port
     - Layer (SKY130 / SG13G2)
     - Use
   * - BL, BLB
     - met2 / Metal3, vertical
     - bitlines
   * - DIN
     - met3 / Metal4, vertical to the core's bottom edge
     - write data
   * - WE
     - met1 / Metal2, across the core
     - write enable
   * - VDD
     - met1 / Metal2, the n-tap ring
     - supply and n-well tie
   * - VSS
     - met1 / Metal2, the guard ring
     - ground and substrate tie

The word-line strap
-------------------

The bitcell's word line crosses the cell in poly, about 500 ohm a cell on SKY130, and at the far end of a
row of eight it rose 15.6 ps late at ss hot, when the split reaches 60 mV 18.5 ps after an ideal word line
(finding 30 of the design review). The bitcell therefore
carries its word line on the rail layer as well, a strap from edge to edge tied to the poly at both side
contacts (``doc/bitcell.rst``). The strap took no area. The pull-down sources now reach VSS on the
bitline layer over it, and the bitcell and its twelve variants pass drc, lvs and pex as before.

Magic's extraction with wire resistance merges each cell's strap into its WL node, with the contacts and
the poly from each contact to its access gate left as resistors, about 280 ohm on SKY130. A row of cells
on one word line is then a row of WL nodes joined by the strap itself, 1.625 ohm a cell on SKY130 (1.82
um of met1 0.14 um wide at 0.125 ohm a square) and 0.968 ohm on SG13G2 (2.2 um of Metal2 0.2 um wide at
0.088 ohm a square), the sheet resistances that Magic's extraction uses.

The column bench
----------------

``benches/column_sky130.spice`` and ``column_ihp.spice`` are typed out by ``benches/column_deck.py``. Each
instantiates the extracted cells by name, ten ``lw_bitcell`` on one bitline pair, eight rows and two
row-edge dummies with their word lines low, with one ``lw_precharge`` and one ``lw_write_driver``. The
selected row's word line is driven through seven more extracted bitcells joined by the strap's
resistance, so that column is the tile's far column, and a second column whose selected cell sits at the
driven end is the near column. The deck holds two copies of this pair of columns. Copy ``one`` writes a 1
over a held 0, and copy ``zero`` a 0 over a held 1, both in row 4. Every cell starts by ``.ic`` from its
low storage node, the selected cells at the complement of what they will be written, and the others at
the value that leaks against the read. ``.ic`` sets only nodes to 0, because ngspice's ``.ic`` parser
rejects the padded number that a parameter such as ``{vdd}`` expands to, and each inverter sets its other
node high in the operating point. The chain's first cell and the near column's selected cell share the
driven end, so the word line carries one cell more than a row of the tile.

All four columns follow one schedule, with 20 ps edges.

.. list-table:: Schedule of the column bench
   :header-rows: 1

   * - Time (ns)
     - Event
   * - 0 to 0.10
     - PRE_N low, both bitlines held at VDD
   * - 0.15
     - WE rises with DIN set, so the write driver pulls one bitline low
   * - 0.30 to 1.00
     - the word line is high and the cell is written
   * - 1.05
     - WE falls
   * - 1.10 to 1.90
     - PRE_N is low and both bitlines return to VDD
   * - 2.00 to 2.40
     - the word line is high and the written cell pulls one bitline down
   * - 2.50
     - end

The post script ``benches/column_post.py`` reads the exported waveforms and prints the figures below,
the times taken from the waveforms' own 50% crossings. Its checks count a cell that does not hold its
complement before the write as a failed write, and the checks of a precharge that ends short of 90% of
VDD, bitlines below that level when the read's word line rises, a read whose bitlines split the wrong
way, or a cell that loses its value in the precharge or the read as failed checks. A failed write counts
only in ``errors``. Each split is signed, positive where the bitline on the side that holds 0 falls, so a
read of the wrong value shows as a negative split rather than as a good one. A cell is judged after the read's word line has fallen, because
the node that holds 0 sits well above ground while the word line is high (0.12 V of 1.2 V at SG13G2 ss
hot). The exported differences ``v(bl) - v(blb)`` of all four columns stay in the run folder as
``column_split.txt``, for the sense amplifier's timing.

.. list-table:: Figures of the column bench and their rows
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - ``errors``
     - failed writes of the four columns
     - ``column_errors``, at most 0 at every corner
   * - ``check_failures``
     - failed checks, as above
     - ``column_checks``, at most 0
   * - ``split_far_short_pct``
     - how far the far column's split falls short of the near column's at 50 and 100 ps, in percent of
       the near one, the worst of both copies
     - ``column_far_split``, at most 10
   * - ``write_ns``
     - word line at 50% at its driven end to the storage nodes crossing, the slowest of four writes
     - ``column_write``, stretch
   * - ``precharge_ns``
     - PRE_N at 50% to both bitlines within 10% of VDD, the slowest column
     - ``column_precharge``, stretch
   * - ``split_far_20_mv`` and the others
     - signed bitline split 20, 50 and 100 ps after the word line at 50% at its driven end, the smaller
       of the two copies' reads
     - ``column_split_far_20`` and the others, stretch

The bench runs 2.5 ns of transient at a 2 ps print step, which bounds ngspice's time step. In a probe on
SKY130 at tt with the periphery's schematics, the 20 ps split read 0.2% above a 1 ps step's at 2 ps and
3.4% above it at 10 ps.

Sizes
-----

The sizes are in ``lapwing/cells/periphery_sizes.py``, one finger a device, every length at the kit's
minimum.

.. list-table:: Device sizes, W/L in um
   :header-rows: 1

   * - Device
     - SKY130
     - SG13G2
   * - precharge pull-ups
     - 1.26/0.15
     - 0.75/0.13
   * - precharge equaliser
     - 0.63/0.15
     - 0.45/0.13
   * - write driver enable and data NMOS
     - 1.5/0.15
     - 0.9/0.13
   * - write driver inverter NMOS
     - 0.63/0.15
     - 0.45/0.13
   * - write driver inverter PMOS
     - 1.26/0.15
     - 0.75/0.13

We chose them from the column bench. The first bench ran with two thirds of these widths, and
``make periphery-sweep`` then drew, extracted and ran each cell at half, three quarters, once, one and a
half and twice those widths, with the other cell as drawn, at the corners where each was tightest. On
SKY130 the write was slowest at ss hot and fs hot, the write-worst corner of the cell's own write margin,
and the precharge at ss cold. On SG13G2 both were slowest at ss hot, and we added ss cold and sf cold, the
write-worst corner of its write margin.

The write driver comes first. At half the first widths it failed all four writes at SKY130 ss hot and fs
hot, and at the first widths its slowest write was 36% slower than a driver twice as wide on SKY130 and
116% slower on SG13G2. We take the narrowest step within 25% of the double driver, one and a half times
the first widths, which writes 8% slower than the double driver on SKY130 and 24% slower on SG13G2 at ss
hot. The precharge then has to bring a bitline written to 0 back within 10% of VDD in 0.25 ns at its
slowest corner, beside the widened driver, whose drains add to the bitline. At the first widths it took
0.303 ns at SKY130 ss cold, and 0.254 ns at SG13G2 ss hot beside the widened driver, so it also grows
by half. The cost is bitline capacitance, since each step of width takes up to about 3% off the split at
50 ps.
The tables below give every point of the sweep.

Results
-------

The figures come from ``signoff run`` of both configurations at the commit that each table names,
with both runs ending SIGNOFF OPEN and only the tile's rows and the halved pull-down fault open. Every
corner writes both values in both columns with no failed check, and the far column's split stays within
0.19% of the near column's on SKY130 and 0.09% on SG13G2 from 50 ps on, far inside the 10% that
``column_far_split`` allows, so the strap needs no widening. The smallest split lies at ss hot on both
kits, as it did on SKY130 before the strap.

SKY130
~~~~~~

.. include:: periphery/column_sky130.rst

SG13G2
~~~~~~

.. include:: periphery/column_ihp.rst

The split's slope against the read current
-------------------------------------------

``make column-slope`` checks the bench's split against a hand-sized model of the column. It runs the
extracted cell alone at tt with BL at VDD and WL high for its read current, and sums the bitline
capacitance of the column's parts, each from its own extracted netlist by a small AC run at the read's
bias. The current over that capacitance is the slope that the split should start with, and the bench's
slope between 20 and 50 ps must lie within 30% of it. It reads 0.86 of the model on SKY130 and 0.80 on
SG13G2, with the tables above giving both figures. The bench reads low because the read current falls
as the bitline drops and as the selected cell's low node rises, which the model's current at BL = VDD
leaves out.

What is open
------------

The column reads no data yet. Once the sense amplifier exists, the bench fires SAE at ``t_wl_sae`` and
counts wrong DOUT values in ``errors``, and ``signoff/pending`` holds that as ``lapwing:bench:column_read``.
The binding row that holds the split at SAE to the sense amplifier's offset waits for it too. The tile's
bitline is heavier than the column's, by its rings and the route to a staggered sense amplifier, so the
tile's pattern bench repeats these figures on its own extraction.
