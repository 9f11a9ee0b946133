The 6T bitcell
==============

``lw_bitcell`` is a classic six-transistor cell. The left inverter (PDL, PUL) drives Q and the right
inverter (PDR, PUR) drives QB, each from the other's output. Two access devices, PGL and PGR, join Q
and QB to BL and BLB while WL is high. We draw it in the kit's ordinary logic rules, without any
SRAM rule relief, with our own drawer in ``lapwing/cells/bitcell.py``. The schematic comes from
``lapwing/netlist/templates/lw_bitcell.spice.j2`` with the same port names.

Floorplan
---------

The cell mirrors about its vertical centre line, except for the cross-coupling. From the bottom
edge up it holds:

* a substrate tap row centred on the bottom edge, under the met1 VSS rail,
* the bitline contacts of the two access devices, which hang below their storage nodes,
* the word line, one straight poly line across the cell, with a poly contact on each side edge,
* the n-diffusion row with PDL and PDR, their sources at the side edges,
* the gap, where two horizontal poly branches at different heights cross-couple the inverters
  (the branch of PDL's gate reaches QB, the branch of PDR's gate reaches Q),
* the p-diffusion row with PUL and PUR in the n-well,
* an n-well tap row centred on the top edge, under the met1 VDD rail.

Because the two poly branches sit at different heights, the two local-interconnect paths from Q
and QB never cross, and only li1 is needed inside the cell. The bitlines run vertically on met2, the
rails horizontally on met1. Everything on a cell edge (tap rows, sources, word-line contacts) is
centred on that edge, so a neighbour mirrored across it lands its own copy on the same shapes.

The tiling pitch is the cell's ``boundary`` box. At the present sizes it is 1.84 um by 3.96 um,
7.29 um2. The width is set by the two drain regions of the n row with a diffusion space between
them, and the height mainly by the n row (PD width), the two branch rows with their poly contact
spacings to n and p diffusion, and the tap rows. A wider PD makes the cell taller by the same
amount. The area figure is the bounding box of everything drawn, including the halves of the
shared taps, wells and implants that extend past the pitch, so it is conservative.

Ports
-----

=========  ==============================  ==========================================
Port       Layer                           Use
=========  ==============================  ==========================================
BL, BLB    met2, vertical                  bitlines
WL         li1 pad on the word-line poly   word line
Q, QB      li1                             storage nodes, for benches to force and probe
VDD        met1 rail on the top edge       supply and n-well tie
VSS        met1 rail on the bottom edge    ground and substrate tie
=========  ==============================  ==========================================

Sizes
-----

The sizes come from ``lapwing/sizing/points_sky130.py``. Until the optimiser writes that module they
are the starting point of the plan's schematic probes: PD 0.84/0.15, PU 0.42/0.15 and PG 0.42/0.15
(W/L in um). PD is twice the kit's smallest width, so a halved PD is still a legal device.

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
and ``benches/readwrite_post.py`` prints the smaller lobe as ``read_snm_mv``. A cell that a read
destroys has one crossing and reads 0.

The second half measures the write trip. With Q holding 1, set by ``.nodeset``, BL falls from VDD
to -VDD/2 in 5 mV steps while BLB stays at VDD, and the trip is the BL voltage at which Q falls
through QB. The same is done for QB with BLB, and the smaller trip is printed as
``write_margin_mv``. For example, at tt the BL sweep trips at 633 mV, so a write driver has that much
room above ground. A cell that only flips with its bitline below ground prints a negative margin,
which fails the row on its value without voiding the run. The run fails if a sweep never trips, if
the cell flips back, or if the cell has already flipped at the sweep's first point, since it then
holds no 1 to write. A cell that a read destroys fails that check on one side, because both
sweeps start in the read condition, so its whole readwrite run fails and neither row gets a value.

Hold and read are separate benches because at 0.6 V some mismatch samples cannot be written at
all, and a write measure that fails would void the retention rows too.

Results
-------

All figures below are from ``signoff run signoff/lapwing_sky130.toml`` on the Magic-extracted
layout, at commit 7caade9, which added the read SNM and write margin rows. The hold figures there
are the same, to the last printed digit, as at the commit that first added this note.

==========================================  ==========  ==================  ===========
Row                                         Worst       Where               Limit
==========================================  ==========  ==================  ===========
hold SNM at 1.8 V                           630.7 mV    sf hot              >= 250 mV
read SNM                                    321.7 mV    sf hot              >= 100 mV
write margin                                468.3 mV    fs hot              >= 150 mV
hold SNM at 0.6 V, mean - 3 sigma           174.2 mV    tt, 40 samples      >= 50 mV
hold SNM at 0.6 V, every corner             104.5 mV    fs hot              >= 50 mV
standby leakage at 0.6 V, every sample      10.2 pA     tt, sample 7        <= 200 pA
standby leakage at 0.6 V, ff hot            4943 pA     stretch row
standby leakage at 0.6 V, fs hot            9696 pA     stretch row
cell area (bounding box)                    11.78 um2                       <= 16 um2
==========================================  ==========  ==================  ===========

At 0.6 V the skew corner with slow n and fast p devices (fs on this kit) is the weakest for hold, and
also the leakiest, since the off pull-up carries most of the standby current. That is why the
configuration adds a stretch row at fs hot beside the ff hot one.

Read SNM is smallest at sf hot, where the n devices are fast and the p devices slow on this kit.
The write margin is smallest at fs hot, 468.3 mV, against 493.1 mV at fs cold, which the plan
takes as the write-worst corner. The pattern test on the tile should therefore also run at fs hot.
``doc/stability_sky130.rst`` gives every figure at every corner, with plots.

Second sources
--------------

Each figure of the two benches is compared once with an independent source in
``tests/test_butterfly.py``, ``tests/test_hold_second_sources.py`` and
``tests/test_readwrite_second_sources.py``:

* Piecewise-linear inverter curves, whose largest squares follow in closed form, give the butterfly
  code's lobes to within 1e-9 V.
* A second ngspice deck, ``tests/cases/seevinck_snm.spice``, uses Seevinck's rotated axes at tt,
  27 C on the schematic. It agrees with the hold figure to 0.03 mV at 1.8 V (704.9 mV) and at 0.6 V
  (217.1 mV), and on each lobe of a cell whose PDR is cut to 0.42 um, which makes the lobes differ.
* The off currents of PUL, PDR and PGL simulated alone at the held biases sum to 3.90 pA at 0.6 V,
  tt, against the cell's 3.92 pA. The difference is the junction leakage of PGR, whose source and
  drain both sit at VDD.
* The same Seevinck deck with its word line high agrees with the read butterfly on each lobe of the
  cell with PDR at 0.42 um at sf hot, 328.5 mV and 182.3 mV, to 0.02 mV. It counts only lines whose
  forced nodes stay within the supply, since with WL high the curves end inside the supply's square
  and past their ends the deck's sources would draw squares outside the butterfly (333.0 mV and
  191.3 mV before that bound).
* A slow transient ramp of each bitline, 1.4 mV a nanosecond, trips a cell with PUR lengthened to
  0.30 um at fs hot at 459.7 mV (BL) and 605.8 mV (BLB), against 463.3 mV and 608.2 mV from the
  bench's DC sweeps. The cell lags the ramp by a few millivolts.
