# Model bench at every corner

The model bench (`command = "python3 model/bench.py"`, cells slice, pulse_gen
and latch) was run through signoff with the extracted slice:

```
make model_slopes        # signoff sim signoff/ilistor.toml model --corner tt, and copies tt_slopes.json
signoff sim signoff/ilistor.toml model --corner ss_cold,ff_hot,sf_cold,fs_hot -j 4 --out build/sim/model_corners
```

The tt run wrote model/tt_slopes.json, which the four other corners read in
the second command. Nothing else ran on the machine but one helper's
margin runs on one core. ngspice 45, one thread a run, seeds 1 to 50.

## CPU

| Corner | Content | CPU (user) | Wall |
|---|---|---|---|
| tt | 5 DC conditions of 51 decks, 7 timing transients, a sweep of 9 more transients | 500.6 s | 508 s |
| ss_cold, ff_hot, sf_cold, fs_hot | 1 DC condition of 51 decks, 4 timing transients each | 521.3 s for the four | 155 s at -j 4 |

The budget was 10 CPU-minutes at tt and 4 at each other corner. tt took 8.3
minutes and the other corners about 2.2 minutes each.

## Figures

| Corner | vmin_mv | limiting nominal margin | p_worst_0v75 | worst mechanism | yield_2kb_0v70_pct |
|---|---|---|---|---|---|
| tt | 523.0 | write0 (timing) | 1.926e-127 | neighbour | 100.0000 |
| ss_cold | 649.0 | write1 (timing) | 6.966e-108 | read | 100.0000 |
| ff_hot | 442.0 | write0 (timing) | 1.15e-20 | neighbour | 100.0000 |
| sf_cold | 599.0 | read (timing) | 1.438e-56 | neighbour | 100.0000 |
| fs_hot | 482.0 | write1 (timing) | 6.585e-22 | neighbour | 100.0000 |

At tt the sweep of the column pair (nominal, 27 C) passed at every supply
from 0.75 V down to 0.50 V and failed at 0.49 V (read of 0 at the latch),
0.48 V (write of 1) and 0.45 to 0.47 V (both writes): vmin_sweep_mv 500.0,
vmin_model_mv 523.0, vmin_error_mv 23.0 (the limit is 30 mV).

Each mechanism at 0.75 V (hold at 0.6 V), mu and sigma from the command log:

| Corner | write of 1 (ns) | write of 0 (ns) | read (ns) | neighbour (mV) | half-selected (mV) | hold (mV) |
|---|---|---|---|---|---|---|
| tt | 3.533, 0.049 | 4.455, 0.026 | 6.771, 0.145 | 137.8, 5.75 | 331.2, 8.01 | 281.2, 7.33 |
| ss_cold | 3.853, 0.099 | 5.545, 0.052 | 7.985, 0.362 | 176.6, 7.28 | 351.4, 7.88 | 275.5, 7.33 |
| ff_hot | 3.510, 0.029 | 4.085, 0.015 | 6.476, 0.058 | 67.0, 7.25 | 306.3, 8.51 | 283.5, 7.49 |
| sf_cold | 3.172, 0.049 | 3.462, 0.032 | 5.129, 0.221 | 120.2, 7.61 | 346.2, 8.44 | 252.1, 7.46 |
| fs_hot | 4.344, 0.048 | 5.608, 0.022 | 8.839, 0.090 | 64.9, 6.80 | 307.2, 8.16 | 289.6, 6.51 |

Every mechanism is at least 9.2 sigma from failure at 0.75 V, so the
probabilities are far below the 4-sigma tail (3.2e-5). Several print as 0,
which is an underflow of the normal tail, not a measured zero.

## Against the transient benches

The write's spread in the model comes from the static write overdrive of
each sample, which the DC bench measures. At ss_cold the model's write of 1
has a sigma of 0.099 ns on 4.48 ns, while pair_write's 30 transient samples
gave 0.231 ns on 4.56 ns (runs/2026-12-23-ci-issue13.md). The static proxy
therefore understates the write-time spread by about 2.3 times there. Even at
2.3 times the sigma the write of 1 at ss_cold stays 17 sigma inside its
window.

The model's read window runs from the word line's rise to LAT's fall, where
the transparent latch closes. With LAT's rise as the window, the first trial
at tt gave a model minimum supply of 575 mV, 75 mV above the sweep, because
reads that the latch took correctly at 0.50 V were counted as late.
