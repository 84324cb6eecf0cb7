* Checks of cosim_march, written by benches/make_cosim.py; edit that script, not this file.

let half = vdd[0]/2
let last = length(time) - 1

* start state at the first point, every cell 1
let start_errors = 0
let start_errors = start_errors + (v(xm.xpulse.run)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc15_q)[0] lt half)

* pin read of word 0 before TEST rises, Q at 35 ns, bits not 1
let pin_read_bits = 0
meas tran pin_q0 find v(q0) at=35n
let pin_read_bits = pin_read_bits + (pin_q0 lt half)
meas tran pin_q1 find v(q1) at=35n
let pin_read_bits = pin_read_bits + (pin_q1 lt half)
meas tran pin_q2 find v(q2) at=35n
let pin_read_bits = pin_read_bits + (pin_q2 lt half)
meas tran pin_q3 find v(q3) at=35n
let pin_read_bits = pin_read_bits + (pin_q3 lt half)
meas tran pin_q4 find v(q4) at=35n
let pin_read_bits = pin_read_bits + (pin_q4 lt half)
meas tran pin_q5 find v(q5) at=35n
let pin_read_bits = pin_read_bits + (pin_q5 lt half)
meas tran pin_q6 find v(q6) at=35n
let pin_read_bits = pin_read_bits + (pin_q6 lt half)
meas tran pin_q7 find v(q7) at=35n
let pin_read_bits = pin_read_bits + (pin_q7 lt half)

