* ilistor power-up with CLK low and HOLD high

.include ../spice/ilistor.sp

* solver
* Every cell, alike without mismatch, ramps up at its metastable point and
* all of them resolve together near the end of the ramp. At ss_cold the
* Newton iterations there never met the 1 uV node tolerance and the run
* stopped on 'timestep too small', so the tolerance is 10 uV. Gear integration
* stopped there even so, and trapezoidal does not. The macro's solver include
* sets that tolerance with the rest of its settings.
.include ../spice/ilistor_solver.inc

* supplies
* The pin drivers ramp with the macro, so that no pin rises above its supply.
.param ramp=200n settle=100n wait=50n
.param t_hold={ramp+settle} t_end={ramp+settle+wait}
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vdrv vdrv 0 pwl(0 0 {ramp} {vdd})

* input drivers, kit buffers fed by sources with real edges
xb_clk clk clk_in vdrv 0 sg13g2_buf_1
xb_a0 a0 a0_in vdrv 0 sg13g2_buf_1
xb_a1 a1 a1_in vdrv 0 sg13g2_buf_1
xb_a2 a2 a2_in vdrv 0 sg13g2_buf_1
xb_a3 a3 a3_in vdrv 0 sg13g2_buf_1
xb_a4 a4 a4_in vdrv 0 sg13g2_buf_1
xb_d0 d0 d0_in vdrv 0 sg13g2_buf_1
xb_d1 d1 d1_in vdrv 0 sg13g2_buf_1
xb_d2 d2 d2_in vdrv 0 sg13g2_buf_1
xb_d3 d3 d3_in vdrv 0 sg13g2_buf_1
xb_d4 d4 d4_in vdrv 0 sg13g2_buf_1
xb_d5 d5 d5_in vdrv 0 sg13g2_buf_1
xb_d6 d6 d6_in vdrv 0 sg13g2_buf_1
xb_d7 d7 d7_in vdrv 0 sg13g2_buf_1
xb_we we we_in vdrv 0 sg13g2_buf_1
xb_hold hold hold_in vdrv 0 sg13g2_buf_1
xb_assist0 assist0 assist0_in vdrv 0 sg13g2_buf_1
xb_assist1 assist1 assist1_in vdrv 0 sg13g2_buf_1

* test side held off until the March C- engine drives it
xtie_lo test_lo vdrv 0 sg13g2_tielo

* outputs, a kit buffer and 10 fF of wire each
xl_q0 q0_load q0 vdrv 0 sg13g2_buf_1
xcq0 q0 0 cparasitic c=10f
xl_q1 q1_load q1 vdrv 0 sg13g2_buf_1
xcq1 q1 0 cparasitic c=10f
xl_q2 q2_load q2 vdrv 0 sg13g2_buf_1
xcq2 q2 0 cparasitic c=10f
xl_q3 q3_load q3 vdrv 0 sg13g2_buf_1
xcq3 q3 0 cparasitic c=10f
xl_q4 q4_load q4 vdrv 0 sg13g2_buf_1
xcq4 q4 0 cparasitic c=10f
xl_q5 q5_load q5 vdrv 0 sg13g2_buf_1
xcq5 q5 0 cparasitic c=10f
xl_q6 q6_load q6 vdrv 0 sg13g2_buf_1
xcq6 q6 0 cparasitic c=10f
xl_q7 q7_load q7 vdrv 0 sg13g2_buf_1
xcq7 q7 0 cparasitic c=10f

* stimulus
* CLK stays low throughout. HOLD follows the supply up, stays high while it
* settles and falls in the low phase, and no edge follows.
v_clk clk_in 0 0
v_hold hold_in 0 pwl(0 0 {ramp} {vdd} {t_hold} {vdd} {t_hold+0.1n} 0)
v_a0 a0_in 0 0
v_a1 a1_in 0 0
v_a2 a2_in 0 0
v_a3 a3_in 0 0
v_a4 a4_in 0 0
v_d0 d0_in 0 0
v_d1 d1_in 0 0
v_d2 d2_in 0 0
v_d3 d3_in 0 0
v_d4 d4_in 0 0
v_d5 d5_in 0 0
v_d6 d6_in 0 0
v_d7 d7_in 0 0
v_we we_in 0 0
v_assist0 assist0_in 0 pwl(0 0 {ramp} {vdd})
v_assist1 assist1_in 0 0

* macro
xm clk a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 we
+ q0 q1 q2 q3 q4 q5 q6 q7 hold assist0 assist1
+ test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo
+ vdd 0 ilistor_core

.save v(xm.wl0) v(xm.wl1) v(xm.wl2) v(xm.wl3) v(xm.wl4) v(xm.wl5) v(xm.wl6) v(xm.wl7)
.save v(xm.wl8) v(xm.wl9) v(xm.wl10) v(xm.wl11) v(xm.wl12) v(xm.wl13) v(xm.wl14) v(xm.wl15)
.save v(xm.xpulse.run) v(xm.preb)
.save v(xm.as0) v(xm.as1) v(xm.asb0) v(xm.asb1)
* A step of at most 0.15 ns while the cells resolve, as for any whole-macro run
.tran 1n {t_end} 0 0.15n

* word lines over the whole run
.meas tran wl0_max max v(xm.wl0)
.meas tran wl1_max max v(xm.wl1)
.meas tran wl2_max max v(xm.wl2)
.meas tran wl3_max max v(xm.wl3)
.meas tran wl4_max max v(xm.wl4)
.meas tran wl5_max max v(xm.wl5)
.meas tran wl6_max max v(xm.wl6)
.meas tran wl7_max max v(xm.wl7)
.meas tran wl8_max max v(xm.wl8)
.meas tran wl9_max max v(xm.wl9)
.meas tran wl10_max max v(xm.wl10)
.meas tran wl11_max max v(xm.wl11)
.meas tran wl12_max max v(xm.wl12)
.meas tran wl13_max max v(xm.wl13)
.meas tran wl14_max max v(xm.wl14)
.meas tran wl15_max max v(xm.wl15)

* pulse generator at the end, RUN low and the precharge on (PREB low)
.meas tran run_end_v find v(xm.xpulse.run) at={t_end}
.meas tran preb_end_v find v(xm.preb) at={t_end}

* assist lines at the end, the pins' code 1 taken while HOLD was high
.meas tran as0_end_v find v(xm.as0) at={t_end}
.meas tran as1_end_v find v(xm.as1) at={t_end}
.meas tran asb0_end_v find v(xm.asb0) at={t_end}
.meas tran asb1_end_v find v(xm.asb1) at={t_end}

.meas tran power_up_errors param='(wl0_max > vdd/2) + (wl1_max > vdd/2) + (wl2_max > vdd/2) + (wl3_max > vdd/2) + (wl4_max > vdd/2) + (wl5_max > vdd/2) + (wl6_max > vdd/2) + (wl7_max > vdd/2) + (wl8_max > vdd/2) + (wl9_max > vdd/2) + (wl10_max > vdd/2) + (wl11_max > vdd/2) + (wl12_max > vdd/2) + (wl13_max > vdd/2) + (wl14_max > vdd/2) + (wl15_max > vdd/2) + (run_end_v > 0.1*vdd) + (preb_end_v > 0.1*vdd) + (as0_end_v < 0.9*vdd) + (as1_end_v > 0.1*vdd) + (asb0_end_v > 0.1*vdd) + (asb1_end_v < 0.9*vdd)'
.end
