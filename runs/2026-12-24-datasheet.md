# Datasheet runs

The values behind the datasheet's curves are in runs/2026-12-24-datasheet/,
written by scripts/datasheet_runs.py (`make datasheet_runs`) from three
`signoff sim` commands on the working tree that became the datasheet's
commit (circuits as in commit 5e627c3, with read_access printing
read_energy_pj). scripts/datasheet.py (`make datasheet`) draws the curves in
doc/datasheet/ from those files. ngspice 45, one thread a run, fixed seeds
1 to 50 in the model bench. A signoff release run of 5e627c3 shared the
machine's 8 cores with these runs, so the wall times are long.

```
signoff sim signoff/ilistor.toml read_access --corner tt,ss_cold --at vdd=0.75,0.9,1.08,1.2,1.32 --samples 0 -j 4
signoff sim signoff/ilistor.toml pair_write --corner tt,ss_cold --at assist=0,1,2,3 --samples 0 -j 3
MODEL_SWEEP_EVERY_CORNER=1 signoff sim signoff/ilistor.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 3
```

MODEL_SWEEP_EVERY_CORNER makes the model bench run its transistor sweep at
every corner, at the corner's own temperature, as well as at tt. In CI the
bench sweeps at tt alone. The model command's signoff exit status was 1,
because signoff sim judged model_agreement, a row made for tt, at the four
other corners, where the bench prints no vmin_error_mv. Every figure below
was read from the runs' own logs.

## Read access and read energy (extracted slice)

Analysis time 1,954 s over the 10 runs, 236 s for the longest.

| Corner | VDD (V) | access_ns | read_energy_pj |
|---|---|---|---|
| tt | 0.75 | 7.7100 | 0.5893 |
| tt | 0.9 | 4.8614 | 0.8544 |
| tt | 1.08 | 3.3727 | 1.2412 |
| tt | 1.2 | 2.8380 | 1.5440 |
| tt | 1.32 | 2.4818 | 1.8838 |
| ss_cold | 0.75 | 11.4206 | 0.5871 |
| ss_cold | 0.9 | 6.1496 | 0.8525 |
| ss_cold | 1.08 | 3.8630 | 1.2346 |
| ss_cold | 1.2 | 3.0895 | 1.5294 |
| ss_cold | 1.32 | 2.5937 | 1.8593 |

read_energy_pj is the charge drawn from the macro's VDD over the five timed
reads, times VDD, over five. The pin drivers have their own supply. start_errors
was 0 in every run. At 0.75 V the access times equal the CI figures of
runs/2026-12-24-ci-issue15.md (7.71 and 11.42 ns).

## Assist code (extracted slice, no mismatch)

Analysis time 170 s over the 8 runs.

| Corner | Code | write_ns | write_slack_ns | neighbour_q_margin_mv | half_select_q_margin_mv | flips |
|---|---|---|---|---|---|---|
| tt | 0 | 2.475 | 3.248 | 169.8 | 347.7 | 0 |
| tt | 1 | 2.389 | 3.328 | 163.5 | 347.7 | 0 |
| tt | 2 | 2.345 | 3.380 | 159.0 | 347.7 | 0 |
| tt | 3 | 2.276 | 3.449 | 135.6 | 347.9 | 0 |
| ss_cold | 0 | 4.835 | 3.282 | 181.4 | 343.3 | 0 |
| ss_cold | 1 | 4.567 | 3.544 | 174.8 | 343.1 | 0 |
| ss_cold | 2 | 4.418 | 3.703 | 169.9 | 343.0 | 0 |
| ss_cold | 3 | 4.201 | 3.918 | 145.0 | 342.9 | 0 |

## Model and transistor sweep at every corner (extracted slice)

Wall time about 10 minutes at tt and 3.5 to 4 minutes at each other corner
on the shared machine. The CPU that the bench's own lines report:

| Corner | Margins (51 decks a condition) | Timing transients | Sweep |
|---|---|---|---|
| tt | 168 s | 59 s | 151 s, 11 supplies |
| ss_cold | 52 s | 53 s | 41 s, 5 supplies |
| ff_hot | 44 s | 40 s | 117 s, 11 supplies |
| sf_cold | 46 s | 31 s | 76 s, 9 supplies |
| fs_hot | 39 s | 36 s | 95 s, 8 supplies |

