# Clean-clone CI of f3a7d9f (datasheet)

`bash .ci/run` in a fresh clone of commit f3a7d9f in /tmp, with
`env -i PATH=... PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow HOME=<empty folder> CI=true`,
on the 8-core machine. Nothing else ran on it but one wl_timing command of
two runs (about 30 s of analysis) near the start. Started at 08:32 and ended
at 09:21 (UTC, 24 December). Exit status 0.

Verdicts: `make test` passed (201 tests); `make layout`, `make cosim_vvp` and
`make bist_flow` ran (delay_ratio 4.1923, route_violations 0,
setup_slack_ns 3.6314, hold_slack_ns 0.0692). signoff/ilistor.toml gave
SIGNOFF OPEN: rebuilt 2 of 2; spec 48 of 51, the open items being
bist_route, bist_setup_slack and bist_hold_slack, voided by signoff and on
signoff/pending with a 'tool:' reason; goals 10 of 10; faults 2 of 3,
fault_half_select and fault_logic caught and fault_pulldown not caught, as
listed. signoff/slice.toml gave SIGNOFF PASS (drc 3 of 3, lvs 6 of 6, pex 3
of 3, spec 5 of 5, fault_layout caught).

Every row's worst figure, limit and place in spec/table.md is the same as in
the release run of 5e627c3 (runs/2026-12-24-release.md); the two tables were
compared with diff. read_access now also prints read_energy_pj, 0.5893 pJ
at tt and 0.5871 pJ at ss_cold.

Time: 49.1 minutes of wall; 20,079 s user and 132 s system CPU (336.9
CPU-minutes), from the shell's `times` at the end of .ci/run.

| Bench | Runs | Analysis seconds | Longest run (s) |
|---|---|---|---|
| fault_half_select: half_select | 5 | 75 | 21 |
| assist_hold | 5 | 202 | 43 |
| bitline_current | 300 | 282 | 1 |
| control_path | 5 | 181 | 40 |
| cosim_march | 1 | 2312 | 2312 |
| half_select | 5 | 69 | 16 |
| macro_pattern | 6 | 10002 | 1860 |
| pair_write | 150 | 2426 | 20 |
| power_up | 5 | 457 | 95 |
| random_sequence | 2 | 620 | 322 |
| random_sequence_b | 2 | 616 | 317 |
| read_access | 5 | 667 | 154 |
| snm_hold | 300 | 22 | 0 |
| snm_read | 300 | 27 | 0 |
| standby | 1 | 188 | 188 |
| user_testbench | 1 | 187 | 187 |
| wl_timing | 5 | 40 | 9 |
| total | | 18371 (306.2 min) | |

The rest of the CPU is in the model bench and its fault rerun (the faults
check took 282 s of wall time), the flow twice and the logic benches.

## Clean-clone CI of ce1b17a

ce1b17a adds this record and changes documents and the reasons on
signoff/pending only. The same command in a fresh clone started at 09:26
and ended at 10:17, exit status 0, with nothing else on the machine: 201
tests passed, SIGNOFF OPEN for the macro with the same four open items, all
on signoff/pending, and SIGNOFF PASS for the slices. spec/table.md was again
the same as the release run's. Time: 50.5 minutes of wall; 20,052 s user and
134 s system CPU (336.4 CPU-minutes).

## Clean-clone CI of 8a709c2

8a709c2 changes only how scripts/datasheet.py takes each mechanism from the
model (its curves came out byte for byte the same). The same command in a
fresh clone started at 10:35 and ended at 11:27, exit status 0: 201 tests
passed, SIGNOFF OPEN for the macro with the same four open items, all on
signoff/pending, and SIGNOFF PASS for the slices. Time: 51.8 minutes of
wall; 20,622 s user and 157 s system CPU (346.3 CPU-minutes).
