The 6T bitcell
==============

``lw_bitcell`` is a classic six-transistor cell. The left inverter (PDL, PUL) drives Q and the right
inverter (PDR, PUR) drives QB, each from the other's output. Two access devices, PGL and PGR, join Q
and QB to BL and BLB while WL is high. We draw it in each kit's ordinary logic rules, without any
SRAM rule relief, with one generator for both kits, ``lapwing/cells/bitcell.py``. The schematic
comes from ``lapwing/netlist/templates/lw_bitcell.spice.j2`` with the same port names.

Floorplan
---------

The generator never draws a device or a contact itself. It asks the kit's drawer for parts, each
drawn once in a cell of its own: the three devices, a poly contact, a via from the local layer to
the rail layer, a via from the rail layer to the bitline layer, and the two tap rows. It reads their
sizes back from the drawn shapes, works out the floorplan from the kit's rule values, and places the
parts with a mirror or a quarter turn. On SKY130 the drawer is our own (``lapwing/devices/sky130.py``),
on SG13G2 it is the kit's SG13_dev PCells behind an adapter (``lapwing/devices/ihp.py``). The result
is flattened before it is written.

The cell mirrors about its vertical centre line, except for the cross-coupling. From the bottom
edge up it holds:

* a substrate tap row centred on the bottom edge, under the VSS rail,
* the two access devices, turned so that their gates form the word line, one straight poly line
  across the cell with a poly contact on each side edge, and their bitline contacts below it,
* the word-line strap, a line of the rail layer from edge to edge just above the bitline contacts,
  tied down to the poly at both side contacts,
* the n row with PDL and PDR, their sources towards the side edges and tied down to VSS on the
  bitline layer, which passes over the strap,
* the gap, where two horizontal poly branches at different heights cross-couple the inverters
  (the branch of PDL's gate reaches QB, the branch of PDR's gate reaches Q),
* the p row with PUL and PUR in the n-well, their sources strapped up to VDD,
* an n-well tap row centred on the top edge, under the VDD rail.

Each storage node is one strip of the local layer from its access device through the n row to the
p row. Because the two poly branches sit at different heights, the paths from Q and QB never cross.
The kit names three routing layers by their use:

=========  =============  =============
Use        SKY130         SG13G2
=========  =============  =============
local      li1            Metal1
rail       met1           Metal2
bitline    met2           Metal3
=========  =============  =============

Two things differ because the kits' devices differ, and the generator asks the drawer rather than the
kit's name. Our SKY130 drawer may run a source's diffusion across the boundary, so there each source
sits on the side edge and a mirrored neighbour lands its own source on the same diffusion, as the tap
rows do. A PCell's diffusion never merges with another device's, so on SG13G2 each device keeps half
a diffusion space from the edge. The access device moves clear of the pull-down's gate only where
that gate's end comes too close to it, which happens on SG13G2, whose gate ends reach 0.18 um past
the diffusion against a diffusion space of 0.21 um.

The word line crosses the cell in poly, about 500 ohm a cell on SKY130, so the rail layer carries it
as a strap at the minimum width of that layer. The strap needs the rail layer clear at its height,
so the pull-down sources reach VSS on the bitline layer instead, through a via stack at each end, and
the bitline and source landings on the rail layer are drawn as square as their neighbours allow, which
shortens them enough to leave room for the strap without moving any device. Magic's extraction with
wire resistance merges each cell's strap into the WL node, with about 280 ohm of contact and poly to
each access gate on SKY130.

The tiling pitch is the cell's ``boundary`` box, and the bounding boxes below are the ``cell_area``
figures of the signoff runs at commit 42c2d26 named under Results. The area figure is the bounding box
of everything drawn, including the halves of the shared taps, wells and implants that extend past the pitch, so it
is conservative.

=========  ======================  =============
Kit        Pitch                   Bounding box
=========  ======================  =============
SKY130     1.82 um by 4.18 um      12.26 um2
SG13G2     2.20 um by 3.525 um     12.20 um2
=========  ======================  =============

On SKY130 the width is set by the two access devices with a diffusion space between them, and on
SG13G2 by a storage strip, the cross-coupling contact of the other side and the local spacing
between them. The height follows the stack of rows, so a wider PD makes the cell taller by the same
amount. At the starting sizes (PD 0.84/0.15, PU 0.42/0.15, PG 0.42/0.15) the SKY130 cell is 1.69 um
by 4.075 um with an 11.39 um2 bounding box. The chosen cell's longer devices, with the pull-up at
0.30 um, add 0.13 um to the width and 0.105 um to the height, and the kit's KLayout DRC deck in
signoff passes on it, so the contacted poly spacing holds at the new lengths. Sharing diffusion
inside the cell is not open to the SG13G2 PCells.

