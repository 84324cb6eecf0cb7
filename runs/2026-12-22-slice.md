# Drawn slice, signoff/slice.toml

`make layout && signoff run signoff/slice.toml -j 2` on commit 912320e (the
cell of runs/2026-12-22-cell-resize.md) ended SIGNOFF PASS in 17 s of wall
time: DRC 0 errors, LVS match (119 devices, 46 ports), extraction with
capacitance only (201.4 fF of wiring), fault_layout caught by LVS, area
814.69 um2 (6.86 um by 118.76 um).

slice_write at 0.75 V, extracted, write of 1 / write of 0 (ns), with the
worse direction as the row's figure: tt 2.41 / 1.30, ss_cold 4.58 / 2.56,
ff_hot 1.38 / 0.73, sf_cold 2.22 / 1.68, fs_hot 2.43 / 1.05. No cell lost its
start state and no neighbour flipped. The wiring of the drawn slice against
the schematic's former estimates: BL 19.6 fF (12), VVDD 21.3 fF (10), VGND
23.3 fF (10), SN 2.0 fF (3).