| Corner | Temp (C) | vmin_model_mv | vmin_sweep_mv | model less sweep (mV) | p_worst_0v75 | yield_2kb_0v70_pct |
|---|---|---|---|---|---|---|
| tt | 27 | 523.0 | 500.0 | 23 | 1.926e-127 | 100.0000 |
| ss_cold | 0 | 649.0 | 610.0 | 39 | 6.966e-108 | 100.0000 |
| ff_hot | 85 | 442.0 | 370.0 | 72 | 1.150e-20 | 100.0000 |
| sf_cold | 0 | 599.0 | 600.0 | -1 | 1.438e-56 | 100.0000 |
| fs_hot | 85 | 482.0 | 460.0 | 22 | 6.585e-22 | 100.0000 |

The model figures equal those of runs/2026-12-23-model-bench.md at every
corner. The specification asks for agreement within 30 mV at tt alone, where
it is 23 mV. Away from tt the model sits above the sweep by up to 72 mV
(ff_hot), so it is conservative there, except at sf_cold, where it is 1 mV
below the sweep. At sf_cold the sweep's failures at 0.55 to 0.59 V were 3
errors each; at ss_cold 0.60 V failed and 0.61 V passed.

The tt run's fitted slopes differ from the committed model/tt_slopes.json in
the fourth significant digit (for example 488.3109 against 488.3103 in one
intercept). The record keeps both: model/tt/tt_slopes.json, which the tt fit
wrote, and model/tt_slopes_read.json, the committed file that the other
corners read in this run as they do in CI.

## The neighbour margin above 0.9 V

The model's lines are fitted from 0.6 to 0.9 V. Extrapolated, the static
neighbour margin falls with supply at the hot corners and reaches -7.5 mV
(ff_hot) and -9.6 mV (fs_hot) at 1.32 V, which would make every write above
about 1.25 V disturb its neighbours. pair_write was run without mismatch at
1.08 and 1.32 V to check this against the transient:

```
signoff sim signoff/ilistor.toml pair_write --corner ff_hot,fs_hot,tt --at vdd=1.08,1.32 --samples 0 -j 6
```

| Corner | VDD (V) | write_ns | neighbour_q_margin_mv | half_select_q_margin_mv | flips |
|---|---|---|---|---|---|
| ff_hot | 1.08 | 0.625 | 154.8 | 436.7 | 0 |
| ff_hot | 1.32 | 0.447 | 164.7 | 505.6 | 0 |
| fs_hot | 1.08 | 0.881 | 121.7 | 428.3 | 0 |
| fs_hot | 1.32 | 0.600 | 132.0 | 500.4 | 0 |
| tt | 1.08 | 0.831 | 164.3 | 468.9 | 0 |
| tt | 1.32 | 0.565 | 167.2 | 545.0 | 0 |

The transient margin stays above 120 mV, so the model's neighbour line is
not valid above 0.9 V, and the datasheet's model curves stop at 0.9 V.
These runs are without mismatch; pair_write's 30-sample rows are at 0.75 V
only. Analysis time 163 s over the 6 runs.

## Precharge return and the clock's high time

CLK must stay high until the pulse generator has returned the precharge
(PREB falling). wl_timing prints the gated clock's rise (clk_w, clk_r) and
PREB's fall (pre_w_down, pre_r_down) for a write and a read, and the
difference was taken from the run logs of the release run
(runs/2026-12-24-release.md) at 0.75 V (ff_hot at 1.32 V) and of one more
command at 0.65 V:

```
signoff sim signoff/ilistor.toml wl_timing --corner tt,ss_cold --at vdd=0.65 --samples 0 -j 2
```

| Corner | VDD (V) | Write (ns) | Read (ns) |
|---|---|---|---|
| tt | 0.75 | 10.61 | 10.89 |
| ss_cold | 0.75 | 14.89 | 15.24 |
| ff_hot | 1.32 | 4.23 | 4.50 |
| sf_cold | 0.75 | 9.76 | 10.00 |
| fs_hot | 0.75 | 11.93 | 12.37 |
| tt | 0.65 | 15.86 | 16.30 |
| ss_cold | 0.65 | 25.02 | 25.07 |

The datasheet asks for a high time of at least 16 ns, which covers every
corner from 0.75 V up. At 0.65 V, outside the operating range, tt needs
16.3 ns and ss_cold 25.1 ns.
