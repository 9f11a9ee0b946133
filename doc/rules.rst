SG13G2 rule checks of our own
=============================

Two SG13G2 rules have checks of our own in ``rules/``: LU.b, the latch-up distance from N+ Activ to
a substrate tie, and the wide-metal spacing rules of Metal1 to Metal5 and TopMetal2. Each check is a
KLayout Python program. It reads the layout's single top cell flattened, writes a plain-text report
and sets its exit status. What the two share, reading the layout, writing the report and the exit
status, lives in ``rules/report.py``. We took the rules from the kit's KLayout DRC rule table and
deck, sections 7.2 Latch-up, 5.16 Metal1, 5.17 Metaln and 5.25 TopMetal2. We have not compared
them with the kit's layout rules manual.

LU.b latch-up distance
----------------------

Every part of an N+ area in PWell must lie within 20 um of a substrate tie. We derive the layers as
the kit deck does. N+ Activ is Activ (1/0) outside pSD (14/0) and nSD:block (7/21). PWell is
everywhere outside NWell (31/0) and PWell:block (46/21). The kit deck also cuts PWell along the
border of DigiSub with a 1 nm line, which we leave out. A substrate tie is Activ under pSD in PWell.
Unlike the kit's LU.b, we also require the tie to overlap a Cont (6/0), as the kit's other latch-up
rules require of their ties, since P+ Activ without a contact ties nothing to ground.

``rules/lu_b.py`` sweeps each tie with a disc of 20 um radius and reports what is left of the N+
areas outside that region, one violation for each piece left. A 30 um N+ strip that starts 10 um from a tie is
reported from 20 um to 40 um, with the box of that piece.

