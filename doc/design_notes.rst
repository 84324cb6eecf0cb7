Design notes
============

Each entry is a failure met while the design was built, with its cause and
the fix that was made.

Read SNM below the limit at sf_cold
-----------------------------------

With I1's pull-down at 0.60 um against a 0.30 um gate, the read SNM at
sf_cold and 0 C averaged 53 mV with a sigma of 16 mV over 30 samples, so mean
minus 4 sigma was negative. The slow NMOS and fast PMOS of that corner let the
gate's PMOS lift Q further against I1's pull-down while the bitline is high.
The pull-down was widened, and the gate with it (see the next note), keeping
the gate-to-pull-down ratio near 0.3. The read SNM at sf_cold and 0 C is now
103 mV with a spread of 0.108 (snm_read, 30 samples, run noted in the
results table).

Write of 1 too slow at ss_cold
------------------------------

After the pull-down was widened to 1.00 um, writing 1 over 0 at ss_cold and
0 C took 5.7 ns from the word line to the flip, beyond a 6 ns word-line
window once the flip has to complete. The write of 1 is limited by how fast
the gate's current charges VGND, which carries the 15 neighbours' Q nodes
(about 75 fF in all). Scaling the gate (0.40 um) and the pull-down (1.35 um)
together keeps the read ratio and raises the write current, which brought the
flip to 5.1 ns. The remaining shortfall is taken by the write window: the word
line stays open longer on a write than on a read.

Latch pulse a runt at sf_cold
-----------------------------

With the latch window taken from chain tap D6 to D9, LAT reached only 0.37 V
at sf_cold in the whole macro, where it drives the 8 read latches and the
line's wire. The latches stayed closed, and read_access saw Q keep its
power-up value. The window now ends at D11, the tap that closes WLEN. The
latches still close before PREB falls, so SO is valid when they do.

Whole-macro operating point
---------------------------

The pulse generator's run latch, cleared from the end of its own chain, has a
metastable operating point, and the whole macro's DC solution did not
converge (gmin and source stepping both failed, and ngspice fell back to a
transient operating point). A `.nodeset` on the run latch's idle state in
every whole-macro deck lets dynamic gmin stepping converge.

Time step of the whole-macro decks
----------------------------------

To cut the CPU time of a clock cycle, the whole-macro decks were tried with
eased tolerances. With a maximum step of 1 ns or more, read_access at sf_cold
lost the read data. At reltol 1e-3, and again at 5e-4 with vntol 1e-5 and
abstol 1e-11, ngspice stopped the pattern on 'timestep too small' (at tt,
after 1.0 us of the 2.7 us pattern at 5e-4). The decks now keep reltol 1e-4
and a 0.5 ns maximum step, and take their speed from the KLU solver.

Operating point with KLU under mismatch
---------------------------------------

With the KLU solver, the operating point of pair_write failed in 6 of 60
mismatch samples at ss_cold and sf_cold, and ngspice fell back to a
transient operating point that ignored the cells' initial conditions. In one
sample a whole column started at the wrong value, which the bench counted as
43 flipped cells. Without KLU the same sample converged by gmin stepping with
every cell in its set state. KLU is now used only in the whole-macro decks,
which run without mismatch.

Operating point of pair_write at sf_cold
----------------------------------------

Even without KLU, about 1 mismatch sample in 30 at sf_cold failed the
operating point with initial conditions, and ngspice's transient fallback
started whole columns at the wrong value. The CI run of runs/2026-12-22-ci
lost sample 18 this way. Guesses (.nodeset) on every cell made it worse. A
1 TOhm shunt on every node fixed sample 18, and the replica sweep now runs
on a supply of its own with the rest of the deck switched off, so its
operating point is trivial. Sample 22 at sf_cold still fails, so the
pair_write rows stay in signoff/pending. A 1 GOhm shunt was tried first and
rejected: it pulled a half-switched replica cell to mid-rail, where it no
longer switched.

Neighbour flip margin thin at fs_hot
------------------------------------

