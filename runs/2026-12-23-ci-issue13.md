# Clean-clone CI run, commit 5ab440e

`bash .ci/run` in a fresh clone of commit 5ab440e with an empty HOME
(`HOME=/tmp/ci_home`, CI=true, no standard input), on the 8-core machine of
this session, started at 17:14 and ended at 18:15. No other simulation ran
during it. The clone had no ../shared beside it, so signoff's lock check was
N/A there.

Verdicts: `make test` 45 passed; `make layout` drew the even and odd slices
and the pair; signoff/ilistor.toml gave SIGNOFF FAIL (spec 40 of 49, goals 10
of 10, faults 1 of 1); signoff/slice.toml gave SIGNOFF PASS (drc 3 of 3,
lvs 6 of 6, pex 3 of 3, spec 5 of 5, fault_layout caught). Exit status 1.

The two failures that are not on signoff/pending:

- power_up at ss_cold stopped on 'timestep too small' at 188.4 ns, in the
  bench's clock buffer, so it gave no value. The bench kept its own solver
  line (KLU, trapezoidal, vntol 1e-5) without the pivot threshold, the
  damping or a step cap. It now takes spice/ilistor_solver.inc and a 0.15 ns
  step cap (commit after 5ab440e).
- assist_hold_excess: signoff read 0.00091715 mV as a figure printed in the
  wrong unit. The changed and static peaks agree to under 1 uV, so the bench
  now lists the figure as printed (as_printed).

Both fixes were run after CI with `signoff sim` only (power_up at ss_cold and
ff_hot, assist_hold at tt; see the closing lines below). The whole CI was not
run again on the final commit.

Time: 3,664 s (61 min) wall; 23,422 s user and 144 s system CPU
(390 CPU-minutes), from the shell's `times` at the end of .ci/run.

Analysis time of each bench's runs (`python3 scripts/run_cpu.py
build/signoff/ilistor` in the clone):

| Bench | Runs | Analysis seconds | Longest run (s) |
|---|---|---|---|
| fault_half_select: half_select | 5 | 149 | 38 |
| assist_hold | 5 | 367 | 77 |
| bitline_current | 300 | 536 | 3 |
| control_path | 5 | 392 | 84 |
| half_select | 5 | 132 | 32 |
| macro_pattern | 6 | 13328 | 2530 |
| pair_write | 150 | 3426 | 32 |
| power_up | 5 | 219 | 60 |
| random_sequence | 2 | 2263 | 1175 |
| read_access | 5 | 814 | 172 |
| snm_hold | 300 | 47 | 0 |
| snm_read | 300 | 63 | 0 |
| standby | 1 | 96 | 96 |
| user_testbench | 1 | 298 | 298 |
| wl_timing | 5 | 96 | 22 |
| total | | 22225 (370.4 min) | |

The pattern runs started at 17:14 and random_sequence, the first of the
project's own rows, at 17:55; it ran about 20 minutes, and set the wall time.

Figures (report.json and the spec table): pattern 0 errors and 0 RUN rises
under HOLD at every corner and at 0.65 V; energy 0.7507 pJ an access at tt
(0.564 pJ at 0.65 V); read access 11.421 ns (ss_cold); write time 4.558 ns
mean and 0.2308 ns sigma (ss_cold), goal 5.481 ns; write_disturb 0; read
ratio goal 268.6; read SNM goal 165.8 mV; hold SNM goal 188.1 mV; standby
1.287 uA; neighbour flip margin goal 81.1 mV; half-selected flip margin
317.7 mV mean at its least (fs_hot), goal 290.6 mV; read slack goal
0.498 ns; write slack goal 2.145 ns; LAT 3.214 ns and 100.9 % at their least;
every count of control_path, wl_timing, assist_hold, half_select,
random_sequence, user_testbench and the start states 0.

## After CI, single benches on the final decks

`signoff sim signoff/ilistor.toml BENCH --corner CORNER -j 1` with the
extracted slice, one at a time:

| Bench | Corner | Figure | Analysis time |
|---|---|---|---|
| power_up | ss_cold | power_up_errors 0 | 182.75 s |
| power_up | ff_hot | power_up_errors 0 | 169.8 s |
| assist_hold | tt | assist_hold_errors 0, assist_excess_mv 7.4e-06 | not read |

power_up at tt, sf_cold and fs_hot was not rerun with the new solver lines.
