* ilistor standby: macro current with HOLD asserted, array all 0 and all 1
* Written by benches/make_decks.py; edit that script, not this deck.

.include ../spice/ilistor.sp
.include include/standby_state.inc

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

* supplies, one for each macro
vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 {vdd}
vdrv vdrv 0 {vdd}

* pins: clock low, HOLD high, every other input low
xtie_hi hold vdrv 0 sg13g2_tiehi
xtie_lo low vdrv 0 sg13g2_tielo

* macros
xm0 low low low low low low low low low low low low low low low
+ q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q0_7 hold low low
+ low low low low low low low low low low low low low low low vdd0 0 ilistor
xm1 low low low low low low low low low low low low low low low
+ q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 hold low low
+ low low low low low low low low low low low low low low low vdd1 0 ilistor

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
