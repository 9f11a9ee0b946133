Sizing evaluator
================

The sizing study needs every static figure of many bitcell sizings at all eleven corners of a kit.
``lapwing.sizing.evaluate`` gives them for a whole population at once. It renders every candidate
from the ``lw_bitcell`` template under a name of its own, puts all of them in one deck per corner,
and runs the decks with one ngspice process per corner, as many at once as the process may use
cores. The figures come from the same ``lapwing.measure`` code that the signed-off ``hold`` and
``readwrite`` benches use, and the worst corner of each figure from ``lapwing.measure.corners``.

.. code-block:: python

   from lapwing.sizing.evaluate import evaluate

   population = [
       {"pd": (0.84, 0.15), "pu": (0.42, 0.15), "pg": (0.42, 0.15)},
       {"pd": (0.84, 0.15), "pu": (0.42, 0.15), "pg": (0.50, 0.15)},
   ]
   evaluation = evaluate("sky130", population, "build/sizing/generation1")
   evaluation.worst(1, "write_margin")    # ('fs_hot', 543.3...)

A candidate gives PD, PU and PG as width and length in um. It may also size the right-hand devices
apart (``pd_right``, ``pu_right``, ``pg_right``), which skews the cell; the tests use that for a cell
with unequal lobes. Sizes under the kit minimum or off its grid, and corners that the kit's locked
limits file does not name, are refused before anything is simulated.

Figures
-------

Each figure follows a row of the kit's specification, which gives its sense. The retention supply is
the one that the specification's retention rows name.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Conditions
     - Row it follows
   * - ``hold_snm``
     - mV
     - WL low, nominal supply
     - ``hold_snm``
   * - ``read_snm``
     - mV
     - WL high, nominal supply
     - ``read_snm``
   * - ``write_margin``
     - mV
     - WL high, nominal supply
     - ``write_margin``
   * - ``retention_snm``
     - mV
     - WL low, retention supply
     - ``hold_snm_retention_corners``
   * - ``leakage``
     - pA
     - WL low, retention supply, larger stored state
     - ``standby_leakage``

The deck
--------

Every candidate has its own supply, bitline and word-line sources, so that its currents can be read
apart and its write sweep can run alone. The storage nodes of all candidates hang on one forcing
source for Q and one for QB, each through its own 1 mOhm resistor while a butterfly sweep runs and
1e15 Ohm otherwise. A forced node leaves each read node a single solution, so one ``dc`` sweep of
the shared source gives the butterflies of the whole population.

The write trip cannot be shared. When one candidate flips, the solver's fallback after the failed
point can knock the other candidates off their held 1, and their write margins then read far too
high. Each candidate's BL and BLB sweeps therefore run in turn in the same process, with every
other word line low. The leakage figure comes from one operating point for each stored state, with a
``.nodeset`` on every candidate, and every candidate must hold levels at least 0.9 VDD apart, as in
the hold bench. The deck takes the hold bench's solver options, including its lowered gmin, and its
sweep step, from ``benches/hold.spice`` itself.

When a run fails
----------------

An ngspice error, a non-zero exit, or an output file that is missing or cannot be read stops the
whole evaluation, with the corner's name and the end of its log. A figure that a candidate's own
curves do not give is not a failure of the run. It is kept as ``Unmeasured`` with the measurement's
reason, and asking for that candidate's worst corner of the figure fails. Two cases are known.

* A cell that reading destroys holds no 1 at the start of its write sweep, so it has no write margin.
  An example is the monostable cell of the design review, PD 0.84/0.45, PU 0.42/0.45 and
  PG 1.68/0.15, at tt.
* The same cell at SKY130 fs hot has five fixed points under a read. The butterfly code takes only
  one or three crossings, so its read SNM is unmeasured there, as the signoff bench's run would fail.
  Cells with PG near PD do the same at sf cold. Two of the 32 candidates of the benchmark in
  ``doc/performance.rst`` did, PD 0.965/0.18 with PG 0.82/0.2 and PD 0.945/0.15 with PG 0.705/0.155.

Checks
------

``tests/test_evaluate_agreement.py`` runs five candidates on each kit at tt and at the read-worst and
write-worst skew corners, and compares every figure with the ``hold`` and ``readwrite`` benches run
alone on the same schematic through their post scripts. Margins agree to 1 mV and leakage to 1%.
The five are the chosen point, PD at twice the kit minimum with PG equal to PD, a cell with a smaller
right-hand pull-down, and two cells that differ only in PG width and trip within 50 mV of each other
at the write-worst corner. The same file plants one shared write sweep in a copy of the deck's
template. The comparison catches it on SKY130, where several candidates' sweeps then show the cell
flipping back, which the write measurement refuses. On SG13G2 the shared sweep read the same trips,
so the planted case is a listed miss there.
``tests/test_evaluate.py`` covers the refusals and the failed runs. ``doc/performance.rst`` gives
the evaluator's time against one run per candidate.