Outside the committed tests, we drew seven further size sets, the tests' two odd-length sets and
five with wider, longer or both (for example PD 1.26/0.15, PU 0.42/0.30 and PG 0.84/0.15 on SKY130,
and PD 1.0/0.13, PU 0.15/0.5 and PG 0.15/0.13 on SG13G2), and ran ``signoff run --only drc,lvs`` on
each in place of the chosen cell, with the generator as committed in 848dade. All seven passed both. That check found the two corrections now in
the generator: the right access device is the mirror image of the left one rather than the same turn,
and the top tap keeps the kit's space from a pull-up's implant, which a wider PCell grows.

Ports
-----

=========  ================================  ==================================  ============================
Port       SKY130                            SG13G2                              Use
=========  ================================  ==================================  ============================
BL, BLB    met2, vertical                    Metal3, vertical                    bitlines
WL         met1 strap across the cell        Metal2 strap across the cell        word line
Q, QB      li1                               Metal1                              storage nodes, for benches
VDD        met1 rail on the top edge         Metal2 rail on the top edge         supply and n-well tie
VSS        met1 rail on the bottom edge      Metal2 rail on the bottom edge      ground and substrate tie
=========  ================================  ==================================  ============================

Sizes
-----

The sizes come from ``lapwing/sizing/points_sky130.py`` and ``lapwing/sizing/points_ihp.py``, which
the NSGA-II sizing study writes (``doc/sizing.rst``). The chosen point is the Pareto member with the
least standby leakage at 0.6 V, tt, among those whose worst-corner figures and bounding box clear
their limits by 20%. On SKY130 that is trial 305, whose devices are longer than the kit minimum,
because the SKY130 devices at 0.15 um leak tens of times more than at 0.17 um. It leaks 0.077 pA at
tt and 133 pA at fs hot in the study, against 3.92 pA and 9.7 nA for the starting point, which the
first rule (the smallest area) had chosen. On SG13G2 the starting point already leaks least (W/L in
um):

=======  ===========  ===========
Device   SKY130       SG13G2
=======  ===========  ===========
PD       0.92/0.17    0.30/0.13
PU       0.42/0.30    0.15/0.13
PG       0.44/0.175   0.15/0.13
=======  ===========  ===========

PD is at least twice the kit's smallest width, so a halved PD is still a legal device. Halved, it
leaves the extracted cell a read SNM of 176.503 mV at sf hot on SKY130 and 140.721 mV at fs hot on
SG13G2, above the limits of 100 and 80 mV, in the halved-PD fault runs of ``signoff run`` at commit
42c2d26. The fault is therefore not caught, as the sizing study foretold on the schematic (184.888 and
141.281 mV), and it stays in ``signoff/pending``.

The SG13G2 devices
------------------

The adapter loads the SG13_dev library into KLayout's Python module from the kit's
``libs.tech/klayout/python`` folder and calls ``nmos`` or ``pmos`` with its parameters as strings such
as ``'0.3u'``. Before any call it refuses sizes under 0.15/0.13 um or off the 5 nm grid, and three
parameter sets for which the PCells are known to draw a broken device without a word: a finger under
0.3 um that is no multiple of 10 nm (drawn without contacts), an even ``b`` with ``ps`` of 0.4 um or
more, and segments placed closer than a segment's width plus its poly space, which overlap. The
device comes back as a part with its channel on the origin and its source and drain Metal1 and gate
poly as terminals, the same form as our SKY130 drawer gives. ``tests/test_devices_ihp.py`` puts a
case just inside and just past each of these limits.

The hold bench
--------------

``benches/hold.spice`` holds WL low and both bitlines at VDD. It forces Q with a swept source while
QB is read, then forces QB while Q is read, and writes both curves. The post script
``benches/hold_post.py`` takes the largest square inscribed in each lobe of the butterfly and prints
the smaller one as ``snm_mv``. A lobe is the region between the curves' middle crossing and a stable
outer crossing. A cell whose curves cross only once holds a single state, so it has no lobe and
prints 0, even though its curves enclose regions with the ends of the sweep. For example, a cell
with PD 0.84/0.45, PU 0.42/0.45 and PG 1.68/0.15, read at tt in ``tests/test_butterfly_cells.py``,
has one crossing near Q = QB = 0.918 V. An earlier rule that sorted squares by the side of the gap
alone gave the curves of that run 111.9 mV on both lobes. More than three crossings fail the run,
since no bitcell's curves cross that often.

