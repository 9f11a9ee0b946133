CI time budget
==============

CI must end within 60 minutes on a 2-core machine, and we keep it under 45 minutes. Each bench
records here the time that it was measured to take. The times were measured on this machine with
``taskset -c 0,1``, so on two cores.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Run
   * - install of the Debian and Python packages, build
     - about 1 min
     - estimate, since apt and pip depend on the mirror
   * - ``make test``
     - 17 s
     - ``taskset -c 0,1 python -m pytest -q tests``
   * - ``signoff run signoff/lapwing_sky130.toml``
     - 12 s
     - ``taskset -c 0,1 signoff run signoff/lapwing_sky130.toml``: DRC, LVS, extraction, the hold
       bench at 11 corners at 1.8 V and 0.6 V and over 40 mismatch samples, and one fault

The total is about 2 minutes. The plan estimates 38 to 44 minutes once the pattern, sense and DNM
benches and the SG13G2 configuration are in.
