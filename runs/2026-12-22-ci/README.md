# CI on a clean clone, commit 60c7292

`bash .ci/run` was run once in a fresh clone of commit 60c7292 with an empty
HOME, on the 8-core machine of this session. It took 59 minutes of wall time
and 402 minutes of CPU. `make test` passed (20 tests), and `signoff run`
ended SIGNOFF FAIL. table.md and values.csv beside this file are signoff's
own tables from that run (spec/table.md and spec/values.csv), copied
unchanged. Every figure is from the schematic.

## What failed

One of the 150 pair_write runs (sf_cold, sample 18) ended when ngspice could
not find its operating point, so every pair_write row and the goals on them
were reported as not measured. The deck was changed after this run (a 1 TOhm
shunt on every node, and the replica sweep on a supply of its own). The
changed deck was run again at ss_cold and sf_cold, 30 samples each, recorded
in runs/2026-12-22-pair-write-fix.md. CI was not run again on the changed
deck in this session.

The stretch row pattern_0v65 (the pattern at 0.65 V) stopped at 0.66 us on
'timestep too small' and gave no figure. Stretch rows gate nothing.

## CPU time of each bench

From ngspice's own analysis time where the deck prints it, and otherwise from
the times of each run's command and log files.

| Bench | Runs | CPU a run | CPU in all |
|---|---|---|---|
| macro_pattern | 6 | 2,149 s mean, 2,611 s at most (about 36 s a clock cycle at tt) | 215 min |
| read_access | 5 | 318 s mean | 27 min |
| standby | 1 | 234 s | 4 min |
| pair_write | 150 | 54 s mean, 143 s at most | 134 min |
| bitline_current | 300 | 2.1 s | 11 min |
| snm_read, snm_hold | 600 | 0.4 s | 4 min |
