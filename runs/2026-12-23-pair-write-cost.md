# pair_write: solver settings and CPU per sample

pair_write now runs with the KLU solver at a pivot threshold of 0.01, gmin
stepping in steps of 3 and a 10 us step cap in the flip-level ramp. The write
and read transient keeps its 0.1 ns cap. On the two samples held to the
reference, every figure of the access is the former deck's to the last printed
digit, and each neighbour's flip level moves by less than 1 mV. On ss_cold
samples 1 to 30, run side by side on the same machine, a sample took 18.8 s of
CPU against 27.5 s for the former deck (32% less), with 11% fewer Newton
iterations.

## How the runs were made

Every run is ngspice 45 on one thread, on the 8-core machine of this session,
while 9 to 10 other simulations kept every core busy. CPU is the user and
system time of the ngspice process (of the whole `signoff sim` for the
30-sample runs). Under that load a single run's CPU scatters by about 15%,
so compare settings by their Newton iterations first. The former and the kept
deck were also run three times each, interleaved, and over ss_cold samples
1 to 30 side by side.

The samples are tt sample 1 and ss_cold sample 8, those of the accuracy
record "pair_write: flip level from the restoring current, step cap and bench
period". Their run folders came from these commands (signoff refuses
`--samples 1`):

```
signoff sim signoff/ilistor.toml pair_write --corner tt --samples 2 -j 2 --out build/pwcost/base_tt
signoff sim signoff/ilistor.toml pair_write --corner ss_cold --samples 8 -j 2 --out build/pwcost/base_ss
```

Each deck under test was put in place of the bench's deck in the composed
run.sp, with the sample's seed (`.option seed=1` or `seed=8`) and `rusage all`
in place of `rusage time`, and run with `ngspice -b run.sp`. The former deck
is the one with the start states set on Q alone, whose figures equal those of
commit 7e4943f on both samples.

The reference is the same deck with Gear integration, reltol 1e-5, a 10 ps
step cap in the access and a 1 us cap in the flip-level ramp. Its figures
equal those of the earlier accuracy record, and it took
92 s (tt) and 95 s (ss_cold).

## Figures against the reference

lat_peak_pct is given in mV of LAT at 0.75 V. The last row is the largest
change of any held neighbour's flip level against the former deck.

| Figure | tt reference | tt former | tt kept | ss_cold reference | ss_cold former | ss_cold kept |
|---|---|---|---|---|---|---|
| write1_ns | 2.3733 | 2.3538 (-19.4 ps) | 2.3538 (-19.4 ps) | 4.9983 | 4.9840 (-14.3 ps) | 4.9840 (-14.3 ps) |
| write0_ns | 1.2652 | 1.2554 (-9.8 ps) | 1.2554 (-9.8 ps) | 2.7542 | 2.7453 (-8.9 ps) | 2.7453 (-8.9 ps) |
| write_slack_ns | 3.2309 | 3.2453 (+14.3 ps) | 3.2453 (+14.3 ps) | 3.1204 | 3.1405 (+20.1 ps) | 3.1405 (+20.1 ps) |
| read_slack_ns | 2.8836 | 2.8731 (-10.5 ps) | 2.8731 (-10.5 ps) | 2.8939 | 2.9047 (+10.9 ps) | 2.9047 (+10.9 ps) |
| lat_width_ns | 4.0503 | 4.0485 (-1.8 ps) | 4.0485 (-1.8 ps) | 5.5424 | 5.5417 (-0.7 ps) | 5.5417 (-0.7 ps) |
| lat_peak_pct | 103.29 | 103.04 (-1.9 mV) | 103.04 (-1.9 mV) | 104.24 | 103.93 (-2.3 mV) | 103.93 (-2.3 mV) |
| neighbour_margin_mv | 507.87 | 510.67 (+2.8 mV) | 510.67 (+2.8 mV) | 527.88 | 528.91 (+1.0 mV) | 528.91 (+1.0 mV) |
| neighbour_q_margin_mv | 141.39 | 143.72 (+2.3 mV) | 143.37 (+2.0 mV) | 176.03 | 176.59 (+0.6 mV) | 176.37 (+0.3 mV) |
| flips, write_errors, start_errors, read_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| flip level, largest change | | | 0.43 mV | | | 0.75 mV |

Over ss_cold samples 1 to 30 the kept deck gave the former deck's access
figures exactly in every sample except lat_peak_pct of sample 3 (1.3e-5 %),
neighbour_q_margin_mv within 0.66 mV, and every flip level within 0.76 mV
(xa8 of sample 5). No run of either deck stopped or fell back to the
transient operating point.

