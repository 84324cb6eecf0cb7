Design review
=============

The plan was reviewed against the specification before design work began, and
a second review of the plan added three cases (C1 to C3). Each finding below is
covered by a bench or a row, or is still open. The covering run is named where
one was made.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 42

   * - No.
     - Severity
     - Failing case and fix
     - Covered by
   * - R1
     - serious
     - A write's rail droop reaches the written column's 15 neighbours, whose
       Q sits on the drooping rail. The gate, I1 and I2 are sized together,
       and pair_write puts every neighbour at the old value in both directions.
     - pair_write prints flips and neighbour_margin_mv; the project rows
       neighbour_margin_mean and neighbour_margin_spread hold mean minus
       4 sigma above zero at every corner.
   * - R2
     - serious
     - The test engine would compare read data one edge early. The engine
       carries expected data, address and a valid bit through two stages and
       compares at edge n+2, and DONE rises with the last compare.
     - bist_bench (cocotb against a model with the macro's read latency,
       with a case that only the last r0 of word 31 sees, FAIL_ADDR = 31,
       and one that an early compare would pass); cosim_march reads 0xFF
       through the pins before TEST rises and then runs the engine on the
       transistor macro (runs/2026-12-24-march-engine.md).
   * - R3
     - serious
     - CI would pass its run and total time.
     - The hold and read-back sit inside the 64-access pattern. The CPU time
       of each bench is in runs/2026-12-23-ci-final.md and, with the
       engine, in runs/2026-12-24-ci-issue15.md. CI is still over its
       budget (405 CPU-minutes against 150 in the CI of e3f64d4), which
       signoff/pending lists as ci_budget with its three attempts.
   * - R4
     - moderate
     - HOLD sampled at clock edges admits one stale access.
     - The control block gates the clock with a latch transparent while CLK
       is low. macro_pattern runs three clock edges with HOLD high, and
       control_path counts clock edges that pass while HOLD is high.
   * - R5
     - moderate
     - The weak opposite-type rail devices give the assist code no effect at
       0.75 V.
     - Binary-weighted long-channel legs of the strong devices' type are
       enabled by the code. The nominal runs at codes 0, 1 and 3 are in
       runs/2026-12-22-assist-code.md.
   * - R6
     - moderate
     - The standby figure would rest on an arbitrary array state.
     - standby simulates one macro with every cell at 0 and one with every
       cell at 1, reports the larger current, and counts cells that changed.
   * - R7
     - moderate
     - Read SNM on ideal rails misses the footer's drop.
     - snm_read feeds I1 through the column's header and footer. A column
       writing 1 switches only its footer and one writing 0 only its header.
   * - R8
     - moderate
     - No row measured the read against its latch pulse.
     - pair_write prints read_slack_ns; the rows read_slack_mean and
       read_slack_spread hold mean minus 4 sigma above zero.
   * - R9
     - moderate
     - The model had no fit away from tt and 27 C.
     - The model bench runs at every corner. At tt it fits 50 samples at
       0.6, 0.75 and 0.9 V at 27 C and at 0.75 V at 0 and 85 C; elsewhere 50
       samples at 0.75 V and the corner's temperature, with tt's slopes from
       model/tt_slopes.json. yield_2kb_0v70 prints at every corner
       (runs/2026-12-23-model-bench.md).
   * - R10
     - moderate
     - Mean minus 4 sigma of the smaller SNM lobe is a 3.2-sigma point.
     - Both SNM benches print each lobe beside snm_mv, and the cell is sized
       on each lobe with the 30-sample sigma times 1.34.
   * - R11
     - moderate
     - The model would time failures against the clock instead of the
       self-timed windows.
     - The model times a write against the word-line width and a read
       against WL rise to LAT fall, both from transients of the pulse
       generator at the same supply and corner, and adds the neighbour flip
       and the half-selected flip as volt margins. The transistor sweep of
       model_agreement runs the column pair from the same pulse generator
       (runs/2026-12-23-model-bench.md).
   * - C1
     - serious
     - No row checked that a 4-sigma write finishes inside the word-line
       pulse, which shrinks at the fast corners.
     - pair_write prints write_slack_ns (word-line fall less the flip
       completed to 90%, worse direction and pattern); the rows
       write_slack_mean and write_slack_spread hold mean minus 4 sigma above
       zero at every corner.
   * - C2
     - moderate
     - With one neighbour at the old value and 14 at the new, the drooping
       rail carries less charge and rises faster, so the lone neighbour sees
       a larger overshoot than in the all-old pattern.
     - pair_write also writes a column with one neighbour at the old value
       and 14 at the new, in both directions; its flips and margins enter the
       same figures.
   * - C3
     - moderate
     - V(QB) - V(Q) is not linear in mismatch and overstates the distance to
       a flip.
     - pair_write also prints neighbour_q_margin_mv, the Q level at which
       each neighbour loses its state with its rail held at the write's
       extreme, less its own peak Q; the rows neighbour_flip_margin_mean and
       neighbour_flip_margin_spread hold it above zero at mean minus 4 sigma.

