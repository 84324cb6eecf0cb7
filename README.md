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
and 85 C where the row asks for both. The model's figures come from the
model bench, which fits the behavioural model inside its own run from the
extracted column at the same corner. Most figures come from the signoff
release run of commit 5e627c3 (runs/2026-12-24-release.md), whose only open
items are the three flow rows that signoff voids and the planted fault
fault_pulldown, all on signoff/pending. The clean-clone CI run of commit
f3a7d9f (runs/2026-12-24-ci-issue16.md) gave the same figures, SIGNOFF OPEN
for the macro and SIGNOFF PASS for the drawn slices, in 49 minutes and 337
CPU-minutes on 8 cores. doc/datasheet.rst gives the same figures with their
margins and sources.

| Row | Limit | Figure (worst corner) | Status | Run |
|---|---|---|---|---|
| Whole-macro pattern, tt and every corner | 0 errors | 0 at tt, ss_cold, sf_cold, fs_hot (0.75 V) and ff_hot (1.32 V) | met | runs/2026-12-24-release.md |
| Read access, clock to latched data, 0.75 V (extracted slice) | at most 20 ns | 11.42 ns (ss_cold) | met | runs/2026-12-24-release.md |
| Write time, mean plus 4 sigma, 0.75 V | at most 10 ns | 5.48 ns (ss_cold: 4.56 ns mean, 0.231 ns sigma) | met | runs/2026-12-24-release.md |
| Unaccessed cells flipped by a write | 0 | 0 in all 150 samples | met | runs/2026-12-24-release.md |
| Read current over 15-cell leakage, mean times (1 - 4 sigma/mean) | at least 20 | 268.6 | met | runs/2026-12-24-release.md |
| Read SNM, mean minus 4 sigma, 0.75 V | at least 25 mV | 165.8 mV | met (schematic) | runs/2026-12-24-release.md |
| Hold SNM, mean minus 4 sigma, 0.6 V | at least 40 mV | 188.1 mV | met (schematic) | runs/2026-12-24-release.md |
| Standby current, 0.6 V, ff_hot, HOLD, TEST low | at most 2 uA | 1.969 uA (array all 0, without mismatch), with the March C- engine's gates; 1.286 uA before them (runs/2026-12-23-ci-issue14.md) | met | runs/2026-12-24-release.md |
| Energy per access, 64 accesses, tt | at most 1 pJ | 0.751 pJ | met | runs/2026-12-24-release.md |
| Pattern at 0.65 V, tt (stretch) | 0 errors | 0 (0.564 pJ an access) | met | runs/2026-12-24-release.md |
| Drawn slices and pair: DRC, LVS, write time (extracted) | 0, match, at most 10 ns | 0, match for the even and odd slices and the pair, 4.62 ns (ss_cold) | met (SIGNOFF PASS) | runs/2026-12-23-slice-pair.md, runs/2026-12-24-ci-issue15.md |
| Neighbour flip margin, mean minus 4 sigma (project rows) | above 0, aimed at 30 mV | 81.1 mV | met | runs/2026-12-24-release.md |
| Half-selected flip margin, mean minus 4 sigma (project rows) | at least 25 mV | 290.6 mV (317.7 mV mean at fs_hot) | met | runs/2026-12-24-release.md |
| Read slack, mean minus 4 sigma (project rows) | above 0 | 0.50 ns | met | runs/2026-12-24-release.md |
| Latch pulse width and peak, every sample (project rows) | at least 1.0 ns, 90 % of VDD | 3.21 ns, 100.9 % (ff_hot) | met | runs/2026-12-24-release.md |
| Half-selected columns on a write (project row) | 0 errors | 0 at every corner | met | runs/2026-12-24-release.md |
| HOLD gate, select glitches, stray pulses, assist latch, RUN under HOLD (project rows) | 0 | 0 at every corner | met | runs/2026-12-24-release.md |
| Assist code changed across HOLD, first write of 1 (project rows) | 0 errors, VGND peak within 0.5 mV of the static code | 0 errors; 0.0009 mV (ss_cold) | met | runs/2026-12-24-release.md |
| Power-up, two seeded random sequences of 12 accesses (project rows) | 0 errors | 0 at every corner (power-up), 0 at tt and ss_cold (both sequences) | met | runs/2026-12-24-release.md |
| Testbench template at ff_hot, TEST tied low (project row) | 0 errors | 0 | met | runs/2026-12-24-release.md |
| Model minimum supply against a 10 mV transistor sweep, tt, 27 C, no mismatch (model) | at most 30 mV apart | 23.0 mV (model 523.0 mV, sweep 500.0 mV) | met | runs/2026-12-24-release.md |
| Model yield of a 2 kb instance at 0.7 V, every corner (model, stretch) | at least 99.9 % | 100.0000 % | met | runs/2026-12-24-release.md |
| Model per-bit failure probability at 0.75 V, worst mechanism, tt (model, project row) | at most 3.2e-5 | 1.9e-127 (neighbour flip); 1.2e-20 at ff_hot, the worst corner | met | runs/2026-12-24-release.md |
| Planted fault fault_pulldown (I1's pull-down at half width) against the model's row | the row fails | not caught: 4.9e-71 at 0.75 V (model row); read SNM 126.2 mV, read ratio 175.1 and read access 11.41 ns with the fault | pending | runs/2026-12-24-release.md, runs/2026-12-24-fault-pulldown-rows.md |
| March C- engine against the behavioural model, full passes with injected faults (cocotb), on the RTL and on the macro's gates | 0 failures | 0 of 30 cases on each | met | runs/2026-12-24-release.md |
| March C- engine reset test in Icarus, on the RTL and on the macro's gates | 0 unknown outputs | 0 on each | met | runs/2026-12-24-release.md |
| March C- engine through the stock flow, slow and fast Liberty corners, 5% derate, 9.541 ns | 0 route violations, setup and hold slack at least 0 | 0; 3.631 ns setup, 0.069 ns hold | pending: signoff voids the flow bench, which reads no SPICE netlist; `make bist_flow` in CI gates these figures instead | runs/2026-12-24-release.md |
| March C- engine co-simulated with the transistor macro, first two elements, tt | 0 failures | 0 (32 reads of 0, 0xFF read through the pins before TEST rises) | met | runs/2026-12-24-release.md |

Every bench's settings were checked against a tight reference run of the
same deck (Gear integration, reltol 1e-5, a 10 ps step cap). pair_write's
figures are within 20.1 ps and 2.8 mV of it, read_access's access time within
40 ps, and the pattern's energy within 0.11 %
(runs/2026-12-23-pair-write-cost.md, runs/2026-12-22-macro-cost.md,
runs/2026-12-23-pattern-stop.md).
Each block's shortest bench was also run once at the crossings of the supply
and temperature ranges, with every figure within its rows
(doc/crossings.rst).

## Datasheet

doc/datasheet.rst is the user guide: pins, timing with the read latency and
the clock's high time, operating conditions with the HOLD sequence, the
ASSIST codes, the built-in test, how to simulate the macro in your own
testbench, the results with their sources and margins, the model's failure
curves and the layout. `make datasheet` redraws its curves from the values
of a recorded run (runs/2026-12-24-datasheet/), and `make datasheet_runs`
runs the benches behind them again, in about 53 CPU-minutes
(runs/2026-12-24-datasheet.md).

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
| scripts/ | the noise-margin extractor run after the SNM decks, run_cpu.py, which tables the analysis time of a sign-off folder's runs, bist_netlist.py, which turns the flow's gate netlist into kit subcircuits, and the datasheet's scripts: datasheet_runs.py, which runs the benches behind the curves and records their values, and datasheet.py, which draws the curves |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet with its curves (doc/datasheet/, drawn by `make datasheet`), the design review table, the design notes and the crossing runs |
| runs/ | records of the runs behind the figures |
| tests/ | the project's tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
