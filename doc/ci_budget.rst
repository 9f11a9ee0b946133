CI time budget
==============

CI must end within 60 minutes on a 2-core machine, and we keep it under 45 minutes. Each bench
records here the time that it was measured to take. The times below come from one run of
``.ci/run`` in a fresh clone of commit dd1f6d5 under ``taskset -c 0,1``, so on two cores, with an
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
     - 27 s
     - almost all of it the package install
   * - ``make test``
     - 138 s
     - 708 tests and two listed misses. The evaluator's agreement with the benches run alone is the
       largest part. The dnm command on the SKY130 schematic and the DNM second sources took 28 s
       together when run alone on this machine.
   * - ``make rules``
     - under 1 s
     - our LU.b and wide-metal checks on the SG13G2 layout
   * - ``make sizing-short``
     - 271 s
     - the short sizing study (8 candidates, 2 generations) twice on each kit
   * - ``signoff run`` on both configurations, in parallel
     - 92 s
     - for each kit DRC, LVS, extraction, the hold bench at 11 corners at nominal supply and 0.6 V
       and over 40 mismatch samples, the readwrite bench at 11 corners, the dnm bench at tt and
       0.6 V, and five faults. The SKY130 run ended after 72 s.

The whole run took 533 s at commit dd1f6d5, against 461 s at commit 1fc782f before the dnm bench.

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
     - 471
     - 16.6 s
     - 35 ms
   * - SG13G2
     - 486
     - 37.5 s
     - 77 ms

Each kit's run is 6 transients of sub-SNM checks and 16 for each amplitude of the three grids,
except the SKY130 triangular pulse at its lowest amplitude, which did not flip at 10 us and so ran
one. The static run before the search, the closed cell's butterfly and the held levels, took 0.3 s.
The planted ``dnm_first_amplitude`` fault runs the bench again with one amplitude for each shape,
within the 19 s and 15 s that all five faults took together on SKY130 and SG13G2.

Kendall's tau needs the same search on 12 sized variants of each kit, which are not built yet.
At the times above that is about 12 x 471 x 35 ms, or 200 s, on SKY130 and 12 x 486 x 77 ms, or
450 s, on SG13G2, 650 s of core time, or about 5.5 minutes when each variant is its own signoff
point and the two cores share them. That agrees with the plan's 5 minutes. The plan's total of 46 to
56 minutes for the whole release, pattern, sense and their slow-corner rows counted, still lies over
the 45 minutes we keep to, so the cut is chosen from measured times before the tile is built. The
full sizing study is not part of CI, since the run that wrote the committed modules took 39 minutes
on 7 cores.
