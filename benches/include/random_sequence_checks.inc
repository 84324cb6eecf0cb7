* Checks of random_sequence, written by benches/make_decks.py; edit that script, not this file.

let half = vdd[0]/2
let last = length(time) - 1

* start state at the first point
let start_errors = 0
let start_errors = start_errors + (v(xm.xpulse.run)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc13_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc14_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc12_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc15_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc6_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc9_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc1_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc8_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc0_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc2_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc3_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc0_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc4_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc5_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc7_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc10_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc11_q)[0] lt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc15_q)[0] gt half)

* reads against the model's contents
let read_errors = 0
meas tran read2_0 find v(q0) at=129n
let read_errors = read_errors + (read2_0 gt half)
meas tran read2_1 find v(q1) at=129n
let read_errors = read_errors + (read2_1 gt half)
meas tran read2_2 find v(q2) at=129n
let read_errors = read_errors + (read2_2 gt half)
meas tran read2_3 find v(q3) at=129n
let read_errors = read_errors + (read2_3 lt half)
meas tran read2_4 find v(q4) at=129n
let read_errors = read_errors + (read2_4 lt half)
meas tran read2_5 find v(q5) at=129n
let read_errors = read_errors + (read2_5 lt half)
meas tran read2_6 find v(q6) at=129n
let read_errors = read_errors + (read2_6 gt half)
meas tran read2_7 find v(q7) at=129n
let read_errors = read_errors + (read2_7 gt half)
meas tran read4_0 find v(q0) at=209n
let read_errors = read_errors + (read4_0 gt half)
meas tran read4_1 find v(q1) at=209n
let read_errors = read_errors + (read4_1 gt half)
meas tran read4_2 find v(q2) at=209n
let read_errors = read_errors + (read4_2 lt half)
meas tran read4_3 find v(q3) at=209n
let read_errors = read_errors + (read4_3 lt half)
meas tran read4_4 find v(q4) at=209n
let read_errors = read_errors + (read4_4 lt half)
meas tran read4_5 find v(q5) at=209n
let read_errors = read_errors + (read4_5 lt half)
meas tran read4_6 find v(q6) at=209n
let read_errors = read_errors + (read4_6 lt half)
meas tran read4_7 find v(q7) at=209n
let read_errors = read_errors + (read4_7 lt half)
meas tran read7_0 find v(q0) at=329n
let read_errors = read_errors + (read7_0 gt half)
meas tran read7_1 find v(q1) at=329n
let read_errors = read_errors + (read7_1 gt half)
meas tran read7_2 find v(q2) at=329n
let read_errors = read_errors + (read7_2 lt half)
meas tran read7_3 find v(q3) at=329n
let read_errors = read_errors + (read7_3 gt half)
meas tran read7_4 find v(q4) at=329n
let read_errors = read_errors + (read7_4 gt half)
meas tran read7_5 find v(q5) at=329n
let read_errors = read_errors + (read7_5 lt half)
meas tran read7_6 find v(q6) at=329n
let read_errors = read_errors + (read7_6 gt half)
meas tran read7_7 find v(q7) at=329n
let read_errors = read_errors + (read7_7 gt half)
meas tran read8_0 find v(q0) at=369n
let read_errors = read_errors + (read8_0 gt half)
meas tran read8_1 find v(q1) at=369n
let read_errors = read_errors + (read8_1 lt half)
meas tran read8_2 find v(q2) at=369n
let read_errors = read_errors + (read8_2 lt half)
meas tran read8_3 find v(q3) at=369n
let read_errors = read_errors + (read8_3 gt half)
meas tran read8_4 find v(q4) at=369n
let read_errors = read_errors + (read8_4 gt half)
meas tran read8_5 find v(q5) at=369n
let read_errors = read_errors + (read8_5 lt half)
meas tran read8_6 find v(q6) at=369n
let read_errors = read_errors + (read8_6 lt half)
meas tran read8_7 find v(q7) at=369n
let read_errors = read_errors + (read8_7 gt half)
meas tran read10_0 find v(q0) at=449n
let read_errors = read_errors + (read10_0 lt half)
meas tran read10_1 find v(q1) at=449n
let read_errors = read_errors + (read10_1 gt half)
meas tran read10_2 find v(q2) at=449n
let read_errors = read_errors + (read10_2 lt half)
meas tran read10_3 find v(q3) at=449n
let read_errors = read_errors + (read10_3 lt half)
meas tran read10_4 find v(q4) at=449n
let read_errors = read_errors + (read10_4 lt half)
meas tran read10_5 find v(q5) at=449n
let read_errors = read_errors + (read10_5 lt half)
meas tran read10_6 find v(q6) at=449n
let read_errors = read_errors + (read10_6 gt half)
meas tran read10_7 find v(q7) at=449n
let read_errors = read_errors + (read10_7 gt half)
meas tran read11_0 find v(q0) at=489n
let read_errors = read_errors + (read11_0 gt half)
meas tran read11_1 find v(q1) at=489n
let read_errors = read_errors + (read11_1 gt half)
meas tran read11_2 find v(q2) at=489n
let read_errors = read_errors + (read11_2 lt half)
meas tran read11_3 find v(q3) at=489n
let read_errors = read_errors + (read11_3 lt half)
meas tran read11_4 find v(q4) at=489n
let read_errors = read_errors + (read11_4 lt half)
meas tran read11_5 find v(q5) at=489n
let read_errors = read_errors + (read11_5 lt half)
meas tran read11_6 find v(q6) at=489n
let read_errors = read_errors + (read11_6 gt half)
meas tran read11_7 find v(q7) at=489n
let read_errors = read_errors + (read11_7 gt half)

* every cell against the model at the end
let cell_errors = 0
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc4_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc10_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc13_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol0.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc4_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc9_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc14_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair0.xcol1.xc15_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc4_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc9_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc10_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc13_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc14_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol0.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc9_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc13_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair1.xcol1.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc3_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc9_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc10_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc13_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol0.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc10_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc14_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair2.xcol1.xc15_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc4_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc6_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc10_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc13_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol0.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc10_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair3.xcol1.xc15_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc14_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol0.xc15_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc3_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc4_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc6_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair4.xcol1.xc15_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc4_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc9_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc10_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol0.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc3_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc12_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair5.xcol1.xc15_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc3_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc6_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc9_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol0.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc1_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc4_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc6_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc8_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc9_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc11_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair6.xcol1.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc0_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc2_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc3_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc4_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc5_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc6_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc7_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc9_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc10_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol0.xc15_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc0_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc1_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc2_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc3_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc4_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc5_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc6_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc7_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc8_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc9_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc10_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc11_q)[last] lt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc12_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc13_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc14_q)[last] gt half)
let cell_errors = cell_errors + (v(xm.xpair7.xcol1.xc15_q)[last] gt half)
let random_errors = start_errors + read_errors + cell_errors
