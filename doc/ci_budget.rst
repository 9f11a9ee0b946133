CI time budget
==============

CI must end within 60 minutes on a 2-core machine, and we keep it under 45 minutes. Each bench
records here the time that it was measured to take. The times below come from one run of
``.ci/run`` in a fresh clone of commit e56fcc5 under ``taskset -c 0,1``, so on two cores, with an
empty HOME, while no other run of ours used the machine. Each line of its output was stamped with
the seconds since the start, and a step's time runs from its first line to the next step's, except
the test time, which is pytest's own, and the benches' times, which come from their run folders.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - What runs
   * - Debian packages
     - 4 s
     - apt found everything installed, and a fresh machine depends on its mirror
   * - ``make``: virtual environment, package install, layouts and netlists of both kits
     - 35 s
     - almost all of it the package install
   * - ``make test``
     - 337 s
     - 1137 tests and two listed misses
   * - ``make rules``
     - 9 s
     - our LU.b and wide-metal checks on the nineteen SG13G2 layouts
   * - ``make sizing-short``
     - 189 s
     - the short sizing study (4 candidates, 2 generations) twice on each kit
   * - ``signoff run`` on both configurations, in parallel
     - 831 s
     - for each kit DRC, LVS and extraction of the bitcell, its twelve variants, the four primitive
       cells, the precharge and the write driver, the hold bench at 11 corners at nominal supply and
       0.6 V and over 40 mismatch samples, the readwrite bench at 11 corners, the dnm bench with the
       family at tt and 0.6 V, the column bench at 11 corners, the pair's offset bench over 40
       mismatch samples, both mirror benches at 11 corners and over 40 samples, and six faults. The
       SKY130 run ended after 756 s.

The whole run took 1405 s at commit e56fcc5, against 665 s at commit 95986eb. Most of the
difference is the machine. The SKY130 short study at commit e83d639, whose sizing code is the same,
took 51.2 s by itself on two cores on the day of this run, where the same study took about 25 s in
the run at 95986eb, and at e56fcc5 it took 52.8 s the same way. The short study, the tests and the
family's searches all took about twice as long as at 95986eb. The column bench is the one new bench,
and the tests grew by 128 tests for the periphery, the column and the strap.

The column bench
----------------

The bench runs the column deck once at each of the 11 corners of each kit, with both kits' other
benches sharing the two cores. Each run is a 2.5 ns transient of 54 extracted bitcells, two
precharges and two write drivers with wire resistance, at a 2 ps print step.

.. list-table::
   :header-rows: 1

   * - Kit
     - Runs
     - Sum of the runs' times
     - From the first start to the last end
   * - SKY130
     - 11
     - 694 s
     - 557 s
   * - SG13G2
     - 11
     - 437 s
     - 438 s

A run's time is from its deck's start to its post script's end, from the files of its run folder.

The dnm bench
-------------

The bench runs once for each kit. It measures the extracted cell with 14 bisections to a bracket
ratio of 1.001, and the twelve variants' schematics with 12 bisections to 1.005. It runs the
thirteen static decks first and then the thirteen searches, each batch over two ngspice processes,
while the two configurations and their other benches share the two cores.

.. list-table::
   :header-rows: 1

   * - Kit
     - Transients, cell
     - Transients, variants
     - Static decks
     - Searches
     - Per transient
   * - SKY130
     - 411
     - 4631
     - 8.9 s
     - 379.9 s
     - 75 ms
   * - SG13G2
     - 486
     - 5112
     - 7.3 s
     - 693.9 s
     - 124 ms

The time per transient is the searches' wall time over all transients of the kit, with two
processes running. Each search is 6 transients of sub-SNM checks and, for each amplitude of the
three grids, two at the bracket's ends and one for each bisection, except the amplitudes that do
not flip at 10 us and so run one each. Every transient runs at least 100 us, yet a transient costs
little, since the solver takes long steps once the cell has settled. The planted
``dnm_first_amplitude`` fault runs the bench again with one amplitude for each shape, which took
about 38 s on SKY130 by its run folder's times, within the 97 s and 61 s that all six faults took
together on SKY130 and SG13G2. The SG13G2 searches took 2.6 times as long as at 95986eb, more than
the factor of about two that the short study shows for the machine. The column bench's runs shared the
two cores with them, and we did not run them apart to separate the two causes.

The cut
-------

The plan's total for the whole release, with the pattern, sense and slow-corner rows counted, lay
at 50 to 52 minutes, past the 45 minutes we keep to, so the cut was chosen before the tile is built
and drops no check. The short sizing study runs at half its size, which took 99 s in the run at
95986eb against 188 s at 8 candidates. The variants' searches stop at a bracket ratio of 1.005, which needs 12
bisections of the 1 ps to 10 us bracket, where 1.001 needs 14, so each variant runs about 12% fewer
transients than the signed-off cell. With 10 bisections, which the plan names beside 1.005, the
bracket would end at a ratio of 1.016. In two probes during this work, each on two cores of its own, the
command on the schematic cell with its family took 76 s on SKY130 and 156 s on SG13G2, about 2.3
and 4.8 core-minutes for the twelve variants, within the plan's estimate of 3.3 and 7.5. If the measured
total after the tile passes 45 minutes, the next levers are the pattern and sense benches' run
length and time step, never fewer samples, corners or rows. The full sizing study is not part of
CI, since the run that wrote the committed modules took 39 minutes on 7 cores.
