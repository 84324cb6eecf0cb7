Crossings of the supply and temperature ranges
==============================================

The macro reads and writes from 0.75 V to 1.32 V over 0 to 85 C and holds its
data at 0.6 V with HOLD asserted. The five sign-off corners leave some
crossings of these ranges out, so each block's shortest bench is run once,
outside CI, at those crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner and setting
     - Run folder
   * - ss, 0 C, 1.32 V
     - ss_cold, ``--at vdd=1.32``
     - build/crossings/ss_0c_1v32
   * - ff, 85 C, 0.75 V
     - ff_hot, ``--at vdd=0.75``
     - build/crossings/ff_85c_0v75
   * - ff, 85 C, 0.6 V (hold only)
     - ff_hot, ``--at vdd=0.6``
     - build/crossings/ff_85c_0v60
   * - sf, 85 C, 0.75 V
     - sf_cold, ``--at temp=85``
     - build/crossings/sf_85c
   * - fs, 0 C, 0.75 V
     - fs_hot, ``--at temp=0``
     - build/crossings/fs_0c

Each run was made with
``signoff sim signoff/ilistor.toml BENCH --corner CORNER --at NAME=VALUE
--samples 0 -j 2 --out build/crossings/NAME``, which `make crossings` repeats
for every bench but wl_timing. The runs were made at commit 16ca2b1, and every figure is nominal.
pair_write was run again on the deck of commit 7e4943f, whose flip level
comes from a slow transient ramp in place of a DC sweep, and its table
gives those runs (build/crossings_pw/).
``--samples 0`` leaves out the mismatch rows, so the bench runs once without
mismatch, and signoff judges only the rows that have no samples
(half_select_errors, standby_current and standby_start). The other figures
below are read against the limits that their rows hold at the sign-off
corners. As signoff reports it, pair_write, half_select, bitline_current and
standby simulate the drawn column slice extracted (capacitance only), and
every other block is a schematic. snm_read and snm_hold include the cell and
slice schematics directly. At 0.6 V the macro only holds, so only snm_hold and
standby run there.

Every figure meets the limits of its rows.

Cell (snm_read, snm_hold, bitline_current)
------------------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - snm_read snm_mv (mV)
     - snm_hold snm_mv (mV)
     - vtrip_mv (mV)
     - iread_ua (uA)
     - ileak_na (nA)
     - read_ratio
   * - ss, 0 C, 1.32 V
     - 394.5
     - 483.2
     - 700.3
     - 98.85
     - 0.0173
     - 5.71e6
   * - ff, 85 C, 0.75 V
     - 206.9
     - 256.7
     - 415.6
     - 19.62
     - 43.23
     - 454
   * - sf, 85 C, 0.75 V
     - 225.5
     - 277.9
     - 446.4
     - 11.10
     - 13.88
     - 800
   * - fs, 0 C, 0.75 V
     - 201.9
     - 300.8
     - 364.4
     - 13.42
     - 0.0936
     - 1.43e5

The rows hold the read SNM at 25 mV, the hold SNM at 40 mV and read_ratio at
20, and every figure is well above them. bitline_current counted no flipped
cell (flips = 0) at any crossing. The least read SNM is 201.9 mV at fs, 0 C.

Cell and column write path (pair_write)
---------------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - write_ns
     - write_slack_ns
     - read_slack_ns
     - lat_width_ns
     - lat_peak_pct (%)
     - neighbour_margin_mv
     - neighbour_q_margin_mv
   * - ss, 0 C, 1.32 V
     - 0.685
     - 1.35
     - 1.40
     - 1.58
     - 101.1
     - 840.2
     - 176.7
   * - ff, 85 C, 0.75 V
     - 1.337
     - 3.39
     - 3.12
     - 3.35
     - 101.2
     - 518.6
     - 148.4
   * - sf, 85 C, 0.75 V
     - 1.712
     - 4.01
     - 2.94
     - 4.11
     - 101.9
     - 542.2
     - 208.3
   * - fs, 0 C, 0.75 V
     - 3.143
     - 2.90
     - 3.16
     - 4.16
     - 103.1
     - 513.0
     - 117.9

Every figure meets its row: write_ns is below 10 ns, the slacks and both
neighbour margins are positive, lat_width_ns is above 1.0 ns and lat_peak_pct
above 90 %. The write of 1 sets write_ns at every crossing (write0_ns is 0.30,
0.74, 1.30 and 1.35 ns in the order of the table). start_errors,
write_errors, read_errors and flips were 0 at every crossing.

Column select (half_select)
---------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - start_errors
     - cell_errors
     - errors
   * - ss, 0 C, 1.32 V
     - 0
     - 0
     - 0
   * - ff, 85 C, 0.75 V
     - 0
     - 0
     - 0
   * - sf, 85 C, 0.75 V
     - 0
     - 0
     - 0
   * - fs, 0 C, 0.75 V
     - 0
     - 0
     - 0

