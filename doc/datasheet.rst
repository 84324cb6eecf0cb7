ilistor datasheet
=================

ilistor is a 256-bit SRAM hard macro for always-on logic in IHP SG13G2,
organised as 32 words of 8 bits. It reads and writes from 0.75 V to 1.32 V
over 0 to 85 C and keeps its data at 0.6 V while HOLD is asserted. The cell
is a single-ended 6T whose one access device is a transmission gate, and
writes are assisted by gated feedback: only the written columns' storage
inverters are weakened, by letting one of their rails droop. A March C-
engine in the macro tests the whole array when you raise TEST. Every circuit
is SPICE on the kit's sg13_lv devices, and the engine is synthesised from
SystemVerilog onto the kit's standard cells.

Block diagram
-------------

::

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

The array has 16 rows and 16 columns. A[4:1] select the row and A[0] the
column of each pair, so each word is the even or the odd column of the eight
column pairs. Each rising clock edge starts one self-timed access: the pulse
generator releases the precharge, opens the word line for a fixed window,
droops the written columns' rails during a write, and pulses the read latches
near the end of the window.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - Each rising edge with HOLD low starts one access.
   * - A[4:0]
     - in
     - Word address. A[4:1] select the row, A[0] the column of each pair.
   * - D[7:0]
     - in
     - Write data.
   * - WE
     - in
     - High for a write, low for a read.
   * - Q[7:0]
     - out
     - Read data. It changes only on a read and holds until the next one.
   * - HOLD
     - in
     - Standby. The clock is gated, the bitlines stay precharged and VDD
       may go down to 0.6 V.
   * - ASSIST[1:0]
     - in
     - Write-assist strength, code 0 mildest and code 3 deepest. Use code 1.
   * - TEST
     - in
     - High starts the March C- engine, which then drives the array in
       place of A, D and WE. Low holds the engine in reset.
   * - DONE
     - out
     - Rises once the March C- test has ended. Low while TEST is low.
   * - FAIL
     - out
     - High if any read of the test differed from the data written. Valid
       with DONE, low while TEST is low.
   * - FAIL_ADDR[4:0]
     - out
     - The first failing word. Valid with DONE when FAIL is high, low while
       TEST is low.
   * - VDD, VSS
     - supply
     - 0.75 V to 1.32 V for access, 0.6 V in standby.

The subcircuit is ``ilistor`` in spice/ilistor.sp, with its pins in the
order CLK A0 to A4 D0 to D7 WE Q0 to Q7 HOLD ASSIST0 ASSIST1 TEST DONE FAIL
FAIL_ADDR0 to FAIL_ADDR4 VDD VSS.

Timing
------

A, D and WE are sampled at the rising edge of CLK. A read sampled at edge n
has valid Q before edge n+1, so the read latency is one cycle, and Q holds
until the next read. A write presents nothing on Q. The word-line, write and
latch windows are set inside the macro by one delay chain, so the clock
period only has to cover the access and the precharge that follows it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Parameter
     - Value
     - Conditions and source
   * - Clock period
     - 40 ns
     - Every corner at 0.75 V and ff_hot at 1.32 V (macro_pattern, extracted
       slice). At tt and 0.75 V the engine's co-simulation runs at 26 ns.
   * - CLK high time
     - at least 16 ns
     - CLK must stay high until the precharge has returned. On a read it
       returns 10.9 ns after the rising edge at tt and 15.2 ns at ss_cold,
       both at 0.75 V, and 16.3 ns at tt and 0.65 V, where the benches'
       20 ns high phase covers it (wl_timing, schematic,
       runs/2026-12-24-release.md and runs/2026-12-24-datasheet.md).
   * - Read access, CLK rise to Q
     - 11.42 ns at most
     - ss_cold, 0.75 V; 7.71 ns at tt (read_access, extracted slice). See
       the curve below.
   * - Write, word line to cell flip, mean plus 4 sigma
     - 5.48 ns at most
     - ss_cold, 0.75 V, inside a word-line window of 8.4 ns (pair_write,
       extracted slice, 30 samples)
   * - Input change
     - in the low phase of CLK
     - The benches change A, D and WE at the falling edge of CLK and HOLD
       5 ns after it. Setup and hold times against the rising edge are not
       characterised.