Review of the first landed macro
--------------------------------

The first landed macro was reviewed as netlists and benches, with a few of
its runs repeated. Each finding is covered as below.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 42

   * - No.
     - Severity
     - Failing case and fix
     - Covered by
   * - L1
     - serious
     - The neighbour flip margin was 6 mV at mean minus 4 sigma at fs_hot,
       and came from a replica cell's trip point. I2 was resized to raise its
       trip point and double its gate area, the gate's PMOS widened, and WLB
       is asserted on writes only.
     - pair_write now finds each neighbour's flip level on its own devices,
       as the Q at which its restoring current changes sign with its rail
       held at the write's extreme. The rows neighbour_flip_margin_mean and
       neighbour_flip_margin_spread hold it above zero at mean minus 4 sigma,
       and the goal neighbour_flip_margin_4sigma_30mv at 30 mV; it is
       71.4 mV (fs_hot, runs/2026-12-23-pair-write-mismatch.md).
   * - L2
     - serious
     - The pulse generator's idle state rested on a loop through its own
       chain. RUN now follows CLKG with no loop, and the node shunt and the
       nodesets on the run latch are gone from every bench.
     - Every stored-state bench counts cells and RUN away from their start
       state in its error figure (pair_write_errors, half_select_errors,
       read_access_start, standby_start, function rows, random_sequence).
   * - L3
     - serious
     - Whole-macro runs stopped on 'timestep too small'. The cause is a
       Newton iterate that runs away while a cell, latch or flop
       regenerates, until the transistor model returns NaN. The pattern and
       random_sequence run in one transient with a step pacer that holds
       the step near 0.15 ns in those windows, and the whole-macro decks
       run KLU at a pivot threshold of 0.01.
     - function_corners at every corner, ff_hot at 1.32 V included;
       pattern_0v65 prints a figure; random_sequence runs a seeded sequence
       at tt and ss_cold; power_up ramps the supply at every corner.
   * - L4
     - serious
     - Standby left no room for the test engine. I2's NMOS is short and I1's
       pull-up long, since a longer NMOS leaks more on this kit.
     - standby_current with the engine's 155 gates in place, HOLD high and
       TEST low: 1.969 uA at ff_hot and 0.6 V, of which about 0.68 uA is
       the engine (runs/2026-12-24-march-engine.md).
   * - L5
     - serious
     - CI took 283 CPU-minutes. Every bench now runs trapezoidal
       integration without the direct operating-point iteration, the
       whole-macro decks and pair_write run KLU, and the start states set Q
       alone with gmin stepping in steps of 3. CI is still over 150
       CPU-minutes, which signoff/pending lists as ci_budget with its three
       attempts (runs/2026-12-23-ci-budget.md).
     - The per-bench table of the clean-clone CI run under runs/.
   * - L6
     - moderate
     - The latch pulse came from five fast stages and was thin at sf_cold
       and ff_hot. It now ends on a branch of long stages.
     - The rows lat_width and lat_peak on pair_write at every corner with
       mismatch; wl_timing prints the width and peak.

Review of the drawn slice and the corners
-----------------------------------------

