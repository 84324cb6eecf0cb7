# ilistor

ilistor is a 256-bit low-voltage SRAM hard macro for an always-on sensor hub in
IHP SG13G2. It reads and writes from 0.75 V to 1.32 V over 0 to 85 C and keeps
its data at 0.6 V with HOLD asserted. The cell is a single-ended 6T whose one
access device is a transmission gate, and the write is assisted by gated
feedback: during a write only the written column's storage inverter is weakened,
by letting one of its rails droop. Every circuit is SPICE on sg13_lv devices.

```
   A[4:0] D[7:0] WE HOLD ASSIST[1:0]      TEST
        |                                   |
   +----v---------------------------+  +----v---------+
   | control: input flops, test     |<-| march_bist:  |--> DONE, FAIL,
   | mux, clock gate for HOLD       |  | March C-     |    FAIL_ADDR[4:0]
   +--+-----------+-----------+-----+  +----^---------+
 CLK->|           |           |             |
   +--v-------+ +-v---------+ |             |
   | pulse_gen| | row_dec   | |             |
   | PRE WLEN | | 16x WL/WLB| |             |
   | WCOL LAT | +-----+-----+ |             |
   +----+-----+       |       |             |
        |      +------v-------v---------+   |
        +----->| 16 x slice (column):   |   |
               | 16 cells, gating,      |   |
               | precharge, write drv,  |   |
               | mux leg, sense half    |   |
               +-----------+------------+   |
                           | 8 x SO         |
                     +-----v------+         |
                     | 8 x latch  |--> Q[7:0]
                     +------------+
```

## Results

Every figure below names the run that made it, recorded under runs/. The
macro's figures are simulated with the drawn slice extracted (capacitance
only) and the other blocks as schematics. snm_read and snm_hold use the cell
and the column rails as schematics; bitline_current and pair_write use the
extracted slice. Mismatch rows use 30 fixed-seed samples at each corner, at 0
and 85 C where the row asks for both. Open rows and unbuilt parts are listed
in signoff/pending. The clean-clone CI run of commit e3f64d4
(runs/2026-12-24-ci-issue15.md) gave SIGNOFF OPEN for the macro, with every
open item on the pending list, and SIGNOFF PASS for the drawn slices, in 62
minutes and 405 CPU-minutes on 8 cores. Rows whose last run is older keep
the run named in their line; the benches behind them gave the same figures,
to the digits shown, in that CI run (its report.json was read row by row).
The model's figures come from the model bench, which fits the behavioural
model inside its own run from the extracted column at the same corner (see
Model below).

