CI time budget
==============

CI must end within 60 minutes on a 2-core machine, and we keep it under 45 minutes. Each bench
records here the time that it was measured to take. The times below come from one run of
``.ci/run`` in a fresh clone of commit 287f4ba under ``taskset -c 0,1``, so on two cores, with an
empty HOME. During its first minutes two ``signoff run`` processes of ours ran on four other cores
of the machine, which share its memory. Each line of its output was stamped with the seconds since the
start, and a step's time runs from its first line to the next step's, except the test time, which is pytest's own, and the
dnm bench's time, which the bench records in its ``dnm.json``.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - What runs
   * - Debian packages
     - under 1 s here
     - apt found everything installed, and a fresh machine depends on its mirror
   * - ``make``: virtual environment, package install, layouts and netlists of both kits
     - 22 s
     - almost all of it the package install
   * - ``make test``
     - 126 s
     - 893 tests and two listed misses. The evaluator's agreement with the benches run alone is the
       largest part. ``tests/test_dnm_bench.py``, which runs the dnm command on the SKY130
       schematic and on the least-leakage Pareto member, took 20 s when run alone on this machine.
   * - ``make rules``
     - under 1 s
     - our LU.b and wide-metal checks on the five SG13G2 layouts
   * - ``make sizing-short``
     - 188 s
     - the short sizing study (8 candidates, 2 generations) twice on each kit
   * - ``signoff run`` on both configurations, in parallel
     - 121 s
     - for each kit DRC, LVS and extraction of the bitcell and the four primitive cells, the hold
       bench at 11 corners at nominal supply and 0.6 V and over 40 mismatch samples, the readwrite
       bench at 11 corners, the dnm bench at tt and 0.6 V, the pair's offset bench over 40 mismatch
       samples, both mirror benches at 11 corners and over 40 samples, and six faults. The SKY130
       run ended after 118 s.

The whole run took 458 s at commit 287f4ba, against 381 s at commit 87acbc6 before the primitives.
Signoff took 53 s more, for the four cells, the three new benches and the new fault, and the tests
26 s more, for 160 more tests. Neither run was repeated, so we cannot say how much of the difference is
the load of the machine.

The dnm bench
-------------

The bench runs once for each kit, on the extracted cell. Its search ran these transients, in one
ngspice process each, while the two configurations and their other benches shared the two cores:

.. list-table::
   :header-rows: 1

   * - Kit
     - Transients
     - Search
     - Per transient
   * - SKY130
     - 411
     - 21.2 s
     - 52 ms
   * - SG13G2
     - 486
     - 47.4 s
     - 98 ms

Each kit's run is 6 transients of sub-SNM checks and 16 for each amplitude of the three grids,
except the amplitudes that do not flip at 10 us and so run one each, five on SKY130 (the lowest
rectangular amplitude and the four lowest triangular ones). Every transient runs at least 100 us,
ten times the earlier floor, yet a transient costs no more than before, since the solver takes long
steps once the cell has settled. The static run before the search, the closed cell's butterfly and
the held levels, took 0.5 s. At commit 87acbc6, when the offset and mirror benches did not yet share
the cores, the same searches took 11.9 and 28.1 s, 29 and 58 ms a transient.
The planted ``dnm_first_amplitude`` fault runs the bench again with one amplitude for each shape,
within the 43 s and 33 s that all six faults took together on SKY130 and SG13G2.

Kendall's tau needs the same search on 12 sized variants of each kit, which are not built yet.
At the times of commit 87acbc6 that is about 12 x 411 x 29 ms, or 140 s, on SKY130 and 12 x 486 x 58 ms, or
340 s, on SG13G2, 480 s of core time, or about 4 minutes when the two cores share the variants,
within the plan's 6 minutes. The plan's total of 46 to
56 minutes for the whole release, pattern, sense and their slow-corner rows counted, still lies over
the 45 minutes we keep to, so the cut is chosen from measured times before the tile is built. The
full sizing study is not part of CI, since the run that wrote the committed modules took 39 minutes
on 7 cores.