The first cell held the lone neighbour of a column written with 1 only about
6 mV from a flip at mean minus 4 sigma at fs_hot (finding L1 of the review of
the first landed macro). A neighbour holding 0 rides up on VGND with the
written cell, and flips once its Q reaches its own I2's trip point. fs is
worst because the gate passes the 1 mostly through its slow PMOS while I1's
fast NMOS holds Q down, so the written cell flips late and VGND climbs far.

Widening the gate's PMOS alone moved the margin by 2 mV (nominal pair_write
at fs_hot, 60.7 to 63.1 mV). Raising I2's trip point moved it by 33 mV: I2's
NMOS went from 0.40/0.30 um to 0.80/0.13 um and its PMOS from 0.80/0.20 um to
1.60/0.20 um, which also doubles its gate area against trip-point spread. A
neighbour holding 1 keeps about 280 mV, so the trip point can move up. The
gate's PMOS went to 0.80 um all the same, because with the new I2 a write of
1 at ss_cold took 6.96 ns with a 0.40 um PMOS and 4.17 ns with 0.80 um.

WLB is now asserted on writes only. A read passes its 0 through the gate's
NMOS alone, so the wider PMOS costs nothing in read SNM, which rose from
103 mV to 199 mV (mean, fs_hot, 85 C).

Leakage of the cell in standby
------------------------------

The standby current was 1.85 uA at ff_hot and 0.6 V before the test engine,
against 2 uA. On this kit a longer NMOS leaks more (reverse short-channel
effect): at ff, 85 C and 0.6 V an NMOS of 1 um leaks 1.1 nA at L = 0.13 um and
6.4 nA at L = 0.30 um, while a PMOS leaks 2.5 nA at 0.13 um and 0.5 nA at
0.30 um. I2's NMOS at L = 0.30 um was the largest leaker of a cell holding 0.
It is now short, and I1's pull-up MP1 is now long (0.40/0.30 um). The
standby bench then gave 1.28 uA (array all 0, the larger of the two states).

Pulse generator idle state
--------------------------

The run latch of the first pulse generator was cleared from the end of its
own delay chain, so with CLKG low its idle state was set only through a loop
of 15 inverting stages inside a NAND latch. That loop has a near-metastable
DC solution, and one pair_write sample at sf_cold lost its operating point to
it (finding L2). Clearing the latch from CLKG still left a latch, and 4 of 30
sf_cold samples fell back to a transient operating point. The latch is now
gone: RUN follows CLKG through two inverters, so the block has no loop and
its idle state follows from its inputs. Each window is still the interval
between two taps of the chain, but CLK must now stay high until the
precharge returns, which takes 15.2 ns at ss_cold and 0.75 V and 16.3 ns at
tt and 0.65 V on a read (runs/2026-12-24-datasheet.md). The bench clock's
20 ns high time leaves 4.8 ns and 3.7 ns.

The latch pulse was 1.31 ns wide at sf_cold and 0.26 ns at ff_hot from the
five short stages D7 to D11 (finding L6). It now ends on a branch of long
stages from D6, whose delay moves about half as much between corners, and
is at least 1.58 ns wide (ss, 0 C, 1.32 V) and above 90% of VDD at every
corner and crossing run with wl_timing.

Operating point on this kit's transistor model
----------------------------------------------

Even without any loop, ngspice's plain Newton iteration from its zero start
fails on a chain of about eight inverters or more, because the kit's model
has no voltage limiting. Every bench then went through gmin stepping, and
under mismatch often through true gmin and source stepping as well, which
took 27 s of pair_write's 42 s and up to 250 s in some samples. Skipping the
plain iteration (`noopiter`) lets dynamic gmin stepping converge in about a
third of the iterations, and every bench now runs with it. The message
'gmin stepping' can't be removed by the circuit. Because ngspice falls back
to a transient operating point without an error, every bench that starts
from a stored state checks each cell and the pulse generator at its first
time point and counts a miss as an error.

