# Whole-macro bench cost and accuracy

The whole-macro decks (macro_pattern, read_access, standby and random_sequence)
now run with trapezoidal integration, a 2 ns cap on the time step, KLU with a
pivot threshold of 0.01, a node tolerance of 10 uV and a little damping of the
trapezoidal rule. The configuration sets `method=trap reltol=1e-4 noopiter`
for every bench, and each deck adds `.option klu pivrel=0.01 vntol=1e-5 xmu=0.45`.
Every run below is ngspice 45 on one thread, at 0.75 V unless noted, on the
8-core machine of this session while other work kept all its cores busy, so a
CPU figure can be about 10% high. CPU is the user time of the run, or
ngspice's own analysis time where a table says so.

## Cost of the solver settings

These runs took the deck that `signoff sim signoff/ilistor.toml read_access
--corner tt` composes (6 reads, 260 ns, 6.5 clock periods) and ran it with
`ngspice -b` after changing one option, and print ngspice's `rusage all`.
The first table is the schematic slice with the pulse generator of commit
1058798, the second the extracted slice with the landed pulse generator
(commit d332dad), whose netlist is the same as in every later run below.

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

On the extracted slice, with trap, a 2 ns cap and vntol 1e-5 as the base (A),
each row below adds one option. The reference is the same deck with gear,
reltol 1e-5, a 10 ps cap and vntol 1e-5, 26,086 points: 7.7475 ns at tt
(1141 s) and 11.4394 ns at ss_cold (1239 s).

| Settings, extracted slice | tt access_ns (against reference) | tt iterations | ss_cold access_ns (against reference) | ss_cold iterations |
|---|---|---|---|---|
| A | 7.7468 (-0.7 ps) | 6529 | 11.4593 (+19.9 ps) | 6884 |
| A, trtol 10 | 7.7922 (+44.7 ps) | 6052 | 11.5369 (+97.5 ps) | 6265 |
| A, reltol 2e-4 | 7.8005 (+53.0 ps) | 5514 | 11.5794 (+140.0 ps) | 5338 |
| A, chgtol 1e-13 | stopped at 14.9 ns | | 12.2732 (+833.8 ps) | 4037 |
| A, abstol 1e-10 | 7.7468 | 6510 | 11.4588 | 6836 |
| A, pivrel 0.01, xmu 0.4 | 7.7012 (-46.3 ps) | 6718 | 11.4647 (+25.3 ps) | 6979 |
| A, pivrel 0.01, xmu 0.45 (the decks) | 7.7184 (-29.1 ps) | 6827 | 11.4788 (+39.4 ps) | 6826 |

itl4 at 5 and at 20 gave exactly the iterations of A, so no time point failed
Newton and the rejected points (about a quarter) are all rejected on
truncation error. Saving the 256 cell nodes for the state checks made no
difference that the machine's load did not hide (111.5 s with, 111.0 s
without), so the decks save them. Moving the address change from the clock's
fall to 5 ns after the rising edge cost 6% more iterations. Within a period,
the first 15 ns after the rising edge hold about 60% of the points and the
6 ns after the falling edge, where the chain resets, about 35%. The idle rest
of the period holds a few points once the step is capped at 2 ns.

trtol 10 saves 7% to 9% of the iterations but moves ss_cold access by 97.5 ps,
and reltol 2e-4 or a larger chgtol move it by more than 100 ps, so none of
them is used.

## Accuracy of the pattern

The reference for macro_pattern is a shortened copy of the deck, 6 writes,
the hold at 0.6 V and 6 reads (620 ns), run at tt with
`signoff sim build/decks/short.toml macro_short --corner tt` and again with
the reference settings.

| Run | errors | energy_pj | CPU |
|---|---|---|---|
| reference (gear, reltol 1e-5, 10 ps cap) | 0 | 0.671772 | 2573 s |
| A | 0 | 0.670239 (-0.23%) | 268 s |
| the decks' settings | 0 | 0.671816 (+0.007%) | 294 s |

