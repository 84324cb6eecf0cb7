* ilistor read access: clock to latched data for a 0 and a 1, worst backgrounds
* Written by benches/make_decks.py; edit that script, not this deck.
* Row 0 holds the opposite of rows 1 to 15 in every column.

.include ../spice/ilistor.sp
.include include/macro_pins.inc
.include include/read_access_stimulus.inc
.include include/read_access_state.inc

* solver settings, with the reason for each, shared with a user's testbench
.include ../spice/ilistor_solver.inc

* supplies
* The pin drivers have their own supply, so the macro's energy is taken alone.
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* macro
xm clk a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 we
+ q0 q1 q2 q3 q4 q5 q6 q7 hold assist0 assist1
+ test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo
+ vdd 0 ilistor_core

.control
* The state file saves RUN and the cells.
save vdd vdd#branch q0 q1 q2 q3 q4 q5 q6 q7
tran 0.5n 260n 0 2n
.include include/read_access_checks.inc
print start_errors
print access_ns
print read_energy_pj
rusage time
.endc
.end
