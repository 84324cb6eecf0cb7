# Whole-macro bench cost and accuracy

The whole-macro decks (macro_pattern, read_access, standby and random_sequence)
run with trapezoidal integration (`method=trap reltol=1e-4 noopiter` from the
configuration), a 2 ns cap on the time step and
`.option klu pivrel=0.01 vntol=1e-5 xmu=0.45` in each deck. macro_pattern adds
`.option method=gear`. Every run below is ngspice 45 on one thread, at
0.75 V unless noted, on the 8-core machine of this session while other work
kept most of its cores busy, so a CPU figure can be 10% to 20% high. CPU is
the user time of the run, or ngspice's own analysis time where a table says
so. The netlist is the extracted slice with the pulse generator of commit
d332dad unless a table says otherwise.

## Cost of the solver settings

These runs took the deck that `signoff sim signoff/ilistor.toml read_access
--corner tt` composes (6 reads, 260 ns, 6.5 clock periods), changed one
option and ran it with `ngspice -b`, printing ngspice's `rusage all`. The
first table is on the schematic slice and the pulse generator of commit
1058798.

| Settings, schematic slice | Points (accepted) | Newton iterations | Transient CPU | access_ns |
|---|---|---|---|---|
| gear, 0.5 ns cap (the earlier decks) | 2372 (1762) | 9230 | 144 s | 7.6717 |
| gear, 2 ns cap | 2151 (1547) | 8746 | 137 s | 7.6716 |
| trap, 0.5 ns cap | 1703 (1329) | 7058 | 113 s | 7.6573 |
| trap, 2 ns cap | 1505 (1123) | 6516 | 97 s | 7.6581 |
| trap, 5 ns cap | 1473 (1091) | 6416 | 108 s | 7.6581 |
| trap, 2 ns, vntol 1e-5, abstol 1e-10 | 1505 (1124) | 6290 | 102 s | 7.6581 |
| trap, 2 ns, trtol 14 | 1133 (880) | 5386 | 90 s | 7.7103 |
| trap, 2 ns, reltol 2e-4 | 1126 (876) | 5318 | 78 s | 7.7103 |

On the extracted slice, trap with a 2 ns cap and vntol 1e-5 is the base (A),
and each row adds options. The reference is the same deck with gear, reltol
1e-5 and a 10 ps cap, 26,086 points: 7.7475 ns at tt (1141 s) and
11.4394 ns at ss_cold (1239 s, and the same 11.4394 ns with vntol 1e-6 and
pivrel 0.01).

| Settings, extracted slice | tt access_ns (against reference) | tt iterations | ss_cold access_ns (against reference) | ss_cold iterations |
|---|---|---|---|---|
| A | 7.7468 (-0.7 ps) | 6529 | 11.4593 (+19.9 ps) | 6884 |
| A, trtol 10 | 7.7922 (+44.7 ps) | 6052 | 11.5369 (+97.5 ps) | 6265 |
| A, reltol 2e-4 | 7.8005 (+53.0 ps) | 5514 | 11.5794 (+140.0 ps) | 5338 |
| A, chgtol 1e-13 | stopped at 14.9 ns | | 12.2732 (+833.8 ps) | 4037 |
| A, abstol 1e-10 | 7.7468 | 6510 | 11.4588 | 6836 |
| A, pivrel 0.01, xmu 0.4 | 7.7012 (-46.3 ps) | 6718 | 11.4647 (+25.3 ps) | 6979 |
| A, pivrel 0.01, xmu 0.45 (the decks) | 7.7184 (-29.1 ps) | 6827 | 11.4788 (+39.4 ps) | 6826 |
| A, pivrel 0.01, xmu 0.45, vntol 1e-4 | 7.7183 | 6680 | 11.4787 | 6676 |

itl4 at 5 and at 20 gave exactly the iterations of A, so no time point there
failed Newton, and the quarter of the points that are rejected are rejected
on truncation error. Saving the 256 cell nodes for the state checks made no
difference that the load did not hide (111.5 s with, 111.0 s without), so
the decks save them. Moving the address change from the clock's fall to 5 ns
after the rising edge cost 6% more iterations. Within a period, the 15 ns
after the rising edge hold about 60% of the points and the 6 ns after the
falling edge, where the chain resets, about 35%. With the 2 ns cap the idle
rest of the period holds a few points.

trtol 10 saves 7% to 9% of the iterations but moves ss_cold access by
97.5 ps, and reltol 2e-4 or a larger chgtol move it by more than 100 ps, so
none of them is used.

## Accuracy of the pattern

The reference for macro_pattern is a shortened copy of its deck (6 writes,
the hold at 0.6 V and 6 reads, 620 ns) under build/decks/short/, run at tt
with `signoff sim build/decks/short.toml macro_short --corner tt` and again
with the reference settings.