.. image:: datasheet/read_access.png
   :alt: Read access time and energy per read against supply at tt and ss_cold

The curve gives the slower of a read of 0 and a read of 1, each on the
worst data background (the other 15 cells of each column at the opposite
value), and the energy drawn from VDD per read over five reads with the
input drivers excluded.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Condition
     - Range
     - Note
   * - VDD for access
     - 0.75 V to 1.32 V
     - Every row of the results table holds at 0.75 V, and the whole-macro
       pattern at ff_hot runs at 1.32 V. The pattern also passes at 0.65 V
       at tt (stretch row).
   * - VDD in standby
     - 0.6 V
     - HOLD high. Data is kept at every corner.
   * - Junction temperature
     - 0 C to 85 C
     - The slow corners are run at 0 C and the fast ones at 85 C.
   * - ASSIST
     - code 1
     - Every figure in this datasheet is at code 1.
   * - TEST
     - low
     - Unless you run the built-in test.

To enter standby, raise HOLD in the low phase of CLK after the last access.
The edges that follow start nothing. You can then lower VDD to 0.6 V and
stop the clock. Before you lower HOLD, bring VDD back and let it settle, and
lower HOLD in a low phase of CLK. The tested sequence (macro_pattern at every
corner) raises HOLD 5 ns after the last falling edge, ramps VDD from 0.75 V
to 0.6 V in 10 ns starting 5 ns later, holds it for 90 ns while three clock
edges arrive, ramps it back in 10 ns and lowers HOLD 15 ns after that. At
power-up, hold CLK low and HOLD high until VDD has settled.

Standby current at 0.6 V with HOLD high and TEST low is at most 1.969 uA at
ff_hot without mismatch, of which about 0.68 uA is the engine's gates.
Mismatch raises the array's leakage, and on a fast, hot die it can take the
current past the specification's 2 uA. Leave TEST low in standby, since the
engine's reset is what keeps its flops quiet.

Write assist
------------

During a write, the header or footer of each written column opens, so that
column's storage inverters sit on a drooping rail and the bitline driver
overpowers them more easily. A column writing 1 lets VGND rise and a column
writing 0 lets VVDD fall. ASSIST sets how far the rail can droop, by
enabling long-channel legs that hold the rail (each a 0 on its ASSIST bit):

.. list-table::
   :header-rows: 1
   :widths: 12 20 68

   * - Code
     - Mode
     - Use
   * - 0
     - mildest
     - Both legs hold the rail. The slowest write and the most margin for
       the written column's 15 other cells.
   * - 1
     - default
     - The code at which every row is met.
   * - 2
     - deeper
     - The wider leg is off.
   * - 3
     - deepest
     - No leg holds the rail. The fastest write and the least margin for the
       column's other cells.

The rows of the specification are met at code 1 only. Codes 0, 2 and 3
were run once without mismatch at tt and ss_cold, to show the trend:

.. list-table::
   :header-rows: 1
   :widths: 14 10 19 19 19 19

   * - Corner
     - Code
     - Write time (ns)
     - Write slack (ns)
     - Neighbour flip margin (mV)
     - Half-selected flip margin (mV)
   * - tt, 27 C
     - 0
     - 2.475
     - 3.248
     - 169.8
     - 347.7
   * - tt, 27 C
     - 1
     - 2.389
     - 3.328
     - 163.5
     - 347.7
   * - tt, 27 C
     - 2
     - 2.345
     - 3.380
     - 159.0
     - 347.7
   * - tt, 27 C
     - 3
     - 2.276
     - 3.449
     - 135.6
     - 347.9
   * - ss_cold, 0 C
     - 0
     - 4.835
     - 3.282
     - 181.4
     - 343.3
   * - ss_cold, 0 C
     - 1
     - 4.567
     - 3.544
     - 174.8
     - 343.1
   * - ss_cold, 0 C
     - 2
     - 4.418
     - 3.703
     - 169.9
     - 343.0
   * - ss_cold, 0 C
     - 3
     - 4.201
     - 3.918
     - 145.0
     - 342.9