| Row | Limit | Figure (worst corner) | Status | Run |
|---|---|---|---|---|
| Whole-macro pattern, tt and every corner | 0 errors | 0 at tt, ss_cold, sf_cold, fs_hot (0.75 V) and ff_hot (1.32 V) | met | runs/2026-12-23-ci-issue14.md |
| Read access, clock to latched data, 0.75 V (extracted slice) | at most 20 ns | 11.42 ns (ss_cold) | met | runs/2026-12-23-ci-issue14.md |
| Write time, mean plus 4 sigma, 0.75 V | at most 10 ns | 5.48 ns (ss_cold: 4.56 ns mean, 0.231 ns sigma) | met | runs/2026-12-23-ci-issue14.md |
| Unaccessed cells flipped by a write | 0 | 0 in all 150 samples | met | runs/2026-12-23-ci-issue14.md |
| Read current over 15-cell leakage, mean times (1 - 4 sigma/mean) | at least 20 | 268.6 | met | runs/2026-12-23-ci-issue14.md |
| Read SNM, mean minus 4 sigma, 0.75 V | at least 25 mV | 165.8 mV | met (schematic) | runs/2026-12-23-ci-issue14.md |
| Hold SNM, mean minus 4 sigma, 0.6 V | at least 40 mV | 188.1 mV | met (schematic) | runs/2026-12-23-ci-issue14.md |
| Standby current, 0.6 V, ff_hot, HOLD, TEST low | at most 2 uA | 1.969 uA (array all 0), with the March C- engine's gates; 1.286 uA before them | met | runs/2026-12-24-march-engine.md, runs/2026-12-24-ci-issue15.md |
| Energy per access, 64 accesses, tt | at most 1 pJ | 0.751 pJ | met | runs/2026-12-23-ci-issue14.md |
| Pattern at 0.65 V, tt (stretch) | 0 errors | 0 (0.564 pJ an access) | met | runs/2026-12-23-ci-issue14.md |
| Drawn slices and pair: DRC, LVS, write time (extracted) | 0, match, at most 10 ns | 0, match for the even and odd slices and the pair, 4.62 ns (ss_cold) | met (SIGNOFF PASS) | runs/2026-12-23-slice-pair.md, runs/2026-12-23-ci-issue14.md |
| Neighbour flip margin, mean minus 4 sigma (project rows) | above 0, aimed at 30 mV | 81.1 mV | met | runs/2026-12-23-ci-issue14.md |
| Half-selected flip margin, mean minus 4 sigma (project rows) | at least 25 mV | 290.6 mV (317.7 mV mean at fs_hot) | met | runs/2026-12-23-ci-issue14.md |
| Read slack, mean minus 4 sigma (project rows) | above 0 | 0.50 ns | met | runs/2026-12-23-ci-issue14.md |
| Latch pulse width and peak, every sample (project rows) | at least 1.0 ns, 90 % of VDD | 3.21 ns, 100.9 % (ff_hot) | met | runs/2026-12-23-ci-issue14.md |
| Half-selected columns on a write (project row) | 0 errors | 0 at every corner | met | runs/2026-12-23-ci-issue14.md |
| HOLD gate, select glitches, stray pulses, assist latch, RUN under HOLD (project rows) | 0 | 0 at every corner | met | runs/2026-12-23-ci-issue14.md |
| Assist code changed across HOLD, first write of 1 (project rows) | 0 errors, VGND peak within 0.5 mV of the static code | 0 errors; 0.0009 mV (ss_cold) | met | runs/2026-12-23-ci-issue14.md |
| Power-up, two seeded random sequences of 12 accesses (project rows) | 0 errors | 0 at every corner (power-up), 0 at tt and ss_cold (both sequences) | met | runs/2026-12-23-ci-issue14.md |
| Testbench template at ff_hot, TEST tied low (project row) | 0 errors | 0 | met | runs/2026-12-24-ci-issue15.md |
| Model minimum supply against a 10 mV transistor sweep, tt, 27 C, no mismatch (model) | at most 30 mV apart | 23.0 mV (model 523.0 mV, sweep 500.0 mV) | met | runs/2026-12-23-ci-issue14.md |
| Model yield of a 2 kb instance at 0.7 V, every corner (model, stretch) | at least 99.9 % | 100.0000 % | met | runs/2026-12-23-ci-issue14.md |
| Model per-bit failure probability at 0.75 V, worst mechanism, tt (model, project row) | at most 3.2e-5 | 1.9e-127 (neighbour flip); 1.2e-20 at ff_hot, the worst corner | met | runs/2026-12-23-ci-issue14.md |
| Planted fault fault_pulldown (I1's pull-down at half width) against the model's row | the row fails | not caught: 4.9e-71 at 0.75 V; minimum supply 532 mV (model) and 530 mV (sweep) | pending | runs/2026-12-23-ci-issue14.md, runs/2026-12-23-fault-pulldown.md |
| March C- engine against the behavioural model, full passes with injected faults (cocotb), on the RTL and on the macro's gates | 0 failures | 0 of 30 cases on each | met | runs/2026-12-24-march-engine.md, runs/2026-12-24-ci-issue15.md |
| March C- engine reset test in Icarus, on the RTL and on the macro's gates | 0 unknown outputs | 0 on each | met | runs/2026-12-24-march-engine.md, runs/2026-12-24-ci-issue15.md |
| March C- engine through the stock flow, slow and fast Liberty corners, 5% derate, 9.541 ns | 0 route violations, setup and hold slack at least 0 | 0; 3.631 ns setup, 0.069 ns hold | pending: signoff voids the flow bench, which reads no SPICE netlist; `make bist_flow` in CI gates these figures instead | runs/2026-12-24-march-engine.md, runs/2026-12-24-ci-issue15.md |
| March C- engine co-simulated with the transistor macro, first two elements, tt | 0 failures | 0 (32 reads of 0, 0xFF read through the pins before TEST rises) | met | runs/2026-12-24-march-engine.md, runs/2026-12-24-ci-issue15.md |

Every bench's settings were checked against a tight reference run of the
same deck (Gear integration, reltol 1e-5, a 10 ps step cap). pair_write's
figures are within 20.1 ps and 2.8 mV of it, read_access's access time within
40 ps, and the pattern's energy within 0.11 %
(runs/2026-12-23-pair-write-cost.md, runs/2026-12-22-macro-cost.md,
runs/2026-12-23-pattern-stop.md).
Each block's shortest bench was also run once at the crossings of the supply
and temperature ranges, with every figure within its rows
(doc/crossings.rst).

## Quick start

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, KLayout's Python
module (`$PYTHON_EXE`) and the project's sign-off command `signoff`, which the
project needs and does not ship. It runs every bench at every corner and
judges the figures against the specification. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on
the pending list, signoff/pending.

Run the whole-macro write and read pattern at the typical corner and 0.75 V
(about 30 minutes of CPU at tt, runs/2026-12-23-pattern-stop.md; the transient
prints nothing until it ends, so the target prints the elapsed minutes once a
minute):

```
python3 -m pip install -r requirements.txt && make pattern
```

Run the project's tests (the deck writers and the noise-margin extractor):

```
make test
```

`make model CORNER=sf_cold` runs the model bench at one corner (about 8 CPU
minutes at tt and 2 elsewhere, runs/2026-12-23-model-bench.md).
`make sim BENCH=pair_write CORNER=ss_cold` runs any one bench at one corner,
`make layout` draws the column slice into build/gds/slice.gds, and
`make signoff` runs every check of the macro as CI does. CI (`.ci/run`)
installs the Python packages, runs `make test`, `make layout`,
`make cosim_vvp` and `make bist_flow`, prints signoff/pending and runs `signoff run` on each configuration in signoff/
(the macro, signoff/ilistor.toml, and the drawn slice, signoff/slice.toml).
`make crossings` runs each block's shortest bench at the crossings of the
supply and temperature ranges, outside CI.
`make cosim_vvp` compiles the engine for the co-simulation deck (CI does
this before `signoff run`), `make bist_flow` runs the engine through the
stock flow (about 3 CPU-minutes) and `make bist_netlist` does the same and
copies its gate netlist to flow/ and spice/.

## Simulating the macro

Include spice/ilistor.sp for the macro and spice/ilistor_solver.inc for its
solver settings, and put the kit's corner sections ahead of them. The include
sets trapezoidal integration at reltol 1e-4, KLU at a pivot threshold of
0.01 and gmin stepping in steps of 3, each with its reason beside it. While a
cell, latch or flop regenerates, a Newton iterate can run away until the
transistor model returns NaN, and the run stops on 'timestep too small'. The
project's benches avoid this with a step pacer that holds the step near
0.15 ns for 10 ns after each clock edge. In your own testbench, cap the whole
transient at 0.15 ns instead:

```
tran 0.1n 170n 0 0.15n
```

Drive every input through a buffer with real edges, as benches/user_testbench.sp
does, and tie TEST low unless you run the built-in test. That template
writes two words and reads them back through kit buffers on every pin. It
gave 0 errors at ff_hot and 1.32 V in 198 s of analysis with the engine in
place (runs/2026-12-24-march-engine.md), and before the engine in 130 s at
ff_hot and at ss_cold and 0.75 V, with the schematic slice
(runs/2026-12-23-user-testbench.md), and CI runs it at ff_hot
(user_testbench_errors).

## Model

model/ilistor.py gives, for a supply, a temperature and a process corner, the
per-bit probability of five failures: a write that does not finish within
the word-line pulse, a read whose bitline has not crossed the sense level
when the latch closes, a cell that loses its data at the 0.6 V retention
supply, a neighbour of a written cell that flips on the drooping rail, and a
half-selected cell on the written row that flips. Each is a margin with a
Gaussian spread, so its probability is Phi(-mu/sigma). A 2 kb instance fails
if any of its 2,048 bits does, and the model prints its yield and its minimum
functional supply at each corner.

| Failure | Margin | Window or level |
|---|---|---|
| Write of 1, write of 0 | word-line width less the write time, seconds | WL rise to WL fall |
| Read of 0 | latch close less the sense time, seconds | WL rise to LAT fall |
| Hold | stable to unstable point of the held cell in Q, at 0.6 V, volts | |
| Neighbour flip | a neighbour's unstable point less its stable point, with the written cell at its trip point, volts | |
| Half-selected flip | unstable less stable point of a cell holding 0 with both gate devices on and its bitline at the precharge level, volts | |

The volt margins' mu and sigma are straight lines in supply and
temperature. The times follow the alpha-power law t = k V / (V - Vt)^alpha,
and each sample's time is the nominal time scaled by the ratio of its
static drive to the nominal one (the static write overdrive, or the read
current). The model bench (model/bench.py) fits all of this inside one
signoff run at each corner from the extracted slice: 50 fixed-seed mismatch
samples of DC margins (model/margins.py) and a few nominal transients of two
column pairs driven by the pulse generator (model/timing.py). At tt it fits
the samples at 0.6, 0.75 and 0.9 V at 27 C and at 0.75 V at 0 and 85 C, and
sweeps the column pair's supply in 10 mV steps near its edge. The other
corners fit 50 samples at 0.75 V and their own temperature and take the
supply and temperature slopes from model/tt_slopes.json, which
`make model_slopes` writes from the bench at tt. To run the model on a
bench's files yourself:

```
python3 model/ilistor.py --corner ss_cold --temp 0 --margins margins.csv --timing timing.csv --slopes model/tt_slopes.json
```

Note that the margins are static. The half-selected figure holds the bitline
at the precharge level for the whole word line, where the circuit's floating
bitline discharges, so it is pessimistic, while the write-time spread from the
static overdrive is about 2.3 times smaller than pair_write's transient
spread at ss_cold (runs/2026-12-23-model-bench.md). Every mechanism is at
least 9 sigma from failure at 0.75 V, so the probabilities print far below
the 4-sigma tail, and some as 0, which is an underflow.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | Each rising edge with HOLD low starts one access. CLK must stay high for at least 16 ns (see Timing). |
| A[4:0] | in | Word address. A[4:1] select the row, A[0] the column of each pair. |
| D[7:0] | in | Write data. |
| WE | in | High for a write, low for a read. |
| Q[7:0] | out | Read data, valid before the next rising edge and held until the next read. |
| HOLD | in | Standby. The clock is gated, the bitlines stay precharged and VDD may go to 0.6 V. |
| ASSIST[1:0] | in | Write-assist strength, 0 mildest and 3 deepest droop. The default is 1. Loaded while HOLD is high and held while HOLD is low. |
| TEST | in | High starts the March C- engine, which then drives the array in place of A, D and WE. Low holds the engine in reset. |
| DONE | out | Rises once the March C- test has ended. Low while TEST is low. |
| FAIL | out | High if any read of the test differed from the data written. Valid with DONE, low while TEST is low. |
| FAIL_ADDR[4:0] | out | The first failing word. Valid with DONE when FAIL is high, low while TEST is low. |
| VDD, VSS | supply | 0.75 V to 1.32 V for access, 0.6 V in standby. |

A, D and WE are sampled at the rising edge of CLK, and a read sampled at edge n
has valid Q before edge n+1. HOLD reaches the clock through a latch that is
transparent while CLK is low. Raise HOLD in the low phase after the last
access, change VDD or ASSIST only while HOLD is high, and lower HOLD in a low
phase once VDD has settled. At power-up, hold CLK low and HOLD high.

ASSIST is held in a latch that is transparent while HOLD is high, so a new
code reaches the column rails before the first access after HOLD. Keep
ASSIST steady from 5 ns before HOLD falls until HOLD rises again. The code
lines settle within 3.4 ns at ss_cold and 0.75 V
(runs/2026-12-23-hold-assist-control.md, schematic). At power-up the latch
is open, so the code is the pins' code, which power_up checks at every
corner.

## Built-in test

Raise TEST in a low phase of CLK with HOLD low and the supply at 0.75 V or
more. The engine, rtl/march_bist.sv, starts at the first rising edge that
sees TEST high and runs March C- over the 32 words twice, with the data
background 0x00 and then 0xFF:

| Element | Order | Operations |
|---|---|---|
| 1 | up | w0 |
| 2 | up | r0, w1 |
| 3 | up | r1, w0 |
| 4 | down | r0, w1 |
| 5 | down | r1, w0 |
| 6 | up | r0 |

One operation is presented after each rising edge, so the test takes 641
clock periods from the edge that sees TEST high to DONE (25.6 us at the 40 ns
period). The macro takes an operation at the next edge and its read data is
valid before the edge after that, so the engine carries the expected data,
the address and a valid bit through two stages and compares at that second
edge. DONE rises with the last compare. FAIL rises at the first failing
compare and stays high, and FAIL_ADDR holds that compare's word. Read FAIL
and FAIL_ADDR once DONE is high. The test overwrites every word, and after
DONE the engine keeps presenting reads of word 0 while TEST stays high, so
lower TEST to hand the array back to A, D and WE. Lowering TEST resets the
engine at once.

The engine is synthesised and routed by the kit's stock OpenROAD flow
(flow/bench.py) at a 9.541 ns period on the kit's 1.08 V slow Liberty
corner. That is the 40 ns bench period divided by the delay ratio of a kit
inverter chain between ss, 0 C, 0.75 V and ss, 125 C, 1.08 V (4.19,
runs/2026-12-24-march-engine.md), because the kit has no Liberty below
1.08 V. Its 155 cells are committed as flow/march_bist.v and, as kit
subcircuits, spice/march_bist.sp, which the standby bench and the top level
ilistor hold. Both are generated by scripts/bist_netlist.py through
`make bist_netlist`, and signoff compares them with a fresh flow run.

## Design

The array has 16 rows and 16 columns, and a 2:1 column mux gives 32 words of
8 bits. Each column is one slice, which holds its 16 cells, the header and
footer of its cell rails, the bitline precharge, a two-transistor write driver,
one leg of the column mux and one half of the pair's sensing inverter. The
two slices of a pair (column_pair in spice/ilistor.sp) share DIN, SN and SO,
so the pair's sensing inverter is the two halves in parallel. Both pairs of
select lines cross every slice, and the even and odd slices differ only in
which pair they tap.

### Cell

The cell (spice/bitcell.sp) is two cross-coupled inverters and a transmission
gate between the bitline and Q. The storage inverter I1 drives Q from QB and
sits on the column rails VVDD and VGND. The forward inverter I2 drives QB from
Q on the true rails. WLB is asserted on writes only, so a read of 0 discharges
the precharged bitline through the gate's NMOS and I1's pull-down alone, and
the gate's PMOS is sized for the write of 1. I2's trip point is set high,
because a neighbour holding 0 rides up on VGND during a write of 1 while a
neighbour holding 1 keeps hundreds of mV.

| Device | Role | W/L (um) |
|---|---|---|
| MTN, MTP | transmission gate (WL, WLB) | 0.40/0.13, 0.80/0.13 |
| MN1, MP1 | I1, on VGND and VVDD | 1.35/0.13, 0.40/0.30 |
| MN2, MP2 | I2, on VSS and VDD | 0.80/0.13, 1.60/0.20 |

### Write assist

A column writing 1 opens its footer and leaves VGND on a weak PMOS and the
enabled assist legs, and a column writing 0 opens its header in the same way.
The gate's current then lifts the drooping rail, I1 weakens, and Q reaches
I2's trip point. The two signals that open the footer and header also drive
the write driver, so the driver needs no gates of its own. Only the 8 written
columns droop, so the half-selected cells on the active row keep full-strength
cells. The assist legs are long devices of the strong device's type, weighted
2:1 and enabled by a 0 on ASSIST[1] and ASSIST[0], so code 0 gives the mildest
droop and code 3 the deepest.

The 15 other cells of a written column are the design's limit. A neighbour
holding the old value has its Q on the drooping rail, so the rail must stop
below the level at which a neighbour flips. The bench pair_write measures that
margin in two ways: the least V(QB) - V(Q) of each neighbour during the
write, and the Q level at which each neighbour's restoring current changes
sign with its rail held at the write's extreme, less its peak Q during the
write. It covers a column with one neighbour at the old value and 14 at the
new one, whose rail rises faster.

### Timing

The pulse generator turns each rising edge of the gated clock into PREB, WLEN,
WCOL and LAT from one delay chain. RUN follows CLKG, so the block has no loop
and its idle state is set while CLK is low. Each window is the interval
between two taps of the chain and does not depend on the clock's high time,
as long as CLK stays high until the precharge returns: 14 ns at ss_cold and
0.75 V, 16 ns at tt and 0.65 V. The row decoder predecodes A[2:1] and A[4:3]
and gates each row's NAND3 with WLEN, and WLB with the flopped write enable.
The control block holds the input flops, the test-side input mux and the HOLD
clock gate. The read latches are transparent while LAT is high.

### Layout

The column slice is drawn by layout/slice.py from the kit's PCells and
simulated after extraction (capacitance only) in every macro bench. It is
6.86 um by 120.52 um, with 16 cells of 5.01 um in one orientation, dummy poly
at both ends of the array, and the periphery below it. WL, WLB, PREB, the
assist lines and both select pairs run its full width, so slices abut side by
side. The script draws an even slice (cell slice) and an odd slice
(slice_odd), whose select taps are exchanged, and SN, SO and DIN reach the
edge between them. signoff/slice.toml checks DRC and LVS of both slices and of
the two abutted (column_pair, 13.72 um by 120.52 um) against the macro's
two-column netlist, and simulates the write of each extracted slice
(runs/2026-12-23-slice-pair.md). The odd slice differs from the even one only
in its select taps and the edge that SN, SO and DIN reach, so the macro
simulates the extracted even slice in every column.

![Column slice](doc/slice_layout.png)

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: bitcell, slice (with column_rails), row_decoder, pulse_gen, control, latch, the engine's gate netlist march_bist, and the top level ilistor (ilistor_core and the engine) |
| rtl/ | the March C- engine in SystemVerilog |
| bist/ | the engine's cocotb bench and the behavioural macro it runs against, its reset test, and the top that d_cosim compiles |
| flow/ | the stock-flow configuration and constraints, the flow and clock-period bench, and the engine's gate netlist |
| benches/ | ngspice decks; the whole-macro decks and their include files are written by benches/make_decks.py, pair_write by benches/make_pair.py and the co-simulation deck by benches/make_cosim.py |
| layout/ | the slice's layout script and the script that draws its picture |
| model/ | the behavioural model, the model bench and its DC margin and transient parts, and the tt slopes that the bench writes |
| scripts/ | the noise-margin extractor run after the SNM decks, run_cpu.py, which tables the analysis time of a sign-off folder's runs, and bist_netlist.py, which turns the flow's gate netlist into kit subcircuits |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the design review table, the design notes and the crossing runs |
| runs/ | records of the runs behind the figures |
| tests/ | the project's tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
