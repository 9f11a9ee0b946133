Sizing evaluator
================

The sizing study needs every static figure of many bitcell sizings at all eleven corners of a kit.
``lapwing.sizing.evaluate`` gives them for a whole population at once. It renders every candidate
from the ``lw_bitcell`` template under a name of its own, puts groups of them in shared decks for
the butterflies and standby currents, gives each candidate a small write deck at each corner, and
runs all the decks with one ngspice process each, as many at once as the process may use cores. The figures come from the same ``lapwing.measure`` code that the signed-off ``hold`` and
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

Candidates share a population deck in groups of four. Each point of a shared sweep iterates until
its slowest cell has converged, so a larger group costs more per candidate. At SKY130 tt a candidate
took 0.29 s of ngspice core time in groups of 4, 0.35 s in groups of 8 and 1.29 s in one group of
64, in a probe run at commit 7fd964f on the benchmark's candidates.

Every candidate has its own supply, bitline and word-line sources, so that its currents can be read
apart. The storage nodes of a group's candidates hang on one forcing source for Q and one for QB, each
through its own 1 mOhm resistor while a butterfly sweep runs and 1e15 Ohm otherwise. A forced node
leaves each read node a single solution, so one ``dc`` sweep of the shared source gives the
butterflies of the whole group. The leakage figure comes from one operating point for each
stored state, with a ``.nodeset`` on every candidate, and every candidate must hold levels at least
0.9 VDD apart, as in the hold bench. This population deck takes the hold bench's solver options,
including its lowered gmin, and its sweep step, from ``benches/hold.spice`` itself.

The write trip cannot be shared. When one candidate flips, the solver's fallback after the failed
point knocks the other candidates off their held 1, and their trips then read too high or the cell
appears to flip back. So each candidate gets a write deck of its own at each corner
(``CORNER/writeINDEX/write.spice``, beside the population decks in ``CORNER/groupNUMBER``), which sweeps BL and then BLB from VDD down to -VDD/2 on the
readwrite bench's grid, from the same node set, with the same options. The runner starts the
population decks first and fills the cores with the write decks. A generation of 32 candidates at
eleven corners is thus 88 population decks and 352 write decks, and its cost grows linearly with
the population, at one extra model load per candidate and corner. ``doc/performance.rst`` gives the
times.

Attempts at a fold-tracing write deck
-------------------------------------

A write deck for the whole population would save those model loads, provided that every point of its
sweeps had one solution for every candidate. The plan's first choice traces each cell's held branch
through its fold: a controlled source drives the bitline so that Q follows a swept target, and the
fold is the lowest bitline at which the held state still exists. A second shared sweep from the
written state then gives the states below each cell's own fold, where the written state is the only
one, so a fallback started by another cell cannot move them. We emulated the bench's 5 mV bitline
grid from the trace and the written sweep and measured the trip with the bench's own code.

