# Release run of the macro

`signoff run signoff/ilistor.toml --release` was run once, outside CI, on a
clean clone of commit 5e627c3 in /tmp with an empty HOME, after
`make layout`, `make cosim_vvp` and `make bist_flow` as in .ci/run. It
started at 06:48 and ended at 07:44 (UTC, 24 December), 56 minutes of wall
time on 8 cores, which it shared with the datasheet's runs
(runs/2026-12-24-datasheet.md) and the fault runs of
runs/2026-12-24-fault-pulldown-rows.md. The signoff/slice.toml configuration
was not run in release mode.

Verdict: SIGNOFF FAIL, because --release admits nothing open. Every item
that failed is on signoff/pending:

| Item | Status in this run | Reason on signoff/pending |
|---|---|---|
| spec:bist_route | no value (voided) | tool: signoff voids a command bench that never reads $SIGNOFF_NETLIST; `make bist_flow` printed route_violations 0 |
| spec:bist_setup_slack | no value (voided) | the same; setup_slack_ns 3.6314 |
| spec:bist_hold_slack | no value (voided) | the same; hold_slack_ns 0.0692 |
| faults:fault_pulldown | not caught | p_worst_0v75 4.905e-71 with the fault (vmin 532 mV model, 530 mV sweep) |

rebuilt 2 of 2 passed, spec 48 of 51, goals 10 of 10, faults 2 of 3
(fault_half_select and fault_logic caught). lock, logic, liberty, arcs and
reference were not applicable: there is no ../shared/lock beside the clone,
and the macro has no Liberty view.

## Figures

The flow bench (`make bist_flow`) before the run: delay_ratio 4.1923,
period_ns 9.541, route_violations 0, setup_slack_ns 3.6314, hold_slack_ns
0.0692, flow_cells 155.

| Row | Limit | Worst | Where |
|---|---|---|---|
| bist_cosim | 0 | 0 | tt |
| function_typical, function_corners | 0 | 0 | every corner |
| pattern_0v65 (stretch) | 0 | 0 | tt, 0.65 V |
| model_agreement | at most 30 mV | 23 mV | tt |
| yield_2kb_0v70 (stretch) | at least 99.9 % | 100 % | every corner |
| read_access | at most 20 ns | 11.421 ns | ss_cold |
| write time mean and sigma | | 4.558 ns, 0.2308 ns | ss_cold |
| write_disturb | 0 | 0 | every sample |
| read current ratio mean and sigma over mean | | 447.61, 0.099997 | ff_hot 85 C, sf_cold 0 C |
| read SNM mean and sigma over mean | | 199.06 mV, 0.041825 | fs_hot 85 C, fs_hot 0 C |
| hold SNM mean and sigma over mean | | 210.08 mV, 0.026189 | ff_hot 85 C, fs_hot 85 C |
| standby_current | at most 2 uA | 1.9688 uA | ff_hot, 0.6 V |
| energy_per_access | at most 1 pJ | 0.7507 pJ | tt |
| bist_bench, bist_reset | 0 | 0, 0 | |
| random_sequence, random_sequence_b | 0 | 0, 0 | tt, ss_cold |
| user_testbench_errors | 0 | 0 | ff_hot |
| neighbour flip margin mean and sigma over mean | | 114.89 mV, 0.073452 | fs_hot |
| half-selected flip margin mean and sigma over mean | | 317.68 mV, 0.021305 | fs_hot, sf_cold |
| read slack mean and sigma over mean | | 1.4696 ns, 0.16535 | sf_cold |
| latch pulse width and peak | at least 1 ns, 90 % | 3.2142 ns, 100.88 % | ff_hot |
| write slack mean and sigma over mean | | 2.9888 ns, 0.070616 | sf_cold, ss_cold |
| model_failure_0v75 | at most 3.2e-5 | 1.926e-127 | tt |
| assist_hold_excess | at most 0.5 mV | 0.00091715 mV | ss_cold |
| every other project row (start states, power-up, half-selected errors, HOLD gate, select glitches, stray pulses, wrong rows, held runs, assist lines) | 0 | 0 | every corner run |

Goals: write_time_4sigma_ns 5.4812 (at most 10), read_ratio_4sigma 268.57
(at least 20), read_snm_4sigma_mv 165.76 (at least 25), hold_snm_4sigma_mv
188.07 (at least 40), neighbour_margin_4sigma_mv 478.64,
neighbour_flip_margin_4sigma_mv 81.132 (also against its 30 mV goal),
half_select_margin_4sigma_mv 290.61 (at least 25), read_slack_4sigma_ns
0.49762, write_slack_4sigma_ns 2.1446. These equal the figures of the CI
run of e3f64d4 (runs/2026-12-24-ci-issue15.md) to the digits shown there.

## Analysis time

From scripts/run_cpu.py on the run's folder:

| Bench | Runs | Analysis seconds | Longest run (s) |
|---|---|---|---|
| fault_half_select: half_select | 5 | 78 | 20 |
| assist_hold | 5 | 191 | 42 |
| bitline_current | 300 | 344 | 4 |
| control_path | 5 | 213 | 49 |
| cosim_march | 1 | 2738 | 2738 |
| half_select | 5 | 60 | 14 |
| macro_pattern | 6 | 11928 | 2233 |
| pair_write | 150 | 2887 | 27 |
| power_up | 5 | 465 | 105 |
| random_sequence | 2 | 669 | 349 |
| random_sequence_b | 2 | 655 | 337 |
| read_access | 5 | 728 | 159 |
| snm_hold | 300 | 25 | 0 |
| snm_read | 300 | 34 | 0 |
| standby | 1 | 204 | 204 |
| user_testbench | 1 | 195 | 195 |
| wl_timing | 5 | 52 | 11 |
| total | | 21466 (357.8 min) | |

The model bench, its fault rerun and the logic benches are not in this
table, because their commands print no ngspice analysis time.