## Cost of each setting

Iterations count both operating points and both transients, and the points
are the accepted points of both transients. The last column is the largest
change of any figure against the reference, in ps and mV, at tt and at
ss_cold. Every setting below the former deck adds to the Sparse solver at
gminfactor 10 unless it says KLU.

| Setting | CPU, tt and ss_cold (s) | Newton iterations, tt and ss_cold | of them operating points | Points, tt and ss_cold | Largest change, tt / ss_cold |
|---|---|---|---|---|---|
| former deck (Sparse, 0.1 ns and 5 us caps) | 25.2, 25.7 (21.2, 22.1 median of 3) | 3403, 3380 | 504, 568 | 761, 721 | 19.4 ps, 2.8 mV / 20.1 ps, 2.3 mV |
| KLU, default pivot threshold | 18.4, 19.9 | 3427, 3380 | 504, 568 | 761, 721 | as the former deck |
| KLU, pivrel 0.01 | 17.1, 17.1 | 3403, 3380 | 504, 568 | 761, 721 | as the former deck |
| gminfactor 3 | 21.5, 22.6 | 3224, 3194 | 325, 382 | 761, 721 | as the former deck |
| KLU, gminfactor 3 | 21.1, 20.0 | 3224, 3194 | 325, 382 | 761, 721 | as the former deck |
| KLU, gminfactor 2 | 20.0, 19.9 | 3301, 3269 | 402, 457 | 761, 721 | as the former deck |
| KLU, gminfactor 4, 10 us ramp cap | 18.9, 18.6 | 3181, 3121 | 544, 565 | 661, 621 | as the kept deck |
| KLU, gminfactor 5, 10 us ramp cap | 18.9, 17.2 | 3160, 3122 | 523, 566 | 661, 621 | as the kept deck |
| 10 us ramp cap | 19.3, 21.4 | 3141, 3124 | 504, 568 | 661, 621 | as the kept deck |
| 20 us ramp cap | 19.7, 21.3 | 2993, 2962 | 504, 568 | 612, 572 | flip level 1.7 mV / 2.6 mV from the 5 us cap |
| pacer at 600 MHz, windows 1.5 to 14.5 ns and 27.5 to 44 ns, 1 ns cap | 29.1, 29.1 | 3818, 3799 | 504, 568 | 782, 752 | 22.2 ps, 2.1 mV / 17.2 ps, 0.7 mV |
| KLU, gminfactor 3, pacer at 400 MHz, the same windows | 19.7, 21.5 | 3338, 3402 | 325, 382 | 682, 659 | 31.8 ps, 4.1 mV / 39.1 ps, 2.5 mV |
| the same, windows 1.5 to 10 ns and 28 to 36.5 ns | 19.0, 21.9 | 3230, 3466 | 325, 382 | 635, 649 | 31.8 ps, 4.1 mV / 46.7 ps, 4.0 mV |
| the same as the 400 MHz pacer, 10 us ramp cap | 22.1, 19.9 | 3076, 3145 | 325, 382 | 582, 559 | 31.8 ps, 4.1 mV / 39.1 ps, 2.5 mV |
| kept: KLU pivrel 0.01, gminfactor 3, 10 us ramp cap | 18.8, 21.8 (15.8, 15.9 median of 3) | 2962, 2938 | 325, 382 | 661, 621 | 19.4 ps, 2.8 mV / 20.1 ps, 2.3 mV |
| kept, vntol 1e-5 | 19.9, 16.2 | 2893, 2847 | 317, 365 | 661, 621 | 19.4 ps, 3.3 mV / 19.7 ps, 2.2 mV |
| kept, 0.12 ns access cap | 20.5, 17.6 | 2896, 2811 | 325, 382 | 613, 566 | 48.7 ps, 4.1 mV / 29.2 ps, 3.0 mV |
| kept, 0.15 ns access cap | 20.0, 17.4 | 2778, 2761 | 325, 382 | 558, 515 | 63.3 ps, 6.5 mV / 51.7 ps, 2.1 mV |