The benches print no voltage margin, so no millivolt figure applies.

## Operating point

With the pulse generator's idle state set by CLKG, the operating point still
needs gmin stepping, but converges in every run here. Measured on read_access
at tt with a 1 ns transient:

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

| Run | Result |
|---|---|
| random_sequence, tt, trap, vntol 1e-6 | stopped at 454.3 ns, 4.3 ns after a write edge, node xb_clk.net1 |
| the same with itl4=40 | stopped at the same point |
| the same with vntol 1e-5 | ran on to 470 ns |
| the same with pivrel 0.01 | ran on to 470 ns |
| the same without KLU | ran on to 470 ns, at 3.7 times the CPU |
| random_sequence, tt, gear, 0.5 ns cap | stopped at 934.1 ns, 4 ns after a write edge, node xb_clk.net1 |
| macro_pattern, ss_cold, vntol 1e-5 | stopped at 1017.7 ns, node xb_clk.net1 |
| the same with pivrel 0.01 | 0 errors |
| macro_pattern, tt, 0.65 V, vntol 1e-5 | stopped at 57.9 ns, node xb_clk.net1 |
| the same with pivrel 0.01 | stopped at 97.9 ns, node xb_clk.net1 |
| the same with pivrel 0.01 and xmu 0.4 or 0.45 | ran on to 140 ns |

Before the stop at 454.3 ns, xb_clk.net1 (the first stage of the bench's CLK
buffer, held at 0 V) alternated between -9 and +9 uV from one accepted point
to the next. KLU at its default pivot threshold leaves about that much noise
in the solution, more than the 1 uV node tolerance, so Newton never
converged. Before the stop at 97.9 ns, 237 nodes alternated in sign from
point to point by up to 3 mV, which is the ringing of the trapezoidal rule on
stiff nodes. The pivot threshold of 0.01 removes the first, at no cost in
factor time (0.1 cost 8 times as much), and xmu 0.45 damps the second.

## CPU of each bench with the final decks

| Bench | Corner | Figures | CPU |
|---|---|---|---|
| macro_pattern | tt, 0.75 V (`make pattern`) | errors 0, start_errors 0, energy_pj 0.7007 | 20.3 min |
| macro_pattern | ss_cold, 0.75 V | errors 0, start_errors 0 | 21.4 min |
| macro_pattern | tt, 0.65 V | errors 0, start_errors 0, energy_pj 0.5263 | 20.4 min |
| read_access | tt | access_ns 7.7184, start_errors 0 | 154 s |
| read_access | ss_cold | access_ns 11.4788, start_errors 0 | 152 s |
| random_sequence | tt | random_errors 0, start_errors 0 | 8.3 min |
| random_sequence | ss_cold | random_errors 0, start_errors 0 | 9.2 min |
| standby | ff_hot, 0.6 V | istandby_ua 1.2856, changed 0, start_errors 0 | 2.8 min |
| standby | tt, 0.6 V | istandby_ua 0.0162, changed 0, start_errors 0 | 2.7 min |
| standby | ss_cold, 0.6 V | istandby_ua 0.0004, changed 0, start_errors 0 | 2.9 min |

A clock period of the whole macro costs about 17 s of CPU on this machine,
about 1,050 Newton iterations at about 16 ms each, against about 30 s before.
That is short of the 10 to 12 s that would bring macro_pattern's six runs to
about 75 CPU-minutes. They now take about 125 CPU-minutes, and each run is
close to the 20-minute limit.

## Later change

In the clean-clone CI run of runs/2026-12-22-ci-clean-clone.md the 64-access
pattern stopped on 'timestep too small' at every corner under these settings,
so macro_pattern alone now adds `.option method=gear`. read_access, standby
and random_sequence keep the settings above, under which they finished in that
run. The pattern's cost and figures under Gear have not been compared with the
reference in this record.
