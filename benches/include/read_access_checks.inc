* Checks of read_access, written by benches/make_decks.py; edit that script, not this file.

let half = vdd[0]/2

* start state at the first point
let start_errors = 0
let start_errors = start_errors + (v(xm.xpulse.run)[0] gt half)
let start_errors = start_errors + (v(xm.xcol0.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol0.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol1.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol2.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol2.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol2.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol2.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol2.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol2.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol2.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol2.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol2.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol2.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol2.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol2.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol2.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol2.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol2.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol2.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol3.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol3.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol3.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol3.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol3.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol3.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol3.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol3.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol3.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol3.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol3.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol3.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol3.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol3.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol3.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol3.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol4.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol4.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol4.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol4.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol4.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol4.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol4.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol4.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol4.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol4.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol4.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol4.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol4.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol4.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol4.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol4.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol5.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol5.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol5.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol5.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol5.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol5.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol5.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol5.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol5.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol5.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol5.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol5.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol5.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol5.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol5.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol5.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol6.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol6.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol6.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol6.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol6.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol6.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol6.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol6.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol6.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol6.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol6.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol6.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol6.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol6.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol6.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol6.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol7.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol7.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol7.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol7.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol7.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol7.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol7.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol7.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol7.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol7.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol7.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol7.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol7.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol7.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol7.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol7.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol8.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol8.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol8.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol8.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol8.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol8.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol8.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol8.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol8.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol8.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol8.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol8.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol8.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol8.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol8.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol8.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol9.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol9.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol9.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol9.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol9.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol9.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol9.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol9.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol9.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol9.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol9.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol9.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol9.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol9.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol9.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol9.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol10.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol10.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol10.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol10.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol10.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol10.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol10.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol10.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol10.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol10.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol10.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol10.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol10.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol10.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol10.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol10.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol11.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol11.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol11.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol11.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol11.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol11.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol11.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol11.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol11.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol11.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol11.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol11.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol11.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol11.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol11.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol11.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol12.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol12.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol12.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol12.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol12.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol12.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol12.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol12.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol12.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol12.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol12.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol12.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol12.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol12.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol12.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol12.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol13.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol13.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol13.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol13.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol13.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol13.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol13.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol13.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol13.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol13.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol13.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol13.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol13.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol13.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol13.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol13.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol14.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol14.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol14.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol14.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol14.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol14.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol14.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol14.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol14.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol14.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol14.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol14.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol14.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol14.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol14.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol14.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol15.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xcol15.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol15.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol15.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol15.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol15.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol15.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol15.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol15.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol15.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol15.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol15.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol15.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol15.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol15.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xcol15.xc15_q)[0] gt half)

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
