CI time budget
==============

CI must end within 60 minutes on a 2-core machine, and we keep it under 45 minutes. Each bench
records here the time that it was measured to take. The times below were measured in a fresh clone
under ``taskset -c 0,1``, so on two cores, at the commit that added the static stability report.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Run
   * - Debian packages
     - under 1 min
     - estimate, since apt depends on the mirror
   * - ``make``: virtual environment, package install, layouts and netlists
     - 21 s
     - ``taskset -c 0,1 make``
   * - ``make test``
     - 59 s
     - ``taskset -c 0,1 make test``
   * - ``signoff run signoff/lapwing_sky130.toml``
     - 18 s
     - ``taskset -c 0,1 signoff run signoff/lapwing_sky130.toml``: DRC, LVS, extraction, the hold
       bench at 11 corners at 1.8 V and 0.6 V and over 40 mismatch samples, the readwrite bench at 11
       corners, and one fault

A whole ``.ci/run`` took 86 s under ``taskset -c 0,1`` with an empty HOME. Most of ``make test``
is ngspice loading the whole SKY130 model library once for each deck that the tests run. The plan
estimates 38 to 44 minutes once the pattern, sense and DNM benches and the SG13G2 configuration are
in.
