# pair_write with mismatch at every corner, flip level from the restoring current

`signoff sim signoff/ilistor.toml pair_write -j 4 --out build/sim/pwf` on the
deck of commit 7e4943f (extracted slice, 26 ns bench period, 0.1 ns step cap,
flip level from a 1 ms ramp of each held neighbour's Q), 30 fixed-seed
samples at each of the five corners, 0.75 V. All 150 runs finished; every
pair_write row was met. The machine ran other simulations at the same time
(load about 7 on 8 cores), so the analysis times below, which ngspice measures
as elapsed time, overstate the CPU.

| Corner (samples) | neighbour_q_margin_mv mean / sigma / least | write_ns mean / sigma | read_slack_ns mean / sigma / least | lat_width_ns least | flips, write and read errors | analysis s a sample (mean) |
|---|---|---|---|---|---|---|
| tt (30) | 161.2 / 10.1 / 137.2 | 2.31 / 0.108 | 2.71 / 0.19 / 2.25 | 3.84 | 0 | 31 |
| ss_cold (30) | 173.0 / 9.1 / 148.3 | 4.42 / 0.242 | 2.46 / 0.46 / 1.35 | 5.06 | 0 | 29 |
| ff_hot (30) | 145.8 / 9.7 / 124.7 | 1.32 / 0.056 | 3.09 / 0.13 / 2.84 | 3.21 | 0 | 28 |
| sf_cold (30) | 206.6 / 8.4 / 186.9 | 2.11 / 0.105 | 1.45 / 0.28 / 0.77 | 3.44 | 0 | 29 |
| fs_hot (30) | 110.3 / 9.7 / 87.3 | 2.36 / 0.100 | 4.13 / 0.15 / 3.82 | 4.45 | 0 | 29 |

Rows as signoff printed them (worst corner):

| Row | Figure | Limit |
|---|---|---|
| write_time_mean | 4.423 ns (ss_cold) | at most 10 ns |
| write_time_sigma | 0.242 ns (ss_cold) | at most 2.5 ns |
| write_disturb | 0 | 0 |
| neighbour_margin_mean, _spread | 502.8 mV, 0.0171 (fs_hot) | at least 0, at most 0.25 |
| neighbour_flip_margin_mean, _spread | 110.3 mV, 0.0883 (fs_hot) | at least 0, at most 0.25 |
| read_slack_mean, _spread | 1.452 ns, 0.194 (sf_cold) | at least 0, at most 0.25 |
| write_slack_mean, _spread | 3.053 ns (sf_cold), 0.0717 (ss_cold) | at least 0, at most 0.25 |
| lat_width | 3.213 ns (ff_hot, sample 11) | at least 1.0 ns |
| lat_peak | 101.04 % (ff_hot, sample 11) | at least 90 % |
| pair_write_errors, pair_read_errors | 0 | 0 |

Goals from these rows (worst mean and worst spread over the corners, as the
configuration combines them): write time mean plus 4 sigma 5.39 ns (at most
10); neighbour margin 468 mV; neighbour flip margin 71.4 mV (above 0, and
above the 30 mV aimed at); read slack 0.32 ns; write slack 2.18 ns.

The figures differ from a tight reference run (Gear, reltol 1e-5, 10 ps
step cap, 1 us cap in the ramp) by at most 20 ps and 2.8 mV on tt sample 1
and ss_cold sample 8 (runs/2026-12-23-pair-write-flip-level.md).