The same deck then finds the operating point of each stored state, set by ``.nodeset``, and the
post script prints the larger current drawn from VDD, BL and BLB as ``leakage_pa``. It fails the run unless both states hold levels that differ by at least 0.9 VDD and
are opposite, because a symmetric cell left alone settles at its metastable point.

The forcing sources sit behind resistors that are 1e15 ohm until a sweep closes one of them to
1 milliohm. We set the states with ``.nodeset`` and ``reset`` rather than by releasing a forcing
resistor inside a sweep, because under the ``hsa`` compatibility mode that signoff gives ngspice
for this kit the released point falls to the metastable solution.

The deck lowers gmin to 1e-15 S. At the default 1e-12 S, the shunt across each reverse-biased
junction adds about 0.6 pA at 0.6 V, which was 3.0 of the 6.9 pA that the deck printed at tt.

The read and write bench
------------------------

``benches/readwrite.spice`` runs at nominal supply only, with WL at VDD. Its first half is the hold
bench's butterfly with the word line high, so both bitlines at VDD pull on the node that holds 0,
and ``benches/readwrite_post.py`` prints the smaller lobe as ``read_snm_mv``. Lobes are chosen by
position along the curves, never by the count of crossings. A held state is an end crossing whose
levels differ by at least VDD/2, and its lobe runs from it to the next crossing inward. So a cell
that a read destroys has one crossing and reads 0, and so does a skewed cell whose first crossing is
a mid-rail stable point, such as PD 0.84/0.45 with the right PD at 0.72/0.45, PU 0.42/0.45 and PG
1.68/0.15 at SKY130 fs hot, which has lost its Q-high state. Cells with PG near PD can cross five
times under a read. The loops around their middle point hold no data and do not count, and a middle
loop narrower than 0.1% of VDD merges two crossings into one, so an even count is measured too.

The second half measures the write trip. With Q holding 1, set by ``.nodeset``, BL falls from VDD
to -VDD/2 in 5 mV steps while BLB stays at VDD, and the trip is the BL voltage at which Q falls
through QB. The same is done for QB with BLB, and the smaller trip is printed as
``write_margin_mv``. For example, at tt the BL sweep of the SKY130 schematic trips at 728 mV, so a
write driver has that much room above ground. A cell that only flips with its bitline below ground prints a negative margin,
which fails the row on its value without voiding the run. The run fails if a sweep never trips or
if the cell flips back. A cell that has already flipped at a sweep's first point holds no 1 to
write. Both sweeps start in the read condition, so that is a cell that a read destroys. Its run
still prints ``read_snm_mv``, 0 here, and prints no write figure, so the write row fails as not
measured while the read row is judged on its value. A fault that destroys the read is thus caught
on ``read_snm`` rather than lost in a failed run.

``tests/cases/read_destroyed_sizes.patch`` plants such a cell in a copy: PD at the kit minimum and
PG at four times it (0.42/0.15 and 1.68/0.15 on SKY130, 0.15/0.13 and 0.60/0.13 on SG13G2). In a
schematic probe at each corner it lost its read lobe at SKY130 ff hot, sf cold and sf hot, and at
no SG13G2 corner, where its read SNM stayed between 41 and 196 mV. ``signoff sim`` of the readwrite
bench on the patched SKY130 copy gave:

======  ======================================  ==================================================
Corner  ``read_snm``                            ``write_margin``
======  ======================================  ==================================================
tt      43.679 mV, missed (at least 100)        982.897 mV, met
sf hot  0 mV, missed                            not measured, no ``write_margin_mv`` printed
======  ======================================  ==================================================

At SG13G2 tt the same sizes gave 131.211 mV read and 542.997 mV write, both met.
``tests/test_read_destroyed.py`` applies the patch and runs the bench at SKY130 sf hot.

Hold and read are separate benches because at 0.6 V some mismatch samples cannot be written at
all, and a write measure that fails would void the retention rows too.

The dnm bench
-------------

