* read_access: clock to latched data for a 0 and a 1, worst backgrounds
* Written by benches/make_decks.py; edit that script, not this deck.

.include ../spice/ilistor.sp

* KLU solver for the whole macro
.option klu

* supplies
* The drivers have their own supply, so the macro's energy is taken alone.
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* pin drivers, kit buffers fed by sources with real edges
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

* outputs loaded by a kit buffer and 10 fF of wire each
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

* macro
xm clk a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 we q0 q1 q2 q3 q4 q5 q6 q7 hold assist0 assist1 test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo test_lo vdd 0 ilistor
* The pulse generator's run latch has a metastable operating point, so the
* solver is steered to its idle state.
.nodeset v(xm.xpulse.run)=0

* stimulus
v_clk clk_in 0 pwl(0n 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 150n {vdd} 150.1n 0 170n 0 170.1n {vdd} 190n {vdd} 190.1n 0 210n 0 210.1n {vdd} 230n {vdd} 230.1n 0)
v_a0 a0_in 0 pwl(0n 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd} 150n {vdd} 150.1n 0 190n 0 190.1n {vdd})
v_a1 a1_in 0 pwl(0n 0)
v_a2 a2_in 0 pwl(0n 0)
v_a3 a3_in 0 pwl(0n 0)
v_a4 a4_in 0 pwl(0n 0)
v_d0 d0_in 0 pwl(0n 0)
v_d1 d1_in 0 pwl(0n 0)
v_d2 d2_in 0 pwl(0n 0)
v_d3 d3_in 0 pwl(0n 0)
v_d4 d4_in 0 pwl(0n 0)
v_d5 d5_in 0 pwl(0n 0)
v_d6 d6_in 0 pwl(0n 0)
v_d7 d7_in 0 pwl(0n 0)
v_we we_in 0 pwl(0n 0)
v_hold hold_in 0 pwl(0n {vdd} 5n {vdd} 5.1n 0)
v_assist0 assist0_in 0 pwl(0n {vdd})
v_assist1 assist1_in 0 pwl(0n 0)

