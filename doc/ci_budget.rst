CI time budget
==============

CI must end within 60 minutes on a 2-core machine, and we keep it under 45 minutes. Each bench
records here the time that it was measured to take. The times below come from one run of
``.ci/run`` in a fresh clone of commit 1fc782f under ``taskset -c 0,1``, so on two cores, with an
empty HOME. Each line of its output was stamped with the seconds since the start, and a step's time
runs from its first line to the next step's, except the test time, which is pytest's own.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - What runs
   * - Debian packages
     - 3 s here
     - apt found everything installed, and a fresh machine depends on its mirror
   * - ``make``: virtual environment, package install, layouts and netlists of both kits
     - 26 s
     - almost all of it the package install, Optuna's dependencies now among it
   * - ``make test``
     - 123 s
     - 621 tests and two listed misses. The evaluator's agreement with the benches run alone, for five
       candidates at three corners on each kit, with its two planted copies, is the largest part.
   * - ``make rules``
     - under 1 s
     - our LU.b and wide-metal checks on the SG13G2 layout
   * - ``make sizing-short``
     - 260 s
     - the short sizing study (8 candidates, 2 generations) twice on each kit, 16 candidates at 11
       corners and the halved-PD run of its Pareto points each time. A SKY130 run took 86 and 78 s,
       an SG13G2 run 51 and 45 s.
   * - ``signoff run`` on both configurations, in parallel
     - 48 s
     - for each kit DRC, LVS, extraction, the hold bench at 11 corners at nominal supply and 0.6 V
       and over 40 mismatch samples, the readwrite bench at 11 corners, and three faults

The whole run took 461 s at commit 1fc782f, against 178 s at commit 5c0ec4c, most of the
difference in the short sizing study. The two configurations share the two cores, so each takes
longer than alone. In this run the SG13G2 DRC took 17 s against 8 s for SKY130's, and each kit's
three faults took 16 s on SKY130 and 12 s on SG13G2 together, ``halved_pd`` among them with the
readwrite bench at 11 corners on the patched cell. Counting the pattern, sense and DNM benches with their slow-corner rows and the DNM variants,
the plan estimates 46 to 56 minutes, over the 45 we keep to, so the cut is chosen from measured
times before the tile is built. The full sizing study is not part of CI, since the run that wrote
the committed modules took 39 minutes on 7 cores.
