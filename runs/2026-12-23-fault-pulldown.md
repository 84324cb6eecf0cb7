# Planted fault fault_pulldown through the model

tests/faults/pulldown_half_width.patch draws I1's pull-down at 0.675 um in
place of 1.35 um. A copy of the project with the patch applied was drawn
(`make layout`) and extracted (`signoff extract signoff/slice.toml slice`),
and the extracted slice replaced the one in a tt netlist of the model bench's
cells. model/margins.py (50 samples and seed 0, five conditions),
model/timing.py (the seven timing transients and the sweep) and
model/ilistor.py then ran on it directly, outside signoff, with the tt slopes
fitted from the same run. This is the content of the fault's own rerun of the
model bench at tt; signoff's fault run in CI was not made before this record.

| Figure at tt | Without the fault | With the fault |
|---|---|---|
| half-selected margin at 0.75 V, mu and sigma | 331.2, 8.01 mV | 272.8, 14.04 mV |
| neighbour margin at 0.75 V, mu and sigma | 137.8, 5.75 mV | 147.0, 8.27 mV |
| read at 0.75 V: sense time, mu and sigma of the margin | 1.977 ns; 6.771, 0.145 ns | 2.343 ns; 6.355, 0.226 ns |
| write of 1 at 0.75 V: write time | 2.303 ns | 1.681 ns |
| p_worst_0v75 (worst mechanism) | 1.926e-127 (neighbour) | 4.905e-71 (neighbour) |
| vmin_model_mv (limiting nominal margin) | 523.0 (write of 0) | 532.0 (read) |
| vmin_sweep_mv | 500.0 | 530.0 (reads of 0 wrong at the latch at 0.50 to 0.52 V) |
| vmin_error_mv | 23.0 | 2.0 |

The fault moves the minimum supply by about 30 mV in both the model and the
transistor sweep, and the read becomes the limit in both. It does not fail
the project's row model_failure_0v75: every mechanism stays at least
17.8 sigma from failure at 0.75 V, so the worst per-bit probability is
4.9e-71 against the limit of 3.2e-5. The fault is kept in
signoff/ilistor.toml and listed in signoff/pending as not caught.
