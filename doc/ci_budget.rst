CI time budget
==============

CI must end within 60 minutes on a 2-core machine, and we keep it under 45 minutes. Each bench
records here the time that it was measured to take. The times below come from one run of
``.ci/run`` in a fresh clone of commit 87acbc6 under ``taskset -c 0,1``, so on two cores, with an
empty HOME. Each line of its output was stamped with the seconds since the start, and a step's time
runs from its first line to the next step's, except the test time, which is pytest's own, and the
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
     - 24 s
     - almost all of it the package install
   * - ``make test``
     - 100 s
     - 733 tests and two listed misses. The evaluator's agreement with the benches run alone is the
       largest part. ``tests/test_dnm_bench.py``, which runs the dnm command on the SKY130
       schematic and on the least-leakage Pareto member, took 20 s when run alone on this machine.
   * - ``make rules``
     - under 1 s
     - our LU.b and wide-metal checks on the SG13G2 layout
   * - ``make sizing-short``
     - 188 s
     - the short sizing study (8 candidates, 2 generations) twice on each kit
   * - ``signoff run`` on both configurations, in parallel
     - 68 s
     - for each kit DRC, LVS, extraction, the hold bench at 11 corners at nominal supply and 0.6 V
       and over 40 mismatch samples, the readwrite bench at 11 corners, the dnm bench at tt and
       0.6 V, and five faults. The SKY130 run ended after 53 s.

The whole run took 381 s at commit 87acbc6, against 533 s at commit dd1f6d5 with the first chosen
point and 10 us transients. Every step took less time, the tests and the short study about a third
less, although the tests grew and the transients run ten times longer. Neither run was repeated, so
we cannot say how much of the difference is the load of the machine.

The dnm bench
-------------

The bench runs once for each kit, on the extracted cell. Its search ran these transients, in one
ngspice process each, while the two configurations shared the two cores:

.. list-table::
   :header-rows: 1

   * - Kit
     - Transients
     - Search
     - Per transient
   * - SKY130
     - 411
     - 11.9 s
     - 29 ms
   * - SG13G2
     - 486
     - 28.1 s
     - 58 ms

Each kit's run is 6 transients of sub-SNM checks and 16 for each amplitude of the three grids,
except the amplitudes that do not flip at 10 us and so run one each, five on SKY130 (the lowest
rectangular amplitude and the four lowest triangular ones). Every transient runs at least 100 us,
ten times the earlier floor, yet a transient costs no more than before, since the solver takes long
steps once the cell has settled. The static run before the search, the closed cell's butterfly and
the held levels, took 0.3 s.
The planted ``dnm_first_amplitude`` fault runs the bench again with one amplitude for each shape,
within the 14 s and 11 s that all five faults took together on SKY130 and SG13G2.

Kendall's tau needs the same search on 12 sized variants of each kit, which are not built yet.
At the times above that is about 12 x 411 x 29 ms, or 140 s, on SKY130 and 12 x 486 x 58 ms, or
340 s, on SG13G2, 480 s of core time, or about 4 minutes when the two cores share the variants,
within the plan's 6 minutes. The plan's total of 46 to
56 minutes for the whole release, pattern, sense and their slow-corner rows counted, still lies over
the 45 minutes we keep to, so the cut is chosen from measured times before the tile is built. The
full sizing study is not part of CI, since the run that wrote the committed modules took 39 minutes
on 7 cores.
