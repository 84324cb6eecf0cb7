* ilistor whole-macro pattern: 32 writes, hold at 0.6 V, 32 reads
* Written by benches/make_decks.py; edit that script, not this deck.
* Every cell starts at the opposite of the data written over it.

.include ../spice/ilistor.sp
.include include/macro_pins.inc
.include include/macro_pattern_stimulus.inc
.include include/macro_pattern_state.inc
.include include/macro_pattern_pacing.inc

* solver settings, with the reason for each, shared with a user's testbench
.include ../spice/ilistor_solver.inc

* supplies
* The pin drivers have their own supply, so the macro's energy is taken alone.
vdd vdd 0 pwl(0 {vdd} 1280n {vdd} 1290n 0.6 1380n 0.6 1390n {vdd})
vdrv vdrv 0 pwl(0 {vdd} 1280n {vdd} 1290n 0.6 1380n 0.6 1390n {vdd})

* macro
xm clk a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 we
+ q0 q1 q2 q3 q4 q5 q6 q7 hold assist0 assist1
+ test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo
+ vdd 0 ilistor_core

.control
* The state file saves RUN and the cells.
save vdd vdd#branch q0 q1 q2 q3 q4 q5 q6 q7
tran 0.5n 2700n 0 2n
.include include/macro_pattern_checks.inc
print start_errors
print read_errors cell_errors errors
print held_runs
print energy_pj
rusage time
.endc
.end
