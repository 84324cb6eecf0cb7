# ilistor

ilistor is a 256-bit low-voltage SRAM hard macro for an always-on sensor hub in
IHP SG13G2. It reads and writes from 0.75 V to 1.32 V over 0 to 85 C and keeps
its data at 0.6 V with HOLD asserted. The cell is a single-ended 6T whose one
access device is a transmission gate, and the write is assisted by gated
feedback: during a write only the written column's storage inverter is weakened,
by letting one of its rails droop. Every circuit is SPICE on sg13_lv devices.

```
   A[4:0] D[7:0] WE HOLD ASSIST[1:0]
        |
   +----v---------------------------+
   | control: input flops, test     |
   | mux, clock gate for HOLD       |
   +--+-----------+-----------+-----+
 CLK->|           |           |
   +--v-------+ +-v---------+ |
   | pulse_gen| | row_dec   | |
   | PRE WLEN | | 16x WL/WLB| |
   | WCOL LAT | +-----+-----+ |
   +----+-----+       |       |
        |      +------v-------v---------+
        +----->| 16 x slice (column):   |
               | 16 cells, gating,      |
               | precharge, write drv,  |
               | mux leg, sense half    |
               +-----------+------------+
                           | 8 x SO
                     +-----v------+
                     | 8 x latch  |--> Q[7:0]
                     +------------+
```

## Results

Every figure below is from the schematic, since no block is drawn yet, and
names the run that made it. The runs are recorded under runs/. "CI" is the
clean-clone run of runs/2026-12-22-ci, whose table.md is signoff's own table.
Mismatch rows use 30 fixed-seed samples at each corner, at 0 and 85 C where
the row asks for both. Open rows and unbuilt parts are listed in
signoff/pending.

| Row | Limit | Figure (worst corner) | Status | Run |
|---|---|---|---|---|
| Whole-macro pattern, tt (function_typical) | 0 errors | 0 | met | CI |
| Whole-macro pattern, every corner | 0 errors | 0 at tt, ss_cold, ff_hot, sf_cold and fs_hot | met | CI |
| Read access, clock to latched data, 0.75 V | at most 20 ns | 11.29 ns (ss_cold) | met on the schematic; the extracted slice is pending | CI |
| Write time, mean plus 4 sigma, 0.75 V | at most 10 ns | 6.3 ns (ss_cold: 4.81 ns mean, 0.36 ns sigma) | not signed off: one sf_cold sample in 30 loses its operating point and voids the row | runs/2026-12-22-pair-write-fix.md |
| Unaccessed cells flipped by a write | 0 | 0 in every sample that kept its start state | not signed off: one sf_cold sample in 30 loses its operating point and voids the row | runs/2026-12-22-pair-write-fix.md |
| Read current over 15-cell leakage, mean times (1 - 4 sigma/mean) | at least 20 | 647.7 mean (ff_hot, 85 C), 0.105 spread (fs_hot, 0 C), so 375 | met | CI |
| Read SNM, mean minus 4 sigma, 0.75 V | at least 25 mV | 102.7 mV mean, 0.108 spread (sf_cold, 0 C), so 58.3 mV | met | CI |
| Hold SNM, mean minus 4 sigma, 0.6 V | at least 40 mV | 212.8 mV mean (fs_hot, 85 C), 0.027 spread, so 189.5 mV | met | CI |
| Standby current, 0.6 V, ff_hot, HOLD | at most 2 uA | 1.85 uA (array all 0), without the March C- engine | met; the engine's gates are pending | CI |
| Energy per access, 64 accesses, tt | at most 1 pJ | 0.593 pJ | met | CI |
| Pattern at 0.65 V (stretch) | 0 errors | no figure: the run stopped on 'timestep too small' | not measured | CI |
| Model agreement, 2 kb yield (stretch), March C- rows | | the model and the engine are not built | pending | |

The project's own rows on pair_write hold mean minus 4 sigma above zero at
every corner for the neighbour margin, the neighbour flip margin, the read
slack and the write slack. With the final deck they were met at tt, ff_hot
and fs_hot, and at ss_cold and sf_cold in every sample that kept its
operating point (runs/2026-12-22-pair-write-fix.md). The thinnest is the
neighbour flip margin at fs_hot, 50.3 mV mean with a spread of 0.220, or
6.1 mV at 4 sigma. These rows stand in signoff/pending until the bench keeps its operating point in every sample.


