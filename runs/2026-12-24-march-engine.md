# March C- engine: logic benches, stock flow, standby and co-simulation

These runs were made on the working tree of issue 15 on top of commit
abf11c9, one bench at a time, on this 8-core machine. The ngspice runs were
started with `signoff sim`, one thread each, no mismatch, and signoff
reported each as a run on the schematic ("Not a sign-off"); the clean-clone
CI run that follows the commit repeats every row with the extracted slice.

## Logic benches

| Bench | Command | Figure | CPU |
|---|---|---|---|
| bist_bench | python3 bist/bench.py | failures = 0 (30 cocotb cases, each a full March C- pass of 640 operations against bist/macro_model.py); rtl_failures 0, gates_failures 0 | 9.0 s |
| bist_reset | python3 bist/reset.py | unknown_outputs = 0; rtl_unknown_outputs 0, gates_unknown_outputs 0 | 0.3 s |

Both benches run on the RTL and on the gates: the engine's subcircuit in
$SIGNOFF_NETLIST (spice/march_bist.sp when run by hand) turned back into
Verilog of kit cells by scripts/bist_netlist.py and simulated with the kit's
cell models. `signoff sim` of both gave the figures above. With unknown
bits on Q while the engine ran, the reset test on the gates counted 3,124
unknown outputs (FAIL and FAIL_ADDR only) and the RTL 0; see the design
notes.

The cocotb cases include stuck-at, transition, coupling and address-decoder
faults, the fault that only the last r0 of word 31 sees (FAIL_ADDR = 31) and
an early-compare case in which the model's read data would pass a compare one
edge early. The planted fault tests/faults/march_down_upward.patch (the down
elements run upward) made the cocotb bench print failures = 8 when it was
applied to a copy.

An Icarus testbench outside the project (written for this record and not
committed) counted the edges: with TEST raised in a low phase, DONE rose at
the 641st rising edge after the first edge that saw TEST high.

## Stock flow and clock period

`python3 flow/bench.py` was run twice, into build/flow and /tmp/flow2.

| Figure | Value |
|---|---|
| Inverter chain stage delay, ss, 0 C, 0.75 V | 175.05 ps |
| Inverter chain stage delay, ss, 125 C, 1.08 V | 41.76 ps |
| delay_ratio | 4.1923 |
| period_ns (40 ns / delay_ratio) | 9.541 |
| route_violations | 0 |
| setup_slack_ns (worst of slow and fast, 5% derate) | 3.6314 |
| hold_slack_ns (worst of slow and fast, 5% derate) | 0.0692 |
| cells in 6_final.v | 155 (27 sg13g2_dfrbpq_1) |
| wall time | 122 s and 110 s |
| CPU in the tools | 167 s and 149 s |

Both runs gave the same figures and the same spice/march_bist.sp (diff
empty), so the committed netlist can be compared with a fresh run.

## Engine leakage

From the kit's Liberty, the 155 cells leak 137.5 nW at 1.08 V and 125 C on
the slow corner (sg13g2_dfrbpq_1: 2.38 nW), 67.9 nW at 1.32 V and -40 C on
the fast corner and 30.6 nW at 1.20 V and 25 C on the typical one. The kit
has no Liberty at 0.6 V or on the ff corner at 85 C, so this was only a
guide. The standby bench measured the engine in place:

| Bench | Corner | Figures | Analysis time |
|---|---|---|---|
| standby, two macros each with the engine, HOLD high, TEST low | ff_hot, 0.6 V | istandby_ua 1.9688 (all 0), 1.7431 (all 1), changed 0, start_errors 0 | 152.0 s |

Before the engine's gates were added, the same bench gave 1.2856 uA
(runs/2026-12-23-ci-issue14.md), so the engine draws about 0.683 uA and
leaves 31 nA under the 2 uA limit.

## Testbench template

user_testbench now holds the top level ilistor with the engine, TEST tied
low. At ff_hot and 1.32 V it gave errors = 0 in 197.7 s of analysis,
against 130.4 s before the engine (runs/2026-12-23-user-testbench.md).

## Co-simulation

benches/make_cosim.py writes cosim_march: the engine compiled by Icarus in
d_cosim, its TA, TD and TWE through kit buffers into ilistor_core, TEST
through a kit buffer, every cell started at 1 and a 26 ns clock. A short
version of the deck (`make_cosim.py --short`, 6 clock edges, 144 ns) was
run first at tt:

| Run | Figures | Analysis time |
|---|---|---|
| short, 6 edges | pin_q0 to pin_q7 = 0.75 V (0xFF read through the pins before TEST rises), start_errors 0, w0_errors 0, fail_end 0, failures 0 | 135.7 s |
| whole, up(w0) and up(r0,w1), 98 clock edges, 2,536 ns | pin_read_bits 0 (each Q at 0.75 V), start_errors 0, r0_reads 32, r0_errors 0, fail_end 0, failures 0 | 2,580.8 s (43.1 minutes of wall and CPU) |

The first short run voided, because the deck's checks read the vector vdd,
which the deck did not save; vdd is now saved.

The whole run costs 26.3 s of analysis a clock period, as the pattern
benches do. The bench's minutes are set to 70, about 1.6 times the measured
run, because CI runs it beside seven other simulations.