The disc is a regular polygon of 256 sides with its corners on the 20 um circle, rounded inwards to
the 1 nm database unit. It never reaches past 20 um in any direction and falls short of 20 um by at
most 1.5 nm, so a part of an N+ area is accepted only where it lies within 20 um of a tie, and a part
up to 1.5 nm inside that may still be reported. The kit deck instead grows its ties with cut
corners (KLayout's sizing mode 1, which it calls ``octagon_limit``). Its reach is exactly 20 um along
the axes and the diagonals, but up to 20 um / cos 22.5° = 21.65 um in between, so it passes N+ that
lies up to 1.65 um too far off the axes.

Wide-metal spacing
------------------

A line beside a wide line must keep a larger space where the two run side by side for long.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Space at least
     - Beside a line wider than
     - Over a run above
   * - M1.e
     - Metal1 8/0
     - 0.22 um
     - 0.3 um
     - 1 um
   * - M2.e to M5.e
     - Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0
     - 0.24 um
     - 0.39 um
     - 1 um
   * - M1.f to M5.f
     - Metal1 to Metal5
     - 0.6 um
     - 10 um
     - 10 um
   * - TM2.bR
     - TopMetal2 134/0
     - 5 um
     - 5 um
     - 50 um

``rules/wide_metal.py`` finds the wide part of a layer by shrinking it by half the width and growing
it back, so a 0.31 um Metal1 line stays and a 0.30 um line vanishes. It then measures the Euclidean
space from all metal of the layer to the wide part, and keeps each pair of edges closer than the
space whose projection on each other is longer than the run. Pairs that touch, such as the two
sides of one gap between two wide lines, make one violation, reported with its box and the smallest
space in it. TopMetal2 under the inductor mark (27/0) never counts as a wide line, as in the kit
deck.

We measure with KLayout's shielding switched off. With shielding on, the edges of the wide part
coincide with the edges of the metal and hide the gap between two wide lines, and an earlier
version of our check missed that case in the tests.

Running the checks
------------------

We run each check with the project's environment::

    .venv/bin/python rules/lu_b.py LAYOUT.gds REPORT.txt
    .venv/bin/python rules/wide_metal.py LAYOUT.gds REPORT.txt

``make rules`` runs both on every layout in ``build/gds/ihp-sg13g2/`` and writes
``build/rules/NAME.lu_b.txt`` and ``build/rules/NAME.wide_metal.txt``. It fails when any check
fails or finds a violation, and when there is no layout at all.

The report names the layout and top cell, says how much it checked, lists each violation with its
rule, layer and box in um, and ends with the count. This is the LU.b report of the comparison run
below::

    LU.b latch-up distance, SG13G2
    layout: /work/main/build/rules/compare/lu_b.gds
    top cell: LU_B
    N+ areas in PWell: 4
    substrate ties with a Cont: 3
    LU.b  Activ 1/0  (22.1, 0) to (23.1, 1) um  N+ farther than 20 um from every substrate tie
    LU.b  Activ 1/0  (172, 0) to (192, 1) um  N+ farther than 20 um from every substrate tie
    LU.b  Activ 1/0  (321.4, 10.035) to (321.6, 10.235) um  N+ farther than 20 um from every substrate tie
    LU.b  Activ 1/0  (457, 0) to (458, 1) um  N+ farther than 20 um from every substrate tie
    violations: 4

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - checked, no violation
   * - 1
     - checked, at least one violation
   * - 2
     - not checked, because of a missing or unreadable layout, no unique top cell, a report that
       cannot be written, wrong arguments or a crash in the check. The report then ends with
       ``not checked:`` and the reason, and has no count.

Tests
-----

``tests/test_rules.py`` draws its cases with ``klayout.db`` at test time, on a 5 nm grid with a
database unit of 1 nm, and runs both scripts as separate processes. Each limit has a case just inside
and one just past it, for distance, width and run, on every layer from Metal1 to Metal5 and on
TopMetal2. Where a check takes the nearest tie, the wider line or the smallest space in one place, the case
is drawn both ways round.
Missing, garbled and truncated layouts, layouts with no or two top cells, an unwritable report and
a crash inside a check must all end with status 2.

Between the axes and the diagonals, N+ 19.95 um from a tie passes and N+ 21.0 um from it is
flagged, and along the diagonal the limit is drawn at 19.99 and 20.01 um.

Comparison with the kit deck
----------------------------

The kit's ``run_drc.py`` runs its main deck on a layout. With ``--table`` it runs only the named
tables and leaves out the density and extra-rule decks. LU.b is in table ``latchup``, M1.e and M1.f
in ``metal1``, M2.e to M5.f in ``metaln`` and TM2.bR in ``topmetal2``. TM2.bR is a recommended rule
and runs unless ``--no_recommended`` is given, and ``--precheck_drc`` leaves out all of these rules.
The deck of extra rules, which ``--disable_extra_rules`` turns off, holds LU.a, LU.c and LU.d but not
LU.b. ``run_drc.py`` exits with 1 both for violations and for its own errors, so we read its result
database and its log, which must show each compared rule executed.

``.venv/bin/python rules/compare_with_kit.py`` draws the planted cases into
``build/rules/compare/``, runs our two scripts on them and runs the kit deck as::

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=build/rules/compare/lu_b.gds --topcell=LU_B \
        --run_dir=build/rules/compare/kit_lu_b --run_mode=flat --table=latchup
    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=build/rules/compare/wide_metal.gds --topcell=WIDE_METAL \
        --run_dir=build/rules/compare/kit_wide_metal --run_mode=flat \
        --table=metal1 --table=metaln --table=topmetal2

We last ran it at commit 040aba7, with our scripts on the KLayout 0.30.14 Python module of the
environment and the kit deck on KLayout 0.30.8 with the rule values of the kit's technology file. The
markers each tool reported were:

.. list-table::
   :header-rows: 1

   * - Planted case
     - Our check
     - Kit deck
   * - N+ square 20.1 to 21.1 um from a tie
     - LU.b, 1
     - LU.b, 1
   * - N+ strip 10 to 40 um from a tie
     - LU.b, 1
     - none
   * - N+ 0.2 um square 21.0 um from a tie's corner, off the axes
     - LU.b, 1
     - none
   * - N+ square 5 um from P+ Activ without a Cont
     - LU.b, 1
     - none
   * - Metal1 0.2 um line 0.215 um from a 0.31 um line, run 5 um
     - M1.e, 1
     - M1.e, 1
   * - two 0.31 um Metal1 lines 0.215 um apart, run 5 um
     - M1.e, 1
     - none
   * - Metal2 0.2 um line 0.235 um from a 0.4 um line, run 5 um
     - M2.e, 1
     - M2.e, 1
   * - Metal5 0.2 um line 0.595 um from a 10.1 um line, run 20 um
     - M5.f, 1
     - M5.f, 1
   * - TopMetal2 2 um line 4.95 um from a 5.1 um line, run 60 um
     - TM2.bR, 1
     - TM2.bR, 1

Both tools flag the case planted for each rule. The four differences follow from the kit deck's
text and its metric. The off-axis square lies inside the kit deck's octagon. Its LU.b reports only
N+ areas of which no part comes within 20 um of a tie, so a strip that starts near a tie and runs on
past 20 um passes, although the rule speaks of any portion. Its tie needs no Cont. Its wide-metal
rules measure with shielding on, which hides the gap between two wide lines. The deck builds M2.e to
M5.f and TM2.bR the same way as M1.e, so we expect the same miss there, but we planted it only on
Metal1.
