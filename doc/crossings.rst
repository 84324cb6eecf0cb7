Crossings of the supply and temperature ranges
==============================================

Each block's shortest bench is run once, outside CI, at the crossings of the
ranges that the five sign-off corners leave out: ss at 0 C and 1.32 V, ff at
85 C with 0.75 V and with 0.6 V, sf at 85 C and fs at 0 C. `make crossings`
runs them. The figures below are nominal (no mismatch) and from the
schematic of the blocks named.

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

No failure was met. The other blocks' benches (snm_read, snm_hold,
bitline_current, pair_write, half_select, control_path) have not been run at
these crossings yet, which signoff/pending lists as crossings.
