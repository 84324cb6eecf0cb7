# Half-selected cell: static read SNM with the full gate

On a write, WL and WLB are asserted on the whole selected row, so a cell of a
half-selected column sees both devices of its transmission gate. The bench
benches/snm_read_full.sp is snm_read with WLB on as well as WL, the bitline
held at the precharge level (VDD) and the column's rails strong, and its
butterfly is extracted by scripts/snm.py as for snm_read. It is a recorded
run, not a CI row.

## Command

The bench was added to a copy of build/schematic.toml (the macro
configuration without the slice's layout key) with one row that asks for 30
samples at 0.75 V and at 0 and 85 C at every corner:

```
signoff sim build/halfsel/schematic.toml snm_read_full --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 30 -j 1 --out build/sim/halfsel-static
```

ngspice 45, one thread, schematic cell and column rails, the fixed seeds of
signoff's samples. All 300 runs finished, and every sample closed both lobes.

## Figures

SNM in mV. Sigma is the sample standard deviation of the 30 samples. The
least sample was sample 6 at every corner and temperature.

| Corner | Temperature (C) | Mean | Sigma | Mean minus 4 sigma | Least sample |
|---|---|---|---|---|---|
| tt | 0 | 86.9 | 10.77 | 43.8 | 60.6 |
| tt | 85 | 89.6 | 9.84 | 50.2 | 65.8 |
| ss_cold | 0 | 86.6 | 11.48 | 40.7 | 58.6 |
| ss_cold | 85 | 95.0 | 10.64 | 52.5 | 69.0 |
| ff_hot | 0 | 86.6 | 10.13 | 46.1 | 62.3 |
| ff_hot | 85 | 80.1 | 9.27 | 43.0 | 58.7 |
| sf_cold | 0 | 44.6 | 11.21 | -0.3 | 17.8 |
| sf_cold | 85 | 51.6 | 10.51 | 9.6 | 27.2 |
| fs_hot | 0 | 120.9 | 9.88 | 81.4 | 95.6 |
| fs_hot | 85 | 116.3 | 9.07 | 80.0 | 93.6 |

The smaller lobe is the one where Q holds 0 in every sample. The lobe where Q
holds 1 has 281 mV or more at mean minus 4 sigma (sf_cold, 85 C). The sf
figures equal those of the design review (M2), which ran the same circuit.

At sf the static figure misses 25 mV at mean minus 4 sigma at both
temperatures. It holds the bitline at VDD for as long as the word line is on.
On a write the half-selected column's bitline floats instead, and the cell
holding 0 discharges it, so the figure that represents the circuit is the
dynamic flip margin of runs/2026-12-23-half-select-dynamic.md.

## CPU

0.19 s of analysis a run on average (0.28 s at most), as ngspice reports it,
plus the model load and the extractor.

## Not run

No supply other than 0.75 V, and no run on the extracted slice (the bench
uses the cell and the column rails as schematics, as snm_read does).