The second landed macro was reviewed by reading its netlists, benches, layout
script and records, with a clean-clone CI run, eight seeded access sequences
and a solver study. Each finding is covered as below.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 42

   * - No.
     - Severity
     - Failing case and fix
     - Covered by
   * - M1
     - serious
     - Abutted slices joined both columns' select lines and never joined SN
       and SO. Both select pairs now cross every slice, the even slice taps
       one pair and the odd slice the other, and SN and SO reach the edge
       that a pair shares.
     - LVS of the even slice, the odd slice and the two abutted slices
       against column_pair in spice/ilistor.sp (signoff/slice.toml).
       DRC 0 and LVS match for all three cells, and slice_write on both
       extracted slices (runs/2026-12-23-slice-pair.md).
   * - M2
     - serious
     - Half-selected cells on a written row see the whole transmission gate
       against a floating bitline at the precharge level, and no 4-sigma
       figure covered them.
     - pair_write prints half_select_q_margin_mv, each half-selected cell's
       own flip level less its own peak Q during the write, and the rows
       half_select_margin_mean and half_select_margin_spread with the goal
       half_select_margin_4sigma_mv hold mean minus 4 sigma at 25 mV or
       more at every corner. The static read SNM with WL and WLB on misses
       25 mV at sf (runs/2026-12-23-half-select-static.md), but it holds the
       bitline at VDD, which a half-selected column never does, so the
       dynamic figure is the one held (runs/2026-12-23-half-select-dynamic.md).
   * - M3
     - moderate
     - The HOLD clock gate and the stray-pulse counters gated nothing, and
       the edges under HOLD presented a write of data already stored.
     - The rows held_edges, wsel_glitch and assist_latch (control_path) and
       stray_pulses and wrong_rows (wl_timing) at every corner, each count
       also failing on a missing pulse. During HOLD the pattern presents a
       write of complemented data to word 0, and the row held_runs counts
       RUN's rises while HOLD is high; with HOLD left low, the short pattern
       counted 8 read errors and 3 runs (runs/2026-12-23-hold-assist-pattern.md).
   * - M4
     - moderate
     - A new ASSIST code reached the rails during the access that sampled
       it. The code register is now transparent while HOLD is high, so a
       code loaded under HOLD has settled before the first access.
     - assist_hold changes the code across a HOLD and writes 1: the rows
       assist_hold_errors (the assist lines at the new code at the first
       edge, the write and its neighbours) and assist_hold_excess (VGND peak
       against the static code, at most 0.5 mV). power_up checks that the
       code after power-up is the pins' code (runs/2026-12-23-hold-assist-bench.md).
   * - M5
     - moderate
     - A testbench written as a user would write it stopped at ff_hot and
       1.32 V. The solver settings are now one include,
       spice/ilistor_solver.inc, which every whole-macro deck takes, and the
       README says how to simulate the macro with a 0.15 ns step cap.
     - benches/user_testbench.sp through kit buffers on every pin: 0 errors
       at ff_hot, 1.32 V and ss_cold, 0.75 V
       (runs/2026-12-23-user-testbench.md), and the row
       user_testbench_errors at ff_hot in CI.
   * - M6
     - moderate
     - CI's wall time was set by the order of the rows.
     - The lock lists the co-simulation, the pattern rows and the model
       first, and the project's longest own rows (random_sequence) come first
       among its own. The random sequence now runs as two sequences of 12
       accesses, so neither sets the wall time after the locked rows. CI's
       wall and CPU time are recorded in runs/2026-12-23-ci-issue13.md (61
       minutes) and runs/2026-12-23-ci-issue14.md (44 minutes, 310
       CPU-minutes); ci_budget stays on signoff/pending.
   * - M7
     - minor
     - Wire estimates assumed a 3.5 um by 5 um cell. Every estimate now
       follows the drawn pitch (cell 5.01 um tall, slice 6.86 um wide), and
       pair_write's LAT drives its 8 latches.
     - Comments beside each estimate in spice/ilistor.sp,
       spice/row_decoder.sp, benches/make_pair.py and
       benches/half_select.sp.