The figures are pair_write's at 0.75 V with the extracted slice, without
mismatch (runs/2026-12-24-datasheet.md). Write time runs from the word
line's rise to the flip of the slower direction, write slack from that flip
to the word line's fall, and the neighbour flip margin is the least over the
written column's 15 other cells of the Q level at which each would flip less
its peak Q. No cell flipped at any code.

ASSIST is held in a latch that is transparent while HOLD is high. Change
ASSIST only while HOLD is high, and keep it steady from 5 ns before HOLD
falls until HOLD rises again, so that a new code has settled on the column
rails before the first access.

Built-in test
-------------

Raise TEST in a low phase of CLK with HOLD low and the supply at 0.75 V or
more. The engine starts at the first rising edge that sees TEST high and runs
March C- over the 32 words twice, with the data background 0x00 and then
0xFF:

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Element
     - Order
     - Operations
   * - 1
     - up
     - w0
   * - 2
     - up
     - r0, w1
   * - 3
     - up
     - r1, w0
   * - 4
     - down
     - r0, w1
   * - 5
     - down
     - r1, w0
   * - 6
     - up
     - r0

One operation is presented after each rising edge, and DONE rises 641 clock
periods after the edge that sees TEST high (25.6 us at 40 ns, in the cocotb
bench of runs/2026-12-24-march-engine.md). Read FAIL and
FAIL_ADDR once DONE is high. FAIL high means that at least one read differed
from the data written, and FAIL_ADDR is the word of the first such read.
The test overwrites every word, and after DONE the engine keeps presenting
reads of word 0 while TEST stays high. Lower TEST to hand the array back to
A, D and WE, which resets the engine at once.

The engine compares each read two edges after presenting it, because the
macro takes an operation at the next edge and its data is valid before the
edge after that. It is routed by the kit's stock OpenROAD flow at a 9.541 ns
period on the kit's 1.08 V slow Liberty corner, which is the 40 ns period at
0.75 V scaled by the delay ratio of a kit inverter chain (4.19), since the
kit has no Liberty below 1.08 V. It met setup by 3.631 ns and hold by
0.069 ns with no route violation (runs/2026-12-24-release.md). Its 155 cells are in spice/march_bist.sp as
kit subcircuits.

Simulating the macro
--------------------

Include spice/ilistor.sp for the macro and spice/ilistor_solver.inc for its
solver settings, with the kit's corner sections ahead of them. The include
sets trapezoidal integration at reltol 1e-4, KLU at a pivot threshold of
0.01 and gmin stepping in steps of 3, each with its reason beside it.

Cap the transient step at 0.15 ns:

::

   tran 0.1n 170n 0 0.15n

While a cell, latch or flop regenerates, a Newton iterate can run away until
the transistor model returns NaN, and ngspice then stops on 'timestep too
small'. The cap keeps each step small enough that this does not start. Drive
every input through a buffer with real edges and tie TEST low, as
benches/user_testbench.sp does. That template writes two words and reads
them back through kit buffers on every pin, with 0 errors at ff_hot and
1.32 V in 195 s of analysis (runs/2026-12-24-release.md). Expect about
26 s of CPU for each clock period of the whole macro
(runs/2026-12-24-march-engine.md).

Results
-------

Each figure is the worst over the corners that the row names, at ASSIST
code 1. The source says whether the figure comes from the schematic, from
benches that hold the drawn slice extracted (capacitance only) with the other
blocks as schematics, or from the behavioural model.

