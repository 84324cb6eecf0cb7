* ilistor solver settings

* integration and tolerance
* Trapezoidal integration with reltol 1e-4 is what every figure of the macro
* was signed off with. Gear at the same tolerance, before the step pacer
* below, stopped on 'timestep too small' at ss_cold and sf_cold, and reltol
* 2e-4 stopped at ss_cold.
* Plain iteration is skipped, so dynamic gmin stepping finds the operating
* point in about a third of the iterations.
.option method=trap reltol=1e-4 noopiter

* linear solver
* At KLU's default pivot threshold (1e-3), quiet nodes carried about 10 uV of
* numerical noise, which stopped Newton and ended runs on 'timestep too small'.
* A threshold of 0.01 removes the noise at no cost. The 10 uV node tolerance
* saves a few percent of the iterations and moves no edge.
* Trapezoidal integration rang from point to point on stiff quiet nodes once
* the step grew after an access, and at 0.65 V the ringing ended the run the
* same way. A little damping (xmu 0.45, where 0.5 is pure trapezoidal) stops it.
.option klu pivrel=0.01 vntol=1e-5 xmu=0.45

* operating point
* Gmin stepping in steps of 3 rather than 10 takes 14% to 34% fewer
* iterations to the operating point.
.option gminfactor=3

* time step
* A Newton iterate can run away while a cell, latch or flop regenerates, and
* the transistor model then returns NaN. Keep the step at or below 0.15 ns
* through the first 10 ns after each clock edge: cap the whole transient at
* 0.15 ns (tran 0.1n TSTOP 0 0.15n), or add a step pacer as the project's
* benches do, which holds the step there only in windows after each edge.
