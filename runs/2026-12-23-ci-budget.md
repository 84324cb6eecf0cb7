# CI budget: where the CPU goes and what was cut

CI must finish within 150 CPU-minutes on a clean clone with no single run
over 20 minutes. This record lists the three attempts towards that budget,
what each measured and what was kept. Every run is ngspice 45 on one thread
on the 8-core machine of this session while between five and twelve other
simulations ran, so CPU figures can be 20% to 40% high. Newton iterations
and time points do not depend on the load and are given beside them.

## Where the CPU goes

A 160 ns slice of the pattern at tt (4 writes) was run under `perf record`
with `rusage all`:

| Part | Share of the run |
|---|---|
| PSP evaluation (psp103.osdi, its Jacobian and right-hand side, libm) | about 53% |
| one ngspice loop, during the operating point only | about 22% |
| matrix factor and solve | 6% |

ngspice is stripped, so the loop was named from its disassembly (a loop over
the node list that looks up a matrix element for each node and zeroes it)
and from its cost, which fell with the number of .ic nodes (below). It is
the row search that ngspice makes for every .ic node.

The macro holds 2,860 PSP transistors and 9,394 extracted capacitors. A
transient Newton iteration costs about 15.7 ms, almost all of it in the
transistor model, and an operating-point iteration about 100 ms, because
ngspice zeroes the matrix row of every .ic node by a search over every node
at every operating-point iteration. The cost of a run is therefore the
number of Newton iterations, and each whole-macro clock period takes about
1,200 of them at a relative tolerance of 1e-4.

## Attempt 1: solver settings (2026-12-22)

runs/2026-12-22-macro-cost.md. KLU instead of Sparse (41% less CPU on
read_access at tt), trapezoidal integration with xmu 0.45, a 2 ns cap and a
KLU pivot threshold of 0.01. trtol 10, reltol 2e-4 and a larger chgtol each
saved 7% to 30% on read_access but moved its ss_cold access time by 97 ps
to 834 ps, so none was kept there. Result: 20 to 28 CPU-minutes a pattern
run, over the 20 allowed, and 267 CPU-minutes for CI
(runs/2026-12-23-ci-clean-clone.md).

## Attempt 2: the operating point

The .ic lines set Q and QB of every cell, 512 nodes in the whole macro and
about 200 in pair_write. They now set Q alone, and QB follows from the
cell's own inverter. Gmin stepping in steps of 3 (`gminfactor=3`) instead of
10 takes fewer iterations to the same operating point. The access and write
times below are unchanged to the last printed digit, and the pattern's
energy moved by 0.0003%.

| Bench, corner | Setting | Operating-point iterations | Operating point, s | Figure |
|---|---|---|---|---|
| read_access, tt | as it was | 328 | 35.4 | access 7.7184 ns |
| read_access, tt | Q alone | 328 | 23.5 | 7.7184 ns |
| read_access, tt | gminfactor 3 | 215 | 23.7 | 7.7184 ns |
| read_access, tt | both | 215 | 13.8 | 7.7184 ns |
| pair_write, fs_hot 0 C, sample 1 | as it was | 503 | 11.9 | write 3.1434 ns |
| pair_write, same | Q alone | 503 | 7.1 | 3.1434 ns |
| pair_write, same | Q alone, gminfactor 3 | 338 | 4.2 | 3.1434 ns |
| pair_write, same | Q alone, gminfactor 100 | 710 | 9.6 | 3.1434 ns |
| pair_write, same | Q alone, no noopiter | 2059 | 50.6 | 3.1434 ns |
| shortened pattern, tt | as it was | 433 | 40.2 | 0.672520 pJ |
| shortened pattern, tt | both | 374 | 22.2 | 0.672518 pJ |

standby at ff_hot and 0.6 V with both gave 1.2856 uA, as before. The saving
is about 20 s a whole-macro run and about 8 s a pair_write sample. pair_write
also got its own cost work, recorded in runs/2026-12-23-pair-write-cost.md.

## Attempt 3: the pattern's time step

The shortened pattern (6 writes, the hold at 0.6 V and 6 reads, 620 ns) was
run with the step pacer of runs/2026-12-23-pattern-stop.md and compared with
its reference (Gear, reltol 1e-5, 10 ps cap). At reltol 2e-4 a clock period
held about 204 accepted points, 80 of them in the pacer's windows, 24 in the
1.5 ns after the rising edge and 18 in the nanosecond after the falling edge,
where the clock edges and the input changes arrive. The ss_cold runs at
reltol 2e-4 also carry the Q-alone .ic lines and gminfactor 3, which left
the transient iterations at tt unchanged (14289 with and without them).

