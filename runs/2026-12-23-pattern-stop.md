# The pattern's 'timestep too small' stops

macro_pattern stopped during writes at ss_cold (577.85 ns) and sf_cold
(54.4359 ns). The cause is a Newton iteration that runs away while a written
cell's cross-coupled pair regenerates, and the deck now keeps the time step
short while each access regenerates. Every run below is ngspice 45 on one
thread, on the 8-core machine of this session while other work kept between
three and eight of its cores busy, so a CPU figure can be 20% to 30% high.

## Cause

The deck as it was (Gear, `klu pivrel=0.01 vntol=1e-5 xmu=0.45`, 2 ns cap)
was run at sf_cold to the stop with a wrapper around the PSP model's
evaluation that logged, for each Newton iteration, the largest node voltage
that any transistor saw and whether its evaluation held a NaN. The wrapper is
a debugging aid outside the project and changes no result (the run stopped
at the same 54.4359 ns).

| Attempt after the point at 54.3083 ns | Step | Newton iterations | Largest iterate |
|---|---|---|---|
| 54.5842 ns | 0.276 ns | 98, no convergence | 1.34 V |
| 54.4359 ns, accepted | 0.128 ns | 10 | 1.47 V |
| 54.6458 ns | 0.210 ns | 101, no convergence | 6e11 V, then NaN |
| 11 more, down to 2.5e-21 s | | 101 each, NaN from the first | |

The runaway starts on the output of I2 (the forward inverter) of a cell being
written, in the middle of its flip. A regenerating pair is unstable, so when
the step comes near its time constant the integration's Newton matrix is near
singular and one update reaches millions of volts. PSP then returns NaN.
ngspice restarts every smaller step from the last iterate rather than from
the accepted point, so every later attempt starts from NaN and the step falls
to its minimum. ngspice's convergence test names no node for a NaN, so the message
names a stale one, which is why it named the first node of the list. A shift of 0.1 fs in one
earlier time point removed this stop, which is why every change of solver
options moved the stop to another write instead of removing it.

The same logging over the first three writes, with the deck's trapezoidal
settings and no pacing, found attempts that ran to the iteration limit in the
middle of the flips. They recovered, but each could have hit a NaN.

| Corner | Iteration-limit attempts | Their step | Largest iterate |
|---|---|---|---|
| ss_cold, 0.75 V | 2 | 0.44 and 0.39 ns | 82 and 26 V, I2 outputs |
| tt, 0.65 V | 1 | 0.45 ns | 206 V, an I2 output |
| ff_hot, 0.75 V | 0 (18 iterations at 0.15 ns) | | |

Read latches and the latch's keeper nodes showed the same kind of attempt at
a relative tolerance of 2e-4, and a shortened pattern at that tolerance
stopped in a read at tt (374.76 ns, 4.76 ns after the read's clock edge).

A second fault sat in the deck itself. After a `stop when` and `resume`,
ngspice 45 lands on no further source breakpoint, so the three progress stops
of the pattern made the rest of each run step across the input edges. A
three-edge PWL into an RC, stopped at 30 ns and resumed, hit the corners at
10 and 10.1 ns and missed the four after the resume, also with `minbreak`
given. The pattern now runs in one transient and prints no progress lines.

## The deck

The pattern now uses the configuration's trapezoidal integration
(`method=trap reltol=1e-4`, with `xmu=0.45`) instead of Gear, and a step pacer
(include/macro_pattern_pacing.inc). Two 1 pF loads on their own nodes are
driven by a 400 MHz sine and cosine from 1.5 ns to 9.5 ns after the rising
clock edge of every access and from 1 ns to 6 ns after its falling edge. Their
truncation error keeps the step at or below about 0.15 ns there (0.12 ns on
average at a relative tolerance of 1e-4, measured on the loads alone).
Nothing of the macro or its drivers connects to them.

The first window holds every written cell's flip at every corner measured (Q
crosses half 2.2 to 2.8 ns after the edge at ff_hot, 4.0 to 4.6 ns at
sf_cold, 6.0 to 7.7 ns at ss_cold and 6.6 to 8.2 ns at tt and 0.65 V). The
second holds the control flops, which close their slave and open their
master at the clock's fall while the address and data change, and whose
keeper nodes took up to 33 iterations and 21 V 1.7 to 3.9 ns after the fall.
With the first window alone, the first three writes gave no attempt over 16
iterations on any cell at ss_cold, sf_cold and tt at 0.65 V, and the whole
pattern passed at tt, ss_cold, sf_cold, ff_hot and fs_hot but stopped at tt
and 0.65 V at 2353.6 ns, 3.6 ns after the clock fall of a read.

ngspice has no option for the maximum step, only the transient's own fourth
argument, so a cap that differs between phases cannot be set at a resume.
A global 0.1 ns cap costs 33% more CPU under trapezoidal integration and 28%
more under Gear (shortened pattern at tt, below). The first pacer window in
one transient cost the same CPU as the trapezoidal deck with its progress
stops and no pacer. random_sequence gets the same pacer over its 24 accesses.

## Runs

`signoff sim signoff/ilistor.toml macro_pattern --corner CORNER --at vdd=VDD -j 1 --out build/pstop/G_CORNER_VDD`
on the deck as committed, extracted slice, nominal. CPU is the user time of
the run.

