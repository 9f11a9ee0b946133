CI time budget
==============

CI must end within 60 minutes on a 2-core machine, and we keep it under 45 minutes. Each bench
records here the time that it was measured to take. The times below come from one ``.ci/run`` in a
fresh clone of commit 0cab397 under ``taskset -c 0,1``, so on two cores, with an empty HOME, read
from the seconds at which each step's output began.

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
     - 57 s
     - 457 tests and one listed miss. The evaluator's agreement with the benches run alone, for five
       candidates at three corners on each kit, is the largest part.
   * - ``make rules``
     - under 1 s
     - our LU.b and wide-metal checks on the SG13G2 layout
   * - ``signoff run`` on both configurations, in parallel
     - 34 s
     - for each kit DRC, LVS, extraction, the hold bench at 11 corners at nominal supply and 0.6 V
       and over 40 mismatch samples, the readwrite bench at 11 corners, and two faults

The whole run took 107 s. The two configurations share the two cores, so each takes longer than
alone. The SG13G2 DRC took 18 s of that, against 7 s for SKY130's. Most of the tests' own ngspice
decks now load one section of the SKY130 model library rather than the whole file, which brought
``make test`` down from 66 s while adding 85 tests. A second run of the tests in the same clone under
``pytest --durations``, also on two cores, took 75 s, of which the agreement test's two kits took
33 s. The plan estimates 38 to 44 minutes once the pattern, sense and DNM benches are in.
