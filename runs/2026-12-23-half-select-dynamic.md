# Half-selected cells: dynamic flip margin in pair_write

pair_write writes row 0 of columns xa to xd, and row 0 of their partners xah
(holding 0) and xbh (holding 1) is half-selected: WL0 and WLB0 are on, while
the partners' precharge, write driver and mux leg are off, so their bitlines
float. The deck now prints half_select_q_margin_mv, the least over these two
cells of the flip level less the peak Q (the reverse for a held 1) during the
write window. The flip level is found, as for the neighbours, from the
restoring current in the slow forcing transient, here with the column's own
rails, which do not droop. The deck also loads its row's lines with the wire
of the 10 columns that the bench leaves out plus a 5 um lead-in (73.6 um,
14.72 fF), and LAT drives 8 read latches and 114.8 um of wire (22.95 fF).

## Command

The new rows were added to a copy of build/schematic.toml (schematic slice),
and each corner was run in turn, two samples at a time:

```
signoff sim build/halfsel/schematic.toml pair_write --corner CORNER --at vdd=0.75 --samples 30 -j 2 --out build/sim/halfsel-dynamic-CORNER
```

ngspice 45, one thread a run, the fixed seeds of signoff's samples, 0.75 V,
on a machine shared with other simulations.

## Figures

Sigma is the sample standard deviation of the samples. The ss_cold column
leaves out sample 18, whose operating point failed (see below), so it has 29
samples.

| Figure | tt | ss_cold (29) | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| half_select_q_margin_mv mean | 340.0 | 338.4 | 333.9 | 314.0 | 320.5 |
| half_select_q_margin_mv sigma | 6.27 | 6.60 | 6.14 | 6.72 | 6.99 |
| half_select_q_margin_mv mean minus 4 sigma | 315.0 | 312.0 | 309.3 | 287.1 | 292.6 |
| peak Q of xah0, largest (mV) | 46.3 | 36.4 | 60.1 | 42.0 | 53.2 |
| neighbour_q_margin_mv mean, mean minus 4 sigma | 148.2, 113.4 | 161.9, 128.6 | 131.5, 97.0 | 186.9, 149.6 | 99.2, 65.3 |
| neighbour_margin_mv mean, mean minus 4 sigma | 515.0, 490.5 | 520.0, 497.9 | 504.0, 480.0 | 534.4, 510.7 | 494.8, 471.0 |
| write_ns mean, sigma, mean plus 4 sigma | 2.176, 0.129, 2.693 | 4.203, 0.266, 5.267 | 1.245, 0.067, 1.514 | 1.928, 0.122, 2.417 | 2.240, 0.129, 2.755 |
| write_slack_ns mean, mean minus 4 sigma | 3.525, 2.943 | 3.868, 2.652 | 3.468, 2.949 | 3.237, 2.683 | 4.293, 3.654 |
| read_slack_ns mean, mean minus 4 sigma | 3.502, 2.844 | 3.942, 2.540 | 3.521, 2.954 | 2.455, 1.583 | 4.760, 4.134 |
| lat_width_ns least | 3.826 | 5.063 | 3.215 | 3.461 | 4.415 |
| lat_peak_pct least | 101.67 | 102.28 | 100.88 | 102.06 | 101.04 |
| flips, write_errors, read_errors, start_errors | 0 | 0 (sample 18 left out) | 0 | 0 | 0 |

The least of the two half-selected cells is xbh0, the cell holding 1, in
every sample: its Q stays within about 20 mV of VDD and its flip level is
near 0.4 V. The cell holding 0 rose by 60 mV at most (ff_hot) against its
flip level of 0.356 V or more, because it discharges its floating bitline. At
every corner the mean minus 4 sigma of the dynamic figure is above 287 mV,
against the 25 mV held, where the static full-gate SNM with the bitline held
at VDD gives -0.3 mV at sf, 0 C (runs/2026-12-23-half-select-static.md).

## Operating-point failure at ss_cold sample 18

In ss_cold sample 18, dynamic gmin, true gmin and source stepping all failed
and ngspice fell back to the transient operating point, which dropped the
start states (start_errors 57, flips 55). The same sample run without the 8
latches converged, and with the latches' outputs given a start state
(`.ic v(lqN)=0`) it converged too, with start_errors 0,
half_select_q_margin_mv 333.1 and neighbour_q_margin_mv 163.3. The deck now
sets those start states. The fixed deck was run on ss_cold sample 18 alone
(composed from the run folder and run with `ngspice -b run.sp`), and a rerun
of ss_cold samples 1 to 30 was stopped after 4 samples at the time limit.
The four other corners ran the deck without the latches' start states.

## CPU

| Run | CPU (user and system, whole signoff sim) | CPU a sample |
|---|---|---|
| sf_cold, 30 samples | 618.7 s | 20.6 s |
| fs_hot, 30 samples | 607.1 s | 20.2 s |
| ss_cold, 30 samples (sample 18 took 84 s) | 801.4 s | 26.7 s |
| tt, 30 samples | 760.6 s | 25.4 s |
| ff_hot, 30 samples | 683.3 s | 22.8 s |

The former deck took 90.5 s of CPU for sf_cold samples 1 to 4
(`signoff sim build/schematic.toml pair_write --corner sf_cold --samples 4 -j 1
--out build/sim/halfsel-before`), 22.6 s a sample, and the new deck 74.8 s
(build/sim/halfsel-after), 18.7 s a sample, under different loads. The
difference is within this machine's scatter, so the change adds no
measurable cost. ss_cold sample 18 with the latches' start states took
21.7 s.

## Not run

No run on the extracted slice, since the slice is being redrawn. The
schematic slice carries no wire, so WL, WLB, PREB and the select lines lack
the six instantiated slices' share, and the bitlines lack their wire, which
adds charge for a half-selected cell holding 0 to take up. No full 30-sample
rerun of any corner with the latches' start states, and no supply other than
0.75 V.
