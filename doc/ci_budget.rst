CI time budget
==============

CI must end within 60 minutes on a 2-core machine, and we keep it under 45 minutes. Each bench
records here the time that it was measured to take. The times below come from one ``.ci/run`` in a
fresh clone of commit b1c111b under ``taskset -c 0,1``, so on two cores, with an empty HOME, read
from the seconds at which each step's output began.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - What runs
   * - Debian packages
     - under 1 min
     - estimate, since apt depends on the mirror
   * - ``make``: virtual environment, package install, layouts and netlists of both kits
     - 21 s
     - the SG13G2 layout loads the kit's PCell library once
   * - ``make test``
     - 66 s
     - 372 tests, of which most of the time is ngspice loading the whole SKY130 model library once for
       each deck that the tests run
   * - ``make rules``
     - 1 s
     - our LU.b and wide-metal checks on the SG13G2 layout
   * - ``signoff run`` on both configurations, in parallel
     - 37 s
     - for each kit DRC, LVS, extraction, the hold bench at 11 corners at nominal supply and 0.6 V
       and over 40 mismatch samples, the readwrite bench at 11 corners, and one fault

The whole run took 126 s. The two configurations share the two cores, so each takes longer than
alone. The SG13G2 DRC took 20 s of that, against 9 s for SKY130's. The plan estimates 38 to 44
minutes once the pattern, sense and DNM benches are in.