* row 0 against the opposite value in rows 1 to 15
.ic v(xm.xcol0.xc0.q)=0 v(xm.xcol0.xc0.qb)={vdd}
.ic v(xm.xcol0.xc1.q)={vdd} v(xm.xcol0.xc1.qb)=0
.ic v(xm.xcol0.xc2.q)={vdd} v(xm.xcol0.xc2.qb)=0
.ic v(xm.xcol0.xc3.q)={vdd} v(xm.xcol0.xc3.qb)=0
.ic v(xm.xcol0.xc4.q)={vdd} v(xm.xcol0.xc4.qb)=0
.ic v(xm.xcol0.xc5.q)={vdd} v(xm.xcol0.xc5.qb)=0
.ic v(xm.xcol0.xc6.q)={vdd} v(xm.xcol0.xc6.qb)=0
.ic v(xm.xcol0.xc7.q)={vdd} v(xm.xcol0.xc7.qb)=0
.ic v(xm.xcol0.xc8.q)={vdd} v(xm.xcol0.xc8.qb)=0
.ic v(xm.xcol0.xc9.q)={vdd} v(xm.xcol0.xc9.qb)=0
.ic v(xm.xcol0.xc10.q)={vdd} v(xm.xcol0.xc10.qb)=0
.ic v(xm.xcol0.xc11.q)={vdd} v(xm.xcol0.xc11.qb)=0
.ic v(xm.xcol0.xc12.q)={vdd} v(xm.xcol0.xc12.qb)=0
.ic v(xm.xcol0.xc13.q)={vdd} v(xm.xcol0.xc13.qb)=0
.ic v(xm.xcol0.xc14.q)={vdd} v(xm.xcol0.xc14.qb)=0
.ic v(xm.xcol0.xc15.q)={vdd} v(xm.xcol0.xc15.qb)=0
.ic v(xm.xcol1.xc0.q)={vdd} v(xm.xcol1.xc0.qb)=0
.ic v(xm.xcol1.xc1.q)=0 v(xm.xcol1.xc1.qb)={vdd}
.ic v(xm.xcol1.xc2.q)=0 v(xm.xcol1.xc2.qb)={vdd}
.ic v(xm.xcol1.xc3.q)=0 v(xm.xcol1.xc3.qb)={vdd}
.ic v(xm.xcol1.xc4.q)=0 v(xm.xcol1.xc4.qb)={vdd}
.ic v(xm.xcol1.xc5.q)=0 v(xm.xcol1.xc5.qb)={vdd}
.ic v(xm.xcol1.xc6.q)=0 v(xm.xcol1.xc6.qb)={vdd}
.ic v(xm.xcol1.xc7.q)=0 v(xm.xcol1.xc7.qb)={vdd}
.ic v(xm.xcol1.xc8.q)=0 v(xm.xcol1.xc8.qb)={vdd}
.ic v(xm.xcol1.xc9.q)=0 v(xm.xcol1.xc9.qb)={vdd}
.ic v(xm.xcol1.xc10.q)=0 v(xm.xcol1.xc10.qb)={vdd}
.ic v(xm.xcol1.xc11.q)=0 v(xm.xcol1.xc11.qb)={vdd}
.ic v(xm.xcol1.xc12.q)=0 v(xm.xcol1.xc12.qb)={vdd}
.ic v(xm.xcol1.xc13.q)=0 v(xm.xcol1.xc13.qb)={vdd}
.ic v(xm.xcol1.xc14.q)=0 v(xm.xcol1.xc14.qb)={vdd}
.ic v(xm.xcol1.xc15.q)=0 v(xm.xcol1.xc15.qb)={vdd}
.ic v(xm.xcol2.xc0.q)=0 v(xm.xcol2.xc0.qb)={vdd}
.ic v(xm.xcol2.xc1.q)={vdd} v(xm.xcol2.xc1.qb)=0
.ic v(xm.xcol2.xc2.q)={vdd} v(xm.xcol2.xc2.qb)=0
.ic v(xm.xcol2.xc3.q)={vdd} v(xm.xcol2.xc3.qb)=0
.ic v(xm.xcol2.xc4.q)={vdd} v(xm.xcol2.xc4.qb)=0
.ic v(xm.xcol2.xc5.q)={vdd} v(xm.xcol2.xc5.qb)=0
.ic v(xm.xcol2.xc6.q)={vdd} v(xm.xcol2.xc6.qb)=0
.ic v(xm.xcol2.xc7.q)={vdd} v(xm.xcol2.xc7.qb)=0
.ic v(xm.xcol2.xc8.q)={vdd} v(xm.xcol2.xc8.qb)=0
.ic v(xm.xcol2.xc9.q)={vdd} v(xm.xcol2.xc9.qb)=0
.ic v(xm.xcol2.xc10.q)={vdd} v(xm.xcol2.xc10.qb)=0
.ic v(xm.xcol2.xc11.q)={vdd} v(xm.xcol2.xc11.qb)=0
.ic v(xm.xcol2.xc12.q)={vdd} v(xm.xcol2.xc12.qb)=0
.ic v(xm.xcol2.xc13.q)={vdd} v(xm.xcol2.xc13.qb)=0
.ic v(xm.xcol2.xc14.q)={vdd} v(xm.xcol2.xc14.qb)=0
.ic v(xm.xcol2.xc15.q)={vdd} v(xm.xcol2.xc15.qb)=0
.ic v(xm.xcol3.xc0.q)={vdd} v(xm.xcol3.xc0.qb)=0
.ic v(xm.xcol3.xc1.q)=0 v(xm.xcol3.xc1.qb)={vdd}
.ic v(xm.xcol3.xc2.q)=0 v(xm.xcol3.xc2.qb)={vdd}
.ic v(xm.xcol3.xc3.q)=0 v(xm.xcol3.xc3.qb)={vdd}
.ic v(xm.xcol3.xc4.q)=0 v(xm.xcol3.xc4.qb)={vdd}
.ic v(xm.xcol3.xc5.q)=0 v(xm.xcol3.xc5.qb)={vdd}
.ic v(xm.xcol3.xc6.q)=0 v(xm.xcol3.xc6.qb)={vdd}
.ic v(xm.xcol3.xc7.q)=0 v(xm.xcol3.xc7.qb)={vdd}
.ic v(xm.xcol3.xc8.q)=0 v(xm.xcol3.xc8.qb)={vdd}
.ic v(xm.xcol3.xc9.q)=0 v(xm.xcol3.xc9.qb)={vdd}
.ic v(xm.xcol3.xc10.q)=0 v(xm.xcol3.xc10.qb)={vdd}
.ic v(xm.xcol3.xc11.q)=0 v(xm.xcol3.xc11.qb)={vdd}
.ic v(xm.xcol3.xc12.q)=0 v(xm.xcol3.xc12.qb)={vdd}
.ic v(xm.xcol3.xc13.q)=0 v(xm.xcol3.xc13.qb)={vdd}
.ic v(xm.xcol3.xc14.q)=0 v(xm.xcol3.xc14.qb)={vdd}
.ic v(xm.xcol3.xc15.q)=0 v(xm.xcol3.xc15.qb)={vdd}
.ic v(xm.xcol4.xc0.q)=0 v(xm.xcol4.xc0.qb)={vdd}
.ic v(xm.xcol4.xc1.q)={vdd} v(xm.xcol4.xc1.qb)=0
.ic v(xm.xcol4.xc2.q)={vdd} v(xm.xcol4.xc2.qb)=0
.ic v(xm.xcol4.xc3.q)={vdd} v(xm.xcol4.xc3.qb)=0
.ic v(xm.xcol4.xc4.q)={vdd} v(xm.xcol4.xc4.qb)=0
.ic v(xm.xcol4.xc5.q)={vdd} v(xm.xcol4.xc5.qb)=0
.ic v(xm.xcol4.xc6.q)={vdd} v(xm.xcol4.xc6.qb)=0
.ic v(xm.xcol4.xc7.q)={vdd} v(xm.xcol4.xc7.qb)=0
.ic v(xm.xcol4.xc8.q)={vdd} v(xm.xcol4.xc8.qb)=0
.ic v(xm.xcol4.xc9.q)={vdd} v(xm.xcol4.xc9.qb)=0
.ic v(xm.xcol4.xc10.q)={vdd} v(xm.xcol4.xc10.qb)=0
.ic v(xm.xcol4.xc11.q)={vdd} v(xm.xcol4.xc11.qb)=0
.ic v(xm.xcol4.xc12.q)={vdd} v(xm.xcol4.xc12.qb)=0
.ic v(xm.xcol4.xc13.q)={vdd} v(xm.xcol4.xc13.qb)=0
.ic v(xm.xcol4.xc14.q)={vdd} v(xm.xcol4.xc14.qb)=0
.ic v(xm.xcol4.xc15.q)={vdd} v(xm.xcol4.xc15.qb)=0
.ic v(xm.xcol5.xc0.q)={vdd} v(xm.xcol5.xc0.qb)=0
.ic v(xm.xcol5.xc1.q)=0 v(xm.xcol5.xc1.qb)={vdd}
.ic v(xm.xcol5.xc2.q)=0 v(xm.xcol5.xc2.qb)={vdd}
.ic v(xm.xcol5.xc3.q)=0 v(xm.xcol5.xc3.qb)={vdd}
.ic v(xm.xcol5.xc4.q)=0 v(xm.xcol5.xc4.qb)={vdd}
.ic v(xm.xcol5.xc5.q)=0 v(xm.xcol5.xc5.qb)={vdd}
.ic v(xm.xcol5.xc6.q)=0 v(xm.xcol5.xc6.qb)={vdd}
.ic v(xm.xcol5.xc7.q)=0 v(xm.xcol5.xc7.qb)={vdd}
.ic v(xm.xcol5.xc8.q)=0 v(xm.xcol5.xc8.qb)={vdd}
.ic v(xm.xcol5.xc9.q)=0 v(xm.xcol5.xc9.qb)={vdd}
.ic v(xm.xcol5.xc10.q)=0 v(xm.xcol5.xc10.qb)={vdd}
.ic v(xm.xcol5.xc11.q)=0 v(xm.xcol5.xc11.qb)={vdd}
.ic v(xm.xcol5.xc12.q)=0 v(xm.xcol5.xc12.qb)={vdd}
.ic v(xm.xcol5.xc13.q)=0 v(xm.xcol5.xc13.qb)={vdd}
.ic v(xm.xcol5.xc14.q)=0 v(xm.xcol5.xc14.qb)={vdd}
.ic v(xm.xcol5.xc15.q)=0 v(xm.xcol5.xc15.qb)={vdd}
.ic v(xm.xcol6.xc0.q)=0 v(xm.xcol6.xc0.qb)={vdd}
.ic v(xm.xcol6.xc1.q)={vdd} v(xm.xcol6.xc1.qb)=0
.ic v(xm.xcol6.xc2.q)={vdd} v(xm.xcol6.xc2.qb)=0
.ic v(xm.xcol6.xc3.q)={vdd} v(xm.xcol6.xc3.qb)=0
.ic v(xm.xcol6.xc4.q)={vdd} v(xm.xcol6.xc4.qb)=0
.ic v(xm.xcol6.xc5.q)={vdd} v(xm.xcol6.xc5.qb)=0
.ic v(xm.xcol6.xc6.q)={vdd} v(xm.xcol6.xc6.qb)=0
.ic v(xm.xcol6.xc7.q)={vdd} v(xm.xcol6.xc7.qb)=0
.ic v(xm.xcol6.xc8.q)={vdd} v(xm.xcol6.xc8.qb)=0
.ic v(xm.xcol6.xc9.q)={vdd} v(xm.xcol6.xc9.qb)=0
.ic v(xm.xcol6.xc10.q)={vdd} v(xm.xcol6.xc10.qb)=0
.ic v(xm.xcol6.xc11.q)={vdd} v(xm.xcol6.xc11.qb)=0
.ic v(xm.xcol6.xc12.q)={vdd} v(xm.xcol6.xc12.qb)=0
.ic v(xm.xcol6.xc13.q)={vdd} v(xm.xcol6.xc13.qb)=0
.ic v(xm.xcol6.xc14.q)={vdd} v(xm.xcol6.xc14.qb)=0
.ic v(xm.xcol6.xc15.q)={vdd} v(xm.xcol6.xc15.qb)=0
.ic v(xm.xcol7.xc0.q)={vdd} v(xm.xcol7.xc0.qb)=0
.ic v(xm.xcol7.xc1.q)=0 v(xm.xcol7.xc1.qb)={vdd}
.ic v(xm.xcol7.xc2.q)=0 v(xm.xcol7.xc2.qb)={vdd}
.ic v(xm.xcol7.xc3.q)=0 v(xm.xcol7.xc3.qb)={vdd}
.ic v(xm.xcol7.xc4.q)=0 v(xm.xcol7.xc4.qb)={vdd}
.ic v(xm.xcol7.xc5.q)=0 v(xm.xcol7.xc5.qb)={vdd}
.ic v(xm.xcol7.xc6.q)=0 v(xm.xcol7.xc6.qb)={vdd}
.ic v(xm.xcol7.xc7.q)=0 v(xm.xcol7.xc7.qb)={vdd}
.ic v(xm.xcol7.xc8.q)=0 v(xm.xcol7.xc8.qb)={vdd}
.ic v(xm.xcol7.xc9.q)=0 v(xm.xcol7.xc9.qb)={vdd}
.ic v(xm.xcol7.xc10.q)=0 v(xm.xcol7.xc10.qb)={vdd}
.ic v(xm.xcol7.xc11.q)=0 v(xm.xcol7.xc11.qb)={vdd}
.ic v(xm.xcol7.xc12.q)=0 v(xm.xcol7.xc12.qb)={vdd}
.ic v(xm.xcol7.xc13.q)=0 v(xm.xcol7.xc13.qb)={vdd}
.ic v(xm.xcol7.xc14.q)=0 v(xm.xcol7.xc14.qb)={vdd}
.ic v(xm.xcol7.xc15.q)=0 v(xm.xcol7.xc15.qb)={vdd}
.ic v(xm.xcol8.xc0.q)=0 v(xm.xcol8.xc0.qb)={vdd}
.ic v(xm.xcol8.xc1.q)={vdd} v(xm.xcol8.xc1.qb)=0
.ic v(xm.xcol8.xc2.q)={vdd} v(xm.xcol8.xc2.qb)=0
.ic v(xm.xcol8.xc3.q)={vdd} v(xm.xcol8.xc3.qb)=0
.ic v(xm.xcol8.xc4.q)={vdd} v(xm.xcol8.xc4.qb)=0
.ic v(xm.xcol8.xc5.q)={vdd} v(xm.xcol8.xc5.qb)=0
.ic v(xm.xcol8.xc6.q)={vdd} v(xm.xcol8.xc6.qb)=0
.ic v(xm.xcol8.xc7.q)={vdd} v(xm.xcol8.xc7.qb)=0
.ic v(xm.xcol8.xc8.q)={vdd} v(xm.xcol8.xc8.qb)=0
.ic v(xm.xcol8.xc9.q)={vdd} v(xm.xcol8.xc9.qb)=0
.ic v(xm.xcol8.xc10.q)={vdd} v(xm.xcol8.xc10.qb)=0
.ic v(xm.xcol8.xc11.q)={vdd} v(xm.xcol8.xc11.qb)=0
.ic v(xm.xcol8.xc12.q)={vdd} v(xm.xcol8.xc12.qb)=0
.ic v(xm.xcol8.xc13.q)={vdd} v(xm.xcol8.xc13.qb)=0
.ic v(xm.xcol8.xc14.q)={vdd} v(xm.xcol8.xc14.qb)=0
.ic v(xm.xcol8.xc15.q)={vdd} v(xm.xcol8.xc15.qb)=0
.ic v(xm.xcol9.xc0.q)={vdd} v(xm.xcol9.xc0.qb)=0
.ic v(xm.xcol9.xc1.q)=0 v(xm.xcol9.xc1.qb)={vdd}
.ic v(xm.xcol9.xc2.q)=0 v(xm.xcol9.xc2.qb)={vdd}
.ic v(xm.xcol9.xc3.q)=0 v(xm.xcol9.xc3.qb)={vdd}
.ic v(xm.xcol9.xc4.q)=0 v(xm.xcol9.xc4.qb)={vdd}
.ic v(xm.xcol9.xc5.q)=0 v(xm.xcol9.xc5.qb)={vdd}
.ic v(xm.xcol9.xc6.q)=0 v(xm.xcol9.xc6.qb)={vdd}
.ic v(xm.xcol9.xc7.q)=0 v(xm.xcol9.xc7.qb)={vdd}
.ic v(xm.xcol9.xc8.q)=0 v(xm.xcol9.xc8.qb)={vdd}
.ic v(xm.xcol9.xc9.q)=0 v(xm.xcol9.xc9.qb)={vdd}
.ic v(xm.xcol9.xc10.q)=0 v(xm.xcol9.xc10.qb)={vdd}
.ic v(xm.xcol9.xc11.q)=0 v(xm.xcol9.xc11.qb)={vdd}
.ic v(xm.xcol9.xc12.q)=0 v(xm.xcol9.xc12.qb)={vdd}
.ic v(xm.xcol9.xc13.q)=0 v(xm.xcol9.xc13.qb)={vdd}
.ic v(xm.xcol9.xc14.q)=0 v(xm.xcol9.xc14.qb)={vdd}
.ic v(xm.xcol9.xc15.q)=0 v(xm.xcol9.xc15.qb)={vdd}
.ic v(xm.xcol10.xc0.q)=0 v(xm.xcol10.xc0.qb)={vdd}
.ic v(xm.xcol10.xc1.q)={vdd} v(xm.xcol10.xc1.qb)=0
.ic v(xm.xcol10.xc2.q)={vdd} v(xm.xcol10.xc2.qb)=0
.ic v(xm.xcol10.xc3.q)={vdd} v(xm.xcol10.xc3.qb)=0
.ic v(xm.xcol10.xc4.q)={vdd} v(xm.xcol10.xc4.qb)=0
.ic v(xm.xcol10.xc5.q)={vdd} v(xm.xcol10.xc5.qb)=0
.ic v(xm.xcol10.xc6.q)={vdd} v(xm.xcol10.xc6.qb)=0
.ic v(xm.xcol10.xc7.q)={vdd} v(xm.xcol10.xc7.qb)=0
.ic v(xm.xcol10.xc8.q)={vdd} v(xm.xcol10.xc8.qb)=0
.ic v(xm.xcol10.xc9.q)={vdd} v(xm.xcol10.xc9.qb)=0
.ic v(xm.xcol10.xc10.q)={vdd} v(xm.xcol10.xc10.qb)=0
.ic v(xm.xcol10.xc11.q)={vdd} v(xm.xcol10.xc11.qb)=0
.ic v(xm.xcol10.xc12.q)={vdd} v(xm.xcol10.xc12.qb)=0
.ic v(xm.xcol10.xc13.q)={vdd} v(xm.xcol10.xc13.qb)=0
.ic v(xm.xcol10.xc14.q)={vdd} v(xm.xcol10.xc14.qb)=0
.ic v(xm.xcol10.xc15.q)={vdd} v(xm.xcol10.xc15.qb)=0
.ic v(xm.xcol11.xc0.q)={vdd} v(xm.xcol11.xc0.qb)=0
.ic v(xm.xcol11.xc1.q)=0 v(xm.xcol11.xc1.qb)={vdd}
.ic v(xm.xcol11.xc2.q)=0 v(xm.xcol11.xc2.qb)={vdd}
.ic v(xm.xcol11.xc3.q)=0 v(xm.xcol11.xc3.qb)={vdd}
.ic v(xm.xcol11.xc4.q)=0 v(xm.xcol11.xc4.qb)={vdd}
.ic v(xm.xcol11.xc5.q)=0 v(xm.xcol11.xc5.qb)={vdd}
.ic v(xm.xcol11.xc6.q)=0 v(xm.xcol11.xc6.qb)={vdd}
.ic v(xm.xcol11.xc7.q)=0 v(xm.xcol11.xc7.qb)={vdd}
.ic v(xm.xcol11.xc8.q)=0 v(xm.xcol11.xc8.qb)={vdd}
.ic v(xm.xcol11.xc9.q)=0 v(xm.xcol11.xc9.qb)={vdd}
.ic v(xm.xcol11.xc10.q)=0 v(xm.xcol11.xc10.qb)={vdd}
.ic v(xm.xcol11.xc11.q)=0 v(xm.xcol11.xc11.qb)={vdd}
.ic v(xm.xcol11.xc12.q)=0 v(xm.xcol11.xc12.qb)={vdd}
.ic v(xm.xcol11.xc13.q)=0 v(xm.xcol11.xc13.qb)={vdd}
.ic v(xm.xcol11.xc14.q)=0 v(xm.xcol11.xc14.qb)={vdd}
.ic v(xm.xcol11.xc15.q)=0 v(xm.xcol11.xc15.qb)={vdd}
.ic v(xm.xcol12.xc0.q)=0 v(xm.xcol12.xc0.qb)={vdd}
.ic v(xm.xcol12.xc1.q)={vdd} v(xm.xcol12.xc1.qb)=0
.ic v(xm.xcol12.xc2.q)={vdd} v(xm.xcol12.xc2.qb)=0
.ic v(xm.xcol12.xc3.q)={vdd} v(xm.xcol12.xc3.qb)=0
.ic v(xm.xcol12.xc4.q)={vdd} v(xm.xcol12.xc4.qb)=0
.ic v(xm.xcol12.xc5.q)={vdd} v(xm.xcol12.xc5.qb)=0
.ic v(xm.xcol12.xc6.q)={vdd} v(xm.xcol12.xc6.qb)=0
.ic v(xm.xcol12.xc7.q)={vdd} v(xm.xcol12.xc7.qb)=0
.ic v(xm.xcol12.xc8.q)={vdd} v(xm.xcol12.xc8.qb)=0
.ic v(xm.xcol12.xc9.q)={vdd} v(xm.xcol12.xc9.qb)=0
.ic v(xm.xcol12.xc10.q)={vdd} v(xm.xcol12.xc10.qb)=0
.ic v(xm.xcol12.xc11.q)={vdd} v(xm.xcol12.xc11.qb)=0
.ic v(xm.xcol12.xc12.q)={vdd} v(xm.xcol12.xc12.qb)=0
.ic v(xm.xcol12.xc13.q)={vdd} v(xm.xcol12.xc13.qb)=0
.ic v(xm.xcol12.xc14.q)={vdd} v(xm.xcol12.xc14.qb)=0
.ic v(xm.xcol12.xc15.q)={vdd} v(xm.xcol12.xc15.qb)=0
.ic v(xm.xcol13.xc0.q)={vdd} v(xm.xcol13.xc0.qb)=0
.ic v(xm.xcol13.xc1.q)=0 v(xm.xcol13.xc1.qb)={vdd}
.ic v(xm.xcol13.xc2.q)=0 v(xm.xcol13.xc2.qb)={vdd}
.ic v(xm.xcol13.xc3.q)=0 v(xm.xcol13.xc3.qb)={vdd}
.ic v(xm.xcol13.xc4.q)=0 v(xm.xcol13.xc4.qb)={vdd}
.ic v(xm.xcol13.xc5.q)=0 v(xm.xcol13.xc5.qb)={vdd}
.ic v(xm.xcol13.xc6.q)=0 v(xm.xcol13.xc6.qb)={vdd}
.ic v(xm.xcol13.xc7.q)=0 v(xm.xcol13.xc7.qb)={vdd}
.ic v(xm.xcol13.xc8.q)=0 v(xm.xcol13.xc8.qb)={vdd}
.ic v(xm.xcol13.xc9.q)=0 v(xm.xcol13.xc9.qb)={vdd}
.ic v(xm.xcol13.xc10.q)=0 v(xm.xcol13.xc10.qb)={vdd}
.ic v(xm.xcol13.xc11.q)=0 v(xm.xcol13.xc11.qb)={vdd}
.ic v(xm.xcol13.xc12.q)=0 v(xm.xcol13.xc12.qb)={vdd}
.ic v(xm.xcol13.xc13.q)=0 v(xm.xcol13.xc13.qb)={vdd}
.ic v(xm.xcol13.xc14.q)=0 v(xm.xcol13.xc14.qb)={vdd}
.ic v(xm.xcol13.xc15.q)=0 v(xm.xcol13.xc15.qb)={vdd}
.ic v(xm.xcol14.xc0.q)=0 v(xm.xcol14.xc0.qb)={vdd}
.ic v(xm.xcol14.xc1.q)={vdd} v(xm.xcol14.xc1.qb)=0
.ic v(xm.xcol14.xc2.q)={vdd} v(xm.xcol14.xc2.qb)=0
.ic v(xm.xcol14.xc3.q)={vdd} v(xm.xcol14.xc3.qb)=0
.ic v(xm.xcol14.xc4.q)={vdd} v(xm.xcol14.xc4.qb)=0
.ic v(xm.xcol14.xc5.q)={vdd} v(xm.xcol14.xc5.qb)=0
.ic v(xm.xcol14.xc6.q)={vdd} v(xm.xcol14.xc6.qb)=0
.ic v(xm.xcol14.xc7.q)={vdd} v(xm.xcol14.xc7.qb)=0
.ic v(xm.xcol14.xc8.q)={vdd} v(xm.xcol14.xc8.qb)=0
.ic v(xm.xcol14.xc9.q)={vdd} v(xm.xcol14.xc9.qb)=0
.ic v(xm.xcol14.xc10.q)={vdd} v(xm.xcol14.xc10.qb)=0
.ic v(xm.xcol14.xc11.q)={vdd} v(xm.xcol14.xc11.qb)=0
.ic v(xm.xcol14.xc12.q)={vdd} v(xm.xcol14.xc12.qb)=0
.ic v(xm.xcol14.xc13.q)={vdd} v(xm.xcol14.xc13.qb)=0
.ic v(xm.xcol14.xc14.q)={vdd} v(xm.xcol14.xc14.qb)=0
.ic v(xm.xcol14.xc15.q)={vdd} v(xm.xcol14.xc15.qb)=0
.ic v(xm.xcol15.xc0.q)={vdd} v(xm.xcol15.xc0.qb)=0
.ic v(xm.xcol15.xc1.q)=0 v(xm.xcol15.xc1.qb)={vdd}
.ic v(xm.xcol15.xc2.q)=0 v(xm.xcol15.xc2.qb)={vdd}
.ic v(xm.xcol15.xc3.q)=0 v(xm.xcol15.xc3.qb)={vdd}
.ic v(xm.xcol15.xc4.q)=0 v(xm.xcol15.xc4.qb)={vdd}
.ic v(xm.xcol15.xc5.q)=0 v(xm.xcol15.xc5.qb)={vdd}
.ic v(xm.xcol15.xc6.q)=0 v(xm.xcol15.xc6.qb)={vdd}
.ic v(xm.xcol15.xc7.q)=0 v(xm.xcol15.xc7.qb)={vdd}
.ic v(xm.xcol15.xc8.q)=0 v(xm.xcol15.xc8.qb)={vdd}
.ic v(xm.xcol15.xc9.q)=0 v(xm.xcol15.xc9.qb)={vdd}
.ic v(xm.xcol15.xc10.q)=0 v(xm.xcol15.xc10.qb)={vdd}
.ic v(xm.xcol15.xc11.q)=0 v(xm.xcol15.xc11.qb)={vdd}
.ic v(xm.xcol15.xc12.q)=0 v(xm.xcol15.xc12.qb)={vdd}
.ic v(xm.xcol15.xc13.q)=0 v(xm.xcol15.xc13.qb)={vdd}
.ic v(xm.xcol15.xc14.q)=0 v(xm.xcol15.xc14.qb)={vdd}
.ic v(xm.xcol15.xc15.q)=0 v(xm.xcol15.xc15.qb)={vdd}