| Corner | VDD | errors | start_errors | energy_pj | CPU |
|---|---|---|---|---|---|
| tt | 0.75 V | 0 | 0 | 0.7030 | 29.8 min |
| ss_cold | 0.75 V | 0 | 0 | 0.7029 | 32.4 min |
| sf_cold | 0.75 V | 0 | 0 | 0.6994 | 28.4 min |
| ff_hot | 0.75 V | 0 | 0 | 0.7531 | 29.8 min |
| fs_hot | 0.75 V | 0 | 0 | 0.7198 | 31.3 min |
| tt | 0.65 V | 0 | 0 | 0.5276 | 30.9 min |

With the first pacer window alone (build/pstop/F_CORNER_VDD) the runs gave
0 errors and 0.7032, 0.7029, 0.6993, 0.7529 and 0.7199 pJ at tt, ss_cold,
sf_cold, ff_hot and fs_hot (26.1, 28.3, 25.1, 24.1 and 27.0 CPU-minutes), and
stopped at tt and 0.65 V after 23.1 minutes.

`signoff sim signoff/ilistor.toml random_sequence --corner CORNER --at vdd=0.75 -j 1`
with the pacer over its 24 accesses:

| Corner | random_errors | start_errors | CPU |
|---|---|---|---|
| tt | 0 | 0 | 11.6 min |
| ss_cold | 0 | 0 | 13.6 min |

## Accuracy

The reference is the shortened pattern (6 writes, the hold at 0.6 V and 6
reads, 620 ns) under build/pstop/decks/, run at tt with Gear, `reltol=1e-5`
and a 10 ps cap (51.6 CPU-minutes). Its energy, 0.671772 pJ, equals the one
of runs/2026-12-22-macro-cost.md.

| Shortened pattern at tt | errors | energy_pj | Against the reference | CPU |
|---|---|---|---|---|
| reference | 0 | 0.671772 | | 3093 s |
| the deck as committed | 0 | 0.672520 | +0.111% | 370 s |
| the same with the first pacer window alone | 0 | 0.672695 | +0.137% | 326 s |
| the deck as it was (Gear, 2 ns, progress stops) | 0 | 0.669772 | -0.298% | 402 s |
| trapezoidal, 2 ns, no pacer, with the progress stops | 0 | 0.671816 | +0.007% | 325 s |
| trapezoidal, 0.1 ns cap | 0 | 0.671259 | -0.076% | 434 s |
| Gear, 0.1 ns cap | 0 | 0.670310 | -0.218% | 515 s |
| first window alone, `reltol=2e-4` and a 500 MHz pacer | 0 | 0.672881 | +0.165% | 303 s |

The rows marked with the progress stops ran the deck before it became one
transient, and the reference did too. At its 10 ps steps a missed edge corner
moves an edge by less than a step.

read_access uses none of these changes. Rerun here, it gave access_ns
7.7184 ns at tt (177 s) and 11.4788 ns at ss_cold (165 s), -29.1 ps and
+39.4 ps against the references of runs/2026-12-22-macro-cost.md.

## What did not work

- Gear with its 2 ns cap, the deck as it was, stops at sf_cold and ss_cold,
  and its energy is 0.30% below the reference.
- The first pacer window alone stopped at tt and 0.65 V (above).
- A relative tolerance of 2e-4 for the pattern, with the first window over
  every access, passed sf_cold and tt at 0.65 V but stopped at ss_cold at
  1949.3 ns, 0.7 ns before a clock fall, on a run that still had its progress
  stops. Without them it saves 7% of the CPU of the shortened pattern, so it
  was not pursued. Without pacing, 2e-4 stopped in a read (above).
- The pacer at 300 MHz gave steps up to 0.2 ns under trapezoidal
  integration, too close to the 0.225 ns at which ss_cold's flips first took
  19 iterations.

## Cost

Every pattern run is over the 20 CPU-minutes allowed, 28.4 to 32.4 minutes
and 183 CPU-minutes for the six. The second pacer window costs about 14%
(29.8 against 26.1 minutes at tt), part of which is load, since the first
set of runs met fewer other jobs.
On this machine a whole-macro Newton iteration took about 19 ms and a clock
period about 1,000 of them whatever the cap, so no solver setting measured
here reaches 20 minutes. What remains is to run fewer cycles or fewer
conditions in CI.

The Makefile's `pattern` target now prints the elapsed minutes once a minute,
because the deck no longer stops to print how far the transient has come.

## ff_hot at 1.32 V

The function_corners row runs ff_hot at its own supply, 1.32 V, which the
runs above did not cover. The deck of commit 70c7773 (the one above) was run
with `signoff sim signoff/ilistor.toml macro_pattern --corner ff_hot -j 1
--out build/s3/ff_hot_1v32` on the same machine while between five and
twelve other simulations ran (the run at 0.65 V that the command also starts
was stopped).

| Corner | VDD | errors | start_errors | energy_pj | ngspice analysis time |
|---|---|---|---|---|---|
| ff_hot | 1.32 V | 0 | 0 | 2.5438 | 2153 s |

The Gear deck had stopped at 2492.2 ns in this condition
(runs/2026-12-23-pattern-ff-hot-1v32.md). The analysis time is inflated by
the load and is not a CPU figure.