.. list-table::
   :header-rows: 1
   :widths: 26 14 20 12 14 14

   * - Row
     - Limit
     - Figure (worst corner)
     - Margin
     - Source
     - Run
   * - Whole-macro pattern, 64 accesses with HOLD at 0.6 V, every corner
     - 0 errors
     - 0 (tt, ss_cold, sf_cold, fs_hot at 0.75 V; ff_hot at 1.32 V)
     - none needed
     - transistors, extracted slice
     - runs/2026-12-24-release.md
   * - Read access, CLK to Q, 0.75 V
     - at most 20 ns
     - 11.42 ns (ss_cold)
     - 8.58 ns
     - transistors, extracted slice
     - runs/2026-12-24-release.md
   * - Write time, mean plus 4 sigma, 0.75 V
     - at most 10 ns
     - 5.48 ns (ss_cold: 4.558 ns mean, 0.231 ns sigma)
     - 4.52 ns
     - extracted slice, 30 samples
     - runs/2026-12-24-release.md
   * - Unaccessed cells flipped by a write, 0.75 V
     - 0
     - 0 in all 150 samples
     - none needed
     - extracted slice, 30 samples a corner
     - runs/2026-12-24-release.md
   * - Read current over 15-cell leakage, mean times (1 - 4 sigma/mean)
     - at least 20
     - 268.6
     - 13.4 times
     - extracted slice, 30 samples at 0 and 85 C
     - runs/2026-12-24-release.md
   * - Read SNM, mean minus 4 sigma, 0.75 V
     - at least 25 mV
     - 165.8 mV
     - 140.8 mV
     - schematic, 30 samples at 0 and 85 C
     - runs/2026-12-24-release.md
   * - Hold SNM, mean minus 4 sigma, 0.6 V
     - at least 40 mV
     - 188.1 mV
     - 148.1 mV
     - schematic, 30 samples at 0 and 85 C
     - runs/2026-12-24-release.md
   * - Standby current, 0.6 V, HOLD high, TEST low, ff_hot
     - at most 2 uA
     - 1.969 uA (array all 0, without mismatch)
     - 0.031 uA
     - transistors with the engine's gates, extracted slice
     - runs/2026-12-24-release.md
   * - Energy per access, 64-access pattern, tt, 0.75 V
     - at most 1 pJ
     - 0.751 pJ
     - 0.249 pJ
     - transistors, extracted slice
     - runs/2026-12-24-release.md
   * - Pattern at 0.65 V, tt (stretch)
     - 0 errors
     - 0
     - none needed
     - transistors, extracted slice
     - runs/2026-12-24-release.md
   * - 2 kb yield at 0.7 V, every corner (stretch)
     - at least 99.9 %
     - 100.0000 %
     - above 99.9999 %
     - model
     - runs/2026-12-24-release.md
   * - Model minimum supply against a 10 mV transistor sweep, tt, 27 C
     - at most 30 mV apart
     - 23 mV (model 523 mV, sweep 500 mV)
     - 7 mV
     - model and extracted column pair
     - runs/2026-12-24-release.md
   * - Per-bit failure probability at 0.75 V, worst mechanism, tt (project row)
     - at most 3.2e-5
     - 1.9e-127 (neighbour flip); 1.2e-20 at ff_hot
     - more than 9 sigma
     - model
     - runs/2026-12-24-release.md, runs/2026-12-24-datasheet.md
   * - Neighbour flip margin, mean minus 4 sigma (project rows)
     - above 0, aimed at 30 mV
     - 81.1 mV
     - 51.1 mV over the aim
     - extracted slice, 30 samples
     - runs/2026-12-24-release.md
   * - Half-selected flip margin, mean minus 4 sigma (project rows)
     - at least 25 mV
     - 290.6 mV
     - 265.6 mV
     - extracted slice, 30 samples
     - runs/2026-12-24-release.md
   * - Read slack, LAT start less SO crossing, mean minus 4 sigma (project rows)
     - above 0
     - 0.50 ns
     - 0.50 ns
     - extracted slice, 30 samples
     - runs/2026-12-24-release.md
   * - Write slack, mean minus 4 sigma (project rows)
     - above 0
     - 2.14 ns
     - 2.14 ns
     - extracted slice, 30 samples
     - runs/2026-12-24-release.md
   * - Latch pulse width and peak, every sample (project rows)
     - at least 1.0 ns and 90 % of VDD
     - 3.21 ns, 100.9 % (ff_hot)
     - 2.21 ns, 10.9 points
     - extracted slice, 30 samples
     - runs/2026-12-24-release.md
   * - HOLD gate, select glitches, stray pulses, wrong rows, RUN under HOLD (project rows)
     - 0
     - 0 at every corner
     - none needed
     - schematic blocks and transistors
     - runs/2026-12-24-release.md
   * - Assist code changed across HOLD (project rows)
     - 0 errors, VGND peak within 0.5 mV
     - 0; 0.0009 mV (ss_cold)
     - 0.499 mV
     - transistors, extracted slice
     - runs/2026-12-24-release.md
   * - Power-up and two seeded random sequences (project rows)
     - 0 errors
     - 0 (power-up at every corner, sequences at tt and ss_cold)
     - none needed
     - transistors, extracted slice
     - runs/2026-12-24-release.md
   * - Testbench template at ff_hot, 1.32 V (project row)
     - 0 errors
     - 0
     - none needed
     - transistors, extracted slice
     - runs/2026-12-24-release.md
   * - March C- engine, cocotb passes with injected faults, RTL and gates
     - 0 failures
     - 0 of 30 cases on each
     - none needed
     - logic
     - runs/2026-12-24-release.md
   * - March C- engine reset test, RTL and gates
     - 0 unknown outputs
     - 0 on each
     - none needed
     - logic
     - runs/2026-12-24-release.md
   * - March C- engine through the stock flow, slow and fast Liberty corners, 5% derate, 9.541 ns
     - 0 route violations, slack at least 0
     - 0; setup 3.631 ns, hold 0.069 ns
     - 0.069 ns (hold)
     - stock flow; pending in signoff, which voids the bench (tool)
     - runs/2026-12-24-release.md
   * - March C- engine co-simulated with the transistor macro, first two elements, tt
     - 0 failures
     - 0 (32 reads of 0, 0xFF through the pins before TEST)
     - none needed
     - logic and transistors, extracted slice
     - runs/2026-12-24-release.md
   * - Planted fault fault_pulldown, I1's pull-down at half width
     - a row fails
     - not caught: 4.9e-71 (model row); read SNM 126.2 mV, read ratio 175.1, read access 11.41 ns
     - open
     - model and extracted slice
     - runs/2026-12-24-release.md, runs/2026-12-24-fault-pulldown-rows.md

