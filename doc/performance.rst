Performance of the sizing evaluator
===================================

The sizing evaluator (``doc/evaluator.rst``) puts a whole population of bitcell sizings in one deck
per corner, so that each ngspice process loads the models once. We time it against the naive way,
which runs the signoff benches alone in one process per candidate, corner and bench: ``hold`` at
nominal supply, ``hold`` at the retention supply and ``readwrite`` at nominal supply, with the same
model lines and the same measurement code. The goal was a batched evaluation at least 50 times
faster than the naive one. It is not met. The batched evaluation is slower, and no batching can
come near the goal on these kits, as the figures below show.

How we measure
--------------

``make bench-sizing`` runs ``benchmarks/sizing_eval.py``. It draws 32 candidates on each kit's grid
with a fixed seed, evaluates them at the eleven corners, then runs the naive way on the first 4
candidates at the same corners and scales that time by 8. Both ways use every core that the process
may run on, here 8, and both include reading the results. The script also times a process that
only loads one corner's models, one at a time.

Results
-------

The run of ``make bench-sizing`` at commit 81791a2 on an 8-core machine gave these times. The row
for 8 candidates comes from ``benchmarks/sizing_eval.py --candidates 8 --subset 4`` at the same
commit.

.. list-table::
   :header-rows: 1

   * - Kit
     - Candidates
     - Batched
     - Naive, scaled
     - Naive over batched
     - Model loading per process
   * - SKY130
     - 32
     - 988.8 s
     - 43.6 s
     - 0.04
     - 0.115 s
   * - SKY130
     - 8
     - 23.1 s
     - 11.2 s
     - 0.49
     - 0.117 s
   * - SG13G2
     - 32
     - 92.3 s
     - 22.0 s
     - 0.24
     - 0.060 s
   * - SG13G2
     - 8
     - 8.0 s
     - 6.0 s
     - 0.74
     - 0.076 s

In the batched SKY130 run two read SNMs at sf cold were left unmeasured, those of candidates 8 and
26, whose read butterflies cross five times. The naive run's four candidates gave every figure.

Why the goal is out of reach
----------------------------

Batching can only save model loading, and loading is a small part of each naive run. The naive way
ran 132 processes in 5.5 s on 8 cores on SKY130, about 0.33 s of core time per process, of which
loading takes 0.115 s. Even a batched deck whose simulations cost no more than the same simulations
run alone would be at most about 1.5 times faster. SG13G2 gives the same bound, with 0.17 s per
process and 0.060 s of loading. A factor of 50 would need loading to be about 98% of each naive run.

The batched deck is slower still, because every candidate's write sweeps solve the whole
population. Each point of each sweep evaluates all 32 cells, so the write sweeps grow with the
square of the population. Going from 8 to 32 candidates made the SKY130 evaluation 43 times longer
and the SG13G2 one 12 times. On SKY130 the large decks also ran more slowly when eight of them ran
at once: the first eight corners took between 567 and 669 s each, while the last three, which ran
three at a time, took about 410 s each, judged from the times of their files. The butterfly sweeps and the operating points, which are
shared, stay cheap.

A generation of 32 candidates at the eleven corners thus takes about 16 minutes on SKY130 and
1.5 minutes on SG13G2 batched, against under a minute either way run one candidate at a time.

Attempts at a faster deck
-------------------------

Most of a write sweep's time goes into the cells that it does not move, so we tried two solver
options that cut the cost of an unchanged device or of the matrix. ``benchmarks/evaluator_options.py``
(run from ``benchmarks/`` at commit 8653250) takes the evaluator's own deck of the same 32 candidates
at tt, adds the words to its ``.option`` line, and runs each variant alone, one after another.

.. list-table::
   :header-rows: 1

   * - Deck
     - SKY130
     - SG13G2
   * - as built
     - 318.8 s
     - 48.8 s
   * - ``bypass=1``, which reuses a device's last evaluation while its voltages stay put
     - 255.2 s
     - 50.8 s
   * - ``bypass=1 klu``, with the KLU matrix solver as well
     - 190.9 s
     - 53.7 s

Every figure of every variant lay within 0.001 of the deck as built, in mV or pA. The SKY130 deck
ran 40% faster with both options, which would raise its ratio from 0.04 to about 0.07, still far
from the goal. The SG13G2 deck, whose devices are the kit's PSP model loaded through OSDI, ran no
faster. The evaluator keeps the hold bench's options unchanged, so that the two decks are solved
alike.
