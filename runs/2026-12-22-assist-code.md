# Assist code against write time and droop (pair_write, nominal)

The pair_write deck of this commit was run without mismatch (models mos_tt at
27 C and mos_ss at 0 C, 0.75 V, ngspice 45, one thread), once for each assist
code by changing `.param assist`. Write times run from WL 50% to the crossing
of Q and QB. The peak VGND is that of the column written with 1 over 15
neighbours at 0, and the low VVDD that of the column written with 0 over 15
neighbours at 1. Code 2 was not run.

| Corner | Code | write1_ns | write0_ns | peak VGND (V) | low VVDD (V) | neighbour_q_margin_mv |
|---|---|---|---|---|---|---|
| tt, 27 C | 0 | 2.57 | 1.20 | 0.191 | 0.673 | 101.0 |
| tt, 27 C | 1 | 2.40 | 1.19 | 0.196 | 0.672 | 91.7 |
| tt, 27 C | 3 | 2.19 | 1.18 | 0.206 | 0.666 | 71.5 |
| ss, 0 C | 0 | 5.37 | 2.14 | 0.181 | 0.672 | 133.2 |
| ss, 0 C | 1 | 4.77 | 2.12 | 0.188 | 0.670 | 121.6 |
| ss, 0 C | 3 | 4.05 | 2.09 | 0.205 | 0.663 | 97.0 |

Code 0 to code 3 shortens the write of 1 by 15% at tt and 25% at ss, 0 C,
and deepens the VGND droop by 15 to 24 mV, at the cost of 30 to 36 mV of
neighbour flip margin. The write of 0 moves little, because the header side
droops less.
