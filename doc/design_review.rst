Design review
=============

The architecture was reviewed before the first issue, and a second review of the plan was filed
as an issue (cases C1 to C5).  The changes made while building the first cells (B rows) were
given, with the requirements, to one more reviewer, whose findings are the D rows.  Each finding is kept here with the project's own test or run that
covers it.  A finding whose part comes with a later corner or cell names the test it will get,
and its part stands in ``signoff/pending``.  Findings raised while building are listed as B rows.

Serious
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - sg13g2_nor2_1 pin A at rest high and 0.3 pF needs 1.76 ns to pull up, so no glitch up to
       2 ns fails within the rails, and a width axis fixed at the largest load is empty.
     - serious
     - Domain per table from a bracketing pass; rejection width per pin and load; DC check at
       the smallest load only.
     - ``tests/test_noise.py`` (domain and rejection tests); ``clinc verify noise`` on nor2_1
       at tt.  Every run builds fs (``doc/corners.rst``), and no run of nor2_1 at fs is recorded
       yet.
   * - R2
     - The witness at 25 C reads 324.5 ohm per square against 325 declared, and a check that
       takes its expectation from the resolver passes the tt-for-hh fault.
     - serious
     - Witness judged as a ratio to the tt library against the locked table and the kit's
       corner file; ``.temp`` in every deck; one fault entry per check; an IHP passive deck.
     - ``.temp`` is in ``decks/cell.sp``, ``decks/second.sp`` and ``decks/path.sp``; the witness
       values are recorded in every shard and library header.  The passive decks of both kits
       take their expected ratios from the corner files when they run (``clinc check passive``,
       ``tests/test_passive.py``, ``doc/passive.rst``).  ``clinc check witness`` judges the
       witness of every timing and noise part as a ratio to a witness-only session at tt
       (``tests/test_witness.py``), and the ``tt_for_hh`` fault has one ``[[fault]]`` entry for
       the passive deck, one for the timing witness and one for a noise part in each sample
       configuration (``tests/test_faults.py``, ``doc/corners.rst``).
   * - R3
     - Noise at 0.17 s a run needs 63 minutes on two cores before any check.
     - serious
     - Step bounded by the edges, short windows, one session per (kit, corner, cell), a run
       budget, CI time measured on two cores.
     - CI time on ``taskset -c 0,1`` recorded in the issue's closing note; ``clinc benchmark``.
   * - R4
     - ``signoff`` judges every listed cell at every corner, so a partial corner fails
       ``liberty``.
     - serious
     - Every cell at every corner of the locked table, in the full and the sample
       configurations.
     - ``signoff run`` on both configurations in CI.
   * - R5
     - A fresh worker for each direct run reloads the sky130 models 960 times.
     - serious
     - One verification session per (kit, corner, cell), loading the corner once.
     - ``clinc verify noise`` (one session per cell); CI time.
   * - R6
     - A 1.5 V glitch on nand3_4 at the narrowest width passes but lies above the propagation
       table's top row.
     - serious
     - Heights up to the greatest in-rail immunity; accuracy claimed to 80% of each point's own
       immunity; safe-side rule between 80% and 100%.
     - ``clinc verify noise``, unseen points in both bands.
   * - R7
     - One crashed worker breaks a process pool and charges healthy tasks.
     - serious
     - Workers supervised by CLINC; a crash is charged to its own task; one retry.
     - ``tests/test_engine.py::test_killed_worker_is_retried_once_then_crashed`` and
       ``test_failed_task_is_not_retried``.
   * - R8
     - ebufn_2 A to Z at 0.5 fF reads 30% high when OpenSTA adds Z's own capacitance.
     - serious
     - Tables of a pin with capacitance indexed by external load plus that capacitance.
     - Comes with ebufn_2 (``clinc:cells:sky130_fd_sc_hd__ebufn_2``): ``verify paths`` with a
       three-state output at a light load.
   * - R9
     - Yosys's ABC refuses a library without a buffer and an inverter.
     - serious
     - inv_1 and buf_1 of each kit in every library.
     - ``clinc verify map`` on both libraries (see B1).

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - m1
     - Taking the load's CV² off every arc gives -0.45 pJ for a falling nand3_4 output.
     - minor
     - Taken off only where the supply charges the load.
     - ``clinc verify second``, energy of both edges of every cell.
   * - m2
     - With only a capacitor on Z the disable arc never crosses 50%.
     - minor
     - Pull resistor to the opposite rail and a 10% move, stated in the library.
     - Comes with ebufn_2; compared with the kit's table at tt.
   * - m3
     - Bisection to 1 mV needs 11 halvings in a 12-run cap.
     - minor
     - Propagation heights as the bracket, regula falsi to 2 mV within 8 runs; a search at its
       limit fails the point.
     - ``tests/test_noise.py::test_search_fails_when_runs_run_out`` and the other search tests.
   * - m4
     - IHP's header has no driver waveform and no voltage map.
     - minor
     - Optional groups are optional; only required attributes fail.
     - ``tests/test_header.py::test_ihp_header``, ``test_sky130_header`` and the garbled cases.
   * - m5
     - The B and C arcs of nand3_4 need about 13 slew points.
     - minor
     - Cap of 16 points an axis; an axis that needs more is reported.
     - ``tests/test_grid.py::test_axis_past_max_points_raises``; ``signoff`` arcs between
       points.
   * - m6
     - A step of a tenth of the input edge allows 23 ps of crossing error at 1.5 ns slew and
       0.5 fF.
     - minor
     - Step bounded by the faster of input and output edge.
     - ``signoff`` arcs; ``doc/method.rst`` (Timing) gives the bound used.
   * - m7
     - A 2% bound on a 1.6 ps setup or 20 fJ beside 1522 fJ of CV² has no floor.
     - minor
     - Constraints 2% or 1 ps; energy within 1% of the supply energy.
     - ``tests/test_checks.py::test_energy_against_one_percent_of_the_supply``; constraints
       come with dfrbp_1.
   * - m8
     - One deck per arc, pin and rest level loads the sky130 models 35 times a corner.
     - minor
     - One session per (kit, corner, cell).
     - CI time; ``clinc benchmark``.
   * - m9
     - The combined-library resistor values were measured at 27 C, not 25 C.
     - minor
     - Values labelled with their temperature; decks set ``.temp``.
     - The passive decks run sky130 at 27 C, as the reference deck did, and IHP at 25 C; their
       tables in ``doc/passive.rst`` state the temperature.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - An hh library written from netlists with the nom or min capacitor ratio passes every
       row, because signoff simulates the same netlists.
     - serious
     - A check that compares every capacitor of the ll and hh netlists with its tt value
       against the ratio read afresh from the RCX files, with a planted min-max swap.
     - ``clinc check wiring`` and ``tests/test_wiring.py``, with the planted swap
       ``tests/faults/wiring_min_max.patch``.  The ratios themselves are tested in
       ``tests/test_rcx.py``.
   * - C2
     - A removal time defined by a growing clock-to-output delay finds the recovery limit with
       its sign changed.
     - serious
     - Removal defined apart: with D high, the least CLK-to-RESET_B release at which Q stays
       low, with a bound on the output disturbance, in the second simulation too.
     - Not built yet: ``clinc:sequential:removal``.
   * - C3
     - Flip-flop energy counted on both Q and Q_N, and absent when the outputs are quiet.
     - serious
     - Shared energy split between Q and Q_N; input-pin power with quiet outputs; cell power
       compared with ngspice for toggling and constant data.
     - Not built yet: ``clinc:sequential:power``.
   * - C4
     - Failed glitches clipped to the output threshold make propagation tables read low just
       below immunity.  Shown on sky130 inv_1 (A at rest low, 272 ps, 8 fF): at 1.183 V a
       clipped table reads 0.722 V where a direct run gives 0.866 V.
     - serious
     - A failed entry holds the measured output height; the height axis is refined against the
       safe-side rule with probes at 90% and 98% of each point's own immunity.
     - ``clinc verify noise``, safe-side rows between 80% and 100% of immunity;
       ``doc/noise.rst`` (Tables).
   * - C5
     - The noise tables end at light loads and short glitches.  Shown on nand3_4 (A at rest
       low): the architecture's cut ends the load axis at 15.3 fF of 469.7 fF.
     - serious
     - Every noise table spans the kit's full load index; the width axis starts where a glitch
       of twice the supply fails at the largest load.  Narrower widths clamp to the first width,
       which reads a lower immunity than a direct run.
     - ``clinc verify noise``, narrow rows; ``tests/test_noise.py::test_immunity_lookup_clamps_a_narrower_width``.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - Yosys's ABC stops with an assertion in ``Nf_ManCutMatch`` on a library of inv_1, buf_1
       and nand3_4, and its ``map`` asks for an AND2 or NAND2 equivalent; the same happens with
       mux2_1 and ebufn_2 added.
     - serious
     - sky130_fd_sc_hd__nand2_1 is characterised and written in the sky130 library as a cell
       added for mapping.
     - ``tests/test_mapping.py::test_library_without_two_input_cell_fails``;
       ``clinc verify map`` on the sky130 library.
   * - B2
     - The internal energy of a falling output, whose supply energy is 0.17 fJ, moved by 2.5%
       with the length of the window, because a slowly recharging internal node keeps drawing
       current after the output settles.
     - minor
     - The energy window ends five output transitions after the output's 50% crossing, and the
       static power is read from the same run at that time.
     - ``clinc verify second`` with its own window by the same rule.
   * - B4
     - ``verify noise`` found three safe-side points below a direct run between grid widths and
       loads (sg13g2_nor2_1 B at rest low, 16.4 ns, 0.614 V, 13.5 fF: 0.550 V read, 0.565 V run).
       Judging the safe-side rule at plane midpoints too then split the planes of 7 pairs past
       16 points.  A rule that the table may never read below a run cannot be met by linear
       interpolation where the output is concave in width or load, and the last misses that
       stopped those planes were 0.1 mV or less (sg13g2_inv_1 A at rest low, 21.6 ns, 0.54 V,
       83.7 fF: 49.5 mV run against 49.4 mV read).
     - serious
     - Still open: the safe-side rule needs a stated resolution or another construction, which
       is a change to the architecture.  Until then the tables that it stops are left out.
     - ``clinc verify noise`` safe rows; ``signoff/pending`` rows ``clinc:omitted:*``.
   * - B3
     - A step of a tenth of the input edge made a fast input into 470 fF take 2.8 s a run,
       while a 20 ps step gave the same delay within 0.002%.
     - minor
     - The input ramp is written as twenty PWL segments, which bounds the step along the input
       edge, and ``tmax`` is a twentieth of the output transition.
     - ``signoff`` arcs; ``clinc verify second``; ``doc/method.rst`` (Timing).

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The energy window ended five transitions after the output's 50% crossing, which at slow
       slews lies before the end of the input ramp: sky130 inv_1 at 1.5 ns and 0.5 fF gave
       2.00 fJ against 1.06 fJ over a settled window.
     - serious
     - The window ends five transitions after the later of the output's 50% crossing and the
       end of the ramp.
     - ``clinc verify second`` now also judges the last slew index of both edges.
   * - D2
     - Propagation tables ended at four delays while the immunity tables went on to the widths
       at which they flatten; a lookup clamped at 4.15 ns read 230 mV low for a 0.99 V glitch of
       40 ns on sky130 inv_1 at 0.5 fF.
     - serious
     - Immunity and propagation tables share the extended width axis.
     - ``clinc verify noise``, unseen and safe-side points in the last width interval.
   * - D3
     - Propagation tables were left out for 11 of 18 pin and rest pairs, because their height
       axis needs more than 16 points against half the bound.
     - serious
     - Still open, and wider than found: after D2 and B4 every propagation table is left out.
       A trial with the height cap at 32 wrote none either.  The cap of 16 stands; each
       left-out table is listed in ``signoff/pending`` by name with the miss that stopped its
       grid, and ``clinc pending --shards`` fails where a left-out table has no row or a row no
       longer has a left-out table.
     - ``tests/test_pending.py::test_left_out_table_needs_its_row``.
   * - D4
     - nand2_1 lacked noise results and its place in the budget.
     - minor
     - nand2_1 is characterised, run through ``verify noise`` and listed in ``signoff/sky130.toml``
       like every cell.
     - ``signoff`` arcs and ``clinc verify noise`` on nand2_1.
   * - D5
     - Starting the width axis where the largest load fails clamps narrow glitches at light loads
       to a much lower immunity (nand3_4 A at 0.5 fF: 1.26 V at 100 ps against 0.94 V read).
     - minor
     - Kept: the lookup errs on the safe side, and the rejection width of every kit load is
       written in the library's header comment.  A table that starts narrower would need an
       immunity above twice the supply at the largest load, which is never written as a value.
     - ``clinc verify noise``, narrow rows.
   * - D6
     - ``doc/noise.rst`` did not describe the width extension, and its results predated it.
     - minor
     - Domain section rewritten; results from the CI run.
     - ``clinc verify noise`` DC rows.
   * - D7
     - ``doc/method.rst`` named the wrong edge for the charge-meter figures.
     - minor
     - Corrected, with the runs that gave the figures.
     - None needed beyond the corrected text.