At the crossing of ss, 0 C and 1.32 V, half_select's operating point failed
dynamic gmin, true gmin and source stepping, and the transient fallback ended
with every node at NaN. A 1 TOhm shunt from each node to ground
(`.option rshunt=1e12`) lets dynamic gmin stepping converge there, with 0
errors, and adds under 1.5 pA to any node, so the bench carries it.

Neighbour flip level measured on the neighbours
-----------------------------------------------

The flip level of a neighbour used to come from a replica cell, a separate
mismatch draw (finding L1). The first repair pulled each written column's
drooping rail through 1 Ohm after the transient and swept it in DC, taking a
neighbour's Q at the last step before its QB switched. That sweep was not a
measurement. With the same sample, a change of vntol or of the linear
solver moved some neighbours' switch points from a VGND of 0.33 V to
0.38 V, and a transient ramp of the same rail up to 0.7 V at ss_cold flipped
no neighbour at all: Q stops about a threshold below QB, where I1's
pull-down (or pull-up, for a held 1) can pass no more of the rail, and never
reaches I2's trip point. The held state does not fold under rail droop
alone, so each DC switch was Newton jumping to the other state, and the
figure depended on the solver. Three samples at ss_cold also lost the
sweep's operating point.

pair_write now holds each written column's drooping rail at the extreme
that the write reached and ramps each held neighbour's Q through a 0 V
source, in a second transient 1 ms long, so slowly that the source's current
is the cell's static restoring current. It changes sign at the cell's
unstable point, the Q level beyond which the neighbour flips. With Q forced,
every step has one solution. Three other forms were dropped. A DC sweep of Q
gave the same levels within 0.4 mV, but its first point failed gmin stepping
in about a third of the ss_cold samples and source stepping as well in 2 of
60, while the transient starts from the initial conditions. A ramp of Q over
200 ns read the capacitive and Miller currents as restoring current and put
the flip level 73 mV high at ss_cold, and a staircase of 5 ns steps was still
45 to 60 mV off, since QB settles in tens of nanoseconds near I2's trip point
at 0 C (runs/2026-12-23-pair-write-flip-level.md).

Whole-macro pattern stops on 'timestep too small'
-------------------------------------------------

After the cell resize, the new pulse generator and the extracted slice, the
64-access pattern stops on 'timestep too small' during a write, at every
corner under trapezoidal integration and at ss_cold and sf_cold under Gear
integration (runs/2026-12-22-pattern-gear.md). The node that ngspice names
is the first node of its list, inside the bench's CLK buffer, and says
nothing of the cause. One pair_write sample at fs_hot stopped the same way
during its write. The fs_hot sample (pair_write, sample 8 of the clean-clone run) stops at
exactly 4.85511 ns under trapezoidal and under Gear integration, and with a
0.7 ns step cap, so the stop is a point where Newton fails whatever the
step, not a matter of the integration method.

The cause is a Newton iteration that runs away while a regenerating pair
flips: a written cell, a read latch or a control flop's keeper. With a step
near the pair's time constant the Newton matrix is near singular, and at
sf_cold one update reached about 6e11 V, where PSP returns NaN. ngspice
starts every smaller step from that iterate, so the step falls to its
minimum, and since a NaN sets no trouble node the message names a stale one.
The deck had a second fault. After a `stop when` and `resume`, ngspice lands
on no later source breakpoint, so the pattern's progress stops made the rest
of each run step across the input edges (runs/2026-12-23-pattern-stop.md).

The pattern and random_sequence now run in one transient under trapezoidal
integration, with a step pacer. Two 1 pF loads on nodes of their own are
driven by a 400 MHz sine and cosine only from 1.5 to 9.5 ns after each
rising clock edge and from 1 to 6 ns after each falling one. Their
truncation error holds the step near 0.15 ns while cells, latches and flops
regenerate. The pattern then ran with 0 errors at every corner, ff_hot at
1.32 V included (runs/2026-12-23-pattern-stop.md). The pacer holds only at
the tolerance it was set for. At reltol 2e-4, which took a fifth fewer
iterations, the pattern stopped again at ss_cold, 19.3 ns after a read's
rising edge and outside both windows, so the paced decks keep reltol 1e-4
(runs/2026-12-23-ci-budget.md).