The slice's own configuration, with DRC 0 and an LVS match for the even and
odd slices and the two abutted, and the write of each extracted slice
(4.62 ns at ss_cold), gave SIGNOFF PASS in the CI run of commit e3f64d4
(runs/2026-12-24-ci-issue15.md).

Reliability
-----------

The behavioural model (model/ilistor.py) gives the per-bit probability of
five failures: a write that does not finish inside the word-line window, a
read whose bitline has not crossed the sense level when the latch closes, a
cell that loses its data at the 0.6 V retention supply, a neighbour of a
written cell that flips on the drooping rail, and a half-selected cell on the
written row that flips. Each is a margin with a Gaussian spread, so its
probability is Phi(-mu/sigma). The volt margins' mu and sigma are straight
lines in supply and temperature, and the times follow the alpha-power law
t = k V / (V - Vt)^alpha. The model bench fits it at each corner from 50
fixed-seed mismatch samples of the extracted column and a few nominal
transients of a column pair driven by the pulse generator. The lines are
fitted from 0.6 V to 0.9 V, so the curves stop at 0.9 V.

.. image:: datasheet/failure_probability.png
   :alt: Per-bit failure probability of each mechanism against supply at tt

A 2 kb instance fails if any of its 2,048 bits does, so its yield is
(1 - p_bit)^2048, where p_bit is the probability that a bit fails by any
mechanism:

.. image:: datasheet/yield_2kb.png
   :alt: Bit-error probability and 2 kb yield against supply at every corner

The minimum functional supply is the lowest supply at which every nominal
margin is positive (model) or at which a column pair driven by the pulse
generator writes and reads both values without error (transistor sweep, in
10 mV steps), without mismatch and at the corner's own temperature:

.. image:: datasheet/vmin.png
   :alt: Minimum functional supply of the model and the transistor sweep at each corner

At tt the model is 23 mV above the sweep, within the specification's 30 mV.
At the other corners, where the model takes its supply slopes from tt, it is
up to 72 mV above the sweep (ff_hot), so it is conservative, except at
sf_cold, where it is 1 mV below.