The pacer was a sine and a cosine of 0.1 V on 1 pF each on their own nodes,
enveloped to the windows with 0.5 ns ramps and switched off for the flip
ramp, as in the whole-macro decks. Its windows covered the write from the
clock edge past the word line's fall at ss_cold, and the read from its edge
to the end. At 600 MHz it held the step at about 0.07 ns, at 400 MHz at about
0.1 ns. It removed most points from 15 to 27 ns, but the rejected points
doubled (87 to 178 at tt, 65 to 169 at ss_cold), so the iterations did not
fall. At 400 MHz the write slack moved 32 to 47 ps from the reference.

## What was kept and what was dropped

These settings were kept:

- KLU with a pivot threshold of 0.01. It gives the iterations and the figures
  of the Sparse solver on both samples and on every ss_cold sample from 1 to
  30, and it cut the matrix load and factor time from 22.2 s to 14.8 s on tt
  sample 1. On tt sample 21 its time steps after the read differed (764
  accepted points against 761), which moved read_slack_ns by -6.1 ps and
  lat_peak_pct by -0.7 mV. Against a reference run of that sample, LAT's peak
  is then 3.2 mV low, where the Sparse solver's is 2.6 mV low. The default
  threshold gave the same figures, and 0.01 is kept as in the whole-macro
  decks, where the default left numerical noise on quiet nodes. It did not
  fail an operating point in any of the 150 samples below, including the
  cold corners.
- gminfactor 3. It takes the two operating points from 504 to 325 iterations
  at tt and from 568 to 382 at ss_cold, with identical figures. Factors of 2,
  4 and 5 took more iterations than 3.
- A 10 us cap in the flip-level ramp. It saves about 260 iterations and
  moves each flip level by less than 0.8 mV from the 5 us cap.

These settings were dropped:

- The step pacer, which saved no iterations and moved the write slack by up to
  47 ps (see above).
- A 20 us ramp cap, which moved a flip level by up to 2.6 mV.
- vntol 1e-5, which saves 2% to 3% of the iterations but moves lat_peak 3.3 mV
  from the reference at tt.
- Access caps of 0.12 and 0.15 ns, which save 2% to 6% of the iterations. The
  0.12 ns cap moves the write slack by 48.7 ps and the 0.15 ns cap moves the
  neighbour margin by 6.5 mV, which is over the 5 mV allowed.

On the kept deck at tt sample 1, with `rusage all` after each transient,
the write and read transient took 2255 iterations (548 accepted points) and
about 76% of the analysis time, the two operating points 325 iterations and
16%, and the flip ramp 382 iterations and 8%. Reading and expanding the
netlist adds about 3 s. At least 440 of the access's points come from the
0.1 ns cap alone, and ngspice has no other way to bound the step there, so
most of the remaining cost is in that transient.

## Mismatch runs on the kept deck

```
signoff sim signoff/ilistor.toml pair_write --corner ss_cold -j 1 --out build/pwcost/s30_ss_cold
signoff sim signoff/ilistor.toml pair_write --corner fs_hot -j 1 --out build/pwcost/s30_fs_hot
signoff sim signoff/ilistor.toml pair_write --corner sf_cold -j 1 --out build/pwcost/s30_sf_cold
signoff sim signoff/ilistor.toml pair_write --corner tt -j 1 --out build/pwcost/s30_tt
signoff sim signoff/ilistor.toml pair_write --corner ff_hot -j 1 --out build/pwcost/s30_ff_hot
```

