# pair_write: flip level from the restoring current, step cap and bench period

All runs are ngspice 45, one thread, on the 8-core machine of this session
while other simulations kept most of its cores busy, so CPU figures can be
20% to 50% high. Samples are those of signoff's fixed seeds: the decks were
composed from the run folders that `signoff sim signoff/ilistor.toml
pair_write` writes (seed, corner, cells.spice) with the deck under test, and
run with `ngspice -b run.sp`.

## Why the rail sweep was dropped

On ss_cold sample 8, the DC sweep of the written columns' rails of the deck
of commit 45d43b7 gave these switch points (sweep value, 0 to 1) for
neighbours of column xa:

| Settings | xa1 | xa10 | xa13 | xa14 | Newton iterations of the sweep |
|---|---|---|---|---|---|
| Sparse, vntol 1e-6 | 0.468 | 0.468 | 0.468 | 0.468 | not recorded |
| KLU, vntol 1e-5 | 0.643 | 0.484 | 0.484 | 0.484 | 6,314 |
| KLU, vntol 1e-4 | 0.460 | 0.636 | 0.619 | 0.636 | 56,181 |

A transient ramp of the same rails over 400 ns, from the state that the
write left, raised VGND of column xa to 0.7 V and lowered VVDD of column xb
to 0.05 V, and no neighbour flipped: Q settled at 0.387 V (held 0) and
0.407 V (held 1). The held state does not fold under rail droop alone, so
each switch of the DC sweep was Newton jumping to the other state.

## Flip level with Q forced

Each held neighbour's Q is forced through a 0 V source, with the written
columns' drooping rails held at the write's extreme; the flip level is the Q
at which the source's current changes sign. Forms tried on ss_cold samples 1
and 8 (flip level in volts of Q):

| Form | xa1 (s1) | xa2 (s1) | xb1 (s1) | xa1 (s8) | Result |
|---|---|---|---|---|---|
| DC sweep of Q, 5 mV steps, every other cell held through 1 Ohm | 0.4012 | 0.3900 | 0.4000 | 0.393 | operating point fails in some samples |
| transient ramp of Q, 200 ns | | | | 0.466 | capacitive current, 73 mV high |
| transient ramp of Q, 800 ns | | | | 0.430 | 37 mV high |
| staircase of Q, 5 ns steps, 1 ns cap | 0.461 | 0.441 | 0.355 | 0.440 | QB not settled, 45 to 60 mV off |
| staircase, 0.25 ns cap | 0.461 | 0.441 | 0.355 | | same, so not the step cap |
| transient ramp of Q, 1 ms, 5 us cap (kept) | 0.4013 | 0.3895 | 0.3997 | | within 0.4 mV of the DC sweep |

The DC sweep's first point failed dynamic and true gmin stepping in some
samples while an `op` of the same circuit at the same point converged.
ngspice then solved it by source stepping in 6 of the first 15 ss_cold
samples, and failed in 2 of 60 (ss_cold samples 13 and 16,
`signoff sim signoff/ilistor.toml pair_write --corner ss_cold,sf_cold`).
The 1 ms transient ramp starts from the initial conditions and finished both
(flip level of xa1 0.3889 and 0.3973 V).

## Accuracy against a reference

Reference: the same deck with Gear integration, reltol 1e-5, a 10 ps step
cap in the access and a 1 us cap in the flip-level ramp. Deck: trapezoidal,
reltol 1e-4, 0.1 ns and 5 us caps (commit 7e4943f). The flip level of the
deck's ramp agrees with the DC sweep of the same sample within 0.4 mV
(above).

| Figure | tt sample 1, deck | reference | ss_cold sample 8, deck | reference |
|---|---|---|---|---|
| write_ns | 2.3538 | 2.3733 (-19.5 ps) | 4.9840 | 4.9983 (-14.3 ps) |
| write_slack_ns | 3.2453 | 3.2309 (+14.4 ps) | 3.1405 | 3.1204 (+20.1 ps) |
| read_slack_ns | 2.8731 | 2.8836 (-10.5 ps) | 2.9047 | 2.8939 (+10.9 ps) |
| lat_width_ns | 4.0485 | 4.0503 (-1.8 ps) | 5.5417 | 5.5424 (-0.7 ps) |
| lat_peak_pct | 103.04 | 103.29 (-1.9 mV) | 103.93 | 104.24 (-2.3 mV) |
| neighbour_margin_mv | 510.67 | 507.87 (+2.8 mV) | 528.91 | 527.87 (+1.0 mV) |
| neighbour_q_margin_mv | 143.72 | 141.39 (+2.3 mV) | 176.59 | 176.03 (+0.6 mV) |

With the former 1 ns step cap (40 ns bench period, ss_cold sample 8), the
write time was 90 ps and a neighbour's peak Q 13 mV from the reference; caps
of 0.2, 0.1 and 0.05 ns gave -58, -15 and -3 ps and -4.2, -0.9 and -0.3 mV
for 17.9, 18.7 and 23.5 s of CPU. The 0.1 ns cap also removed the stop on
'timestep too small' of fs_hot sample 8. Shortening the bench period from
40 to 26 ns moved no figure by more than 16 ps or 0.5 mV and saved about a
fifth of the CPU.

## CPU

About 23 s a sample for a deck run alone on ss_cold and tt samples under the
load above, against 54 s for the deck of commit 45d43b7 on the same sample.