At ss, 0 C and 1.32 V the bench first found no operating point: dynamic
gmin, true gmin and source stepping all failed, and the transient fallback
ended with every node at NaN. The bench now shunts each node to ground with
1 TOhm (`.option rshunt=1e12`), with which dynamic gmin stepping converges.
The ss, 0 C, 1.32 V row above is that run
(`signoff sim signoff/ilistor.toml half_select --corner ss_cold --at
vdd=1.32`); the other rows are from the runs of the table above, before the
shunt was added.

Control (control_path)
-----------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - clk_to_out_ns
     - clkg_delay_ns
     - as_delay_ns
     - wsel_delay_ns
     - energy_fj
     - energy_hold_fj
     - leak_na
   * - ss, 0 C, 1.32 V
     - 0.291
     - 0.127
     - 1.341
     - 0.097
     - 522.6
     - 60.4
     - 10.26
   * - ff, 85 C, 0.75 V
     - 0.677
     - 0.308
     - 3.236
     - 0.245
     - 175.8
     - 24.6
     - 141.2
   * - sf, 85 C, 0.75 V
     - 0.987
     - 0.436
     - 4.817
     - 0.352
     - 165.1
     - 20.4
     - 53.70
   * - fs, 0 C, 0.75 V
     - 1.183
     - 0.543
     - 4.675
     - 0.461
     - 164.0
     - 18.9
     - 14.95

No row holds control_path. held_edges, wsel_glitch, flop_errors,
test_mux_errors and latch_errors were 0 at every crossing.

Pulse generator and row decoder (wl_timing)
-------------------------------------------

wl_timing was run with the final pulse generator (spice/pulse_gen.sp of
commit d332dad) by `signoff sim signoff/ilistor.toml wl_timing` with
`--corner` and `--at`, one run each. The 0.6 V run is reported only, since
the macro holds at 0.6 V and does not access.

.. list-table::
   :header-rows: 1

   * - Run
     - CLK to WL (ns)
     - WL width (ns)
     - LAT width (ns)
     - LAT peak (V)
     - LAT to precharge (ns)
     - Stray pulses
   * - ss, 0 C, 1.32 V
     - 0.45
     - 2.15
     - 1.58
     - 1.334
     - 0.25
     - 0
   * - ff, 85 C, 0.75 V
     - 1.14
     - 4.97
     - 3.35
     - 0.757
     - 0.59
     - 0
   * - ff, 85 C, 0.6 V
     - 2.31
     - 7.48
     - 4.84
     - 0.609
     - 0.97
     - 0
   * - sf, 85 C, 0.75 V
     - 1.68
     - 6.02
     - 4.12
     - 0.762
     - 0.83
     - 0
   * - fs, 0 C, 0.75 V
     - 1.93
     - 6.59
     - 4.15
     - 0.767
     - 0.81
     - 0
   * - tt, 27 C, 0.65 V
     - 3.46
     - 9.26
     - 5.67
     - 0.666
     - 1.40
     - 0

No failure was met.

Retention at 0.6 V (snm_hold, standby)
--------------------------------------

Both benches hold HOLD asserted at ff, 85 C and 0.6 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit of its row
   * - snm_hold snm_mv
     - 210.8 mV (lobe_q0_mv 266.9, lobe_q1_mv 210.8)
     - at least 40 mV, met
   * - standby istandby_ua
     - 1.286 uA (current0 1.286, current1 1.060)
     - at most 2 uA, met
   * - standby start_errors
     - 0
     - 0, met
   * - standby changed
     - 0
     - no row

The standby bench does not yet contain the gates of the March C- engine, so
its current leaves 0.71 uA for them.

CPU
---

signoff does not report the CPU of a run, so each saved deck (run.sp of the
run folder) was run again with ngspice on one thread, two at a time, under
``/usr/bin/time``. The table gives user plus system seconds of ngspice alone,
without the noise-margin script. Every figure of these second runs matched the
first exactly.

.. list-table::
   :header-rows: 1

   * - Crossing
     - snm_read
     - snm_hold
     - bitline_current
     - pair_write
     - half_select
     - control_path
     - standby
   * - ss, 0 C, 1.32 V
     - 0.6
     - 0.6
     - 3.4
     - 28.4
     - 32.3
     - 62.8
     - 
   * - ff, 85 C, 0.75 V
     - 0.5
     - 0.4
     - 2.1
     - 27.5
     - 17.5
     - 58.5
     - 
   * - ff, 85 C, 0.6 V
     - 
     - 0.5
     - 
     - 
     - 
     - 
     - 198.4
   * - sf, 85 C, 0.75 V
     - 0.5
     - 0.5
     - 2.1
     - 25.0
     - 32.4
     - 65.5
     - 
   * - fs, 0 C, 0.75 V
     - 0.5
     - 0.4
     - 2.2
     - 27.3
     - 37.3
     - 63.4
     - 

The pair_write column and half_select at ss, 0 C and 1.32 V are the
analysis times that ngspice printed in the later runs named above, under
other load. The 26 runs took about 700 CPU seconds in all.