* reads of 0 in up(r0,w1), Q 1 ns before each compare edge, reads with any bit not 0
let r0_reads = 0
let r0_errors = 0
let r0_bits = 0
meas tran r0_q0 find v(q0) at=919n
let r0_bits = r0_bits + (r0_q0 gt half)
meas tran r0_q1 find v(q1) at=919n
let r0_bits = r0_bits + (r0_q1 gt half)
meas tran r0_q2 find v(q2) at=919n
let r0_bits = r0_bits + (r0_q2 gt half)
meas tran r0_q3 find v(q3) at=919n
let r0_bits = r0_bits + (r0_q3 gt half)
meas tran r0_q4 find v(q4) at=919n
let r0_bits = r0_bits + (r0_q4 gt half)
meas tran r0_q5 find v(q5) at=919n
let r0_bits = r0_bits + (r0_q5 gt half)
meas tran r0_q6 find v(q6) at=919n
let r0_bits = r0_bits + (r0_q6 gt half)
meas tran r0_q7 find v(q7) at=919n
let r0_bits = r0_bits + (r0_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r1_q0 find v(q0) at=971n
let r0_bits = r0_bits + (r1_q0 gt half)
meas tran r1_q1 find v(q1) at=971n
let r0_bits = r0_bits + (r1_q1 gt half)
meas tran r1_q2 find v(q2) at=971n
let r0_bits = r0_bits + (r1_q2 gt half)
meas tran r1_q3 find v(q3) at=971n
let r0_bits = r0_bits + (r1_q3 gt half)
meas tran r1_q4 find v(q4) at=971n
let r0_bits = r0_bits + (r1_q4 gt half)
meas tran r1_q5 find v(q5) at=971n
let r0_bits = r0_bits + (r1_q5 gt half)
meas tran r1_q6 find v(q6) at=971n
let r0_bits = r0_bits + (r1_q6 gt half)
meas tran r1_q7 find v(q7) at=971n
let r0_bits = r0_bits + (r1_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r2_q0 find v(q0) at=1023n
let r0_bits = r0_bits + (r2_q0 gt half)
meas tran r2_q1 find v(q1) at=1023n
let r0_bits = r0_bits + (r2_q1 gt half)
meas tran r2_q2 find v(q2) at=1023n
let r0_bits = r0_bits + (r2_q2 gt half)
meas tran r2_q3 find v(q3) at=1023n
let r0_bits = r0_bits + (r2_q3 gt half)
meas tran r2_q4 find v(q4) at=1023n
let r0_bits = r0_bits + (r2_q4 gt half)
meas tran r2_q5 find v(q5) at=1023n
let r0_bits = r0_bits + (r2_q5 gt half)
meas tran r2_q6 find v(q6) at=1023n
let r0_bits = r0_bits + (r2_q6 gt half)
meas tran r2_q7 find v(q7) at=1023n
let r0_bits = r0_bits + (r2_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r3_q0 find v(q0) at=1075n
let r0_bits = r0_bits + (r3_q0 gt half)
meas tran r3_q1 find v(q1) at=1075n
let r0_bits = r0_bits + (r3_q1 gt half)
meas tran r3_q2 find v(q2) at=1075n
let r0_bits = r0_bits + (r3_q2 gt half)
meas tran r3_q3 find v(q3) at=1075n
let r0_bits = r0_bits + (r3_q3 gt half)
meas tran r3_q4 find v(q4) at=1075n
let r0_bits = r0_bits + (r3_q4 gt half)
meas tran r3_q5 find v(q5) at=1075n
let r0_bits = r0_bits + (r3_q5 gt half)
meas tran r3_q6 find v(q6) at=1075n
let r0_bits = r0_bits + (r3_q6 gt half)
meas tran r3_q7 find v(q7) at=1075n
let r0_bits = r0_bits + (r3_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r4_q0 find v(q0) at=1127n
let r0_bits = r0_bits + (r4_q0 gt half)
meas tran r4_q1 find v(q1) at=1127n
let r0_bits = r0_bits + (r4_q1 gt half)
meas tran r4_q2 find v(q2) at=1127n
let r0_bits = r0_bits + (r4_q2 gt half)
meas tran r4_q3 find v(q3) at=1127n
let r0_bits = r0_bits + (r4_q3 gt half)
meas tran r4_q4 find v(q4) at=1127n
let r0_bits = r0_bits + (r4_q4 gt half)
meas tran r4_q5 find v(q5) at=1127n
let r0_bits = r0_bits + (r4_q5 gt half)
meas tran r4_q6 find v(q6) at=1127n
let r0_bits = r0_bits + (r4_q6 gt half)
meas tran r4_q7 find v(q7) at=1127n
let r0_bits = r0_bits + (r4_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r5_q0 find v(q0) at=1179n
let r0_bits = r0_bits + (r5_q0 gt half)
meas tran r5_q1 find v(q1) at=1179n
let r0_bits = r0_bits + (r5_q1 gt half)
meas tran r5_q2 find v(q2) at=1179n
let r0_bits = r0_bits + (r5_q2 gt half)
meas tran r5_q3 find v(q3) at=1179n
let r0_bits = r0_bits + (r5_q3 gt half)
meas tran r5_q4 find v(q4) at=1179n
let r0_bits = r0_bits + (r5_q4 gt half)
meas tran r5_q5 find v(q5) at=1179n
let r0_bits = r0_bits + (r5_q5 gt half)
meas tran r5_q6 find v(q6) at=1179n
let r0_bits = r0_bits + (r5_q6 gt half)
meas tran r5_q7 find v(q7) at=1179n
let r0_bits = r0_bits + (r5_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r6_q0 find v(q0) at=1231n
let r0_bits = r0_bits + (r6_q0 gt half)
meas tran r6_q1 find v(q1) at=1231n
let r0_bits = r0_bits + (r6_q1 gt half)
meas tran r6_q2 find v(q2) at=1231n
let r0_bits = r0_bits + (r6_q2 gt half)
meas tran r6_q3 find v(q3) at=1231n
let r0_bits = r0_bits + (r6_q3 gt half)
meas tran r6_q4 find v(q4) at=1231n
let r0_bits = r0_bits + (r6_q4 gt half)
meas tran r6_q5 find v(q5) at=1231n
let r0_bits = r0_bits + (r6_q5 gt half)
meas tran r6_q6 find v(q6) at=1231n
let r0_bits = r0_bits + (r6_q6 gt half)
meas tran r6_q7 find v(q7) at=1231n
let r0_bits = r0_bits + (r6_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r7_q0 find v(q0) at=1283n
let r0_bits = r0_bits + (r7_q0 gt half)
meas tran r7_q1 find v(q1) at=1283n
let r0_bits = r0_bits + (r7_q1 gt half)
meas tran r7_q2 find v(q2) at=1283n
let r0_bits = r0_bits + (r7_q2 gt half)
meas tran r7_q3 find v(q3) at=1283n
let r0_bits = r0_bits + (r7_q3 gt half)
meas tran r7_q4 find v(q4) at=1283n
let r0_bits = r0_bits + (r7_q4 gt half)
meas tran r7_q5 find v(q5) at=1283n
let r0_bits = r0_bits + (r7_q5 gt half)
meas tran r7_q6 find v(q6) at=1283n
let r0_bits = r0_bits + (r7_q6 gt half)
meas tran r7_q7 find v(q7) at=1283n
let r0_bits = r0_bits + (r7_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r8_q0 find v(q0) at=1335n
let r0_bits = r0_bits + (r8_q0 gt half)
meas tran r8_q1 find v(q1) at=1335n
let r0_bits = r0_bits + (r8_q1 gt half)
meas tran r8_q2 find v(q2) at=1335n
let r0_bits = r0_bits + (r8_q2 gt half)
meas tran r8_q3 find v(q3) at=1335n
let r0_bits = r0_bits + (r8_q3 gt half)
meas tran r8_q4 find v(q4) at=1335n
let r0_bits = r0_bits + (r8_q4 gt half)
meas tran r8_q5 find v(q5) at=1335n
let r0_bits = r0_bits + (r8_q5 gt half)
meas tran r8_q6 find v(q6) at=1335n
let r0_bits = r0_bits + (r8_q6 gt half)
meas tran r8_q7 find v(q7) at=1335n
let r0_bits = r0_bits + (r8_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r9_q0 find v(q0) at=1387n
let r0_bits = r0_bits + (r9_q0 gt half)
meas tran r9_q1 find v(q1) at=1387n
let r0_bits = r0_bits + (r9_q1 gt half)
meas tran r9_q2 find v(q2) at=1387n
let r0_bits = r0_bits + (r9_q2 gt half)
meas tran r9_q3 find v(q3) at=1387n
let r0_bits = r0_bits + (r9_q3 gt half)
meas tran r9_q4 find v(q4) at=1387n
let r0_bits = r0_bits + (r9_q4 gt half)
meas tran r9_q5 find v(q5) at=1387n
let r0_bits = r0_bits + (r9_q5 gt half)
meas tran r9_q6 find v(q6) at=1387n
let r0_bits = r0_bits + (r9_q6 gt half)
meas tran r9_q7 find v(q7) at=1387n
let r0_bits = r0_bits + (r9_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r10_q0 find v(q0) at=1439n
let r0_bits = r0_bits + (r10_q0 gt half)
meas tran r10_q1 find v(q1) at=1439n
let r0_bits = r0_bits + (r10_q1 gt half)
meas tran r10_q2 find v(q2) at=1439n
let r0_bits = r0_bits + (r10_q2 gt half)
meas tran r10_q3 find v(q3) at=1439n
let r0_bits = r0_bits + (r10_q3 gt half)
meas tran r10_q4 find v(q4) at=1439n
let r0_bits = r0_bits + (r10_q4 gt half)
meas tran r10_q5 find v(q5) at=1439n
let r0_bits = r0_bits + (r10_q5 gt half)
meas tran r10_q6 find v(q6) at=1439n
let r0_bits = r0_bits + (r10_q6 gt half)
meas tran r10_q7 find v(q7) at=1439n
let r0_bits = r0_bits + (r10_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r11_q0 find v(q0) at=1491n
let r0_bits = r0_bits + (r11_q0 gt half)
meas tran r11_q1 find v(q1) at=1491n
let r0_bits = r0_bits + (r11_q1 gt half)
meas tran r11_q2 find v(q2) at=1491n
let r0_bits = r0_bits + (r11_q2 gt half)
meas tran r11_q3 find v(q3) at=1491n
let r0_bits = r0_bits + (r11_q3 gt half)
meas tran r11_q4 find v(q4) at=1491n
let r0_bits = r0_bits + (r11_q4 gt half)
meas tran r11_q5 find v(q5) at=1491n
let r0_bits = r0_bits + (r11_q5 gt half)
meas tran r11_q6 find v(q6) at=1491n
let r0_bits = r0_bits + (r11_q6 gt half)
meas tran r11_q7 find v(q7) at=1491n
let r0_bits = r0_bits + (r11_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r12_q0 find v(q0) at=1543n
let r0_bits = r0_bits + (r12_q0 gt half)
meas tran r12_q1 find v(q1) at=1543n
let r0_bits = r0_bits + (r12_q1 gt half)
meas tran r12_q2 find v(q2) at=1543n
let r0_bits = r0_bits + (r12_q2 gt half)
meas tran r12_q3 find v(q3) at=1543n
let r0_bits = r0_bits + (r12_q3 gt half)
meas tran r12_q4 find v(q4) at=1543n
let r0_bits = r0_bits + (r12_q4 gt half)
meas tran r12_q5 find v(q5) at=1543n
let r0_bits = r0_bits + (r12_q5 gt half)
meas tran r12_q6 find v(q6) at=1543n
let r0_bits = r0_bits + (r12_q6 gt half)
meas tran r12_q7 find v(q7) at=1543n
let r0_bits = r0_bits + (r12_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r13_q0 find v(q0) at=1595n
let r0_bits = r0_bits + (r13_q0 gt half)
meas tran r13_q1 find v(q1) at=1595n
let r0_bits = r0_bits + (r13_q1 gt half)
meas tran r13_q2 find v(q2) at=1595n
let r0_bits = r0_bits + (r13_q2 gt half)
meas tran r13_q3 find v(q3) at=1595n
let r0_bits = r0_bits + (r13_q3 gt half)
meas tran r13_q4 find v(q4) at=1595n
let r0_bits = r0_bits + (r13_q4 gt half)
meas tran r13_q5 find v(q5) at=1595n
let r0_bits = r0_bits + (r13_q5 gt half)
meas tran r13_q6 find v(q6) at=1595n
let r0_bits = r0_bits + (r13_q6 gt half)
meas tran r13_q7 find v(q7) at=1595n
let r0_bits = r0_bits + (r13_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r14_q0 find v(q0) at=1647n
let r0_bits = r0_bits + (r14_q0 gt half)
meas tran r14_q1 find v(q1) at=1647n
let r0_bits = r0_bits + (r14_q1 gt half)
meas tran r14_q2 find v(q2) at=1647n
let r0_bits = r0_bits + (r14_q2 gt half)
meas tran r14_q3 find v(q3) at=1647n
let r0_bits = r0_bits + (r14_q3 gt half)
meas tran r14_q4 find v(q4) at=1647n
let r0_bits = r0_bits + (r14_q4 gt half)
meas tran r14_q5 find v(q5) at=1647n
let r0_bits = r0_bits + (r14_q5 gt half)
meas tran r14_q6 find v(q6) at=1647n
let r0_bits = r0_bits + (r14_q6 gt half)
meas tran r14_q7 find v(q7) at=1647n
let r0_bits = r0_bits + (r14_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r15_q0 find v(q0) at=1699n
let r0_bits = r0_bits + (r15_q0 gt half)
meas tran r15_q1 find v(q1) at=1699n
let r0_bits = r0_bits + (r15_q1 gt half)
meas tran r15_q2 find v(q2) at=1699n
let r0_bits = r0_bits + (r15_q2 gt half)
meas tran r15_q3 find v(q3) at=1699n
let r0_bits = r0_bits + (r15_q3 gt half)
meas tran r15_q4 find v(q4) at=1699n
let r0_bits = r0_bits + (r15_q4 gt half)
meas tran r15_q5 find v(q5) at=1699n
let r0_bits = r0_bits + (r15_q5 gt half)
meas tran r15_q6 find v(q6) at=1699n
let r0_bits = r0_bits + (r15_q6 gt half)
meas tran r15_q7 find v(q7) at=1699n
let r0_bits = r0_bits + (r15_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r16_q0 find v(q0) at=1751n
let r0_bits = r0_bits + (r16_q0 gt half)
meas tran r16_q1 find v(q1) at=1751n
let r0_bits = r0_bits + (r16_q1 gt half)
meas tran r16_q2 find v(q2) at=1751n
let r0_bits = r0_bits + (r16_q2 gt half)
meas tran r16_q3 find v(q3) at=1751n
let r0_bits = r0_bits + (r16_q3 gt half)
meas tran r16_q4 find v(q4) at=1751n
let r0_bits = r0_bits + (r16_q4 gt half)
meas tran r16_q5 find v(q5) at=1751n
let r0_bits = r0_bits + (r16_q5 gt half)
meas tran r16_q6 find v(q6) at=1751n
let r0_bits = r0_bits + (r16_q6 gt half)
meas tran r16_q7 find v(q7) at=1751n
let r0_bits = r0_bits + (r16_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r17_q0 find v(q0) at=1803n
let r0_bits = r0_bits + (r17_q0 gt half)
meas tran r17_q1 find v(q1) at=1803n
let r0_bits = r0_bits + (r17_q1 gt half)
meas tran r17_q2 find v(q2) at=1803n
let r0_bits = r0_bits + (r17_q2 gt half)
meas tran r17_q3 find v(q3) at=1803n
let r0_bits = r0_bits + (r17_q3 gt half)
meas tran r17_q4 find v(q4) at=1803n
let r0_bits = r0_bits + (r17_q4 gt half)
meas tran r17_q5 find v(q5) at=1803n
let r0_bits = r0_bits + (r17_q5 gt half)
meas tran r17_q6 find v(q6) at=1803n
let r0_bits = r0_bits + (r17_q6 gt half)
meas tran r17_q7 find v(q7) at=1803n
let r0_bits = r0_bits + (r17_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r18_q0 find v(q0) at=1855n
let r0_bits = r0_bits + (r18_q0 gt half)
meas tran r18_q1 find v(q1) at=1855n
let r0_bits = r0_bits + (r18_q1 gt half)
meas tran r18_q2 find v(q2) at=1855n
let r0_bits = r0_bits + (r18_q2 gt half)
meas tran r18_q3 find v(q3) at=1855n
let r0_bits = r0_bits + (r18_q3 gt half)
meas tran r18_q4 find v(q4) at=1855n
let r0_bits = r0_bits + (r18_q4 gt half)
meas tran r18_q5 find v(q5) at=1855n
let r0_bits = r0_bits + (r18_q5 gt half)
meas tran r18_q6 find v(q6) at=1855n
let r0_bits = r0_bits + (r18_q6 gt half)
meas tran r18_q7 find v(q7) at=1855n
let r0_bits = r0_bits + (r18_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r19_q0 find v(q0) at=1907n
let r0_bits = r0_bits + (r19_q0 gt half)
meas tran r19_q1 find v(q1) at=1907n
let r0_bits = r0_bits + (r19_q1 gt half)
meas tran r19_q2 find v(q2) at=1907n
let r0_bits = r0_bits + (r19_q2 gt half)
meas tran r19_q3 find v(q3) at=1907n
let r0_bits = r0_bits + (r19_q3 gt half)
meas tran r19_q4 find v(q4) at=1907n
let r0_bits = r0_bits + (r19_q4 gt half)
meas tran r19_q5 find v(q5) at=1907n
let r0_bits = r0_bits + (r19_q5 gt half)
meas tran r19_q6 find v(q6) at=1907n
let r0_bits = r0_bits + (r19_q6 gt half)
meas tran r19_q7 find v(q7) at=1907n
let r0_bits = r0_bits + (r19_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r20_q0 find v(q0) at=1959n
let r0_bits = r0_bits + (r20_q0 gt half)
meas tran r20_q1 find v(q1) at=1959n
let r0_bits = r0_bits + (r20_q1 gt half)
meas tran r20_q2 find v(q2) at=1959n
let r0_bits = r0_bits + (r20_q2 gt half)
meas tran r20_q3 find v(q3) at=1959n
let r0_bits = r0_bits + (r20_q3 gt half)
meas tran r20_q4 find v(q4) at=1959n
let r0_bits = r0_bits + (r20_q4 gt half)
meas tran r20_q5 find v(q5) at=1959n
let r0_bits = r0_bits + (r20_q5 gt half)
meas tran r20_q6 find v(q6) at=1959n
let r0_bits = r0_bits + (r20_q6 gt half)
meas tran r20_q7 find v(q7) at=1959n
let r0_bits = r0_bits + (r20_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r21_q0 find v(q0) at=2011n
let r0_bits = r0_bits + (r21_q0 gt half)
meas tran r21_q1 find v(q1) at=2011n
let r0_bits = r0_bits + (r21_q1 gt half)
meas tran r21_q2 find v(q2) at=2011n
let r0_bits = r0_bits + (r21_q2 gt half)
meas tran r21_q3 find v(q3) at=2011n
let r0_bits = r0_bits + (r21_q3 gt half)
meas tran r21_q4 find v(q4) at=2011n
let r0_bits = r0_bits + (r21_q4 gt half)
meas tran r21_q5 find v(q5) at=2011n
let r0_bits = r0_bits + (r21_q5 gt half)
meas tran r21_q6 find v(q6) at=2011n
let r0_bits = r0_bits + (r21_q6 gt half)
meas tran r21_q7 find v(q7) at=2011n
let r0_bits = r0_bits + (r21_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r22_q0 find v(q0) at=2063n
let r0_bits = r0_bits + (r22_q0 gt half)
meas tran r22_q1 find v(q1) at=2063n
let r0_bits = r0_bits + (r22_q1 gt half)
meas tran r22_q2 find v(q2) at=2063n
let r0_bits = r0_bits + (r22_q2 gt half)
meas tran r22_q3 find v(q3) at=2063n
let r0_bits = r0_bits + (r22_q3 gt half)
meas tran r22_q4 find v(q4) at=2063n
let r0_bits = r0_bits + (r22_q4 gt half)
meas tran r22_q5 find v(q5) at=2063n
let r0_bits = r0_bits + (r22_q5 gt half)
meas tran r22_q6 find v(q6) at=2063n
let r0_bits = r0_bits + (r22_q6 gt half)
meas tran r22_q7 find v(q7) at=2063n
let r0_bits = r0_bits + (r22_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r23_q0 find v(q0) at=2115n
let r0_bits = r0_bits + (r23_q0 gt half)
meas tran r23_q1 find v(q1) at=2115n
let r0_bits = r0_bits + (r23_q1 gt half)
meas tran r23_q2 find v(q2) at=2115n
let r0_bits = r0_bits + (r23_q2 gt half)
meas tran r23_q3 find v(q3) at=2115n
let r0_bits = r0_bits + (r23_q3 gt half)
meas tran r23_q4 find v(q4) at=2115n
let r0_bits = r0_bits + (r23_q4 gt half)
meas tran r23_q5 find v(q5) at=2115n
let r0_bits = r0_bits + (r23_q5 gt half)
meas tran r23_q6 find v(q6) at=2115n
let r0_bits = r0_bits + (r23_q6 gt half)
meas tran r23_q7 find v(q7) at=2115n
let r0_bits = r0_bits + (r23_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r24_q0 find v(q0) at=2167n
let r0_bits = r0_bits + (r24_q0 gt half)
meas tran r24_q1 find v(q1) at=2167n
let r0_bits = r0_bits + (r24_q1 gt half)
meas tran r24_q2 find v(q2) at=2167n
let r0_bits = r0_bits + (r24_q2 gt half)
meas tran r24_q3 find v(q3) at=2167n
let r0_bits = r0_bits + (r24_q3 gt half)
meas tran r24_q4 find v(q4) at=2167n
let r0_bits = r0_bits + (r24_q4 gt half)
meas tran r24_q5 find v(q5) at=2167n
let r0_bits = r0_bits + (r24_q5 gt half)
meas tran r24_q6 find v(q6) at=2167n
let r0_bits = r0_bits + (r24_q6 gt half)
meas tran r24_q7 find v(q7) at=2167n
let r0_bits = r0_bits + (r24_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r25_q0 find v(q0) at=2219n
let r0_bits = r0_bits + (r25_q0 gt half)
meas tran r25_q1 find v(q1) at=2219n
let r0_bits = r0_bits + (r25_q1 gt half)
meas tran r25_q2 find v(q2) at=2219n
let r0_bits = r0_bits + (r25_q2 gt half)
meas tran r25_q3 find v(q3) at=2219n
let r0_bits = r0_bits + (r25_q3 gt half)
meas tran r25_q4 find v(q4) at=2219n
let r0_bits = r0_bits + (r25_q4 gt half)
meas tran r25_q5 find v(q5) at=2219n
let r0_bits = r0_bits + (r25_q5 gt half)
meas tran r25_q6 find v(q6) at=2219n
let r0_bits = r0_bits + (r25_q6 gt half)
meas tran r25_q7 find v(q7) at=2219n
let r0_bits = r0_bits + (r25_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r26_q0 find v(q0) at=2271n
let r0_bits = r0_bits + (r26_q0 gt half)
meas tran r26_q1 find v(q1) at=2271n
let r0_bits = r0_bits + (r26_q1 gt half)
meas tran r26_q2 find v(q2) at=2271n
let r0_bits = r0_bits + (r26_q2 gt half)
meas tran r26_q3 find v(q3) at=2271n
let r0_bits = r0_bits + (r26_q3 gt half)
meas tran r26_q4 find v(q4) at=2271n
let r0_bits = r0_bits + (r26_q4 gt half)
meas tran r26_q5 find v(q5) at=2271n
let r0_bits = r0_bits + (r26_q5 gt half)
meas tran r26_q6 find v(q6) at=2271n
let r0_bits = r0_bits + (r26_q6 gt half)
meas tran r26_q7 find v(q7) at=2271n
let r0_bits = r0_bits + (r26_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r27_q0 find v(q0) at=2323n
let r0_bits = r0_bits + (r27_q0 gt half)
meas tran r27_q1 find v(q1) at=2323n
let r0_bits = r0_bits + (r27_q1 gt half)
meas tran r27_q2 find v(q2) at=2323n
let r0_bits = r0_bits + (r27_q2 gt half)
meas tran r27_q3 find v(q3) at=2323n
let r0_bits = r0_bits + (r27_q3 gt half)
meas tran r27_q4 find v(q4) at=2323n
let r0_bits = r0_bits + (r27_q4 gt half)
meas tran r27_q5 find v(q5) at=2323n
let r0_bits = r0_bits + (r27_q5 gt half)
meas tran r27_q6 find v(q6) at=2323n
let r0_bits = r0_bits + (r27_q6 gt half)
meas tran r27_q7 find v(q7) at=2323n
let r0_bits = r0_bits + (r27_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r28_q0 find v(q0) at=2375n
let r0_bits = r0_bits + (r28_q0 gt half)
meas tran r28_q1 find v(q1) at=2375n
let r0_bits = r0_bits + (r28_q1 gt half)
meas tran r28_q2 find v(q2) at=2375n
let r0_bits = r0_bits + (r28_q2 gt half)
meas tran r28_q3 find v(q3) at=2375n
let r0_bits = r0_bits + (r28_q3 gt half)
meas tran r28_q4 find v(q4) at=2375n
let r0_bits = r0_bits + (r28_q4 gt half)
meas tran r28_q5 find v(q5) at=2375n
let r0_bits = r0_bits + (r28_q5 gt half)
meas tran r28_q6 find v(q6) at=2375n
let r0_bits = r0_bits + (r28_q6 gt half)
meas tran r28_q7 find v(q7) at=2375n
let r0_bits = r0_bits + (r28_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r29_q0 find v(q0) at=2427n
let r0_bits = r0_bits + (r29_q0 gt half)
meas tran r29_q1 find v(q1) at=2427n
let r0_bits = r0_bits + (r29_q1 gt half)
meas tran r29_q2 find v(q2) at=2427n
let r0_bits = r0_bits + (r29_q2 gt half)
meas tran r29_q3 find v(q3) at=2427n
let r0_bits = r0_bits + (r29_q3 gt half)
meas tran r29_q4 find v(q4) at=2427n
let r0_bits = r0_bits + (r29_q4 gt half)
meas tran r29_q5 find v(q5) at=2427n
let r0_bits = r0_bits + (r29_q5 gt half)
meas tran r29_q6 find v(q6) at=2427n
let r0_bits = r0_bits + (r29_q6 gt half)
meas tran r29_q7 find v(q7) at=2427n
let r0_bits = r0_bits + (r29_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r30_q0 find v(q0) at=2479n
let r0_bits = r0_bits + (r30_q0 gt half)
meas tran r30_q1 find v(q1) at=2479n
let r0_bits = r0_bits + (r30_q1 gt half)
meas tran r30_q2 find v(q2) at=2479n
let r0_bits = r0_bits + (r30_q2 gt half)
meas tran r30_q3 find v(q3) at=2479n
let r0_bits = r0_bits + (r30_q3 gt half)
meas tran r30_q4 find v(q4) at=2479n
let r0_bits = r0_bits + (r30_q4 gt half)
meas tran r30_q5 find v(q5) at=2479n
let r0_bits = r0_bits + (r30_q5 gt half)
meas tran r30_q6 find v(q6) at=2479n
let r0_bits = r0_bits + (r30_q6 gt half)
meas tran r30_q7 find v(q7) at=2479n
let r0_bits = r0_bits + (r30_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)
let r0_bits = 0
meas tran r31_q0 find v(q0) at=2531n
let r0_bits = r0_bits + (r31_q0 gt half)
meas tran r31_q1 find v(q1) at=2531n
let r0_bits = r0_bits + (r31_q1 gt half)
meas tran r31_q2 find v(q2) at=2531n
let r0_bits = r0_bits + (r31_q2 gt half)
meas tran r31_q3 find v(q3) at=2531n
let r0_bits = r0_bits + (r31_q3 gt half)
meas tran r31_q4 find v(q4) at=2531n
let r0_bits = r0_bits + (r31_q4 gt half)
meas tran r31_q5 find v(q5) at=2531n
let r0_bits = r0_bits + (r31_q5 gt half)
meas tran r31_q6 find v(q6) at=2531n
let r0_bits = r0_bits + (r31_q6 gt half)
meas tran r31_q7 find v(q7) at=2531n
let r0_bits = r0_bits + (r31_q7 gt half)
let r0_reads = r0_reads + 1
let r0_errors = r0_errors + (r0_bits gt 0)

* engine's FAIL at the end
let fail_end = v(fail)[last] gt half

let failures = fail_end + pin_read_bits + r0_errors + start_errors
let period_ns = 26
let end_ns = time[last]*1e9
