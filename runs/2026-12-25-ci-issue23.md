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
../shared/lock beside the clone, so nothing was compared there.

The standby row of spec/table.md read 1.9688 uA at ff_hot and 0.6 V, the
figure that the documents give. Each worst figure of the README's results
table that spec/table.md of either sign-off or the figures lines of the log
print was read against them, and each was the same. Figures that only the
bench logs print (the 0.564 pJ an access at 0.65 V, the cocotb case
counts, the model's figure at ff_hot) were not read, and the table was not
compared with the release run's by diff.

Time: 63 minutes of wall; 24,946 s user and 163 s system CPU (418.5
CPU-minutes), from the shell's `times` at the end of .ci/run. No bench's
time was read out of this run.