Each attempt ran as a probe script outside the repository, on the 32 candidates of the benchmark's
seed, and was compared with the readwrite bench run alone on each candidate. The probe scripts were
not kept. Times are ngspice core seconds of
one corner.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Deck
     - Outcome
     - Time, 32 candidates
   * - Q side only, the bitline driven by a linear current-controlled source of 1 TOhm from the
       current that holds Q on its target, the target swept from 0.97 VDD down to -VDD/2
     - Ran through at 5 SKY130 corners (tt cold, tt hot, sf cold, sf hot, fs hot, and tt in a run
       of its own) and at SG13G2 ff hot, with trips within 0.002 mV of the bench. At ss cold the
       sweep stopped at a target of 0.726 V, since beyond the fold a cell whose Q-low state survives
       a read needs a bitline of megavolts to hold Q there. The other corners stopped with an
       ngspice error that we did not examine further. Where it ran, the traced written branch of 1
       to 4 candidates folded back.
     - 6.4 to 39 s wall time in one process, against 3.2 to 4.5 s for the 32 benches on six
       processes
   * - Both sides, the bitline bounded between -VDD and 1.5 VDD by a tanh limiter, the target from
       VDD down to -VDD/2, with and without an operating point at BL = VDD first
     - SKY130 tt, 8 candidates: the first point never converged. The limiter's slope vanishes where
       it saturates, so Newton cannot move the bitline. Node sets on the forced nodes failed as well,
       since they fight the forcing source.
     - none
   * - Both sides, the linear 1 TOhm source, the held branch only from 0.97 to 0.5 VDD, then the
       shared written sweep
     - Trips within 0.002 mV wherever it ran, except one candidate at SKY130 ff cold and ss cold,
       off by 35 to 189 mV. The first point failed at 3 SKY130 corners (tt cold, sf cold, fs cold)
       and at 10 of the 11 SG13G2 corners, after gmin stepping, source stepping and the transient
       operating point had all failed.
     - SKY130: trace 3.1 to 8.8 s and written sweep 13.1 to 18.7 s
   * - As the last, with the loop closed in the same sweep: the transresistance of a behavioural
       source rises from 1 Ohm to 1 TOhm over the first 20 points, with Q held at 0.97 VDD
     - Starts at all 11 SG13G2 corners and 10 SKY130 corners. At SKY130 sf hot a step of the ramp
       failed and the fallback failed with it. Trips within 0.0022 mV, except one SG13G2 candidate at
       tt hot, 4.86 mV off, whose fold lies 1.7 uV above a grid point where the bench alone already
       falls.
     - SKY130: trace 7.1 to 14.4 s and written sweep 13.9 to 17.5 s, against 15.8 to 21.8 s for the
       32 readwrite benches with their model loads. SG13G2: 1.8 to 2.8 s and 2.5 to 3.6 s, against 8
       to 11 s.

None of the four is reliable at all eleven corners on either kit, and on SKY130 the shared written
sweep alone costs about as much as the benches it would replace, since each point iterates until
the slowest of 32 cells converges. The evaluator therefore uses one write deck per candidate and
corner on both kits. The pending row ``lapwing:study:write_trace`` keeps the fold-tracing deck open.
Closer to a working deck on SG13G2 is the last attempt, whose one miss comes from the bench's own
grid.

When a run fails
----------------

An ngspice error, a non-zero exit, or an output file that is missing or cannot be read stops the
whole evaluation, with the corner's name and the end of the log of the deck that wrote the file. A
figure that a candidate's own curves do not give is not a failure of the run. It is kept as
``Unmeasured`` with the measurement's reason, and asking for that candidate's worst corner of the
figure fails. A cell that reading destroys is the known case. It holds no 1 at the start of its
write sweep, so it has no write margin, while its read SNM is 0. An example is the monostable cell
of the design review, PD 0.84/0.45, PU 0.42/0.45 and PG 1.68/0.15, at tt.

The same cell at SKY130 fs hot has five fixed points under a read. Its read SNM comes from the
lobes beside the two held states at the ends, 16.3 mV, and the loops around the middle point count
for nothing, as in the readwrite bench. Cells with PG near PD do the same at sf cold. Two of the 32
candidates of the benchmark in ``doc/performance.rst`` did, PD 0.965/0.18 with PG 0.82/0.2 and PD
0.945/0.15 with PG 0.705/0.155, and read 301.1 and 296.5 mV.

Checks
------

``tests/test_evaluate_agreement.py`` runs five candidates on each kit at tt and at the read-worst and
write-worst skew corners, and compares every figure with the ``hold`` and ``readwrite`` benches run
alone on the same schematic through their post scripts. Margins agree to 1 mV and leakage to 1%.
The five are the chosen point, PD at twice the kit minimum with PG equal to PD, a cell with a smaller
right-hand pull-down, and two cells that differ only in PG width and trip within 50 mV of each other
at the write-worst corner. The same file runs two planted cases, each from a copy of the package
with a patch applied. One shares a single bitline sweep among all candidates of a corner, and the
comparison catches it on both kits. In a run of the test at commit 7fd964f several trips read up
to 25 mV high on SG13G2 and showed the cell flipping back on SKY130. The other starts each write deck from a false state, the one it is to write, and the
evaluator must refuse every write figure of it. ``tests/test_evaluate.py`` covers the refusals, the
failed runs and the layout of the run folders. ``doc/performance.rst`` gives the evaluator's time
against one run per candidate.