In both the pair_write sample and the pattern at sf_cold, the written cells'
QB had been pushed past its own rail by I2's gate-drain coupling (above VDD
writing 1, about 50 mV below ground writing 0) in the steps before the stop.
A 0.1 ns cap on pair_write's time step removed its stop, and also brought its
write time within 15 ps of the tight reference, where the 1 ns cap was 90 ps
off (runs/2026-12-23-pair-write-flip-level.md).

Assist code taken by the access that sampled it
-----------------------------------------------

The assist flops clocked on CLKG, so the first edge after HOLD started a
write while the assist lines still moved, and after power-up they held
whatever the flops powered up in. With that control block, assist_hold at
fs_hot found the lines at code 3 at the first edge
(runs/2026-12-23-hold-assist-bench.md). The code is now held in a latch that
is transparent while HOLD is high, so a new code has settled before HOLD
falls, and power-up loads the pins' code. The VGND peak alone does not show
the fault in that bench, because the old lines settled 1.6 ns after the edge,
before the droop peaked, so assist_hold also checks the lines at the edge.

Harmless access under HOLD
--------------------------

The pattern's pins held the last write, word 31 with its own data, through
the three clock edges under HOLD, so an edge leaking through the clock gate
would have left no error. The pins now present the complement of word 0, and
macro_pattern counts RUN's rises during HOLD. With HOLD left low, the short
pattern counted 8 read errors, 8 cell errors and 3 runs
(runs/2026-12-23-hold-assist-pattern.md).

Measures over a window past the run
-----------------------------------

In ngspice 45 a max or min measure whose window lies past the end of the
transient returns 0 with no error, so a stray-pulse count could pass without
the pulse it guards. Each count in control_path and wl_timing now also
requires its line's own pulse in the other access, and each measure starts
from a failing value, because a failed meas keeps its old value.

Abutted slices shorted the select pairs
---------------------------------------

Every slice drew one select pair across its full width at the same height,
so abutment joined SEL0 to SEL1 and the other select lines likewise, while
SN and SO stopped short of the edge. Per-slice LVS could not see it. Both
select pairs now cross every slice, the odd slice taps the tracks that the
even one only crosses, and SN, SO and DIN reach the edge between the pair's
columns. A cell of the two abutted columns is checked by DRC and by LVS
against the macro's two-column netlist (runs/2026-12-23-slice-pair.md).

Operating point of pair_write with its latches
----------------------------------------------

Once LAT drove the row's 8 read latches, pair_write lost its operating point
in ss_cold sample 18. Dynamic gmin, true gmin and source stepping all
failed, and the transient fallback dropped the cells' start states (57 start
errors). The latches' keeper loops had no defined state at the operating
point. Each latch output now has a start state (.ic at 0), and the sample
converges with every start state kept
(runs/2026-12-23-half-select-dynamic.md).

Power-up stopped at ss_cold
---------------------------

In the clean-clone CI of 5ab440e, power_up stopped on 'timestep too small'
at ss_cold, 188.4 ns into its supply ramp, in the bench's clock buffer. The
bench kept its own solver line without the pivot threshold, the damping or a
step cap. It now takes spice/ilistor_solver.inc and a 0.15 ns step cap, and
ran to the end at ss_cold and ff_hot (runs/2026-12-23-ci-issue13.md).

Model read window at LAT's rise
-------------------------------

The first model timed a read against WL rise to LAT rise. At tt its minimum
supply came out at 575 mV, 75 mV above the transistor sweep, because at
0.50 V the sense output crossed after LAT rose and the latch still took the
right data. The latch is transparent while LAT is high, so the read window
now ends at LAT's fall, and the model's minimum supply is 523 mV against the
sweep's 500 mV (runs/2026-12-23-model-bench.md).

Half-width pull-down not caught by the model's row
--------------------------------------------------

