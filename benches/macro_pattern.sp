* ilistor whole-macro pattern: 32 writes, hold at 0.6 V, 32 reads
* Written by benches/make_decks.py; edit that script, not this deck.
* Every cell starts at the opposite of the data written over it.

.include ../spice/ilistor.sp
.include include/macro_pins.inc
.include include/macro_pattern_stimulus.inc
.include include/macro_pattern_state.inc
.include include/macro_pattern_pacing.inc

* solver
* At KLU's default pivot threshold (1e-3), quiet nodes carried about 10 uV of
* numerical noise, which stopped Newton and ended runs on 'timestep too small'.
* A threshold of 0.01 removes the noise at no cost. The 10 uV node tolerance
* saves a few percent of the iterations and moves no edge.
* Trapezoidal integration rang from point to point on stiff quiet nodes once
* the step grew after an access, and at 0.65 V the ringing ended the run the
* same way. A little damping (xmu 0.45, where 0.5 is pure trapezoidal) stops it.
.option klu pivrel=0.01 vntol=1e-5 xmu=0.45
* Gmin stepping in steps of 3 rather than 10 takes 14% to 34% fewer
* iterations to the operating point.
.option gminfactor=3

* supplies
* The pin drivers have their own supply, so the macro's energy is taken alone.
vdd vdd 0 pwl(0 {vdd} 1280n {vdd} 1290n 0.6 1380n 0.6 1390n {vdd})
vdrv vdrv 0 pwl(0 {vdd} 1280n {vdd} 1290n 0.6 1380n 0.6 1390n {vdd})

* macro
xm clk a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 we
+ q0 q1 q2 q3 q4 q5 q6 q7 hold assist0 assist1
+ test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo
+ vdd 0 ilistor

.control
* The state file saves RUN and the cells.
save vdd vdd#branch q0 q1 q2 q3 q4 q5 q6 q7
tran 0.5n 2700n 0 2n
.include include/macro_pattern_checks.inc
print start_errors
print read_errors cell_errors errors
print energy_pj
rusage time
.endc
.end
