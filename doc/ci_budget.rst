CI time budget
==============

CI must end within 60 minutes on a 2-core machine, and we keep it under 45 minutes. Each bench
records here the time that it was measured to take. The times below come from ``.ci/run`` in fresh
clones under ``taskset -c 0,1``, so on two cores, with an empty HOME. The whole run and ``make test``
were timed at commit 5c0ec4c, the test time as pytest reported it. The other steps were read from the
seconds at which each step's output began in a run at commit 0cab397, and were not timed again.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - What runs
   * - Debian packages
     - 2 s here
     - apt found everything installed, and a fresh machine depends on its mirror
   * - ``make``: virtual environment, package install, layouts and netlists of both kits
     - 14 s
     - almost all of it the package install
   * - ``make test``
     - 107 s
     - 504 tests and two listed misses. The evaluator's agreement with the benches run alone, for five
       candidates at three corners on each kit, with its two planted copies, is the largest part.
   * - ``make rules``
     - under 1 s
     - our LU.b and wide-metal checks on the SG13G2 layout
   * - ``signoff run`` on both configurations, in parallel
     - 34 s
     - for each kit DRC, LVS, extraction, the hold bench at 11 corners at nominal supply and 0.6 V
       and over 40 mismatch samples, the readwrite bench at 11 corners, and two faults

The whole run took 178 s at commit 5c0ec4c, against 107 s at commit 0cab397, most of the difference
in ``make test``. The two configurations share the two cores, so each takes longer than alone. In
the run at 0cab397 the SG13G2 DRC took 18 s, against 7 s for SKY130's, and a second run of the tests
in the same clone under ``pytest --durations`` took 75 s, of which the agreement test's two kits took
33 s. Counting the pattern, sense and DNM benches with their slow-corner rows and the DNM variants,
the plan estimates 46 to 56 minutes, over the 45 we keep to, so the cut is chosen from measured times
before the tile is built.