Do not use the model above 0.9 V. Extrapolated, its static neighbour margin
falls with supply at the hot corners and crosses zero near 1.25 V, while
pair_write's transient neighbour flip margin at 1.08 V and 1.32 V is 122 mV
or more at ff_hot, fs_hot and tt (runs/2026-12-24-datasheet.md, without
mismatch). The rise of the bit-error curves at ff_hot and fs_hot toward
0.9 V comes from that line.

To run the model on a model bench's files yourself:

::

   python3 model/ilistor.py --corner ss_cold --temp 0 --margins margins.csv --timing timing.csv --slopes model/tt_slopes.json

The margins are static. The half-selected margin holds the bitline at the
precharge level for the whole word line, where the real bitline discharges,
so it is pessimistic. The write-time spread taken from the static write
overdrive is about 2.3 times smaller than pair_write's transient spread at
ss_cold, which still leaves the write of 1 more than 17 sigma inside its
window there.

Circuit description
-------------------

Each column is one slice, which holds its 16 cells, the header and footer of
its cell rails, the bitline precharge, a two-transistor write driver, one leg
of the column mux and one half of the pair's sensing inverter. The two slices
of a pair (column_pair in spice/ilistor.sp) share DIN, SN and SO, so the
pair's sensing inverter is the two halves in parallel.

The cell (spice/bitcell.sp) is two cross-coupled inverters and a transmission
gate between the bitline and Q. The storage inverter I1 drives Q from QB and
sits on the column rails VVDD and VGND. The forward inverter I2 drives QB from
Q on the true rails. WLB is asserted on writes only, so a read of 0 discharges
the precharged bitline through the gate's NMOS and I1's pull-down alone, and
the gate's PMOS is sized for the write of 1. I2's trip point is set high,
because a neighbour holding 0 rides up on VGND during a write of 1.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Device
     - Role
     - W/L (um)
   * - MTN, MTP
     - transmission gate (WL, WLB)
     - 0.40/0.13, 0.80/0.13
   * - MN1, MP1
     - I1, on VGND and VVDD
     - 1.35/0.13, 0.40/0.30
   * - MN2, MP2
     - I2, on VSS and VDD
     - 0.80/0.13, 1.60/0.20

A column writing 1 opens its footer and leaves VGND on a weak PMOS and the
enabled assist legs, and a column writing 0 opens its header in the same way.
The gate's current then lifts the drooping rail, I1 weakens, and Q reaches
I2's trip point. Only the 8 written columns droop, so the half-selected
cells on the active row keep full-strength cells. The 15 other cells of a
written column are the design's limit, because a neighbour holding the old
value has its Q on the drooping rail. pair_write measures that margin as the
Q level at which each neighbour's restoring current changes sign with its
rail held at the write's extreme, less its peak Q during the write, also for
a column with one neighbour at the old value and 14 at the new one.

The pulse generator turns each rising edge of the gated clock into PREB,
WLEN, WCOL and LAT from one delay chain. RUN follows the gated clock, so the
block has no loop and its idle state is set while CLK is low. The row decoder
predecodes A[2:1] and A[4:3] and gates each row's NAND3 with WLEN, and WLB
with the flopped write enable. The control block holds the input flops, the
test-side input mux and the HOLD clock gate. The read latches are transparent
while LAT is high.

Layout
------

The drawn core is the column slice, 6.86 um by 120.52 um, with 16 cells of
5.01 um in one orientation, dummy poly at both ends of the array and the
periphery below it. Word lines, precharge, assist lines and both select
pairs run its full width, so slices abut side by side. An even and an odd
slice differ only in which select pair they tap, and two abutted slices
pass DRC and LVS against the two-column netlist.

.. image:: slice_layout.png
   :alt: Column slice, whole and its periphery enlarged

Curves
------

The curves are drawn by scripts/datasheet.py (``make datasheet``) from the
values recorded in runs/2026-12-24-datasheet/, which
scripts/datasheet_runs.py (``make datasheet_runs``) wrote from signoff runs
of read_access, pair_write and the model bench. The slice picture is drawn by
layout/draw_png.py from the drawn slice.