``benches/dnm.py`` is a command rather than a deck, because the dynamic noise margin needs the
storage loop opened and signoff hands a deck the extracted cell as it is. The command reads the
extracted netlist from ``$SIGNOFF_NETLIST`` and finds the four inverter devices by their connections,
a gate on Q or QB and a drain or source on a rail. It moves their gates to two new ports, GQ and GQB,
and stops unless it finds exactly two devices, one n and one p, reading each node. A first ngspice
run draws the closed cell's butterfly as the hold bench does, and checks that the opened cell at
Vn = 0 holds the same levels within 1 mV. A second run searches the critical duration of each pulse
shape at ten amplitudes, all in one control script, and disturbs the stored state whose lobe is the
smaller. The command prints ``rectangular_v2ps``, ``triangular_v2ps``, ``exponential_v2ps`` and
``check_failures``, and leaves each shape's table as ``dnm_<shape>.csv``, with ``dnm.json``, in its
run folder.

The same command measures the twelve sized variants of the DNM family on their schematic netlists,
each in a run folder of its own under ``family/``, and prints Kendall's tau of the triangular and the
exponential DNM against the rectangular one over them as ``tau_triangular`` and ``tau_exponential``.
The static runs of all thirteen cells go first, then the thirteen searches, each batch over as many
ngspice processes as the command may use cores. A variant's failed checks count in
``check_failures`` beside the cell's, so a variant without a DNM fails ``dnm_checks`` and the family
never shrinks. The stability reports, ``doc/stability_sky130.rst`` and ``doc/stability_ihp.rst``,
explain the method and give the figures of each kit.

Three settings of the search matter more than they seem. At 0.6 V a cell left close to its saddle
point settles on either side in a time set by its leakage-level currents, so every transient runs
the pulse plus 5 tn and at least 100 us. With 20 ns as the shortest run, near-critical pulses of the
first cell ended with neither state held, and at 10 us the least-leakage SKY130 Pareto member (trial
285) still gave 23 failed checks and no rectangular or triangular DNM on its schematic, in a probe of
the bench at commit 4342a5b. ``tests/test_dnm_bench.py`` now searches that member with every
amplitude decided. The search deck sets ``reltol=1e-5``, since in a probe of the tests at commit
dd31765 with the deck set back to ngspice's default of 1e-3, a rectangular pulse 1% longer or shorter
than the critical duration that the search found no longer flipped or held the SKY130 schematic as it
should. And the step size decides the critical
duration: in a probe on the extracted SKY130 cell at the top rectangular amplitude, a maximum step of
10 ns gave 34.2 ns, while a step of 0.1 ns gave 38.0 ns. A short maximum step over the whole run
would take millions of steps, so a dummy source puts a hundred time points across each pulse
instead, which gave the same 38.0 ns.

Results
-------

All figures below are from ``signoff run`` of both configurations on the Magic-extracted layouts, at
commit 42c2d26, on the cell with its word-line strap, extracted with wire resistance. Both runs end
SIGNOFF OPEN, with DRC, LVS, extraction, ``dnm_checks``, the column's rows and the Q-to-QB short fault
passing, and only the tile's two rows and the halved-PD fault open.

==========================================  ===================  ===================  ==============
Row                                         SKY130 worst         SG13G2 worst         Limit
==========================================  ===================  ===================  ==============
hold SNM at nominal supply                  605.0 mV, sf hot     422.5 mV, ff hot     250 / 200 mV
read SNM                                    300.9 mV, sf hot     168.3 mV, fs hot     100 / 80 mV
write margin                                603.2 mV, fs hot     323.0 mV, sf cold    150 / 100 mV
hold SNM at 0.6 V, mean - 3 sigma           224.1 mV             224.6 mV             50 mV
hold SNM at 0.6 V, every corner             178.7 mV, sf cold    223.3 mV, fs hot     50 mV
standby leakage at 0.6 V, every sample      0.307 pA, sample 18  22.2 pA, sample 38   200 pA
standby leakage at 0.6 V, ff hot            110.1 pA             4655 pA              stretch row
standby leakage at 0.6 V, fs hot            171.6 pA             1232 pA              stretch row
cell area (bounding box)                    12.26 um2            12.20 um2            16 um2
==========================================  ===================  ===================  ==============

Against the run at commit 33af0d3, without the strap and with capacitance alone, the read SNM fell
from 312.4 to 300.9 mV on SKY130 and moved by under 1 mV on SG13G2. The other rows moved by under
7 mV, and neither bounding box changed.