The planted fault fault_pulldown draws I1's pull-down at half width. Run
through model/margins.py and model/timing.py on the patched, extracted slice
at tt, it lowered the half-selected margin from 331.2 mV to 272.8 mV (sigma
8.0 to 14.0 mV), the read current by about a fifth, and moved the model's
minimum supply from 523 to 532 mV, but every mechanism stayed at least
17.8 sigma from failure at 0.75 V (worst: the neighbour flip, 4.9e-71). The
project's row at 3.2e-5 therefore holds with the fault, and the fault stays
on signoff/pending as not caught (runs/2026-12-23-fault-pulldown.md).

Co-simulation clock period
--------------------------

The engine's co-simulation was first paced at a 20 ns clock, the shortest
that a 50% clock would allow if the pulse generator's windows alone set it.
At tt and 0.75 V the pulse generator returns the precharge 10.9 ns after CLKG
rises (wl_timing), so the clock's fall at 10 ns cut that return short. At
24 ns every edge of the second access fell where it does at 40 ns. The deck
runs at 26 ns, which leaves about 2 ns on the high phase. The runs at 20
and 24 ns were made while the deck was written and were not recorded under
runs/, so their figures stand only in the writer's comment.

Co-simulation checks read an unsaved vector
-------------------------------------------

The first short co-simulation run voided with 586 ngspice errors, because
its checks take half the supply from the vector vdd, which the deck's save
line left out. vdd is now saved, and the short run printed failures = 0
(runs/2026-12-24-march-engine.md).

Engine leakage in standby
-------------------------

With the engine's 155 gates in the standby bench, the macro draws 1.969 uA
at ff_hot and 0.6 V, 0.683 uA more than without them, and 31 nA under the
limit. The flow keeps the ports unbuffered (DONT_BUFFER_PORTS), which
avoided about 30 more leaking buffers. The rest of the engine's leakage is
its 27 flops and the clock tree, which stay powered under HOLD. A header
switch on the engine's supply, off under HOLD, would remove it and is the
fix if the margin is needed.

Logic benches that read no netlist
----------------------------------

In the clean-clone CI of a5f6913, signoff voided bist_bench, bist_reset and
bist_flow, because none of their commands read $SIGNOFF_NETLIST, the engine's
gates as kit subcircuits (runs/2026-12-24-ci-issue15.md). The cocotb bench
and the reset test now turn that netlist back into Verilog of kit cells and
run on it as well as on the RTL, with the kit's cell models in Icarus, and
each prints the sum of both. The flow bench builds its netlist from the RTL,
so its three rows stand on signoff/pending with a 'tool:' reason, and
`make bist_flow` in CI fails on a route violation or a negative slack.

Unknown read data in the reset test
-----------------------------------

The reset test first fed unknown bits on Q while the engine ran. The RTL's
compare treats an unknown bit as a match, so FAIL stayed known and the test
passed. On the gates, the same bits reached FAIL and FAIL_ADDR, which then
held X in 3,124 checks, as they should, because the compare cannot decide.
Unknown bits now reach Q only while TEST is low and the engine is in reset,
where they must not reach an output, and the data is random 0 and 1 while
the engine runs. Both designs give 0 unknown outputs
(runs/2026-12-24-march-engine.md).

Model lines above 0.9 V
-----------------------

The bit-error curves drawn for the datasheet rise toward 0.9 V at ff_hot and
fs_hot. Extended to 1.32 V, the model's static neighbour margin, a straight
line fitted from 0.6 to 0.9 V at tt, crosses zero near 1.25 V at both
corners, so the model would predict that every write above that supply
flips a neighbour. pair_write at
1.08 V and 1.32 V, without mismatch, gave transient neighbour flip margins
of 122 mV to 167 mV at ff_hot, fs_hot and tt (runs/2026-12-24-datasheet.md).
The line is a fit over the range it was measured on, not a law, so the
datasheet draws the model's curves up to 0.9 V and tells you not to use the
model above it. The 30-sample neighbour rows are still at 0.75 V only.
