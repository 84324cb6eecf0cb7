# pair_write with mismatch at every corner, resized cell and new pulse generator

`signoff sim signoff/ilistor.toml pair_write -j 4` on commit fff41fd (extracted
slice, flip-level sweep step 0.016), 30 fixed-seed samples at each of the
five corners, 0.75 V. It took 99 CPU-minutes (25 minutes on 4 cores): 45 s a
sample on average and 212 s at most.

Five runs lost the operating point of a sweep point of the flip-level DC
sweep (ss_cold samples 3, 6, 8 and 9, and one fs_hot sample), so signoff
reported every pair_write row as not measured. The figures below are over
the samples that finished and are not a sign-off. Sample 3 at ss_cold was
rerun by hand with the sweep step halved to 0.008 and finished (108.8 mV),
and the committed deck uses that step.

| Corner | neighbour_q_margin_mv mean / sigma / least | write_ns mean / sigma | read_slack_ns mean / sigma / least | lat_width_ns least | flips, write and read errors |
|---|---|---|---|---|---|
| tt | 117 / 17.3 / 86.9 | 2.28 / 0.095 | 2.79 / 0.18 / 2.36 | 3.85 | 0 |
| ss_cold (26 samples) | 127 / 19.6 / 92.8 | 4.28 / 0.24 | 2.50 / 0.45 / 1.45 | 5.04 | 0 |
| ff_hot | 116 / 17.7 / 74.6 | 1.32 / 0.053 | 3.12 / 0.13 / 2.88 | 3.22 | 0 |
| sf_cold | 123 / 26.1 / 99.2 | 2.09 / 0.11 | 1.54 / 0.27 / 0.89 | 3.45 | 0 |
| fs_hot (29 samples) | 94.2 / 8.8 / 72.9 | 2.30 / 0.090 | 4.16 / 0.15 / 3.87 | 4.46 | 0 |

The neighbour flip margin's mean minus 4 sigma is 18.6 mV at sf_cold (one
sample at 200 mV widens the sigma), 45 to 59 mV elsewhere. Write time mean
plus 4 sigma is 5.2 ns at ss_cold.