Where two limits are given, the first is SKY130's and the second SG13G2's. The SG13G2 figures lie
within 3 mV of the plan's schematic probes (169 mV read, 320 mV write, 227 mV in retention), and its
worst leakage sample is 22.2 pA against the probe's 20.1 pA.

The two kits name their skew corners oppositely. SKY130's sf is fast N, slow P, and SG13G2's sf is
slow N, fast P. The read SNM is smallest where N is fast and P slow on both (sf hot on SKY130, fs hot
on SG13G2), and the write margin where N is slow and P fast (fs hot on SKY130, sf cold on SG13G2).

At 0.6 V the SKY130 cell leaks most at fs hot, where its fast pull-ups carry most of the standby
current, so the SKY130 configuration adds a stretch row there beside the locked ff hot one. On
SG13G2 ff hot is the leakiest of the hot corners. A probe run of the SG13G2 configuration at commit
848dade with a temporary stretch row read 671 pA at sf hot and 1232 pA at fs hot, against 4655 pA at
ff hot, so that configuration has no such row.

The SKY130 cell signed off before, at the starting sizes in the run at commit 0e77b02, read 630.7 mV
hold, 321.7 mV read and 468.3 mV write at their worst corners, 177.0 mV in retention after mismatch
and 104.5 mV at fs hot, 0.6 V. It leaked 21.8 pA in its worst sample, 4938 pA at ff hot and 9690 pA
at fs hot, in 11.39 um2. The chosen cell gives up 24.6 mV of hold SNM and 9.3 mV of read SNM, and
0.87 um2 of bounding box, for 71 times less leakage in the worst sample, 45 and 56 times less at the
hot corners, and 74 mV more retention margin at its worst corner. Its longer devices match better,
so the retention figure after mismatch rose by 47 mV as well.
``doc/stability_sky130.rst`` and ``doc/stability_ihp.rst`` give every figure at every corner, with
plots.

Second sources
--------------

Each figure of the benches is compared once with an independent source, on SKY130, in
``tests/test_butterfly.py``, ``tests/test_hold_second_sources.py``,
``tests/test_readwrite_second_sources.py`` and ``tests/test_dnm_second_sources.py``:

* Piecewise-linear inverter curves, whose largest squares follow in closed form, give the butterfly
  code's lobes to within 1e-9 V.
* A second ngspice deck, ``tests/cases/seevinck_snm.spice``, uses Seevinck's rotated axes at tt,
  27 C on the schematic, with the hold bench's gmin. It agrees with the hold figure to 0.35 mV at
  1.8 V (682.7 against 683.1 mV) and to 0.1 mV at 0.6 V (256.27 against 256.37 mV), and on each lobe
  of a cell whose PDR is cut to 0.42 um, which makes the lobes differ. At ngspice's default gmin the
  deck read 255.65 mV at 0.6 V, because the 1e-12 S across each junction moves the 0.6 V curves of a
  cell that leaks 0.077 pA.
* The off currents of PUL, PDR and PGL simulated alone at the held biases sum to 0.055 pA at 0.6 V,
  tt, against the cell's 0.077 pA. The difference is the junction leakage of PGR, whose source and
  drain both sit at VDD, bounded by twice PGL's 0.014 pA.
* The same Seevinck deck with its word line high agrees with the read butterfly on each lobe of the
  cell with PDR at 0.42 um at sf hot, 328.5 mV and 182.3 mV, to 0.02 mV. It counts only lines whose
  forced nodes stay within the supply, since with WL high the curves end inside the supply's square
  and past their ends the deck's sources would draw squares outside the butterfly (333.0 mV and
  191.3 mV before that bound).
* The noise exported by the dnm search deck on the schematic at 0.6 V carries Vn^2 tn, Vn^2 tn / 3
  and 4/3 Vn^2 tn for the three shapes, within 1%. The double exponential stays positive and peaks
  at 1.25 ln5 tn, and with its time constants swapped it keeps its energy but turns negative, which
  the bench refuses. A rectangular pulse 1% longer than the critical duration that the search found
  flips the cell, and one 1% shorter does not, in transients run outside the search
  (``tests/test_dnm_second_sources.py``).
* A slow transient ramp of each bitline, 1.4 mV a nanosecond, trips a cell with PUR lengthened to
  0.60 um at fs hot at 595.1 mV (BL) and 699.4 mV (BLB), against 598.2 mV and 703.1 mV from the
  bench's DC sweeps. The cell lags the ramp by a few millivolts.
