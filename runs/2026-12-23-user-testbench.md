# Testbench template with the solver include

benches/user_testbench.sp writes 0xA5 to word 5 and 0x5A to word 26, then
reads both back, with kit buffers (sg13g2_buf_1) on every input and output,
spice/ilistor_solver.inc for the solver settings and a 0.15 ns step cap on
the whole transient in place of the step pacer. It was run with
`signoff sim` on commit b8f3643 plus the new include and deck, in a separate
work tree, with the schematic slice (the configuration without the slice's
layout key), one thread, no mismatch.

| Corner | VDD | Read errors | Analysis time |
|---|---|---|---|
| ff_hot | 1.32 V | 0 | 130.4 s |
| ss_cold | 0.75 V | 0 | 105.2 s |

Both reads returned full-rail data (Q within 4 uV of its rail at the sample
points, 128 ns and 169 ns). The extracted slice was not used in these two
runs; CI runs the template at ff_hot with the extracted slice
(user_testbench_errors). tt and the skewed corners were not run.
