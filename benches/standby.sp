* ilistor standby: macro current with HOLD asserted, array all 0 and all 1
* Written by benches/make_decks.py; edit that script, not this deck.

.include ../spice/ilistor.sp
.include include/standby_state.inc

* solver settings, with the reason for each, shared with a user's testbench
.include ../spice/ilistor_solver.inc

* supplies, one for each macro
vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 {vdd}
vdrv vdrv 0 {vdd}

* pins: clock low, HOLD high, TEST low to hold the engine in reset, every other input low
xtie_hi hold vdrv 0 sg13g2_tiehi
xtie_lo low vdrv 0 sg13g2_tielo

* macros
xm0 low low low low low low low low low low low low low low low
+ q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q0_7 hold low low low
+ done0 fail0 fail_addr0_0 fail_addr1_0 fail_addr2_0 fail_addr3_0 fail_addr4_0 vdd0 0 ilistor
xm1 low low low low low low low low low low low low low low low
+ q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 hold low low low
+ done1 fail1 fail_addr0_1 fail_addr1_1 fail_addr2_1 fail_addr3_1 fail_addr4_1 vdd1 0 ilistor

.control
* The state file saves RUN and the cells.
save vdd0#branch vdd1#branch vdrv
tran 1n 200n
.include include/standby_checks.inc
print start_errors
print current0 current1 istandby_ua changed
rusage time
.endc
.end
