# fault_pulldown against the rows it could fail

tests/faults/pulldown_half_width.patch draws I1's pull-down at 0.675 um in
place of 1.35 um, in the cell netlist and so in the drawn slice. Its
declared row, model_failure_0v75, does not fail (runs/2026-12-23-fault-pulldown.md,
and the release run, runs/2026-12-24-release.md: p_worst_0v75 4.905e-71
against 3.2e-5). The patch was then applied to a clean clone of commit
5e627c3 in /tmp, the slice drawn with `make layout`, and the three locked rows
that a weaker pull-down moves first were run with signoff sim, at every
corner with 30 fixed-seed samples for the DC benches:

```
signoff sim signoff/ilistor.toml snm_read --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2
signoff sim signoff/ilistor.toml bitline_current --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2
signoff sim signoff/ilistor.toml read_access --corner ss_cold -j 1
```

| Attempt | Row (limit) | Without the fault (release run) | With the fault | Analysis time |
|---|---|---|---|---|
| 1 | model_failure_0v75 (at most 3.2e-5) | 1.926e-127 | 4.905e-71 | in the release run's fault check |
| 2 | read SNM, mean minus 4 sigma (at least 25 mV) | 165.76 mV (199.06 mV mean, 0.041825) | 126.2 mV (165.66 mV mean at fs_hot 85 C, 0.05955 at fs_hot 85 C) | 41 s |
| 3 | read current ratio, mean times (1 - 4 sigma/mean) (at least 20) | 268.57 (447.61, 0.099997) | 175.1 (380.09 at ff_hot 85 C, 0.1349 at fs_hot 0 C) | 395 s |
| 4 | read access at ss_cold (at most 20 ns) | 11.421 ns | 11.411 ns | 153 s |

The halved pull-down takes 40 mV off the read SNM at 4 sigma and a third off
the read current ratio, and leaves the read access time where it was,
because the access is set by the pulse generator's latch timing rather than
by the bitline's fall. Every row still holds with a wide margin, so none of
them catches the fault, and no row was added or tightened to make one. The
fault stays on signoff/pending as not caught.
