Performance of the sizing evaluator
===================================

The sizing evaluator (``doc/evaluator.rst``) simulates a population of bitcell sizings at every
corner. Its butterflies and standby currents come from population decks shared by groups of four
candidates, and its write trips from one small write deck per candidate and corner. We time it
against the naive way, which runs the signoff benches alone in one process per candidate, corner
and bench: ``hold`` at nominal supply, ``hold`` at the retention supply and ``readwrite`` at nominal
supply, with the same model lines and the same measurement code.

We hold the evaluator to two goals on each kit. Its core time per candidate at 64 candidates is at
most 1.2 times that at 8, so that its cost grows linearly with the population. Its core time at 32
candidates is at most 1.25 times the simulation work alone of the naive way, which is the naive core
time less the model loading of its processes, so that batching keeps close to the limit it can
reach. Two ratios are reported beside them with their ceilings. Against the naive way itself the
ceiling is about 1.5, because loading is about a third of each naive run. Against the conventional
flow, whose every run loads the whole combined SKY130 library with a ``.lib`` card, it is about 20
to 29 by the same arithmetic.

How we measure
--------------

``make bench-sizing`` runs ``benchmarks/sizing_eval.py``. It draws 8, 32 and 64 candidates on each
kit's grid with a fixed seed and evaluates each population at the eleven corners. It then runs the
naive way on all 32 candidates of the middle population, and on SKY130 the conventional flow on the
first 4 of them, scaled by 8. Model loading is timed with a deck that loads one corner's models and
solves one resistor, three times at each corner. Every flow runs as many processes at once as the
process may use cores, here 8. Times are ngspice core seconds, the user and system time of the
finished processes, and every figure below comes from one run of ``make bench-sizing`` at commit
55190b0 on an 8-core machine. The script writes them to ``build/bench-sizing/KIT/figures.csv``.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - Core time per candidate, 8 candidates
     - 7.93 s
     - 5.44 s
   * - Core time per candidate, 32 candidates
     - 7.56 s
     - 4.77 s
   * - Core time per candidate, 64 candidates
     - 7.69 s
     - 4.13 s
   * - Per candidate at 64 over at 8, goal at most 1.2
     - 0.97, met
     - 0.76, met
   * - Naive core time, 32 candidates in 1056 processes
     - 393.4 s
     - 209.5 s
   * - Model loading per process
     - 0.223 s
     - 0.118 s
   * - Naive simulation work alone
     - 158.1 s
     - 84.6 s
   * - Evaluator at 32 over the simulation work alone, goal at most 1.25
     - 1.53, not met
     - 1.80, not met
   * - Naive over evaluator at 32, ceiling about 1.5
     - 1.63
     - 1.37
   * - Conventional ``.lib`` flow over evaluator at 32, ceiling about 20 to 29
     - 21.8
     -

Every figure of every flow was measured, none left unmeasured. On SKY130 the ``.lib`` flow's 132
runs took 658.4 s of core time, with 5.05 s of loading in each, so loading a whole library, not
batching, gives most of the speed over the conventional flow.

The evaluator's cost grows linearly on both kits. It misses the second goal because its write decks
load the models once per candidate and corner, 352 loads at 32 candidates, which is a third of the
naive way's 1056. At the loading times above that is 78 s of the evaluator's 241.9 s on SKY130 and
42 s of its 152.6 s on SG13G2. Less those loads the evaluator would stand at 1.03 and 1.31 times the
simulation work alone. A write deck shared by the population would remove them, and the attempts at
one are in ``doc/evaluator.rst``. Both unmet goals stay in ``signoff/pending`` with these figures.
Loading was timed with eight processes at once, as the naive runs ran. Timed one process at a time it
took 0.115 s on SKY130 in an earlier run. Under load more is taken off as loading and less is left as
simulation work, but the ratios above are the ones that share the naive runs' conditions.

How the evaluator came here
---------------------------

The first evaluator ran every candidate's write sweeps in turn inside one deck per corner, so that
each point of each sweep solved the whole population. In ``make bench-sizing`` at commit 81791a2,
32 candidates at eleven corners took 988.8 s of wall time on SKY130 and 92.3 s on SG13G2, against
43.6 s and 22.0 s for the naive way, and the time grew 43-fold on SKY130 from 8 to 32 candidates.
Two solver options tried on that deck at commit 8653250 (``benchmarks/evaluator_options.py``), device
bypass and the KLU matrix solver, made the SKY130 deck 40% faster and the SG13G2 deck no faster.

With one write deck per candidate, the same benchmark run before the grouping, at commit 21ccd61
with the benchmark script of 55190b0, still grew on SKY130, from 9.57 s per candidate at 8
candidates to 20.5 s at 64 (2.14 times), because all candidates of a corner shared one population
deck. Run alone, the deck of 64 at tt took 91 s of core time against 4.1 s for the deck of 8. Its
first hold sweep needed 3627 Newton iterations, 10 a point, and without the ``hsa`` compatibility
mode that the SKY130 runs use it needed 1069, each at a quarter of the load time. We did not find
the cause. Groups of four brought the growth down to 0.97, and on SG13G2 from 1.20 to 0.76.
