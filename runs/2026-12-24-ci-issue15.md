# Clean-clone CI runs of issue 15

Each run is `bash .ci/run` in a fresh clone with an empty HOME (CI=true,
`env -i` with PATH, PDK_ROOT and FLOW_HOME only), on the 8-core machine of
this session, with no other simulation running. The clones had no
../shared beside them, so signoff's lock check was N/A there; `signoff lock`
in the working copy gave LOCK PASS.

## Commit a5f6913

Started at 03:38 and ended at 04:46 (UTC, 24 December).

Verdicts: `make test` passed (187 tests); `make layout`, `make cosim_vvp`
and `make bist_flow` ran (flow: route_violations 0, setup_slack_ns 3.6314,
hold_slack_ns 0.0692, 124 s wall, 172 s CPU in the tools).
signoff/ilistor.toml gave SIGNOFF FAIL: rebuilt 2 of 2 passed; spec 46 of
51, with bist_bench, bist_reset, bist_route, bist_setup_slack and
bist_hold_slack voided because their commands never read $SIGNOFF_NETLIST;
goals 10 of 10; faults 1 of 3 (fault_logic could not be judged, because
bist_bench failed without it, and fault_pulldown was not caught, as listed).
bist_cosim was met (failures 0) and standby_current was met at 1.969 uA.
signoff/slice.toml gave SIGNOFF PASS. Exit status 1.

Time: 4,071 s (67.8 min) wall; 27,101 s user and 175 s system CPU
(454.6 CPU-minutes), from the shell's `times` at the end of .ci/run.

Analysis time of each deck bench's runs (`python3 scripts/run_cpu.py
build/signoff/ilistor` in the clone):

| Bench | Runs | Analysis seconds | Longest run (s) |
|---|---|---|---|
| fault_half_select: half_select | 5 | 105 | 28 |
| assist_hold | 5 | 250 | 57 |
| bitline_current | 300 | 441 | 3 |
| control_path | 5 | 275 | 60 |
| cosim_march | 1 | 3011 | 3011 |
| half_select | 5 | 106 | 28 |
| macro_pattern | 6 | 13021 | 2421 |
| pair_write | 150 | 3139 | 30 |
| power_up | 5 | 622 | 134 |
| random_sequence | 2 | 842 | 445 |
| random_sequence_b | 2 | 867 | 456 |
| read_access | 5 | 865 | 183 |
| snm_hold | 300 | 40 | 0 |
| snm_read | 300 | 59 | 0 |
| standby | 1 | 221 | 221 |
| user_testbench | 1 | 248 | 248 |
| wl_timing | 5 | 56 | 13 |
| total | | 24167 (402.8 min) | |

Benches whose decks did not change since the CI run of a0a2a3a
(runs/2026-12-23-ci-issue14.md) took 1.2 to 1.8 times as long here
(bitline_current 441 s against 329 s, pair_write 3,139 s against 2,405 s,
snm_read 59 s against 33 s), so part of the rise in CPU is this machine's
speed in this session and part is the new benches: cosim_march (3,011 s),
the flow twice (about 5.5 CPU-minutes) and the engine's gates in standby and
user_testbench.

## Commit e3f64d4

Started at 04:51 and ended at 05:52 (UTC, 24 December).

Verdicts: `make test` passed (191 tests); `make layout`, `make cosim_vvp`
and `make bist_flow` ran (flow: route_violations 0, setup_slack_ns 3.6314,
hold_slack_ns 0.0692). signoff/ilistor.toml gave SIGNOFF OPEN: rebuilt 2 of
2 passed; spec 48 of 51, the three open items being bist_route,
bist_setup_slack and bist_hold_slack, voided by signoff and listed on
signoff/pending with a 'tool:' reason (the bench inside signoff printed the
same three figures); goals 10 of 10; faults 2 of 3, fault_half_select and
fault_logic caught and fault_pulldown not caught, as listed.
signoff/slice.toml gave SIGNOFF PASS (drc 3 of 3, lvs 6 of 6, pex 3 of 3,
spec 5 of 5, fault_layout caught). Exit status 0.

Figures of the engine's rows in this run: bist_bench failures 0 (rtl 0,
gates 0); bist_reset unknown_outputs 0 (rtl 0, gates 0); cosim_march
failures 0 with 32 reads of 0 and the pins read 0xFF before TEST rose;
standby istandby_ua 1.9688 at ff_hot and 0.6 V.

Time: 3,699 s (61.7 min) wall; 24,127 s user and 153 s system CPU
(404.7 CPU-minutes), from the shell's `times` at the end of .ci/run.

| Bench | Runs | Analysis seconds | Longest run (s) |
|---|---|---|---|
| fault_half_select: half_select | 5 | 122 | 35 |
| assist_hold | 5 | 260 | 58 |
| bitline_current | 300 | 418 | 3 |
| control_path | 5 | 262 | 58 |
| cosim_march | 1 | 2624 | 2624 |
| half_select | 5 | 98 | 27 |
| macro_pattern | 6 | 11144 | 2115 |
| pair_write | 150 | 2940 | 27 |
| power_up | 5 | 578 | 123 |
| random_sequence | 2 | 834 | 439 |
| random_sequence_b | 2 | 802 | 414 |
| read_access | 5 | 725 | 157 |
| snm_hold | 300 | 34 | 0 |
| snm_read | 300 | 41 | 0 |
| standby | 1 | 207 | 207 |
| user_testbench | 1 | 252 | 252 |
| wl_timing | 5 | 54 | 13 |
| total | | 21397 (356.6 min) | |

The rest of the CPU is in the model bench, its fault rerun (the faults
check took 543 s of wall time), the flow twice and the logic benches.