Review of the noise and CI changes
----------------------------------

The revised noise rules and CI plan of the architecture (findings R10 to R16 and m10 to m12 of the
shared design review) are built as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R10
     - A safe-side rule with no tolerance split planes past 16 points on misses of 0.1 mV
       (sg13g2_inv_1, A at rest low: 49.4 mV read against 49.5 mV run).
     - serious
     - Between 80% and 100% of a point's own immunity the table may read above a run, and below
       it by no more than 5% or 15 mV (``judge_safe``; ``Table.propagation_miss`` at midpoints,
       against half that bound).  The class bound was not widened.
     - ``tests/test_verify_noise.py::test_judge_safe_below_the_run_just_past_the_percent_bound``,
       ``..._floor``, ``test_judge_safe_allows_any_reading_above_the_run``;
       ``tests/test_noise.py::test_safe_band_midpoint_counts_only_a_table_below_the_run``;
       ``clinc verify noise`` safe-band rows of both kits.
   * - R11
     - Height axes needed more than 16 points against half the bound, so every propagation table
       was left out.
     - serious
     - An axis stops at 16 points with its worst miss; every cell whose stopped axis misses by
       more than half the bound must hold the sum of its three axis misses to the full bound,
       and the open axes refine until it does, or the table is left out with its miss.  The
       height axis starts from a ladder of rungs 0.85 apart under the table's top, so that every
       plane point's cliff lies in an interval whose midpoint is in the safe-side band.
     - ``tests/test_noise.py::test_a_height_axis_that_needs_31_points_leaves_the_table_out_with_its_miss``,
       ``test_a_stopped_height_axis_is_met_by_refining_the_others``,
       ``test_height_axis_starts_from_ten_percent_and_a_ladder_under_the_top``; the count of
       written tables in ``runs/``.
   * - R12
     - Noise cost 2,000 to 4,100 runs per pin and rest level, and nand3_4 held the stage.
     - serious
     - Noise is one task per (kit, corner, cell, pin, rest level) after the cell's timing task,
       merged into the cell's shard.  CI builds the fixed sample of ``signoff/<kit>-sample.toml``;
       ``make lib`` builds every cell.  The sample at every corner and the cost goal belong to
       later issues.
     - ``tests/test_characterise.py`` (merge order, a crashed task listed and not filled in);
       CI time on two cores in the closing note.
   * - R13
     - A safe-side rule on the input height accepts 0.665 V where the run gives 0.858 V.
     - serious
     - Not built; the one-sided output bound of R10 stands instead.
     - As R10.
   * - R14
     - Midpoints were judged by the output bound in the safe-side band, and unseen points
       placed relative to the grid flipped a verdict when a neighbouring grid moved.
     - serious
     - Each midpoint is judged by its band.  Unseen points lie at seeded fractions of each axis's
       domain (logarithmic in width and load), moved off grid values, with one generator per
       table; only the last-interval point is tied to the grid.
     - ``tests/test_noise.py::test_accuracy_band_midpoint_just_past_half_the_bound_both_ways``;
       ``tests/test_verify_noise.py::test_an_unchanged_table_keeps_its_verdict_when_a_neighbouring_grid_changes``,
       ``test_points_move_only_when_the_domain_moves``.
   * - R15
     - A writer fault or a stale verdict passed every check.
     - serious
     - Every verdict row carries a digest of the table it judged; the Liberty stage stops on a
       missing or stale verdict and leaves out the tables that missed; every written noise group
       is read back and compared exactly; ``clinc pending --shards`` fails where a left-out
       table has no row or a row's table is written.
     - ``tests/test_verify_noise.py::test_a_stale_verdict_stops_the_liberty_stage``,
       ``test_a_missing_verdict_stops_the_liberty_stage``;
       ``tests/test_readback.py::test_planted_width_in_ps_fails`` with
       ``tests/faults/noise_width_ps.patch``;
       ``tests/test_pending.py::test_left_out_table_needs_its_row``.
   * - R16
     - A timing arc left out after missing ``signoff`` was never simulated again.
     - serious
     - No timing arc is left out now.  The rule stands in the header of ``signoff/pending``: a
       timing row goes only when a build that includes the arc passes ``signoff``.
     - ``signoff run`` on the sample configurations.
   * - m10
     - A CLK glitch above immunity flips Q, so its output glitch has no width.
     - minor
     - Comes with dfrbp_1 (``clinc:cells:sg13g2_dfrbp_1``).
     - ``clinc verify noise`` on dfrbp_1, when it is built.
   * - m11
     - ebufn_2 TE_B at rest low never fails.
     - minor
     - Comes with ebufn_2 (``clinc:cells:sky130_fd_sc_hd__ebufn_2``).
     - ``clinc verify noise`` on ebufn_2, when it is built.
   * - m12
     - A second ``verify noise`` after the Liberty would repeat the direct runs and overwrite the
       verdict the Liberty was written from.
     - minor
     - ``clinc run`` judges the noise tables before the Liberty; ``clinc verify`` without a named
       check runs the read-back, paths, mapping and second simulations only.
     - Order of the CI log (``make test``).