| Run | errors | energy_pj | CPU |
|---|---|---|---|
| reference (gear, reltol 1e-5, 10 ps cap) | 0 | 0.671772 | 2573 s |
| A | 0 | 0.670239 (-0.23%) | 268 s |
| trap, pivrel 0.01, vntol 1e-5, xmu 0.45 | 0 | 0.671816 (+0.007%) | 294 s |
| the same with gear (the pattern's deck) | 0 | 0.669772 (-0.30%) | 365 s |

The benches print no voltage margin, so no millivolt figure applies.

## Operating point

With the pulse generator's idle state set by CLKG, the operating point still
needs gmin stepping, but it converged in every run here. On read_access at
tt with a 1 ns transient:

| Options | Operating point |
|---|---|
| defaults (direct Newton, then dynamic gmin stepping) | 53 s |
| noopiter | 40 s |
| itl1=1000 | 131 s (direct Newton still failed) |
| gminsteps=0 (source stepping) | failed, transient operating point |
| noopiter gminsteps=10 (stepped gmin) | failed, transient operating point, start_errors = 56 |

An operating-point iteration cost about 100 ms against about 16 ms for a
transient one. The last row shows the start-state check at work: the
transient fallback dropped the initial conditions of 56 cells without an
error message.

## 'timestep too small'

Every stop below came 4 to 8 ns after the rising edge of a write, while the
written cells flipped, and named the first node of the deck's node list that
sits at 0 V. With the CLK buffer's instance moved below the other pin
buffers, the sf_cold run below stopped at the same 54.4359 ns and named
xb_a0.net1 instead of xb_clk.net1, so the node in the message is not the
cause. Each change of the solver options moved the stop to another write
rather than removing it.

| macro_pattern run (trap unless noted) | tt | ss_cold | sf_cold | tt, 0.65 V |
|---|---|---|---|---|
| vntol 1e-5 | | stopped at 1017.7 ns | | stopped at 57.9 ns |
| pivrel 0.01, vntol 1e-5 | 0 errors, 20.3 min | 0 errors, 21.4 min | | stopped at 97.9 ns |
| pivrel 0.01, vntol 1e-5, xmu 0.45 | stopped at 574.5 ns | stopped at 377.6 ns | | 0 errors, 20.4 min |
| pivrel 0.01, vntol 1e-4 | | | | stopped at 218.5 ns |
| pivrel 0.01, vntol 1e-4, xmu 0.45 | 0 errors, 21.3 min (analysis time) | stopped at 258.0 ns | see below | 0 errors, 20.5 min (analysis time) |
| pivrel 0.1, vntol 1e-4, xmu 0.45 | | stopped at 18.0 ns | | |
| gear, pivrel 0.01, vntol 1e-5 | 0 errors, 28.0 min (`make pattern`) | stopped at 577.9 ns | stopped at 54.4 ns | |

On random_sequence at tt with trap, vntol 1e-6 and the default pivot
threshold, the run stopped at 454.3 ns. itl4=40 stopped at the same point,
and vntol 1e-5, pivrel 0.01 or the Sparse solver (3.7 times the CPU) each ran
past it. Before that stop the first node alternated between -9 and +9 uV
from one accepted point to the next, which is KLU's residual noise at its
default pivot threshold. Before the stop at 97.9 ns, 237 nodes alternated in
sign from point to point by up to 3 mV, the ringing of the trapezoidal rule,
which xmu 0.45 damps.

## CPU of each bench

| Bench | Corner | Settings | Figures | CPU |
|---|---|---|---|---|
| macro_pattern | tt, 0.75 V (`make pattern`) | the deck (gear) | errors 0, start_errors 0, energy_pj 0.7006 | 28.0 min |
| macro_pattern | tt, 0.75 V | trap, pivrel 0.01, vntol 1e-5 | errors 0, energy_pj 0.7007 | 20.3 min |
| macro_pattern | ss_cold, 0.75 V | trap, pivrel 0.01, vntol 1e-5 | errors 0, energy_pj 0.7006 | 21.4 min |
| macro_pattern | tt, 0.65 V | trap, pivrel 0.01, vntol 1e-5, xmu 0.45 | errors 0, energy_pj 0.5263 | 20.4 min |
| read_access | tt | the deck | access_ns 7.7184, start_errors 0 | 154 s |
| read_access | ss_cold | the deck | access_ns 11.4788, start_errors 0 | 152 s |
| random_sequence | tt | trap, vntol 1e-5 | random_errors 0, start_errors 0 | 8.3 min |
| random_sequence | ss_cold | trap, vntol 1e-5 | random_errors 0, start_errors 0 | 9.2 min |
| standby | ff_hot, 0.6 V | trap, vntol 1e-5 | istandby_ua 1.2856, changed 0, start_errors 0 | 2.8 min |
| standby | tt, 0.6 V | trap, vntol 1e-5 | istandby_ua 0.0162, changed 0, start_errors 0 | 2.7 min |
| standby | ss_cold, 0.6 V | trap, vntol 1e-5 | istandby_ua 0.0004, changed 0, start_errors 0 | 2.9 min |

Under trapezoidal integration a clock period of the whole macro costs about
17 s of CPU on this machine, about 1,050 Newton iterations at about 16 ms
each, against 25 to 36 s in the first landing's CI run. Gear takes about a
third more. That is short of the 10 to 12 s that would bring macro_pattern's
six runs to about 75 CPU-minutes, and each run is at or over the 20-minute
limit.