Each run has the 30 fixed-seed samples of its corner at 0.75 V. ss_cold and
fs_hot are the worst corners of the earlier mismatch record ("pair_write with
mismatch at every corner, flip level from the restoring current"), sf_cold is
the other cold corner, and tt and ff_hot complete the five. Every sample
finished, none stopped or fell back to the transient operating point, and
signoff met every pair_write row at each corner. The earlier figures below
are those of that record's run, per corner. Against that run, sample by
sample, the write time and the neighbour margin are unchanged in all 150
samples. The write slack or the read figures of 21 samples moved, by at most
0.6 ps for the write slack and 6.1 ps and 0.7 mV for the read (tt sample 21,
above).

| Row (statistic) | ss_cold earlier | ss_cold now | fs_hot earlier | fs_hot now |
|---|---|---|---|---|
| write time (mean, sigma, mean plus 4 sigma, ns) | 4.4228, 0.2422, 5.3915 | 4.4228, 0.2422, 5.3915 | 2.3564, 0.1001, 2.7569 | 2.3564, 0.1001, 2.7569 |
| neighbour margin (mean mV, spread, mean minus 4 sigma) | 529.11, 0.0152, 496.87 | 529.11, 0.0152, 496.87 | 502.85, 0.0171, 468.38 | 502.85, 0.0171, 468.38 |
| neighbour flip margin (mean mV, spread, mean minus 4 sigma) | 172.97, 0.0524, 136.70 | 172.99, 0.0525, 136.68 | 110.31, 0.0883, 71.35 | 110.31, 0.0884, 71.32 |
| read slack (mean ns, spread, mean minus 4 sigma) | 2.4562, 0.1868, 0.6213 | 2.4562, 0.1868, 0.6213 | 4.1298, 0.0372, 3.5155 | 4.1298, 0.0372, 3.5155 |
| write slack (mean ns, spread, mean minus 4 sigma) | 3.6745, 0.0717, 2.6209 | 3.6745, 0.0717, 2.6209 | 4.1731, 0.0393, 3.5175 | 4.1731, 0.0393, 3.5175 |
| latch pulse width, least (ns) | 5.0598 | 5.0598 | 4.4485 | 4.4485 |
| latch peak, least (%) | 103.75 | 103.75 | 101.30 | 101.30 |
| flips, write and read errors | 0 | 0 | 0 | 0 |

| Row (statistic) | sf_cold earlier | sf_cold now | tt earlier | tt now |
|---|---|---|---|---|
| write time (mean, sigma, mean plus 4 sigma, ns) | 2.1134, 0.1052, 2.5340 | 2.1134, 0.1052, 2.5340 | 2.3134, 0.1084, 2.7469 | 2.3134, 0.1084, 2.7469 |
| neighbour margin (mean mV, spread, mean minus 4 sigma) | 545.46, 0.0164, 509.64 | 545.46, 0.0164, 509.64 | 525.08, 0.0166, 490.30 | 525.08, 0.0166, 490.30 |
| neighbour flip margin (mean mV, spread, mean minus 4 sigma) | 206.59, 0.0406, 173.06 | 206.48, 0.0408, 172.75 | 161.23, 0.0626, 120.87 | 161.21, 0.0627, 120.76 |
| read slack (mean ns, spread, mean minus 4 sigma) | 1.4516, 0.1944, 0.3229 | 1.4516, 0.1944, 0.3230 | 2.7060, 0.0710, 1.9373 | 2.7057, 0.0709, 1.9384 |
| write slack (mean ns, spread, mean minus 4 sigma) | 3.0534, 0.0440, 2.5162 | 3.0534, 0.0440, 2.5162 | 3.3916, 0.0425, 2.8156 | 3.3916, 0.0425, 2.8156 |
| latch pulse width, least (ns) | 3.4391 | 3.4391 | 3.8413 | 3.8413 |
| latch peak, least (%) | 103.18 | 103.18 | 102.56 | 102.55 |
| flips, write and read errors | 0 | 0 | 0 | 0 |

| Row (statistic) | ff_hot earlier | ff_hot now |
|---|---|---|
| write time (mean, sigma, mean plus 4 sigma, ns) | 1.3243, 0.0565, 1.5503 | 1.3243, 0.0565, 1.5503 |
| neighbour margin (mean mV, spread, mean minus 4 sigma) | 514.89, 0.0166, 480.66 | 514.89, 0.0166, 480.66 |
| neighbour flip margin (mean mV, spread, mean minus 4 sigma) | 145.80, 0.0668, 106.81 | 145.87, 0.0668, 106.92 |
| read slack (mean ns, spread, mean minus 4 sigma) | 3.0926, 0.0430, 2.5612 | 3.0927, 0.0429, 2.5614 |
| write slack (mean ns, spread, mean minus 4 sigma) | 3.3888, 0.0424, 2.8144 | 3.3887, 0.0424, 2.8146 |
| latch pulse width, least (ns) | 3.2132 | 3.2132 |
| latch peak, least (%) | 101.04 | 101.04 |
| flips, write and read errors | 0 | 0 |

| Run | CPU (user and system) | CPU a sample |
|---|---|---|
| ss_cold, 30 samples | 584 s | 19.5 s |
| fs_hot, 30 samples | 578 s | 19.3 s |
| sf_cold, 30 samples | 581 s | 19.4 s |
| tt, 30 samples | 604 s | 20.1 s |
| ff_hot, 30 samples | 572 s | 19.1 s |

The ss_cold, fs_hot and sf_cold runs ran side by side, and tt and ff_hot
beside the other runs above. The five runs took 2919 s, so the bench's 150
samples take about 49 CPU-minutes on this loaded machine, against about 69
for the former deck at its 27.5 s a sample under the same load.
