Design review findings
======================

The plan of lapwing-cells went through three reviews before and during the first design work. Three
more faults, findings 20 to 22, showed up when the sizing evaluator and the readwrite bench ran, and
one more review of the changed plan and of the next work items (the repair of those faults, the DNM
bench and the primitives) widened finding 21 and found 23 to 27. A review of the chosen point, the
DNM search and the next work items found 28 to 34, of which this table holds the six that the
redrawn bitcell, the DNM family and the column answer, 28 to 30 and 32 to 34. This table takes each
finding in the order of the plan's design review, with the case that failed, what we do about it, and the test
or run that covers it. Where the covering part is not built yet, the row names that part, and the
part stands in ``signoff/pending`` until it is.

Figures in the failing cases are the reviewers' schematic probes, as the plan records them, except
the times of finding 20, which come from the ``make bench-sizing`` run in ``doc/performance.rst``.
Findings 14 and 15 were found a second time by reading the plan and the specification, and both
hold against the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - One bench printed hold SNM, leakage and write trip, and the write trip does not exist in some
       0.6 V mismatch samples, so the retention rows failed for lack of a value.
     - Hold SNM and leakage in ``hold``, read SNM and write trip in ``readwrite`` at nominal supply
       only. The write sweep runs BL down to -VDD/2, so an unwritable cell prints a negative margin.
     - ``hold_snm_retention`` and ``standby_leakage`` in ``signoff run``, with ``read_snm`` and
       ``write_margin`` from the ``readwrite`` bench, and
       ``test_cell_written_only_below_ground_prints_a_negative_margin`` in
       ``tests/test_readwrite_post.py``.
   * - 2
     - high
     - Dummies that tie WL to VSS and the bitlines to VDD short every bitline and word line once the
       tiler abuts them.
     - Three dummy variants: row edge, column edge and corner, none tying a live line.
     - Tile LVS and the pattern test, pending with ``lapwing:cell:lw_dummy_row``,
       ``lw_dummy_col``, ``lw_dummy_corner`` and ``lapwing:block:lw_tile8``.
   * - 3
     - high
     - A latch sense amplifier without reset keeps its last decision, so the next opposite read fails.
     - Reset and equalise PMOS on both latch nodes while SAE is low, and consecutive reads of a
       column alternate in the pattern.
     - The pattern test, pending with ``lapwing:cell:lw_sense_amp`` and ``lapwing:bench:pattern``.
   * - 4
     - high
     - Halving PD leaves read SNM above the limit at any sound sizing, and a halved minimum PD
       crashes ngspice, which is no catch.
     - PD at least twice the kit minimum, so the fault simulates. The fault stays, as a listed miss
       where it is not caught, and the optimiser reports the halved-PD read SNM of every point.
     - ``test_pull_down_is_at_least_twice_the_smallest_width`` in ``tests/test_bitcell.py``, the
       ``halved_pd`` fault of both configurations and the halved-PD column of ``doc/sizing.rst``.
       The fault simulates and is not caught on either kit (189.61 and 141.282 mV on the extracted
       cells in ``signoff run`` at commit a294fe5), so it is a listed miss in ``signoff/pending`` with
       those figures.
   * - 5
     - high
     - The 0.6 V crossings left out the skew corners, where a minimum cell holds 58 mV at fs hot.
     - Hold SNM at 0.6 V is a row at every corner, and the crossing study adds mismatch at the worst.
     - ``hold_snm_retention_corners`` in ``signoff run``. The crossing study is pending
       (``lapwing:study:crossings``).
   * - 6
     - medium-high
     - A symmetric cell left alone settles at its metastable point, which reads 519 pA of leakage
       at 0.6 V, and a tile whose cells start metastable never overturns a held value.
     - Benches set each state and fail unless the held levels differ by 0.9 VDD. Tile cells start at
       the complement of their first write.
     - ``test_split_just_under_the_limit_fails`` and ``test_metastable_point_fails`` in
       ``tests/test_leakage.py``, ``test_metastable_state_fails`` in ``tests/test_hold_post.py``.
       The tile start is pending with ``lapwing:bench:pattern``.
   * - 7
     - medium
     - The DNM ran at nominal supply, where bisection has no upper bracket, and a ceiling never
       checked returned itself.
     - DNM at 0.6 V, amplitudes scaled by each shape's peak factor, brackets checked at both ends,
       edges at 1% of tn.
     - The ``dnm`` bench simulates 1 ps and 10 us before it bisects, and records a bracket that
       flips at the floor or not at all without a figure
       (``test_floor_and_no_flip_rows_give_no_figure`` in ``tests/test_dnm.py``). The dynamic part
       of each stability report names every such bracket of the signoff run.
   * - 8
     - medium
     - Removing a tap ring failed neither LVS nor LU.b, since Magic ties the substrate to VSS anyway.
     - Each periphery section sits in an n-well of its own, tied only through its n-tap ring.
     - Pending with ``lapwing:fault:tap_ring``.
   * - 9
     - medium
     - SKY130's sf corner is fast N, slow P, the opposite of SG13G2's, so the pattern corners missed
       SKY130's read-worst corner.
     - Pattern corners chosen per kit by physical skew, and the kit object records the skew.
     - The locked ``pattern_test`` corners and ``skews`` in ``lapwing/kits/sky130.py``. The pattern
       bench is pending (``lapwing:bench:pattern``).
   * - 10
     - medium
     - No offset budget for the sense amplifier, whose minimum input pair needs over 200 mV of split.
     - Input pair sized for offset, and a ``sense`` row over 40 mismatch samples on the extracted tile.
     - Pending with ``lapwing:cell:lw_sense_amp`` and ``lapwing:bench:sense``.
   * - 11
     - medium
     - The CI table added up to more than its own time rule.
     - Measured costs, recorded for each bench as it is added.
     - ``doc/ci_budget.rst``.
   * - 12
     - low
     - The probe table put the worst read SNM at the wrong corner, and several second sources
       checked nothing (a KCL sum for leakage, tau against its own library).
     - Probe table corrected, leakage against devices simulated alone, tau against vectors worked
       out on paper, energies against closed forms.
     - ``test_off_currents_alone_against_the_supply_current`` and the Seevinck tests in
       ``tests/test_hold_second_sources.py``. The optimiser takes its area from the drawn cell, and
       ``doc/sizing.rst`` sets it beside signoff's ``cell_area`` at the chosen point, equal on both
       kits. The DNM energies are set against their closed forms, and one critical duration against
       transients 1% either side of it, in ``tests/test_dnm_second_sources.py``. Tau is pending with
       ``lapwing:study:tau_triangular`` and ``lapwing:study:tau_exponential``.
   * - 13
     - low
     - A column that reads the same level twice gives no DOUT edge, so the access time measure
       fails and voids the pattern run.
     - Access time only on reads whose output changes, listed in the bench's ``may_fail``.
     - Pending with ``lapwing:bench:pattern``.
   * - 14
     - high
     - No WL-to-SAE delay is defined, and the sense amplifier's offset is never tested at the
       corner with the smallest bitline split (ss hot on SKY130).
     - One ``t_wl_sae`` per kit, in the pattern and sense benches at every corner and in the
       datasheet, set for 6 sigma of offset at the slowest corner. Project rows
       ``sense_mismatch_slow`` and ``pattern_test_slow`` at that corner.
     - Pending with ``lapwing:bench:sense``, ``lapwing:bench:pattern`` and
       ``lapwing:view:datasheet``.
   * - 15
     - medium
     - The reset pulls both latch nodes high when SAE falls, so an output inverter drops DOUT to 0
       after every read, while the pattern and the Verilog treat DOUT as held.
     - An output SR latch of two NAND2 gates holds DOUT until the next read, and the Verilog runs
       the pattern's vectors against the extracted tile.
     - Pending with ``lapwing:cell:lw_sense_amp`` and ``lapwing:view:verilog``.
   * - 16
     - high
     - The butterfly code gave 112 mV on both lobes to a cell with one stable state, because it
       sorted squares into lobes by the side of the gap alone.
     - A lobe lies between the middle crossing and a stable outer crossing, and a missing lobe reads
       0. The write sweep fails if the cell has flipped at its first point.
     - ``tests/test_butterfly.py`` (straight curves of gain 0.3, a lobe of 6.9 mV, crossing counts)
       and ``tests/test_butterfly_cells.py`` (a cell destroyed by a read, the chosen point's hold
       figures), and ``test_cell_flipped_at_the_first_point_fails`` and
       ``test_nodes_at_one_point_hold_no_one`` in ``tests/test_write.py`` for the write sweep. The
       evaluator keeps the write margin of this candidate unmeasured
       (``test_a_cell_that_reading_destroys_has_no_write_margin`` in ``tests/test_evaluate.py``).
   * - 17
     - high
     - One shared bitline sweep for all candidates let one candidate's flip knock the others off
       their held state, reading write margins up to four times too high.
     - No write sweep is shared. Each candidate's sweeps first ran in turn in the population's
       deck, and now run in a write deck of its own (finding 20).
     - ``test_batched_figures_agree_with_the_benches_run_alone`` in
       ``tests/test_evaluate_agreement.py``, with two candidates that trip within 50 mV of each other
       at each kit's write-worst corner, and ``test_a_shared_write_sweep_is_caught``, which plants a
       shared sweep in a copy. It is caught on both kits.
   * - 18
     - medium
     - The sizing study's area was the pitch while the row judges the bounding box, and two points
       could tie on area.
     - Area is the drawn bounding box with the pitch beside it, and ties go to the lower leakage,
       then to the sizes in order.
     - ``tests/test_choose.py``, with two members unequal in area and two equal in area and unequal
       in leakage, each in both orders. The study's area is ``bounding_box_um2`` of the drawn cell,
       which equals the ``cell_area`` figure of ``signoff run`` at the chosen point on both kits.
   * - 19
     - medium-low
     - The NAND output latch has no state before its column's first read, so the Verilog comparison
       over the first cycles cannot be met.
     - ``.ic`` at 0 on the latch nets as the power-up DOUT, and the Verilog holds X until each
       column's first read.
     - Pending with ``lapwing:bench:pattern`` and ``lapwing:view:verilog``.
   * - 20
     - high
     - The fix of finding 17 solved the whole population at every point of each candidate's write
       sweep, so the time grew with the square of the population. 32 candidates at 11 corners took
       989 s on SKY130 against 44 s run one at a time. No option of a shared sweep keeps the solver's
       fallback from resetting held cells, and on SG13G2 its wrong trips look clean.
     - Each candidate gets a small write deck of its own at each corner, so the time grows linearly
       with the population. Four fold-tracing decks, which would have shared the sweep, were tried
       and are recorded in ``doc/evaluator.rst``.
     - ``make bench-sizing`` at 8, 32 and 64 candidates (``doc/performance.rst``).
       ``test_batched_figures_agree_with_the_benches_run_alone``,
       ``test_a_shared_write_sweep_is_caught`` and ``test_a_false_start_in_the_write_deck_is_refused``
       in ``tests/test_evaluate_agreement.py``, and
       ``test_each_candidate_has_a_write_deck_of_its_own_at_each_corner`` in ``tests/test_evaluate.py``.
       The fold-tracing deck stays open with ``lapwing:study:write_trace``.
   * - 21
     - medium
     - Lobes were picked by the number of crossings. Read butterflies that cross five times were
       refused, a skewed SKY130 cell at fs hot whose first crossing is a stable mid-rail point read
       24.9 mV for a state it no longer holds, and a middle loop under 1 mV merged two crossings into
       an even count.
     - Lobes by position. An end crossing holds a state when its levels lie at least VDD/2 apart, and
       its lobe reaches to the next crossing inward. A state not held reads 0, and an even count of
       crossings is accepted.
     - ``test_five_crossing_lobes_match_the_closed_form``,
       ``test_five_crossings_measure_the_outer_lobes_not_the_larger_middle_loops``,
       ``test_mid_rail_stable_point_at_an_end_holds_no_state``,
       ``test_loop_within_the_tolerance_merges_two_crossings_and_the_lobes_are_measured`` and
       ``test_end_crossing_just_past_half_the_supply_holds_its_state`` in ``tests/test_butterfly.py``.
       On ngspice curves in ``tests/test_butterfly_cells.py``,
       ``test_skewed_cell_at_fs_hot_has_lost_its_q_high_state_and_reads_0_not_24_9_mv``,
       ``test_middle_loop_under_1_mv_at_sf_cold_merges_two_crossings_and_the_lobes_are_measured`` and
       ``test_benchmark_candidates_crossing_five_times_at_sf_cold_read_their_outer_lobes`` (candidates
       8 and 26 of the benchmark). The evaluator's case is
       ``test_a_read_butterfly_with_five_crossings_is_measured_on_its_outer_lobes`` in
       ``tests/test_evaluate.py``.
   * - 22
     - medium
     - A cell that a read destroys has already flipped at the first point of its write sweep, which
       voided the whole readwrite run. No read SNM was recorded, so the halved-PD fault could only
       crash the bench, never fail ``read_snm``.
     - The bench prints read SNM 0 and no write figure. The write row fails as unmeasured and the read
       row on its value.
     - ``test_cell_destroyed_by_a_read_prints_a_read_snm_of_zero_and_no_write_figure`` and
       ``test_one_side_flipped_at_the_start_prints_no_write_figure`` in
       ``tests/test_readwrite_post.py``,
       ``test_cell_destroyed_by_a_read_fails_as_already_flipped_on_both_sides`` in
       ``tests/test_write.py``, and ``tests/test_read_destroyed.py``, which applies
       ``tests/cases/read_destroyed_sizes.patch`` (PD at the kit minimum, PG at four times it) to a
       copy. A ``signoff sim`` run of ``readwrite`` on such a copy printed read SNM 0 at SKY130 sf hot
       and left the write row unmeasured. At tt those sizes keep a read lobe on both kits (43.7 mV on
       SKY130, 131.2 mV on SG13G2), so the read row is judged on its value there, and the test lists
       that case as a miss.
   * - 23
     - high
     - The DNM rows are stretch rows, whose failed runs signoff only notes, so neither the bench's own
       checks nor the first-amplitude fault could fail CI. A cell that flips at 0.95 times its SNM
       would still sign off.
     - The bench prints ``check_failures``, which counts every failed check, a table short of its ten
       amplitudes and a DNM that is not the table's least entry. A binding project row ``dnm_checks``
       allows none, and the fault names that row.
     - ``dnm_checks`` in both configurations, and the fault ``dnm_first_amplitude``, which signoff
       reports caught by that row with 4 failed checks on SKY130. Its patch fails the minimum test
       ``test_least_entry_in_both_orders`` as well (the fault ``dnm_first_amplitude_minimum``).
   * - 24
     - medium
     - A DNM deck cannot open the extracted storage loop. Signoff places the extracted cell ahead of
       the deck and ngspice keeps the first definition, so an opened copy under a new name would
       simulate the schematic while the report says extracted.
     - ``dnm`` is a ``command`` bench on ``lw_bitcell`` that rewrites ``$SIGNOFF_NETLIST``. It finds
       the four inverter gates by connectivity and fails unless it finds exactly four.
     - ``benches/dnm.py`` with ``lapwing/netlist/opened.py``, refused netlists in
       ``tests/test_opened.py``, and the level check at Vn = 0, which runs on the extracted netlist in
       every signoff run and counts in ``dnm_checks``.
   * - 25
     - medium
     - The CI budget left out ``sense_mismatch_slow``, ``pattern_test_slow``, the SKY130 fs-hot
       pattern row and most of the DNM variants, and came to 46 to 56 minutes against the 45 we keep
       to.
     - These rows go in the budget. The cut is chosen from measured times before the tile is built
       (finding 32). The ``dnm`` bench splits the variants over as many ngspice processes as it may
       use cores, so that both cores share them.
     - ``doc/ci_budget.rst``, which holds the measured times of the steps built so far from a 2-core
       run, the ``dnm`` bench with its twelve variants among them. The tile rows will be measured the
       same way once they exist (``lapwing:block:lw_tile8``).
   * - 26
     - low-medium
     - The evaluator's goal of 50 times the speed of one run per candidate was out of reach. Model
       loading is a third of each run, which bounds batching near 1.5, and near 20 to 29 against the
       usual ``.lib`` flow on SKY130.
     - The evaluator is judged on its time per candidate at 64 candidates against 8, at most 1.2
       times, and on its time at 32 against the simulation work alone, at most 1.25 times. The
       benchmark prints the ratios against one run per candidate beside their ceilings.
     - ``make bench-sizing`` and ``doc/performance.rst``. A goal that is not met stays open with
       ``lapwing:study:evaluator_speed``.
   * - 27
     - medium-low
     - The primitives' comparison with Pelgrom's law sat in a stretch bench, so it could never fail.
     - The matched pair's measured offset over its Pelgrom estimate is a binding project row, 0.67 to
       1.5. Offset and mirror error stay stretch rows.
     - The row ``pair_offset_pelgrom`` in both configurations, at 0.994 on SKY130 and 0.747 on SG13G2
       in ``signoff run`` at commit 287f4ba. The planted fault ``pelgrom_fingers``, an estimate that
       does not average the fingers, makes it read 0.497 and 0.373 and fail.
   * - 28
     - high
     - The smallest-area rule chose the starting point on both kits. On SKY130 that cell leaks 3.92 pA
       at tt and 9.7 nA at fs hot, while Pareto trial 305 (PD 0.92/0.17, PU 0.42/0.30, PG 0.44/0.175)
       leaks 0.077 pA and 133 pA for a bounding box of 12.26 um2 against 11.39.
     - The chosen point is the least standby leakage among the members whose worst-corner figures and
       bounding box clear their limits by 20%, ties broken by area and then by the sizes.
     - ``lapwing/sizing/choose.py`` with ``tests/test_choose.py``, both committed before the fault runs.
       ``python3 -m lapwing.sizing choose`` picked SKY130 trial 305 and SG13G2 trial 0 from the
       committed sets. ``signoff run`` at commit 33af0d3 passes every binding row of ``lw_bitcell`` on
       both kits, with a worst SKY130 leakage sample of 0.307 pA, 110.1 and 171.6 pA at ff hot and fs
       hot, and 178.7 mV of retention SNM at its worst corner.
   * - 29
     - high
     - Every DNM transient ran at least 10 us, and the low-leakage cell settles from its saddle far
       more slowly. Runs ended with neither state held, and the 10 us runs read the triangular and
       exponential DNM high.
     - Every transient runs the pulse plus 5 tn and at least 100 us.
     - ``dnm_checks`` at 0 on both kits in the run at commit 33af0d3, and
       ``test_search_decides_every_amplitude_of_the_slowest_pareto_member`` in
       ``tests/test_dnm_bench.py``, which reads SKY130 trial 285, the least-leakage member and the
       family's ``lw_bitcell_v01``, from the command's run on the variants' schematics. With the 10 us floor the same search gave 23 failed checks in a probe of the bench at
       commit 4342a5b.
   * - 30
     - high
     - The bitcell's word line is bare poly, about 500 ohm a cell on SKY130. At ss hot with ten trial-305
       cells on a bitline pair the split reaches 60 mV 18.5 ps after an ideal word line, but at the far
       end of eight cells it is 1.3 mV at 20 ps against 67 mV, and reaches 60 mV only at 41.8 ps.
       Extraction was capacitance only and the split only a stretch row, so the far columns would read on
       offset unseen.
     - The bitcell straps its word line on the rail layer across the cell, tied to the poly at both
       contacts, and ``lw_bitcell``, ``lw_precharge`` and ``lw_write_driver`` are extracted with wire
       resistance. The ``column`` bench drives the far column's word line through seven more extracted
       cells joined by the strap's resistance, beside a near column, and the binding row
       ``column_far_split`` holds the far split within 10% of the near one from 50 ps on.
     - ``column_far_split`` and ``column_errors`` at every corner in ``signoff run`` of both
       configurations at commit 42c2d26, where the far split falls short of the near one by at most
       0.19% on SKY130 and 0.09% on SG13G2, and the strap tests in ``tests/test_bitcell.py``
       (``doc/periphery.rst``). The row that holds the split at SAE to the sense amplifier's offset waits
       for ``t_wl_sae`` and stands in ``signoff/pending`` with the column's reads.
   * - 32
     - medium
     - The CI table came to 50 to 52 minutes against the 45 we keep to, the tile's wire resistance
       will slow its runs further, and the levers it named either weakened a row or were not chosen.
     - The cut is chosen now and drops no check. The short sizing study runs at half its size, 4
       candidates for 2 generations, and its two runs are still compared. The variants' searches stop
       at a bracket ratio of 1.005, which takes 12 bisections of the 1 ps to 10 us bracket where the
       signed-off cell's 1.001 takes 14. Later levers are run length and time step, never samples,
       corners or rows.
     - ``doc/ci_budget.rst``, from 2-core runs of ``.ci/run``. The run at commit 95986eb took 665 s,
       of which the short study took 99 s against 188 s at its former size. The run at e56fcc5, with
       the column bench and on a day when the machine ran the same short study twice as slowly, took
       1405 s. Also ``test_bracket_ratios_give_fourteen_and_twelve_bisections`` in
       ``tests/test_dnm_family.py``.
   * - 33
     - low-medium
     - On SG13G2 the chosen point is the least-leaky member, so a rule of evenly spaced ranks that
       skips the chosen point's rank leaves 11 variants, or enters the chosen cell twice and ties
       every ranking.
     - The 11 ranks are spaced over the members other than the chosen point, and the chosen point
       joins them once.
     - ``tests/test_family.py``, committed before any variant ran, which puts the chosen point at the
       least and at the greatest rank and checks that each kit's family holds its chosen trial once.
       On SG13G2 that is trial 0 as ``lw_bitcell_v01``. All twelve variants pass drc, lvs and pex in
       ``signoff run`` at commit 77ec083 on both kits.
   * - 34
     - low
     - The DNM search deck ran at ngspice's default ``reltol`` of 1e-3, and the SG13G2 critical
       duration read 2% short.
     - ``reltol=1e-5`` in the search deck.
     - The bracket test in ``tests/test_dnm_second_sources.py``, which runs a rectangular pulse 1%
       above and 1% below the critical duration at the search deck's tolerance and at 1e-7. In a probe
       of the tests at commit dd31765 with the deck set back to 1e-3, it failed at the deck's own
       tolerance. The extracted SG13G2 cell's critical
       duration at the top amplitude is 365.6 ps in the run at commit 33af0d3.
