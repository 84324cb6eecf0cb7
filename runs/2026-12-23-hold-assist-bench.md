# A new assist code across a hold (assist_hold)

benches/assist_hold.sp writes 1 over 0 into row 0 of one slice, with its 15
neighbours at 0, on the first clock edge after HOLD. Five column sets share the
clock, HOLD and write inputs (kit buffers) and each has its own control block,
pulse generator and slice. Sets a and d change ASSIST while HOLD is high (1 to
2 and 2 to 1), 5 ns before HOLD falls and 10 ns before the edge. Sets b, e and
c hold codes 2, 1 and 3 from the start. The assist lines carry 15 more
columns' legs as lumped devices of the same gate area. The runs used the
schematic slice, ngspice 45 on one thread, on the shared 8-core machine:

```
signoff sim build/hc/ah.toml assist_hold --corner CORNER -j 1 --out build/sim/hc-ah3-CORNER
```

build/hc/ah.toml is build/schematic.toml with the assist_hold bench added.
The excess figures are the changed set's VGND peak less the static set's, in
the same run and so on the same time points. assist_hold_errors counts a
written cell that did not take 1, a neighbour that left 0, a static droop
under 50 mV, and an assist line of sets a and d not yet at the new code at the
clock edge.

| Corner | Peak VGND, code 2 and code 1 (mV) | Excess, 1 to 2 (mV) | Excess, 2 to 1 (mV) | Code 3 over code 2 (mV) | assist_hold_errors | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 168.6, 164.1 | 0.000 | 0.000 | 11.0 | 0 | 41.7 |
| ss_cold | 201.1, 199.1 | -0.005 | 0.000 | 4.7 | 0 | 41.5 |
| ff_hot (1.32 V) | 386.5, 385.5 | 0.000 | -0.001 | -0.01 | 0 | 49.5 |
| sf_cold | 170.2, 168.7 | -0.004 | 0.000 | 6.5 | 0 | 60.3 |
| fs_hot | 216.8, 213.3 | 0.000 | 0.000 | 1.6 | 0 | 59.6 |

The deck then takes the larger size of the two excesses as assist_excess_mv
(so that a row with a lone maximum never sees a negative figure). That last
version was run once at fs_hot (build/sim/hc-ah4-fs_hot): assist_excess_mv =
7.1e-7 mV, code3_excess_mv = 1.61 mV, assist_hold_errors = 0, 57.1 s.

## The former control block

The same deck at fs_hot with the control block of commit b8f3643, whose
assist flops clock on CLKG (build/hc/ah_old.toml), gave assist_hold_errors = 4:
at the first edge, set a's lines still stood at code 3 (AS0 and AS1 high) and
set d's at the code they powered up in. Its excesses were 0.013 mV (1 to 2)
and 0.019 mV (2 to 1), because in this bench the flopped lines settle about
1.6 ns after the edge, before the droop peaks about 4.7 ns after it. The peak
figure alone therefore does not separate the two designs here, and the line
check of assist_hold_errors and control_path's assist_errors do. control_path
with the former block at tt gave assist_errors = 8 (58.3 s).

Not run: the extracted slice, whose assist wires the review's 4.68 ns figure
includes, the other codes (0 and 3 as targets), and mismatch.
