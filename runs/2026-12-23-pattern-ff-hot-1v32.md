# Whole-macro pattern at ff_hot and 1.32 V under Gear integration

`signoff sim signoff/ilistor.toml macro_pattern --corner ff_hot -j 1 --out
build/sim/pat_ff132` on commit 7d33aa1, whose pattern deck is that of
runs/2026-12-22-pattern-gear.md (Gear integration, KLU at a pivot threshold
of 0.01, vntol 1e-5, a 2 ns step cap), at the corner's own supply of 1.32 V
and 85 C, the point at which the row function_corners runs there.

The run stopped on 'Timestep too small' at 2492.2 ns, during the reads,
naming node xb_clk.net1, after 2147 s of analysis time on a machine that ran six
other simulations. The deck's checks then printed errors = 0 and
energy_pj = 2.394 from the partial waveforms, which signoff does not take as
a figure, since ngspice reported the stop.
