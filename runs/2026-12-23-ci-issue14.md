# Clean-clone CI run, commit a0a2a3a

`bash .ci/run` in a fresh clone of commit a0a2a3a with an empty HOME
(`HOME=/tmp/ci_home`, CI=true, no standard input), on the 8-core machine of
this session, started at 23:30 and ended at 00:14 (UTC, 23 to 24 December).
No other simulation ran during it. The clone had no ../shared beside it, so
signoff's lock check was N/A there; `signoff lock` in the working copy gave
LOCK PASS.

Verdicts: `make test` passed (126 tests); `make layout` drew the even and odd
slices and the pair; signoff/ilistor.toml gave SIGNOFF OPEN (spec 45 of 51,
every failing item on signoff/pending; goals 10 of 10; faults 1 of 2, with
fault_pulldown not caught and on signoff/pending); signoff/slice.toml gave
SIGNOFF PASS (drc 3 of 3, lvs 6 of 6, pex 3 of 3, spec 5 of 5,
fault_layout caught). Exit status 0.

Time: 2,660 s (44.3 min) wall; 18,466 s user and 109 s system CPU
(309.6 CPU-minutes), from the shell's `times` at the end of .ci/run.

Analysis time of each deck bench's runs (`python3 scripts/run_cpu.py
build/signoff/ilistor` in the clone). The model bench is a command and
reports no analysis time there; its CPU is in runs/2026-12-23-model-bench.md
(500.6 s at tt and about 130 s at each other corner), and its fault rerun at
tt took 341 s of wall time in the faults check.

| Bench | Runs | Analysis seconds | Longest run (s) |
|---|---|---|---|
| fault_half_select: half_select | 5 | 87 | 23 |
| assist_hold | 5 | 209 | 45 |
| bitline_current | 300 | 329 | 2 |
| control_path | 5 | 186 | 39 |
| half_select | 5 | 82 | 20 |
| macro_pattern | 6 | 10319 | 1891 |
| pair_write | 150 | 2405 | 21 |
| power_up | 5 | 487 | 102 |
| random_sequence | 2 | 652 | 341 |
| random_sequence_b | 2 | 647 | 340 |
| read_access | 5 | 702 | 153 |
| snm_hold | 300 | 26 | 0 |
| snm_read | 300 | 33 | 0 |
| standby | 1 | 64 | 64 |
| user_testbench | 1 | 168 | 168 |
| wl_timing | 5 | 42 | 10 |
| total | | 16436 (273.9 min) | |

The run folders show the start order: macro_pattern at 23:30, model at
23:35, read_access at 23:42, pair_write at 00:00 and both random sequences at
00:02. The spec check took 2,296 s, the faults check 341 s (fault_pulldown's
model run at tt), and signoff/slice.toml under a minute.

## Figures

- Pattern: 0 errors and 0 RUN rises under HOLD at every corner and at
  0.65 V; energy 0.7507 pJ an access at tt.
- Read access 11.421 ns (ss_cold). Write time 4.558 ns mean and 0.2308 ns
  sigma (ss_cold), goal 5.481 ns. write_disturb 0.
- Read ratio goal 268.6. Read SNM goal 165.8 mV. Hold SNM goal 188.1 mV.
  Standby 1.287 uA (ff_hot, 0.6 V).
- Neighbour flip margin goal 81.1 mV; half-selected flip margin goal
  290.6 mV; read slack goal 0.498 ns; write slack goal 2.145 ns; LAT
  3.214 ns and 100.9 % at their least.
- Model: vmin_error_mv 23.0 at tt (model 523.0 mV, sweep 500.0 mV);
  yield_2kb_0v70_pct 100.0000 at every corner; p_worst_0v75 1.926e-127 at tt
  (row model_failure_0v75), and 1.15e-20 at ff_hot, 6.585e-22 at fs_hot,
  1.438e-56 at sf_cold, 6.966e-108 at ss_cold.
- fault_pulldown's model run at tt: p_worst_0v75 4.905e-71, vmin_model_mv
  532.0, vmin_sweep_mv 530.0, so the row was not failed
  (runs/2026-12-23-fault-pulldown.md).
- Every count of control_path, wl_timing, assist_hold, half_select, both
  random sequences, power_up, user_testbench and the start states 0;
  assist_excess_mv 0.00092 at its largest (ss_cold).
- Slices: DRC 0, LVS match for the even and odd slices and the pair,
  slice_write 4.624 ns and slice_odd_write 4.613 ns.
