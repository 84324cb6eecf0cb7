* Checks of read_access, written by benches/make_decks.py; edit that script, not this file.

let half = vdd[0]/2

* start state at the first point
let start_errors = 0
let start_errors = start_errors + (v(xm.xpulse.run)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol0.xc0_q)[0] gt half)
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
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair0.xcol1.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol0.xc0_q)[0] gt half)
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
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair1.xcol1.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol0.xc0_q)[0] gt half)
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
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair2.xcol1.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol0.xc0_q)[0] gt half)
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
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair3.xcol1.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol0.xc0_q)[0] gt half)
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
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair4.xcol1.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol0.xc0_q)[0] gt half)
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
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair5.xcol1.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol0.xc0_q)[0] gt half)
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
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair6.xcol1.xc15_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol0.xc0_q)[0] gt half)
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
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc1_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc2_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc3_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc4_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc5_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc6_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc7_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc8_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc9_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc10_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc11_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc12_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc13_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc14_q)[0] gt half)
let start_errors = start_errors + (v(xm.xpair7.xcol1.xc15_q)[0] gt half)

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

* energy per read over the five timed cycles
meas tran charge_read integ vdd#branch from=50n to=250n
let read_energy_pj = -vdd[0]*charge_read/5*1e12