Noise cost and the CI sample at every corner
--------------------------------------------

The plan for the noise cost and for building the CI sample at every corner was given, with the
issue and the architecture sections it changes, to one more reviewer, whose findings are the E
rows.  The plan was changed where the fix column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - With noise for inv_1 at tt alone, CI would check no noise at another corner, on a
       non-inverting cell or on a cell with a side input.
     - serious
     - The CI sample builds a fixed list of six noise tasks: sky130 nand2_1 B at rest high (tt),
       inv_1 A at rest low (sf), buf_1 A at rest high (hh), and IHP nor2_1 A at rest low (tt),
       inv_1 A at rest high (fs) and at rest low (ll).  The full run builds every task.
     - ``clinc run --sample`` prints the tasks built of the total for each kit; ``verify noise``
       judges each built table in CI.
   * - E2
     - The step change reached the direct runs of ``verify noise`` too, so the gate moved with the
       tables and could not see the step error.
     - serious
     - Only the runs that build a table take a fifth of the edge; the direct runs keep a tenth.
     - ``tests/test_verify_noise.py::test_table_runs_take_a_fifth_of_the_edge_and_direct_runs_a_tenth``;
       the worst errors of ``clinc benchmark``.
   * - E3
     - The baseline came from an instrumented commit and single tables, not from ``clinc
       benchmark`` against fc65c44 in one run.
     - moderate
     - ``clinc benchmark --before fc65c44`` runs both commits on the same machine in one run.
     - The benchmark report named in the closing note of the issue.
   * - E4
     - The CI budget was partly estimated.
     - moderate
     - CI on two cores and on six is timed as a whole after the change.
     - ``.ci/run`` with ``taskset -c 0,1`` and ``taskset -c 2-7`` on clean clones.
   * - E5
     - The rule for a settled propagation midpoint was not stated in the plan.
     - moderate
     - It is the rule already in use (both neighbours under 7.5 mV and within 7.5 mV or 2.5% of
       each other), now also before the midpoint's immunity search; ``doc/noise.rst`` states it.
     - ``tests/test_noise.py::test_settled_needs_a_small_spread_and_small_glitches``.
   * - E6
     - Skipping immunity searches assumes that immunity falls with width and rises with load, seen
       on four simple cells only; CLK and RESET_B of dfrbp_1 may break it.
     - moderate
     - The bound adds the 2 mV search tolerance.  The unseen points and the DC check of ``verify
       noise`` judge every written table.  The flip-flop pins come with dfrbp_1
       (``clinc:cells:sg13g2_dfrbp_1``) and must be measured before the bound is used on them.
     - ``tests/test_noise.py::test_immunity_midpoint_just_past_the_bound_is_searched``;
       ``verify noise`` in CI.
   * - E7
     - A line for every cell without noise would bury the reduced coverage.
     - moderate
     - One line for each kit gives the tasks built of the total, in the run and in verify noise.
     - The CI log.
   * - E8
     - The plan gave up on a third before trying the per-run window and the fixed cost of a run.
     - moderate
     - Measured on sg13g2_inv_1: a window of two or three output time constants after the glitch
       in place of five saves 6% to 8% of the time points, and the operating point costs under
       1 ms of a 14 ms run (``doc/cost.rst``).  The plane refinement was then cut where the
       measurement pointed: a midpoint's band is told by one run at the band's edge instead of a
       search, plane centres are held by their edges, and every other lattice value of an interval
       by its run neighbours.  The noise CPU of the sample at tt fell to 0.477 (sky130) and 0.505
       (IHP) of fc65c44.  The goal of a third stays unmet and stands in ``signoff/pending``
       (``clinc:cost:noise``).
     - ``clinc benchmark --before fc65c44`` (``runs/benchmark-bf3a17e674ec.txt``);
       ``tests/test_noise.py`` (held edges and centres, the band's edge run).
   * - E9
     - Items of the issue's Done list had no source in the plan.
     - moderate
     - The Dask scheduler option and ``clinc benchmark`` were built beside the plan; the worst
       noise errors before and after come from the benchmark's two runs.
     - ``tests/test_cluster.py``; ``tests/test_benchmark.py``.

Witness in every session, flip-flop constraints and power, grid cells, CI sample
--------------------------------------------------------------------------------

The full run of 6133fd651211 left 23 sky130 noise tables and the fs library's nand3_4 out, and
its noise tasks read no corner witness.  The architecture was revised for these, and the
findings of its review (R17 to R21 and m13 to m15 of the shared design review) are built as
follows, in the project's own words.  The rows on the
flip-flop and on the cells that join the CI sample are built by the issues that bring those
cells, and their parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R17
     - With its own quiet-edge ``internal_power`` on CLK, OpenSTA adds that energy at every
       clock edge on top of CLK-to-Q and CLK-to-Q_N arcs that already hold the whole event,
       about 12% high with the kit's sg13g2_dfrbp_1 energies.
     - serious
     - Each output arc holds its event energy less the related pin's quiet-edge energy at the
       same slew, half to Q and half to Q_N; the clear event likewise.
     - ``verify power`` with toggling and with constant data, built with dfrbp_1 (issue 16,
       ``clinc:sequential:power``).
   * - R18
     - Edge misses of opposite sign cancel at a cell's centre, so a centre run lets a cell stand
       while the centre of one face misses, and a cell whose own edge misses by more than the
       bound can be cancelled at its centre.
     - serious
     - A cell whose axis misses add up to more than the bound, with no open axis left to
       refine, stands only when no edge midpoint misses by more than the bound and its centre
       and six face centres, run, each miss by at most three quarters of it.
     - ``tests/test_noise.py``: ``test_edges_that_cancel_at_the_centre_leave_a_face_that_stops_the_cell``,
       ``test_faces_within_three_quarters_of_the_bound_let_the_cell_stand``,
       ``test_an_edge_just_past_the_bound_stops_the_cell_whatever_its_faces``,
       ``test_a_stopped_cell_that_does_not_stand_leaves_the_table_out``; the full run of
       455b56a (``doc/results.rst``).
   * - R19
     - A configuration of the named cells at tt alone cannot be signed off, because ``signoff``
       judges every cell at every corner and such a library has no inverter or buffer.
     - serious
     - The named cells that bring a new arc kind (mux2_1, ebufn_2, xor2_1, dfrbp_1) join their
       kit's sample at every corner, each with one fixed noise task.
     - ``signoff run`` on the sample configurations, as each cell comes (issues 14 to 17).
   * - R20
     - A removal check at the removal value and 30% short of it repeats ``signoff``'s own test
       and accepts a table 21% off a removal of -0.252 ns.
     - serious
     - The second simulation repeats the removal search at one grid point within 2% or 1 ps.
     - Second simulation of removal, with dfrbp_1 (issue 16, ``clinc:sequential:removal``).
   * - R21
     - Four more cells at five corners add about 18 minutes to a CI of 32 minutes on two cores.
     - serious
     - Each new cell is admitted with its measured timing CPU and longest session, and the
       sample's timing tasks are cut by a measured change where the plan would be exceeded.
     - ``.ci/run`` on two cores in every issue; this one's figure is in ``doc/results.rst``.
   * - m13
     - A cell left out at tt leaves its parts at the other corners without a tt witness, so
       ``check witness`` fails good libraries.
     - minor
     - The tt reference of a kit is a witness-only session at tt that ``check witness`` runs
       itself, and every part of every library, tt too, is judged against it.
     - ``tests/test_witness.py``: ``test_cell_missing_at_tt_leaves_the_other_corners_judged``,
       ``test_tt_session_reads_the_sheet_of_the_cell_sessions``,
       ``test_tt_session_that_cannot_run_fails``, ``test_noise_part_just_past_1e4_fails``.
   * - m14
     - "D equal to Q" keeps no output quiet for a RESET_B edge with Q high, nor for a D edge.
     - minor
     - Quiet conditions per pin: CLK with D equal to Q, D with CLK low, RESET_B with Q low.
     - Energy tests per pin, with dfrbp_1 (issue 16).
   * - m15
     - A noise fault whose build skips ``verify noise`` and the Liberty stage stops on the
       digest, and a message that names no pin can be met by the timing witness.
     - minor
     - The ``tt_for_hh_noise`` entry builds one noise task of inv_1 at hh through ``verify
       noise`` and the Liberty stage, and its expected line names the pin and rest level
       (sky130 ``A-Y_high``, IHP ``A-Y_low``).
     - ``signoff``'s ``faults`` check on both sample configurations in CI;
       ``tests/test_witness.py::test_typical_noise_part_at_hh_prints_its_pin_and_rest``.

Conditional arcs of mux2_1 and xor2_1
-------------------------------------

mux2_1 and xor2_1 are the first cells whose output follows an input in more than one side state.
The choices made while building them are the F rows.  They change no bound of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - Noise tables must sit in the timing group of their side state, and the plan's mux2_1 A0
       arc (``when`` S low) covers two states (A1 low and high), so it cannot hold both.
     - serious
     - Every input with several side states has one group per state with its ``when``, holding
       that state's timing, power and noise, and a slower group (``!S``, ``S`` or none).
     - ``tests/test_timing.py``, ``tests/test_liberty.py::test_side_state_noise_stays_in_its_own_group``.
   * - F2
     - A tool that ignores ``when`` reads every group of a pin, so noise tables in the slower
       group would stand for every state.
     - moderate
     - The slower group carries no noise table, and the cell's header comment says so.
     - ``tests/test_liberty.py::test_side_state_noise_stays_in_its_own_group``.
   * - F3
     - A slower group built from two separately refined grids would be read off the union of
       their indices, where one state was never run.
     - serious
     - The states of one output edge share one grid, refined until every state's figures and
       their greatest delay and slew meet the bound, so every entry is a run.
     - ``tests/test_timing.py::test_mux_select_has_a_group_per_data_state_and_the_slower_one``.
   * - F4
     - The second simulation of energy took the sense of the whole arc, so for xor2_1 A
       (non_unate) it ran the wrong output edge against the state's power group.
     - serious
     - It takes the first side state's sense and its own ``internal_power`` group, and fails
       unless exactly one group matches.
     - ``clinc verify --sample`` second simulations in CI.
   * - F5
     - The run window ended six output transitions after the ramp, before a multi-stage
       cell's output had switched, so 717 of 2,687 transients of mux2_1 at tt ran twice.
     - moderate
     - The window reaches past the delay measured at the nearest point, with a quarter in
       hand.  Every timing table is unchanged to the last digit (``doc/method.rst``).
     - Runs of mux2_1 at tt before and after (``doc/method.rst``).
   * - F6
     - OpenSTA's ``write_sdf`` gives a non_unate group one delay per output edge, from the
       last arc of the group, so the SDF of a path through mux2_1 S cannot reproduce its STA
       delay.
     - moderate
     - The paths with conditional stages are designs of their own, whose SDF agreement is
       reported and not judged; the first designs keep theirs.
     - ``doc/paths.rst``; ``tests/test_paths.py``; the row ``clinc:sdf:conditional``.
   * - F7
     - Most noise tasks of mux2_1 at tt fail a table.  Every propagation table that was built
       stops its width axis at 16 points with cell sums of 1.02 to 1.72 times the bound, in the
       safe-side band, as buf_1's did.  Three immunity searches are still moving by 5.2 to
       6.1 mV between 115 ns and 230 ns, and two regula falsi searches on S end 2.6 mV and 3.0 mV
       wide after their 8 runs.
     - serious
     - None in this issue.  The tables are left out and each stands in ``signoff/pending`` with
       the miss that stopped it, as the plan requires.
     - ``clinc run --kit sky130 --corner tt --cell sky130_fd_sc_hd__mux2_1`` at commit
       c2d7b26; the full run (``doc/results.rst``).
   * - F8
     - A time step of a tenth of the output transition, tried as a further cut of the CI timing
       tasks (23% of CPU on mux2_1 at tt), moved the second simulation of nand2_1's fall energy
       from 0.93% to 2.07% of its 1% bound.
     - serious
     - The step stays at a twentieth.  The first point of an edge, which has no delay to go by,
       grows its window from what the last run showed (mux2_1 at sf failed its first point).
     - ``clinc verify --sample`` second simulations in CI; ``tests/test_timing.py``:
       ``test_a_late_output_is_reached_within_the_extensions``,
       ``test_an_output_that_never_switches_fails``.
   * - F9
     - Internal energy subtracts the supply power at the end of its window as static power, but
       mux2_1's supply still delivers 10.1 uW there (leakage 23 pW): for A1 falling at sf with
       A0 low and S high, at 10 ps and 0.5 fF, the window gives 7.90 fJ and a 4 ns run 14.67 fJ.
       ``signoff``'s ``arcs`` check reads 15.51 fJ against 22.37 fJ for the rise plus fall energy,
       past its factor of 1.35, and mux2_1 reads 0.76 to 0.88 of ``signoff``'s energy at the other
       corners.  The second simulation uses the same window, so it cannot see this.
     - serious
     - The window reaches on until the supply power stays within 0.1% of its greatest distance
       from the static power of the new input state, read from an operating point at the run's own
       options, and the static power taken off after the input's middle is that operating point's.
       ``decks/second.sp`` does the same with ngspice's ``meas`` (``when ... fall=LAST``) after an
       ``op`` at the ramp's end level.  On the case above the window now ends at 1.20 ns and gives
       14.65 fJ, and the rise and fall of A1 add up to 22.35 fJ.
     - ``tests/test_timing.py``: ``test_the_window_reaches_on_until_the_supply_settles``,
       ``test_the_energy_holds_a_supply_tail_that_outlasts_the_output`` and the settling cases
       beside them; ``signoff run signoff/sky130-sample.toml`` (``arcs``) in CI.
   * - F10
     - The second simulation's ``meas integ`` is a trapezoidal sum of the sampled supply
       current.  At its 0.2 ps step it reads nand2_1's fall energy at hh, second slew, smallest
       load as -9.929e-17 J, and at 0.05 ps -9.880e-17 J: half a percent of that edge's supply
       energy of 1e-16 J, half the bound it judges.  The cell runs read -9.826e-17 J.
     - serious
     - The second deck integrates the supply current with its own charge meter, as the cell
       deck does, and reads -9.881e-17 J at 0.2 ps.  The cell runs stay 0.56% from it.
     - ``clinc verify --sample`` second simulations in CI.
   * - F11
     - Runs repeated because they stopped short of their window added 14% to 32% to the time
       points of the first runs of one edge's grid at tt (sg13g2_xor2_1 A 32%, sg13g2_nor2_1 A
       22%, sky130_fd_sc_hd__nand2_1 A 20%, sky130_fd_sc_hd__mux2_1 S 14%), mostly at the first
       point of a slower slew row, whose output transition the slowest one so far at the nearest
       load underestimates.
     - moderate
     - The run's end also goes by the transition of the nearest point already run, grown as the
       slew to the power 0.75 and as the load where they are greater.  Over the same edges the
       repeated runs fell from 48, 52, 38 and 8 to 1, 4, 1 and 1, and the time points by 18%, 12%,
       10% and 7%.
     - ``tests/test_timing.py::test_a_slower_input_after_a_fast_one_needs_no_second_run``.
   * - F12
     - With every run reaching the supply's settling (F9), the timing tasks of the CI sample took
       76 min 42 s of CPU against 62 min 39 s before (``CI=true bash .ci/run`` on cores 0 and 1,
       d3b53b4 against b2fdbd2), mux2_1 up to 48% and xor2_1 up to 40% more at one corner, and CI
       took 62 min 48 s, past the hard 60.  Three runs in four of a grid only check its
       interpolation at a midpoint or a centre, and their energy is never written.
     - serious
     - A point that only checks the interpolation ends once its output has settled and carries no
       energy unless its supply had settled too; the kit's own points run to the settling, and
       every point that the grid takes in from the checks is run once more for its energy, so every
       written energy comes from a settled run.  The timing figures are those of the first run.
       On six cores the timing tasks fell from 78 min 50 s to 68 min 57 s of CPU; CI on two cores
       at 69b3957 still took 62 min 36 s, and ``clinc:cost:ci`` stays open.
     - ``tests/test_timing.py``: ``test_a_point_without_energy_ends_once_the_output_settles``,
       ``test_every_energy_of_a_refined_grid_comes_from_a_run_with_energy``; the second simulations
       and ``signoff``'s ``arcs`` energies in CI.

