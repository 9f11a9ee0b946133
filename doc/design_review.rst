Design review findings
======================

The plan of lapwing-cells went through three reviews before and during the first design work. This
table takes each finding in the order of the plan's design review, with the case that failed, what
we do about it, and the test or run that covers it. Where the covering part is not built yet, the
row names that part, and the part stands in ``signoff/pending`` until it is.

Figures in the failing cases are the reviewers' schematic probes, as the plan records them.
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
     - ``test_pull_down_is_at_least_twice_the_smallest_width`` in ``tests/test_bitcell.py``. The
       fault and the sizing report are pending (``lapwing:fault:halved_pd``,
       ``lapwing:study:sizing``).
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
     - Pending with ``lapwing:bench:dnm`` and ``lapwing:fault:dnm_first_amplitude``.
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
       ``tests/test_hold_second_sources.py``. The DNM and sizing checks are pending with
       ``lapwing:bench:dnm`` and ``lapwing:study:sizing``.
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
     - Each candidate's write sweep runs in turn in the same process, every other word line low.
     - ``test_batched_figures_agree_with_the_benches_run_alone`` in
       ``tests/test_evaluate_agreement.py``, with two candidates that trip within 50 mV of each other
       at each kit's write-worst corner, and ``test_a_shared_write_sweep_is_caught``, which plants a
       shared sweep. It is caught on SKY130 and is a listed miss on SG13G2, where the shared sweep
       read the same trips.
   * - 18
     - medium
     - The sizing study's area was the pitch while the row judges the bounding box, and two points
       could tie on area.
     - Area is the drawn bounding box with the pitch beside it, and ties go to the lower leakage,
       then to the sizes in order.
     - Pending with ``lapwing:study:sizing``.
   * - 19
     - medium-low
     - The NAND output latch has no state before its column's first read, so the Verilog comparison
       over the first cycles cannot be met.
     - ``.ic`` at 0 on the latch nets as the power-up DOUT, and the Verilog holds X until each
       column's first read.
     - Pending with ``lapwing:bench:pattern`` and ``lapwing:view:verilog``.