* analysis
.control
save vdd clk q0 q1 q2 q3 q4 q5 q6 q7
tran 0.5n 260n
let half = vdd[0]/2

* clock 50% to every output 50%, slowest of each read
meas tran t1_0 when v(q0)=half rise=1 td=50n
meas tran t1_1 when v(q1)=half rise=1 td=50n
meas tran t1_2 when v(q2)=half rise=1 td=50n
meas tran t1_3 when v(q3)=half rise=1 td=50n
meas tran t1_4 when v(q4)=half rise=1 td=50n
meas tran t1_5 when v(q5)=half rise=1 td=50n
meas tran t1_6 when v(q6)=half rise=1 td=50n
meas tran t1_7 when v(q7)=half rise=1 td=50n
meas tran t2_0 when v(q0)=half fall=1 td=90n
meas tran t2_1 when v(q1)=half fall=1 td=90n
meas tran t2_2 when v(q2)=half fall=1 td=90n
meas tran t2_3 when v(q3)=half fall=1 td=90n
meas tran t2_4 when v(q4)=half fall=1 td=90n
meas tran t2_5 when v(q5)=half fall=1 td=90n
meas tran t2_6 when v(q6)=half fall=1 td=90n
meas tran t2_7 when v(q7)=half fall=1 td=90n
meas tran t3_0 when v(q0)=half rise=1 td=130n
meas tran t3_1 when v(q1)=half rise=1 td=130n
meas tran t3_2 when v(q2)=half rise=1 td=130n
meas tran t3_3 when v(q3)=half rise=1 td=130n
meas tran t3_4 when v(q4)=half rise=1 td=130n
meas tran t3_5 when v(q5)=half rise=1 td=130n
meas tran t3_6 when v(q6)=half rise=1 td=130n
meas tran t3_7 when v(q7)=half rise=1 td=130n
meas tran t4_0 when v(q0)=half fall=1 td=170n
meas tran t4_1 when v(q1)=half fall=1 td=170n
meas tran t4_2 when v(q2)=half fall=1 td=170n
meas tran t4_3 when v(q3)=half fall=1 td=170n
meas tran t4_4 when v(q4)=half fall=1 td=170n
meas tran t4_5 when v(q5)=half fall=1 td=170n
meas tran t4_6 when v(q6)=half fall=1 td=170n
meas tran t4_7 when v(q7)=half fall=1 td=170n
meas tran t5_0 when v(q0)=half rise=1 td=210n
meas tran t5_1 when v(q1)=half rise=1 td=210n
meas tran t5_2 when v(q2)=half rise=1 td=210n
meas tran t5_3 when v(q3)=half rise=1 td=210n
meas tran t5_4 when v(q4)=half rise=1 td=210n
meas tran t5_5 when v(q5)=half rise=1 td=210n
meas tran t5_6 when v(q6)=half rise=1 td=210n
meas tran t5_7 when v(q7)=half rise=1 td=210n
let t_last = t1_0
let t_last = (t_last + t1_1 + abs(t_last - t1_1))/2
let t_last = (t_last + t1_2 + abs(t_last - t1_2))/2
let t_last = (t_last + t1_3 + abs(t_last - t1_3))/2
let t_last = (t_last + t1_4 + abs(t_last - t1_4))/2
let t_last = (t_last + t1_5 + abs(t_last - t1_5))/2
let t_last = (t_last + t1_6 + abs(t_last - t1_6))/2
let t_last = (t_last + t1_7 + abs(t_last - t1_7))/2
let access1_ns = t_last*1e9 - 50
let t_last = t2_0
let t_last = (t_last + t2_1 + abs(t_last - t2_1))/2
let t_last = (t_last + t2_2 + abs(t_last - t2_2))/2
let t_last = (t_last + t2_3 + abs(t_last - t2_3))/2
let t_last = (t_last + t2_4 + abs(t_last - t2_4))/2
let t_last = (t_last + t2_5 + abs(t_last - t2_5))/2
let t_last = (t_last + t2_6 + abs(t_last - t2_6))/2
let t_last = (t_last + t2_7 + abs(t_last - t2_7))/2
let access2_ns = t_last*1e9 - 90
let t_last = t3_0
let t_last = (t_last + t3_1 + abs(t_last - t3_1))/2
let t_last = (t_last + t3_2 + abs(t_last - t3_2))/2
let t_last = (t_last + t3_3 + abs(t_last - t3_3))/2
let t_last = (t_last + t3_4 + abs(t_last - t3_4))/2
let t_last = (t_last + t3_5 + abs(t_last - t3_5))/2
let t_last = (t_last + t3_6 + abs(t_last - t3_6))/2
let t_last = (t_last + t3_7 + abs(t_last - t3_7))/2
let access3_ns = t_last*1e9 - 130
let t_last = t4_0
let t_last = (t_last + t4_1 + abs(t_last - t4_1))/2
let t_last = (t_last + t4_2 + abs(t_last - t4_2))/2
let t_last = (t_last + t4_3 + abs(t_last - t4_3))/2
let t_last = (t_last + t4_4 + abs(t_last - t4_4))/2
let t_last = (t_last + t4_5 + abs(t_last - t4_5))/2
let t_last = (t_last + t4_6 + abs(t_last - t4_6))/2
let t_last = (t_last + t4_7 + abs(t_last - t4_7))/2
let access4_ns = t_last*1e9 - 170
let t_last = t5_0
let t_last = (t_last + t5_1 + abs(t_last - t5_1))/2
let t_last = (t_last + t5_2 + abs(t_last - t5_2))/2
let t_last = (t_last + t5_3 + abs(t_last - t5_3))/2
let t_last = (t_last + t5_4 + abs(t_last - t5_4))/2
let t_last = (t_last + t5_5 + abs(t_last - t5_5))/2
let t_last = (t_last + t5_6 + abs(t_last - t5_6))/2
let t_last = (t_last + t5_7 + abs(t_last - t5_7))/2
let access5_ns = t_last*1e9 - 210
let access_ns = access1_ns
let access_ns = (access_ns + access2_ns + abs(access_ns - access2_ns))/2
let access_ns = (access_ns + access3_ns + abs(access_ns - access3_ns))/2
let access_ns = (access_ns + access4_ns + abs(access_ns - access4_ns))/2
let access_ns = (access_ns + access5_ns + abs(access_ns - access5_ns))/2
print access_ns
rusage time
.endc
.end
