# Clean-clone CI run, commit decbd7e (stopped)

`bash .ci/run` was started in a fresh clone of commit decbd7e with an empty
HOME on the 8-core machine of this session, at the same time as other
simulations of the session (load about 11). It was stopped after 38 minutes,
once the whole-macro pattern had failed at every corner: each run stopped on
'timestep too small' during a write (574 ns at tt) under trapezoidal
integration with a damping of xmu = 0.45, so about 136 to 216 cells were
counted as errors. The pattern deck was changed to Gear integration in the
next commit, and that change was not run through CI in this session.

Figures read from the run logs of that clone (schematic blocks with the
extracted slice, nominal unless noted):

| Bench | Runs finished | CPU seconds in all (ngspice analysis time) | Figures |
|---|---|---|---|
| pair_write | 150 of 150 | 11,870 (79 s a sample under load) | every row met except as listed in signoff/pending; see runs/2026-12-22-pair-write-mismatch.md for the distributions |
| macro_pattern | 5 stopped early, 1 running | 1,892 for the five stopped runs | stopped on 'timestep too small' |
| read_access | 5 | 964 | access_ns 11.48 (ss_cold), 8.32 (fs_hot), 7.72 (tt), 7.36 (sf_cold), 5.99 (ff_hot); start_errors 0 |
| random_sequence | 2 | 1,147 | random_errors 0 at tt and ss_cold |
| standby | 1 | 174 | 1.286 uA at ff_hot, 0.6 V; start_errors 0 |
| power_up | 5 | 145 | power_up_errors 0 at every corner |
| half_select | 5 | 143 | errors 0 at every corner |
| snm_read, snm_hold, bitline_current | 300 each started | not read | |

The CPU of pair_write alone is past the 150 CPU-minute budget of the whole
CI, which signoff/pending lists as ci_budget.