## Quick start

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 and the project's
sign-off command `signoff`, which runs every bench at every corner and judges
the figures against the specification. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on
the pending list.

Run the whole-macro write and read pattern at the typical corner:

```
python3 -m pip install -r requirements.txt && make pattern
```

Run the project's tests (the deck writer and the noise-margin extractor):

```
make test
```

`make sim BENCH=pair_write CORNER=ss_cold` runs any one bench at one corner,
and `make signoff` runs every check as CI does. CI (`.ci/run`) installs the
Python packages, runs `make test`, prints `signoff/pending` and runs
`signoff run` on each configuration in `signoff/`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | Each rising edge with HOLD low starts one access. |
| A[4:0] | in | Word address. A[4:1] select the row, A[0] the column of each pair. |
| D[7:0] | in | Write data. |
| WE | in | High for a write, low for a read. |
| Q[7:0] | out | Read data, valid before the next rising edge and held until the next read. |
| HOLD | in | Standby. The clock is gated, the bitlines stay precharged and VDD may go to 0.6 V. |
| ASSIST[1:0] | in | Write-assist strength, 0 mildest and 3 deepest droop. The default is 1. |
| TEST | in | Selects the test-side inputs TA, TD and TWE in place of A, D and WE. |
| TA[4:0], TD[7:0], TWE | in | Test-side inputs, pins until the March C- engine drives them. |
| VDD, VSS | supply | 0.75 V to 1.32 V for access, 0.6 V in standby. |

A, D, WE and ASSIST are sampled at the rising edge of CLK, and a read sampled at
edge n has valid Q before edge n+1. HOLD reaches the clock through a latch that
is transparent while CLK is low. Raise HOLD in the low phase after the last
access, change VDD or ASSIST only while HOLD is high, and lower HOLD in a low
phase once VDD has settled. At power-up, hold CLK low and HOLD high.

## Design

The array has 16 rows and 16 columns, and a 2:1 column mux gives 32 words of
8 bits. Each column is one slice, which holds its 16 cells, the header and
footer of its cell rails, the bitline precharge, a two-transistor write driver,
one leg of the column mux and one half of the pair's sensing inverter. Two
abutted slices join at SN and SO, so every slice is identical.

### Cell

The cell (spice/bitcell.sp) is two cross-coupled inverters and a transmission
gate between the bitline and Q. The storage inverter I1 drives Q from QB and
sits on the column rails VVDD and VGND. The forward inverter I2 drives QB from
Q on the true rails. A read of 0 discharges the precharged bitline through the
gate and I1's pull-down, so the gate is kept at about 0.3 of that pull-down's
width for the read SNM.

| Device | Role | W/L (um) |
|---|---|---|
| MTN, MTP | transmission gate (WL, WLB) | 0.40/0.13 each |
| MN1, MP1 | I1, on VGND and VVDD | 1.35/0.13, 0.40/0.13 |
| MN2, MP2 | I2, on VSS and VDD | 0.40/0.30, 0.80/0.20 |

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
margin in two ways, and covers a column with one neighbour at the old value
and 14 at the new one, whose rail rises faster.

### Timing

The pulse generator turns each rising edge of the gated clock into PREB, WLEN,
WCOL and LAT from one delay chain that clears its own run latch, so the
windows do not depend on the clock's high time. The row decoder predecodes
A[2:1] and A[4:3] and gates each row's NAND3 with WLEN. The control block holds
the input flops, the test-side input mux and the HOLD clock gate. The read
latches are transparent while LAT is high.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: bitcell, slice (with column_rails), row_decoder, pulse_gen, control, latch, and the top level ilistor |
| benches/ | ngspice decks; the whole-macro and pair decks are written by benches/make_decks.py |
| scripts/ | the noise-margin extractor run after the SNM decks |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
| runs/ | records of the runs behind the figures |
| tests/ | the project's tests, with their inputs in tests/cases/ |
