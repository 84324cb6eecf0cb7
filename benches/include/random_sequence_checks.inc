* Checks of random_sequence, written by benches/make_decks.py; edit that script, not this file.

let half = vdd[0]/2
let last = length(time) - 1

* start state at the first point
let start_errors = 0
let start_errors = start_errors + (v(xm.xpulse.run)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc15_q)[0] gt half)

* reads against the model's contents
let read_errors = 0
meas tran read5_0 find v(q0) at=249n
let read_errors = read_errors + (read5_0 gt half)
meas tran read5_1 find v(q1) at=249n
let read_errors = read_errors + (read5_1 lt half)
meas tran read5_2 find v(q2) at=249n
let read_errors = read_errors + (read5_2 gt half)
meas tran read5_3 find v(q3) at=249n
let read_errors = read_errors + (read5_3 gt half)
meas tran read5_4 find v(q4) at=249n
let read_errors = read_errors + (read5_4 gt half)
meas tran read5_5 find v(q5) at=249n
let read_errors = read_errors + (read5_5 gt half)
meas tran read5_6 find v(q6) at=249n
let read_errors = read_errors + (read5_6 lt half)
meas tran read5_7 find v(q7) at=249n
let read_errors = read_errors + (read5_7 gt half)
meas tran read7_0 find v(q0) at=329n
let read_errors = read_errors + (read7_0 gt half)
meas tran read7_1 find v(q1) at=329n
let read_errors = read_errors + (read7_1 lt half)
meas tran read7_2 find v(q2) at=329n
let read_errors = read_errors + (read7_2 gt half)
meas tran read7_3 find v(q3) at=329n
let read_errors = read_errors + (read7_3 gt half)
meas tran read7_4 find v(q4) at=329n
let read_errors = read_errors + (read7_4 gt half)
meas tran read7_5 find v(q5) at=329n
let read_errors = read_errors + (read7_5 lt half)
meas tran read7_6 find v(q6) at=329n
let read_errors = read_errors + (read7_6 gt half)
meas tran read7_7 find v(q7) at=329n
let read_errors = read_errors + (read7_7 lt half)
meas tran read12_0 find v(q0) at=529n
let read_errors = read_errors + (read12_0 gt half)
meas tran read12_1 find v(q1) at=529n
let read_errors = read_errors + (read12_1 lt half)
meas tran read12_2 find v(q2) at=529n
let read_errors = read_errors + (read12_2 lt half)
meas tran read12_3 find v(q3) at=529n
let read_errors = read_errors + (read12_3 lt half)
meas tran read12_4 find v(q4) at=529n
let read_errors = read_errors + (read12_4 lt half)
meas tran read12_5 find v(q5) at=529n
let read_errors = read_errors + (read12_5 lt half)
meas tran read12_6 find v(q6) at=529n
let read_errors = read_errors + (read12_6 gt half)
meas tran read12_7 find v(q7) at=529n
let read_errors = read_errors + (read12_7 lt half)
meas tran read13_0 find v(q0) at=569n
let read_errors = read_errors + (read13_0 lt half)
meas tran read13_1 find v(q1) at=569n
let read_errors = read_errors + (read13_1 lt half)
meas tran read13_2 find v(q2) at=569n
let read_errors = read_errors + (read13_2 lt half)
meas tran read13_3 find v(q3) at=569n
let read_errors = read_errors + (read13_3 lt half)
meas tran read13_4 find v(q4) at=569n
let read_errors = read_errors + (read13_4 gt half)
meas tran read13_5 find v(q5) at=569n
let read_errors = read_errors + (read13_5 gt half)
meas tran read13_6 find v(q6) at=569n
let read_errors = read_errors + (read13_6 lt half)
meas tran read13_7 find v(q7) at=569n
let read_errors = read_errors + (read13_7 gt half)
meas tran read14_0 find v(q0) at=609n
let read_errors = read_errors + (read14_0 lt half)
meas tran read14_1 find v(q1) at=609n
let read_errors = read_errors + (read14_1 gt half)
meas tran read14_2 find v(q2) at=609n
let read_errors = read_errors + (read14_2 gt half)
meas tran read14_3 find v(q3) at=609n
let read_errors = read_errors + (read14_3 gt half)
meas tran read14_4 find v(q4) at=609n
let read_errors = read_errors + (read14_4 gt half)
meas tran read14_5 find v(q5) at=609n
let read_errors = read_errors + (read14_5 lt half)
meas tran read14_6 find v(q6) at=609n
let read_errors = read_errors + (read14_6 lt half)
meas tran read14_7 find v(q7) at=609n
let read_errors = read_errors + (read14_7 lt half)
meas tran read15_0 find v(q0) at=649n
let read_errors = read_errors + (read15_0 gt half)
meas tran read15_1 find v(q1) at=649n
let read_errors = read_errors + (read15_1 gt half)
meas tran read15_2 find v(q2) at=649n
let read_errors = read_errors + (read15_2 gt half)
meas tran read15_3 find v(q3) at=649n
let read_errors = read_errors + (read15_3 gt half)
meas tran read15_4 find v(q4) at=649n
let read_errors = read_errors + (read15_4 gt half)
meas tran read15_5 find v(q5) at=649n
let read_errors = read_errors + (read15_5 gt half)
meas tran read15_6 find v(q6) at=649n
let read_errors = read_errors + (read15_6 lt half)
meas tran read15_7 find v(q7) at=649n
let read_errors = read_errors + (read15_7 gt half)
meas tran read16_0 find v(q0) at=689n
let read_errors = read_errors + (read16_0 gt half)
meas tran read16_1 find v(q1) at=689n
let read_errors = read_errors + (read16_1 lt half)
meas tran read16_2 find v(q2) at=689n
let read_errors = read_errors + (read16_2 gt half)
meas tran read16_3 find v(q3) at=689n
let read_errors = read_errors + (read16_3 gt half)
meas tran read16_4 find v(q4) at=689n
let read_errors = read_errors + (read16_4 gt half)
meas tran read16_5 find v(q5) at=689n
let read_errors = read_errors + (read16_5 lt half)
meas tran read16_6 find v(q6) at=689n
let read_errors = read_errors + (read16_6 lt half)
meas tran read16_7 find v(q7) at=689n
let read_errors = read_errors + (read16_7 lt half)
meas tran read17_0 find v(q0) at=729n
let read_errors = read_errors + (read17_0 lt half)
meas tran read17_1 find v(q1) at=729n
let read_errors = read_errors + (read17_1 gt half)
meas tran read17_2 find v(q2) at=729n
let read_errors = read_errors + (read17_2 gt half)
meas tran read17_3 find v(q3) at=729n
let read_errors = read_errors + (read17_3 lt half)
meas tran read17_4 find v(q4) at=729n
let read_errors = read_errors + (read17_4 lt half)
meas tran read17_5 find v(q5) at=729n
let read_errors = read_errors + (read17_5 lt half)
meas tran read17_6 find v(q6) at=729n
let read_errors = read_errors + (read17_6 gt half)
meas tran read17_7 find v(q7) at=729n
let read_errors = read_errors + (read17_7 lt half)
meas tran read18_0 find v(q0) at=769n
let read_errors = read_errors + (read18_0 lt half)
meas tran read18_1 find v(q1) at=769n
let read_errors = read_errors + (read18_1 gt half)
meas tran read18_2 find v(q2) at=769n
let read_errors = read_errors + (read18_2 lt half)
meas tran read18_3 find v(q3) at=769n
let read_errors = read_errors + (read18_3 gt half)
meas tran read18_4 find v(q4) at=769n
let read_errors = read_errors + (read18_4 gt half)
meas tran read18_5 find v(q5) at=769n
let read_errors = read_errors + (read18_5 lt half)
meas tran read18_6 find v(q6) at=769n
let read_errors = read_errors + (read18_6 gt half)
meas tran read18_7 find v(q7) at=769n
let read_errors = read_errors + (read18_7 gt half)
meas tran read19_0 find v(q0) at=809n
let read_errors = read_errors + (read19_0 lt half)
meas tran read19_1 find v(q1) at=809n
let read_errors = read_errors + (read19_1 lt half)
meas tran read19_2 find v(q2) at=809n
let read_errors = read_errors + (read19_2 lt half)
meas tran read19_3 find v(q3) at=809n
let read_errors = read_errors + (read19_3 lt half)
meas tran read19_4 find v(q4) at=809n
let read_errors = read_errors + (read19_4 lt half)
meas tran read19_5 find v(q5) at=809n
let read_errors = read_errors + (read19_5 gt half)
meas tran read19_6 find v(q6) at=809n
let read_errors = read_errors + (read19_6 lt half)
meas tran read19_7 find v(q7) at=809n
let read_errors = read_errors + (read19_7 gt half)

* every cell against the model at the end
let cell_errors = 0
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc6_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc13_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc14_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc6_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc13_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc14_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc15_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc13_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc14_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc3_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc6_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc9_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc10_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc13_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc15_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc3_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc4_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc15_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc3_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc9_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc15_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc9_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc15_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc4_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc10_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc13_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc14_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc15_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc3_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc9_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc13_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc4_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc10_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc3_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc10_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc15_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc6_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc6_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc13_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc4_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc9_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc13_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc15_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc3_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc4_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc10_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc13_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc14_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc3_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc4_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc10_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc14_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc15_q)[last] gt half)
let random_errors = start_errors + read_errors + cell_errors
