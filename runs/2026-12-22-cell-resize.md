# Cell resize for the neighbour flip margin and standby leakage

## Nominal pair_write, bit-cell variants

The pair_write deck of commit 1058798 (WLB on writes only, per-neighbour
flip level from a forced-rail sweep) was run without mismatch by ngspice 45,
one thread, with the bit cell's sizes replaced in the netlist that signoff
writes (build/me/var/variant.py, a scratch script outside the project).
Sizes are W/L in um; the first column names the change from the cell of the
first landing (gate 0.40/0.40, MP1 0.40/0.13, MN2 0.40/0.30, MP2 0.80/0.20).

| Variant | Corner | write1_ns | write0_ns | write_slack_ns | neighbour_q_margin_mv |
|---|---|---|---|---|---|
| first landing, WLB on writes | fs_hot | 2.35 | 0.92 | 4.18 | 60.7 |
| MTP 0.80, MP1 0.40/0.30 | fs_hot | 1.71 | 0.86 | 4.85 | 63.1 |
| MTP 0.80, MP1 0.40/0.30, MN2 0.80/0.13, MP2 1.60/0.20 (kept) | fs_hot | 2.26 | 0.87 | 4.31 | 95.9 |
| the same with MTP 1.20 | fs_hot | 1.92 | 0.90 | 4.64 | 100.0 |
| the kept cell with MTP 0.40 | fs_hot | 3.35 | 0.84 | 3.14 | 91.2 |
| MTP 0.60, MN2 0.60/0.13, others as kept | fs_hot | 2.62 | 0.84 | 3.91 | 91.6 |
| kept | ss_cold | 4.17 | 2.53 | 4.07 | 145 |
| the kept cell with MTP 0.40 | ss_cold | 6.96 | 2.40 | 1.14 | 135 |

In every variant the least margin was the lone neighbour of a column written
with 1 (xc row 1). The neighbours holding 1 kept about 280 mV.

## DC rows with the kept cell

`signoff sim signoff/ilistor.toml snm_read snm_hold bitline_current -j 3` on
commit 1058798, 30 samples at each corner and temperature, schematic.

| Row | Worst mean | Worst spread | Where |
|---|---|---|---|
| read_snm | 199.1 mV | 0.042 | fs_hot, 85 C (mean); fs_hot, 0 C (spread) |
| hold_snm | 210.1 mV | 0.026 | ff_hot, 85 C; fs_hot, 85 C |
| read_ratio | 442 | 0.098 | ff_hot, 85 C; fs_hot, 0 C |

## Standby

`signoff sim signoff/ilistor.toml standby -j 1` on commit 1058798, ff_hot,
0.6 V, schematic: 1.283 uA with every cell at 0 and 1.057 uA with every cell
at 1, no cell changed, 150 s of CPU.

## Leakage of the kit's devices

An operating point of single devices, mos_ff, 85 C, 0.6 V across the off
device, 1 um wide: NMOS 1.10, 3.34, 6.37, 8.86 and 8.60 nA at L = 0.13,
0.20, 0.30, 0.50 and 1.00 um; PMOS 2.46, 0.84, 0.50 and 0.32 nA at L = 0.13,
0.20, 0.30 and 0.50 um.