| Corner | Setting | Transient iterations | CPU | energy_pj | Against the reference |
|---|---|---|---|---|---|
| tt | reference | | 3093 s | 0.671772 | |
| tt | reltol 1e-4 (the deck of commit 70c7773) | 18320 | 389 s | 0.672520 | +0.111% |
| tt | reltol 1e-4, trtol 10 | 16569 | 365 s | 0.672508 | +0.110% |
| tt | reltol 2e-4 | 14289 | 319 s | 0.672269 | +0.074% |
| tt | reltol 2e-4, trtol 10 | 13446 | 283 s | 0.670699 | -0.160% |
| ss_cold | reference | | 3356 s | 0.671318 | |
| ss_cold | reltol 1e-4 | 19530 | 448 s | 0.671792 | +0.071% |
| ss_cold | reltol 2e-4 | 15752 | 343 s | 0.671942 | +0.093% |
| ss_cold | reltol 2e-4, trtol 10 | 14463 | 318 s | 0.671852 | +0.080% |

reltol 2e-4 took 19% to 22% fewer transient iterations on the shortened
pattern and kept its energy within 0.1% of the reference. trtol 10 on top saved
another 6% to 8% but more than doubled the energy error at tt (-0.160%
against +0.074%), so it was not pursued. runs/2026-12-23-pattern-stop.md had
found that reltol 2e-4 stopped at ss_cold with only the first pacer window.

## Whole pattern at reltol 2e-4

With both pacer windows, the Q-alone .ic lines and gminfactor 3, reltol
2e-4 was run over the whole pattern with `signoff sim signoff/ilistor.toml
macro_pattern --corner CORNER --at vdd=VDD -j 1` (build/s4/), twelve
simulations at a time on the 8 cores. The analysis time is ngspice's own and
is inflated by the load.

| Corner | VDD | errors | energy_pj | Analysis time |
|---|---|---|---|---|
| tt | 0.75 V | 0 | 0.70278 | 1878 s |
| sf_cold | 0.75 V | 0 | 0.69930 | 1892 s |
| fs_hot | 0.75 V | 0 | 0.71945 | 1929 s |
| tt | 0.65 V | 0 | 0.52733 | 1913 s |
| ss_cold | 0.75 V | stopped on 'timestep too small' at 1949.3 ns | | 1574 s to the stop |
| ff_hot | 1.32 V | stopped by hand once ss_cold had stopped | | |

ss_cold stopped at 1949.3 ns, 19.3 ns after a read's rising edge and
0.7 ns before the clock falls, outside both pacer windows, at the same
instant as the earlier run with one window. reltol 2e-4 was therefore
dropped, and random_sequence's 0 errors at tt and ss_cold under it
(build/s4/) do not count. The paced decks keep reltol 1e-4.

## Whole pattern on the kept deck

The kept deck (reltol 1e-4, both pacer windows, Q-alone .ic lines and
gminfactor 3) was run over the whole pattern in the same way (build/s5/),
with eight to twelve simulations at a time on the 8 cores.

| Corner | VDD | errors | start_errors | energy_pj | Analysis time |
|---|---|---|---|---|---|
| tt | 0.75 V | 0 | 0 | 0.70297 | 2280 s |
| ss_cold | 0.75 V | 0 | 0 | 0.70291 | 2406 s |
| sf_cold | 0.75 V | 0 | 0 | 0.69936 | 2242 s |
| fs_hot | 0.75 V | 0 | 0 | 0.71978 | 2315 s |
| ff_hot | 1.32 V | 0 | 0 | 2.54378 | 2531 s |
| tt | 0.65 V | 0 | 0 | 0.52756 | 2329 s |

random_sequence on the same deck gave 0 errors and 0 start errors at tt
(1100 s) and ss_cold (1211 s). Every energy is within 0.02% of the deck of
commit 70c7773 (runs/2026-12-23-pattern-stop.md).

## Result

Kept: the Q-alone .ic lines and gminfactor 3 in every generated deck, and
pair_write's KLU solver and 10 us ramp cap (runs/2026-12-23-pair-write-cost.md).
Dropped: reltol 2e-4 and trtol 10 for the pattern, and a step pacer for
pair_write. The pattern still costs about 1,200 Newton iterations a clock
period, so each of its six runs stays over 20 CPU-minutes, and CI stays over
150 CPU-minutes. The clean-clone CI run of the final commit is recorded in
runs/2026-12-23-ci-final.md.
