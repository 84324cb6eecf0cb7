# pair_write after the operating-point changes, ss_cold and sf_cold

`signoff sim signoff/ilistor.toml pair_write --corner sf_cold,ss_cold` on the
committed deck (1 TOhm node shunt, replica sweep on its own supply, I2's
switch as the flip criterion), 30 fixed-seed samples a corner at 0.75 V,
schematic. The other three corners were not run with this deck.

At sf_cold, sample 22 still lost its operating point: ngspice fell back to a
transient operating point that ignored the cells' initial conditions, two
columns started at the wrong value and the bench counted 30 flipped cells.
signoff therefore reported every pair_write row as not measured. The figures
below leave that sample out and are not a sign-off.

| Figure | ss_cold mean | ss_cold sigma | sf_cold mean | sf_cold sigma |
|---|---|---|---|---|
| write_ns | 4.81 | 0.364 | 2.11 | 0.127 |
| write_slack_ns | 3.37 | 0.460 | 3.15 | 0.193 |
| neighbour_margin_mv | 541.1 | 7.2 | 549.0 | 7.2 |
| neighbour_q_margin_mv | 118.4 | 12.3 | 144.9 | 12.5 |
| read_slack_ns | 2.83 | 0.390 | 1.96 | 0.211 |
| flips, write_errors, read_errors | 0 in every sample | | 0 in the 29 samples | |

The earlier deck ran at all five corners in this session (before the shunt
and the new flip criterion, six samples with a fallback left out). Its worst
neighbour flip margin was at fs_hot, 49.3 mV mean and 11.0 mV sigma, so
mean minus 4 sigma was 5.2 mV; tt gave 94.3 and 11.9 mV, ff_hot 70.0 and
10.7 mV. Write time mean plus 4 sigma was worst at ss_cold, 6.3 ns.

## tt, ff_hot and fs_hot with the same deck

`signoff sim signoff/ilistor.toml pair_write --corner tt,ff_hot,fs_hot`, 30
samples a corner, schematic. No sample lost its operating point, and every
pair_write row was met at these three corners (signoff's own verdict for the
three corners together, not a sign-off).

| Row | Worst figure | Where |
|---|---|---|
| write_time_mean | 2.41 ns | tt |
| write_time_sigma | 0.146 ns | tt |
| write_disturb | 0 in all 90 samples | |
| neighbour_margin_mean, spread | 505.5 mV, 0.0155 | fs_hot |
| neighbour_flip_margin_mean, spread | 50.3 mV, 0.220 (6.1 mV at 4 sigma) | fs_hot |
| read_slack_mean, spread | 3.00 ns, 0.057 | tt |
| write_slack_mean, spread | 3.35 ns, 0.060 | tt |
| pair_write_errors, pair_read_errors | 0 in all 90 samples | |
