# Clean-clone CI of 7e000d6 (standby figure without mismatch)

7e000d6 changes the datasheet and the README only: the standby figure is
said to be without mismatch. No circuit, bench, limit or script changed.

`bash .ci/run` in a fresh clone of commit 7e000d6 in /tmp, with
`env -i PATH=... PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow HOME=<empty folder> CI=true`,
on the 8-core machine, with nothing else running on it. Started at 00:28 and
ended at 01:31 (UTC, 25 December). Exit status 0.

Verdicts: `make test` passed (201 tests); `make bist_flow` gave
delay_ratio 4.1923, route_violations 0, setup_slack_ns 3.6314 and
hold_slack_ns 0.0692. signoff/ilistor.toml gave SIGNOFF OPEN: rebuilt 2 of
2; spec 48 of 51, the open items being bist_route, bist_setup_slack and
bist_hold_slack, voided by signoff and on signoff/pending with a 'tool:'
reason; goals 10 of 10; faults 2 of 3, fault_pulldown not caught, as
listed. signoff/slice.toml gave SIGNOFF PASS (drc 3 of 3, lvs 6 of 6, pex 3
of 3, spec 5 of 5, faults 1 of 1). The lock check printed that there is no
../shared/lock beside the clone, so nothing was compared there; in the
working checkout, signoff/ilistor.limits.toml and signoff/slice.limits.toml
were each compared with the lock's copy by cmp and were byte for byte the
same.

The standby row of spec/table.md read 1.9688 uA at ff_hot and 0.6 V, the
figure that the documents give. Each worst figure of the README's results
table that spec/table.md of either sign-off or the figures lines of the log
print was read against them, and each was the same. Figures that only the
bench logs print (the 0.564 pJ an access at 0.65 V, the cocotb case
counts, the model's figure at ff_hot) were not read, and the table was not
compared with the release run's by diff.

Time: 63 minutes of wall; 24,946 s user and 163 s system CPU (418.5
CPU-minutes), from the shell's `times` at the end of .ci/run.

Analysis time of each bench's runs (`python3 scripts/run_cpu.py
build/signoff/ilistor` in the clone after the run):

| Bench | Runs | Analysis seconds | Longest run (s) | Runs without a time |
|---|---|---|---|---|
| fault_half_select: half_select | 5 | 119 | 30 | 0 |
| assist_hold | 5 | 292 | 65 | 0 |
| bitline_current | 300 | 447 | 3 | 0 |
| control_path | 5 | 262 | 55 | 0 |
| cosim_march | 1 | 2717 | 2717 | 0 |
| half_select | 5 | 112 | 31 | 0 |
| macro_pattern | 6 | 11446 | 2169 | 0 |
| pair_write | 150 | 3264 | 30 | 0 |
| power_up | 5 | 587 | 126 | 0 |
| random_sequence | 2 | 815 | 433 | 0 |
| random_sequence_b | 2 | 793 | 423 | 0 |
| read_access | 5 | 770 | 175 | 0 |
| snm_hold | 300 | 42 | 0 | 0 |
| snm_read | 300 | 45 | 0 | 0 |
| standby | 1 | 196 | 196 | 0 |
| user_testbench | 1 | 271 | 271 | 0 |
| wl_timing | 5 | 71 | 17 | 0 |
| total | | 22249 (370.8 min) | | 0 |

Every bench took longer than in the clean-clone run of f3a7d9f
(runs/2026-12-24-ci-issue16.md, 306.2 analysis minutes), by 4 to 91 % a
bench, with the same decks and run counts. The cause was not looked into.
The rest of the CPU is in the model bench and its fault rerun, the flow
and the logic benches.