Step window of the timing runs
------------------------------

To bring CI on two cores back within its hard limit, the timing runs bound their step finely only in
a window around the switching (``doc/method.rst``, Timing).  The plan, a window from four output
transitions before the input's middle to four after the expected output crossing with only the
output checked, was given with the requirements to one more reviewer, whose findings are the G
rows.  The plan was changed where the fix column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - At the largest slew, mux2_1's select inverter or xor2_1's first stage switches, and draws
       supply current, well before four output transitions ahead of the input's middle, so it runs
       at the coarse step.  The output does not show it, and a cell whose output crosses before the
       input's middle would be run twice at every point.
     - serious
     - The window opens at the greater of four output transitions and 1.25 times the lead of the
       supply's first draw (2% of its greatest distance from its first value) over the input's
       middle at the nearest point, grown with the slew.  A run whose supply drew before the
       window is repeated with the fine bound throughout.  Opening at the ramp's start was not
       taken, because it keeps most of the cost of a slow ramp.
     - ``tests/test_timing.py``: ``test_a_supply_that_draws_before_the_window_is_outside``,
       ``test_the_supply_s_first_draw_is_taken_against_its_greatest_distance_in_either_order``.
       Over the kit points of sg13g2_xor2_1 A (sf), sky130_fd_sc_hd__mux2_1 S (sf),
       sky130_fd_sc_hd__nand2_1 A (hh) and sg13g2_nor2_1 B (tt), against the fine bound
       throughout, delays moved by at most 0.010%, slews by 0.089% and energies by 0.06% of an
       entry, with no run repeated.
   * - G2
     - Only the output was checked after the run, and one late sample could miss a
       non-monotonic output.
     - serious
     - The check reads every time point: the output before the window and after it, and the supply
       before it.  The supply after the window is left to settle at the coarse step, because its
       energy is read from the charge meter.
     - ``tests/test_timing.py``: ``test_an_output_that_leaves_its_rest_before_the_window_is_outside``,
       ``test_an_output_still_away_after_the_window_is_outside``,
       ``test_the_supply_after_the_window_is_left_to_settle``.
   * - G3
     - The end guard needs ngspice's own final time, which it parses from the command's text.
     - serious
     - The stop is written with nine digits, and the guard reads the same text.  The last step ends
       20 units in the last place short of it, and ngspice ends within 100.  The input charge of
       the capacitance runs is read to the run's own last time.
     - ``tests/test_engine.py::test_runs_of_many_ends_and_windows_all_end_at_their_final_time``
       (200 drawn stops and windows), ``test_a_run_under_the_step_callback_ends_at_its_final_time``.
   * - G4
     - ngspice keeps the callback for the process, so a callback owned by one session outlives it,
       an exception in a Python callback leaves the step coarse unseen, and a window left set
       reaches later runs.
     - serious
     - One callback for the process, a C function (``clinc/step.c``) loaded once, with no Python
       called from ngspice.  The window is cleared after every run, and runs that pass none (noise,
       timed paths, capacitance) keep the fine bound throughout.
     - ``tests/test_engine.py``: ``test_the_step_bound_caps_inside_its_window_and_stops_the_last_step_short``,
       ``test_a_missing_step_library_fails``.  The sample's noise tasks ran as many runs as before
       (the same medians per kit and corner in the task logs of 69b3957 and b4d012a).
   * - G5
     - An energy change given as a share of the edge's largest energy can hide 1% of a small entry,
       and the cost of the callback and of the repeated runs was not counted.
     - serious
     - Errors are given per entry, the repeated runs per edge in the task log, and the cost on two
       cores in CI.  The Python callback cost 6.5 us a time point and was replaced by the C one,
       which costs nothing measurable.
     - ``doc/results.rst``, section "Step window": CI on two cores took 43 min 50 s at de0f32b
       and 66 min 14 s at 680cd32 on the same day, whose noise tasks took 40% more CPU than
       de0f32b's with the same runs; against them the window cut the timing CPU by 16%.
   * - G6
     - A coarse step that starts just ahead of the window lands well inside it.
     - minor
     - A step that starts ahead of the window ends at its opening at the latest.
     - ``tests/test_engine.py::test_the_step_bound_caps_inside_its_window_and_stops_the_last_step_short``.
   * - G7
     - A negative delay pulls the window's end before the input's middle.
     - minor
     - The end takes the expected delay from zero up.  A wrong end costs a repeated run, never a
       figure.
     - ``tests/test_timing.py::test_an_output_outside_the_window_is_run_again_with_the_fine_step_throughout``.
   * - G8
     - Setting the sync callback could replace InSpice's source callbacks and its user data.
     - minor
     - InSpice's own source callbacks and user data are passed again unchanged.  No deck of the
       project uses an external source, so this is not tested.
     - none
