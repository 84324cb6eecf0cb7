# HOLD gate, stray pulses and the assist latch (control_path, wl_timing, power_up)

The control block now takes the assist code in a latch that is transparent
while HOLD is high (design review M3 and M4). control_path, wl_timing and
power_up of this working tree were run once at each corner with the schematic
slice, ngspice 45 on one thread, on the 8-core machine of this session while
other work kept most of its cores busy:

```
signoff sim build/schematic.toml BENCH --corner CORNER -j 1 --out build/sim/hc-...
```

Each corner runs at its own supply (ff_hot at 1.32 V, the others at 0.75 V).
CPU is ngspice's total analysis time, and the whole signoff call took 1 to
6 s more.

## control_path

ASSIST now moves from code 2 to code 1 while HOLD is high (90 ns) and back to
code 2 with HOLD low (161 ns). assist_errors counts the four assist lines away
from code 2 at 50 ns, from code 1 at 110 ns and at 190 ns (held), and from
code 2 at 214 ns, after HOLD has risen again. as_delay_ns runs from the
buffered ASSIST0 pin to the slowest line while HOLD is high.

| Corner | held_edges | wsel_glitch | assist_errors | flop, mux, latch errors | as_delay_ns | clk_to_out_ns | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0, 0, 0 | 2.00 | 1.07 | 46.7 |
| ss_cold | 0 | 0 | 0 | 0, 0, 0 | 3.36 | 1.77 | 46.6 |
| ff_hot | 0 | 0 | 0 | 0, 0, 0 | 0.40 | 0.21 | 55.8 |
| sf_cold | 0 | 0 | 0 | 0, 0, 0 | 2.44 | 1.19 | 52.3 |
| fs_hot | 0 | 0 | 0 | 0, 0, 0 | 1.61 | 0.97 | 52.6 |

## wl_timing

stray_pulses now also counts a missing WCOL or WLB pulse on the write and a
missing LAT pulse on the read, since a max or min over a window outside the run
reads 0 in ngspice 45 without an error (checked on a copy of the deck with the
window moved past the end).

| Corner | stray_pulses | wrong_rows | LAT peak on the write (mV) | WCOL peak on the read (mV) | WLB low on the read (V) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0.41 | 1.74 | 0.749 | 12.2 |
| ss_cold | 0 | 0 | 0.25 | 1.53 | 0.749 | 9.9 |
| ff_hot | 0 | 0 | 0.90 | 7.94 | 1.317 | 12.2 |
| sf_cold | 0 | 0 | 0.30 | 2.40 | 0.749 | 9.3 |
| fs_hot | 0 | 0 | 0.30 | 1.73 | 0.749 | 12.2 |

## power_up

power_up_errors now also counts an assist line away from the pins' code 1
(ASSIST0 high, ASSIST1 low) at the end, 50 ns after HOLD fell with CLK low.

| Corner | power_up_errors | AS0, AS1, ASB0, ASB1 at the end (V) | CPU (s) |
|---|---|---|---|
| tt | 0 | 0.75, 0.000, 0.000, 0.75 | 28.3 |
| ss_cold | 0 | 0.75, 0.000, 0.000, 0.75 | 26.1 |
| ff_hot | 0 | 1.32, 0.000, 0.000, 1.32 | 20.5 |
| sf_cold | 0 | 0.75, 0.000, 0.000, 0.75 | 24.5 |
| fs_hot | 0 | 0.75, 0.000, 0.000, 0.75 | 23.3 |

Not run: the extracted slice (the slice is being redrawn), the planted
faults, and standby, whose control block now has the latch in place of two
flops.
