# Drawn slice pair, signoff/slice.toml

The slice is now drawn in two variants by layout/slice.py, the even column
(cell `slice`) and the odd column (cell `slice_odd`), and the two are abutted
into the cell `column_pair` (design review, M1). Both select pairs cross every
slice as full-width Metal1 tracks. The odd slice has each tapped select track
and its crossing partner exchanged, and SN, SO and DIN reach the edge that the
pair shares. The runs below are on commit b8f3643 with the working tree's
changes to the layout script, the slice and macro netlists, signoff/slice.toml
and benches/slice_write.sp. ngspice 45 ran one thread a run on the 8-core
machine of this session while other simulations kept several cores busy, so
analysis times can be 50% high.

## Sign-off run

```
make layout
signoff run signoff/slice.toml -j 2
```

The run ended SIGNOFF PASS in 41 s of wall time (77 s of CPU), with
fault_layout caught by LVS of `column_pair`.

| Cell | Size (um) | Area (um2) | DRC | LVS | Wiring (fF) |
|---|---|---|---|---|---|
| slice | 6.86 by 120.52 | 826.77 | 0 errors | match, 119 devices, 50 ports | 212.1 |
| slice_odd | 6.86 by 120.52 | 826.77 | 0 errors | match, 119 devices, 50 ports | 211.0 |
| column_pair | 13.72 by 120.52 | 1653.53 | 0 errors | match, 238 devices, 50 ports | 418.9 |

The slice is 1.76 um taller than before (118.76 um), because the four
crossing tracks add one track pitch (0.44 um) each to the periphery's
channels.

slice_write at 0.75 V on the extracted slices, write of 1 and write of 0, with
the worse direction as the row's figure. No cell lost its start state and no
neighbour flipped (write_errors and odd_write_errors 0 at every corner).

| Corner | Even slice (ns) | Odd slice (ns) | Analysis time (s) |
|---|---|---|---|
| tt | 2.43 / 1.33 | 2.43 / 1.33 | 8.0 |
| ss_cold | 4.62 / 2.61 | 4.61 / 2.61 | 9.6 |
| ff_hot | 1.40 / 0.74 | 1.39 / 0.74 | 8.8 |
| sf_cold | 2.25 / 1.72 | 2.25 / 1.71 | 8.9 |
| fs_hot | 2.45 / 1.08 | 2.44 / 1.08 | 8.9 |

The bench's analysis time is 44 s over the five corners (12 s in the clean-clone CI run of the former deck). The bench now
simulates four slices, and on three alternating pairs of runs at tt
(`signoff sim ... slice_write --corner tt -j 1`) it took 5.2 to 5.9 s against
2.5 to 3.7 s for the former two-slice deck. The even slice's figures are
those of the former deck on the same layout (4.6236 ns against 4.6236 ns at
ss_cold, 2.4321 ns against 2.4320 ns at tt), since the odd slices have their
own buffers and tie cells.

## Abutment of two pairs

Two `column_pair` cells abutted (even, odd, even, odd) were checked once
outside CI, with a throwaway configuration whose schematic holds two
`column_pair` instances on their own DIN, SN and SO. `signoff extract` gave a
match, and `signoff run --only drc` gave 0 errors. The select tracks therefore
run through every pair, and the pair's own nets stop short of the next pair.

## Macro netlisting with the extracted slice

```
signoff sim signoff/ilistor.toml read_access --corner tt --samples 0 -j 1 --out build/sim/layout-ra
```

The run netlisted the extracted slice with its new ports inside the 8
`column_pair` instances, applied the start state on the new node names
(xm.xpair0.xcol0.xc0_q) and gave access_ns 7.71 ns, with 0 start-state
misses, in 144 s of analysis time.

## Not run

Mismatch, the macro's other benches and corners, and the whole-macro pattern
were not run on the new netlists. The abutment of two pairs is not part of
CI.
