* Start state of cosim_march, written by benches/make_cosim.py; edit that script, not this file.

* every cell at 1
.ic v(xm.xpair0.xcol0.xc0_q)={vdd}
.ic v(xm.xpair0.xcol0.xc1_q)={vdd}
.ic v(xm.xpair0.xcol0.xc2_q)={vdd}
.ic v(xm.xpair0.xcol0.xc3_q)={vdd}
.ic v(xm.xpair0.xcol0.xc4_q)={vdd}
.ic v(xm.xpair0.xcol0.xc5_q)={vdd}
.ic v(xm.xpair0.xcol0.xc6_q)={vdd}
.ic v(xm.xpair0.xcol0.xc7_q)={vdd}
.ic v(xm.xpair0.xcol0.xc8_q)={vdd}
.ic v(xm.xpair0.xcol0.xc9_q)={vdd}
.ic v(xm.xpair0.xcol0.xc10_q)={vdd}
.ic v(xm.xpair0.xcol0.xc11_q)={vdd}
.ic v(xm.xpair0.xcol0.xc12_q)={vdd}
.ic v(xm.xpair0.xcol0.xc13_q)={vdd}
.ic v(xm.xpair0.xcol0.xc14_q)={vdd}
.ic v(xm.xpair0.xcol0.xc15_q)={vdd}
.ic v(xm.xpair0.xcol1.xc0_q)={vdd}
.ic v(xm.xpair0.xcol1.xc1_q)={vdd}
.ic v(xm.xpair0.xcol1.xc2_q)={vdd}
.ic v(xm.xpair0.xcol1.xc3_q)={vdd}
.ic v(xm.xpair0.xcol1.xc4_q)={vdd}
.ic v(xm.xpair0.xcol1.xc5_q)={vdd}
.ic v(xm.xpair0.xcol1.xc6_q)={vdd}
.ic v(xm.xpair0.xcol1.xc7_q)={vdd}
.ic v(xm.xpair0.xcol1.xc8_q)={vdd}
.ic v(xm.xpair0.xcol1.xc9_q)={vdd}
.ic v(xm.xpair0.xcol1.xc10_q)={vdd}
.ic v(xm.xpair0.xcol1.xc11_q)={vdd}
.ic v(xm.xpair0.xcol1.xc12_q)={vdd}
.ic v(xm.xpair0.xcol1.xc13_q)={vdd}
.ic v(xm.xpair0.xcol1.xc14_q)={vdd}
.ic v(xm.xpair0.xcol1.xc15_q)={vdd}
.ic v(xm.xpair1.xcol0.xc0_q)={vdd}
.ic v(xm.xpair1.xcol0.xc1_q)={vdd}
.ic v(xm.xpair1.xcol0.xc2_q)={vdd}
.ic v(xm.xpair1.xcol0.xc3_q)={vdd}
.ic v(xm.xpair1.xcol0.xc4_q)={vdd}
.ic v(xm.xpair1.xcol0.xc5_q)={vdd}
.ic v(xm.xpair1.xcol0.xc6_q)={vdd}
.ic v(xm.xpair1.xcol0.xc7_q)={vdd}
.ic v(xm.xpair1.xcol0.xc8_q)={vdd}
.ic v(xm.xpair1.xcol0.xc9_q)={vdd}
.ic v(xm.xpair1.xcol0.xc10_q)={vdd}
.ic v(xm.xpair1.xcol0.xc11_q)={vdd}
.ic v(xm.xpair1.xcol0.xc12_q)={vdd}
.ic v(xm.xpair1.xcol0.xc13_q)={vdd}
.ic v(xm.xpair1.xcol0.xc14_q)={vdd}
.ic v(xm.xpair1.xcol0.xc15_q)={vdd}
.ic v(xm.xpair1.xcol1.xc0_q)={vdd}
.ic v(xm.xpair1.xcol1.xc1_q)={vdd}
.ic v(xm.xpair1.xcol1.xc2_q)={vdd}
.ic v(xm.xpair1.xcol1.xc3_q)={vdd}
.ic v(xm.xpair1.xcol1.xc4_q)={vdd}
.ic v(xm.xpair1.xcol1.xc5_q)={vdd}
.ic v(xm.xpair1.xcol1.xc6_q)={vdd}
.ic v(xm.xpair1.xcol1.xc7_q)={vdd}
.ic v(xm.xpair1.xcol1.xc8_q)={vdd}
.ic v(xm.xpair1.xcol1.xc9_q)={vdd}
.ic v(xm.xpair1.xcol1.xc10_q)={vdd}
.ic v(xm.xpair1.xcol1.xc11_q)={vdd}
.ic v(xm.xpair1.xcol1.xc12_q)={vdd}
.ic v(xm.xpair1.xcol1.xc13_q)={vdd}
.ic v(xm.xpair1.xcol1.xc14_q)={vdd}
.ic v(xm.xpair1.xcol1.xc15_q)={vdd}
.ic v(xm.xpair2.xcol0.xc0_q)={vdd}
.ic v(xm.xpair2.xcol0.xc1_q)={vdd}
.ic v(xm.xpair2.xcol0.xc2_q)={vdd}
.ic v(xm.xpair2.xcol0.xc3_q)={vdd}
.ic v(xm.xpair2.xcol0.xc4_q)={vdd}
.ic v(xm.xpair2.xcol0.xc5_q)={vdd}
.ic v(xm.xpair2.xcol0.xc6_q)={vdd}
.ic v(xm.xpair2.xcol0.xc7_q)={vdd}
.ic v(xm.xpair2.xcol0.xc8_q)={vdd}
.ic v(xm.xpair2.xcol0.xc9_q)={vdd}
.ic v(xm.xpair2.xcol0.xc10_q)={vdd}
.ic v(xm.xpair2.xcol0.xc11_q)={vdd}
.ic v(xm.xpair2.xcol0.xc12_q)={vdd}
.ic v(xm.xpair2.xcol0.xc13_q)={vdd}
.ic v(xm.xpair2.xcol0.xc14_q)={vdd}
.ic v(xm.xpair2.xcol0.xc15_q)={vdd}
.ic v(xm.xpair2.xcol1.xc0_q)={vdd}
.ic v(xm.xpair2.xcol1.xc1_q)={vdd}
.ic v(xm.xpair2.xcol1.xc2_q)={vdd}
.ic v(xm.xpair2.xcol1.xc3_q)={vdd}
.ic v(xm.xpair2.xcol1.xc4_q)={vdd}
.ic v(xm.xpair2.xcol1.xc5_q)={vdd}
.ic v(xm.xpair2.xcol1.xc6_q)={vdd}
.ic v(xm.xpair2.xcol1.xc7_q)={vdd}
.ic v(xm.xpair2.xcol1.xc8_q)={vdd}
.ic v(xm.xpair2.xcol1.xc9_q)={vdd}
.ic v(xm.xpair2.xcol1.xc10_q)={vdd}
.ic v(xm.xpair2.xcol1.xc11_q)={vdd}
.ic v(xm.xpair2.xcol1.xc12_q)={vdd}
.ic v(xm.xpair2.xcol1.xc13_q)={vdd}
.ic v(xm.xpair2.xcol1.xc14_q)={vdd}
.ic v(xm.xpair2.xcol1.xc15_q)={vdd}
.ic v(xm.xpair3.xcol0.xc0_q)={vdd}
.ic v(xm.xpair3.xcol0.xc1_q)={vdd}
.ic v(xm.xpair3.xcol0.xc2_q)={vdd}
.ic v(xm.xpair3.xcol0.xc3_q)={vdd}
.ic v(xm.xpair3.xcol0.xc4_q)={vdd}
.ic v(xm.xpair3.xcol0.xc5_q)={vdd}
.ic v(xm.xpair3.xcol0.xc6_q)={vdd}
.ic v(xm.xpair3.xcol0.xc7_q)={vdd}
.ic v(xm.xpair3.xcol0.xc8_q)={vdd}
.ic v(xm.xpair3.xcol0.xc9_q)={vdd}
.ic v(xm.xpair3.xcol0.xc10_q)={vdd}
.ic v(xm.xpair3.xcol0.xc11_q)={vdd}
.ic v(xm.xpair3.xcol0.xc12_q)={vdd}
.ic v(xm.xpair3.xcol0.xc13_q)={vdd}
.ic v(xm.xpair3.xcol0.xc14_q)={vdd}
.ic v(xm.xpair3.xcol0.xc15_q)={vdd}
.ic v(xm.xpair3.xcol1.xc0_q)={vdd}
.ic v(xm.xpair3.xcol1.xc1_q)={vdd}
.ic v(xm.xpair3.xcol1.xc2_q)={vdd}
.ic v(xm.xpair3.xcol1.xc3_q)={vdd}
.ic v(xm.xpair3.xcol1.xc4_q)={vdd}
.ic v(xm.xpair3.xcol1.xc5_q)={vdd}
.ic v(xm.xpair3.xcol1.xc6_q)={vdd}
.ic v(xm.xpair3.xcol1.xc7_q)={vdd}
.ic v(xm.xpair3.xcol1.xc8_q)={vdd}
.ic v(xm.xpair3.xcol1.xc9_q)={vdd}
.ic v(xm.xpair3.xcol1.xc10_q)={vdd}
.ic v(xm.xpair3.xcol1.xc11_q)={vdd}
.ic v(xm.xpair3.xcol1.xc12_q)={vdd}
.ic v(xm.xpair3.xcol1.xc13_q)={vdd}
.ic v(xm.xpair3.xcol1.xc14_q)={vdd}
.ic v(xm.xpair3.xcol1.xc15_q)={vdd}
.ic v(xm.xpair4.xcol0.xc0_q)={vdd}
.ic v(xm.xpair4.xcol0.xc1_q)={vdd}
.ic v(xm.xpair4.xcol0.xc2_q)={vdd}
.ic v(xm.xpair4.xcol0.xc3_q)={vdd}
.ic v(xm.xpair4.xcol0.xc4_q)={vdd}
.ic v(xm.xpair4.xcol0.xc5_q)={vdd}
.ic v(xm.xpair4.xcol0.xc6_q)={vdd}
.ic v(xm.xpair4.xcol0.xc7_q)={vdd}
.ic v(xm.xpair4.xcol0.xc8_q)={vdd}
.ic v(xm.xpair4.xcol0.xc9_q)={vdd}
.ic v(xm.xpair4.xcol0.xc10_q)={vdd}
.ic v(xm.xpair4.xcol0.xc11_q)={vdd}
.ic v(xm.xpair4.xcol0.xc12_q)={vdd}
.ic v(xm.xpair4.xcol0.xc13_q)={vdd}
.ic v(xm.xpair4.xcol0.xc14_q)={vdd}
.ic v(xm.xpair4.xcol0.xc15_q)={vdd}
.ic v(xm.xpair4.xcol1.xc0_q)={vdd}
.ic v(xm.xpair4.xcol1.xc1_q)={vdd}
.ic v(xm.xpair4.xcol1.xc2_q)={vdd}
.ic v(xm.xpair4.xcol1.xc3_q)={vdd}
.ic v(xm.xpair4.xcol1.xc4_q)={vdd}
.ic v(xm.xpair4.xcol1.xc5_q)={vdd}
.ic v(xm.xpair4.xcol1.xc6_q)={vdd}
.ic v(xm.xpair4.xcol1.xc7_q)={vdd}
.ic v(xm.xpair4.xcol1.xc8_q)={vdd}
.ic v(xm.xpair4.xcol1.xc9_q)={vdd}
.ic v(xm.xpair4.xcol1.xc10_q)={vdd}
.ic v(xm.xpair4.xcol1.xc11_q)={vdd}
.ic v(xm.xpair4.xcol1.xc12_q)={vdd}
.ic v(xm.xpair4.xcol1.xc13_q)={vdd}
.ic v(xm.xpair4.xcol1.xc14_q)={vdd}
.ic v(xm.xpair4.xcol1.xc15_q)={vdd}
.ic v(xm.xpair5.xcol0.xc0_q)={vdd}
.ic v(xm.xpair5.xcol0.xc1_q)={vdd}
.ic v(xm.xpair5.xcol0.xc2_q)={vdd}
.ic v(xm.xpair5.xcol0.xc3_q)={vdd}
.ic v(xm.xpair5.xcol0.xc4_q)={vdd}
.ic v(xm.xpair5.xcol0.xc5_q)={vdd}
.ic v(xm.xpair5.xcol0.xc6_q)={vdd}
.ic v(xm.xpair5.xcol0.xc7_q)={vdd}
.ic v(xm.xpair5.xcol0.xc8_q)={vdd}
.ic v(xm.xpair5.xcol0.xc9_q)={vdd}
.ic v(xm.xpair5.xcol0.xc10_q)={vdd}
.ic v(xm.xpair5.xcol0.xc11_q)={vdd}
.ic v(xm.xpair5.xcol0.xc12_q)={vdd}
.ic v(xm.xpair5.xcol0.xc13_q)={vdd}
.ic v(xm.xpair5.xcol0.xc14_q)={vdd}
.ic v(xm.xpair5.xcol0.xc15_q)={vdd}
.ic v(xm.xpair5.xcol1.xc0_q)={vdd}
.ic v(xm.xpair5.xcol1.xc1_q)={vdd}
.ic v(xm.xpair5.xcol1.xc2_q)={vdd}
.ic v(xm.xpair5.xcol1.xc3_q)={vdd}
.ic v(xm.xpair5.xcol1.xc4_q)={vdd}
.ic v(xm.xpair5.xcol1.xc5_q)={vdd}
.ic v(xm.xpair5.xcol1.xc6_q)={vdd}
.ic v(xm.xpair5.xcol1.xc7_q)={vdd}
.ic v(xm.xpair5.xcol1.xc8_q)={vdd}
.ic v(xm.xpair5.xcol1.xc9_q)={vdd}
.ic v(xm.xpair5.xcol1.xc10_q)={vdd}
.ic v(xm.xpair5.xcol1.xc11_q)={vdd}
.ic v(xm.xpair5.xcol1.xc12_q)={vdd}
.ic v(xm.xpair5.xcol1.xc13_q)={vdd}
.ic v(xm.xpair5.xcol1.xc14_q)={vdd}
.ic v(xm.xpair5.xcol1.xc15_q)={vdd}
.ic v(xm.xpair6.xcol0.xc0_q)={vdd}
.ic v(xm.xpair6.xcol0.xc1_q)={vdd}
.ic v(xm.xpair6.xcol0.xc2_q)={vdd}
.ic v(xm.xpair6.xcol0.xc3_q)={vdd}
.ic v(xm.xpair6.xcol0.xc4_q)={vdd}
.ic v(xm.xpair6.xcol0.xc5_q)={vdd}
.ic v(xm.xpair6.xcol0.xc6_q)={vdd}
.ic v(xm.xpair6.xcol0.xc7_q)={vdd}
.ic v(xm.xpair6.xcol0.xc8_q)={vdd}
.ic v(xm.xpair6.xcol0.xc9_q)={vdd}
.ic v(xm.xpair6.xcol0.xc10_q)={vdd}
.ic v(xm.xpair6.xcol0.xc11_q)={vdd}
.ic v(xm.xpair6.xcol0.xc12_q)={vdd}
.ic v(xm.xpair6.xcol0.xc13_q)={vdd}
.ic v(xm.xpair6.xcol0.xc14_q)={vdd}
.ic v(xm.xpair6.xcol0.xc15_q)={vdd}
.ic v(xm.xpair6.xcol1.xc0_q)={vdd}
.ic v(xm.xpair6.xcol1.xc1_q)={vdd}
.ic v(xm.xpair6.xcol1.xc2_q)={vdd}
.ic v(xm.xpair6.xcol1.xc3_q)={vdd}
.ic v(xm.xpair6.xcol1.xc4_q)={vdd}
.ic v(xm.xpair6.xcol1.xc5_q)={vdd}
.ic v(xm.xpair6.xcol1.xc6_q)={vdd}
.ic v(xm.xpair6.xcol1.xc7_q)={vdd}
.ic v(xm.xpair6.xcol1.xc8_q)={vdd}
.ic v(xm.xpair6.xcol1.xc9_q)={vdd}
.ic v(xm.xpair6.xcol1.xc10_q)={vdd}
.ic v(xm.xpair6.xcol1.xc11_q)={vdd}
.ic v(xm.xpair6.xcol1.xc12_q)={vdd}
.ic v(xm.xpair6.xcol1.xc13_q)={vdd}
.ic v(xm.xpair6.xcol1.xc14_q)={vdd}
.ic v(xm.xpair6.xcol1.xc15_q)={vdd}
.ic v(xm.xpair7.xcol0.xc0_q)={vdd}
.ic v(xm.xpair7.xcol0.xc1_q)={vdd}
.ic v(xm.xpair7.xcol0.xc2_q)={vdd}
.ic v(xm.xpair7.xcol0.xc3_q)={vdd}
.ic v(xm.xpair7.xcol0.xc4_q)={vdd}
.ic v(xm.xpair7.xcol0.xc5_q)={vdd}
.ic v(xm.xpair7.xcol0.xc6_q)={vdd}
.ic v(xm.xpair7.xcol0.xc7_q)={vdd}
.ic v(xm.xpair7.xcol0.xc8_q)={vdd}
.ic v(xm.xpair7.xcol0.xc9_q)={vdd}
.ic v(xm.xpair7.xcol0.xc10_q)={vdd}
.ic v(xm.xpair7.xcol0.xc11_q)={vdd}
.ic v(xm.xpair7.xcol0.xc12_q)={vdd}
.ic v(xm.xpair7.xcol0.xc13_q)={vdd}
.ic v(xm.xpair7.xcol0.xc14_q)={vdd}
.ic v(xm.xpair7.xcol0.xc15_q)={vdd}
.ic v(xm.xpair7.xcol1.xc0_q)={vdd}
.ic v(xm.xpair7.xcol1.xc1_q)={vdd}
.ic v(xm.xpair7.xcol1.xc2_q)={vdd}
.ic v(xm.xpair7.xcol1.xc3_q)={vdd}
.ic v(xm.xpair7.xcol1.xc4_q)={vdd}
.ic v(xm.xpair7.xcol1.xc5_q)={vdd}
.ic v(xm.xpair7.xcol1.xc6_q)={vdd}
.ic v(xm.xpair7.xcol1.xc7_q)={vdd}
.ic v(xm.xpair7.xcol1.xc8_q)={vdd}
.ic v(xm.xpair7.xcol1.xc9_q)={vdd}
.ic v(xm.xpair7.xcol1.xc10_q)={vdd}
.ic v(xm.xpair7.xcol1.xc11_q)={vdd}
.ic v(xm.xpair7.xcol1.xc12_q)={vdd}
.ic v(xm.xpair7.xcol1.xc13_q)={vdd}
.ic v(xm.xpair7.xcol1.xc14_q)={vdd}
.ic v(xm.xpair7.xcol1.xc15_q)={vdd}

* nodes of the start and end checks
.save v(xm.xpulse.run) v(xm.xpair0.xcol0.xc0_q) v(xm.xpair0.xcol0.xc1_q) v(xm.xpair0.xcol0.xc2_q) v(xm.xpair0.xcol0.xc3_q) v(xm.xpair0.xcol0.xc4_q)
.save v(xm.xpair0.xcol0.xc5_q) v(xm.xpair0.xcol0.xc6_q) v(xm.xpair0.xcol0.xc7_q) v(xm.xpair0.xcol0.xc8_q) v(xm.xpair0.xcol0.xc9_q) v(xm.xpair0.xcol0.xc10_q)
.save v(xm.xpair0.xcol0.xc11_q) v(xm.xpair0.xcol0.xc12_q) v(xm.xpair0.xcol0.xc13_q) v(xm.xpair0.xcol0.xc14_q) v(xm.xpair0.xcol0.xc15_q) v(xm.xpair0.xcol1.xc0_q)
.save v(xm.xpair0.xcol1.xc1_q) v(xm.xpair0.xcol1.xc2_q) v(xm.xpair0.xcol1.xc3_q) v(xm.xpair0.xcol1.xc4_q) v(xm.xpair0.xcol1.xc5_q) v(xm.xpair0.xcol1.xc6_q)
.save v(xm.xpair0.xcol1.xc7_q) v(xm.xpair0.xcol1.xc8_q) v(xm.xpair0.xcol1.xc9_q) v(xm.xpair0.xcol1.xc10_q) v(xm.xpair0.xcol1.xc11_q) v(xm.xpair0.xcol1.xc12_q)
.save v(xm.xpair0.xcol1.xc13_q) v(xm.xpair0.xcol1.xc14_q) v(xm.xpair0.xcol1.xc15_q) v(xm.xpair1.xcol0.xc0_q) v(xm.xpair1.xcol0.xc1_q) v(xm.xpair1.xcol0.xc2_q)
.save v(xm.xpair1.xcol0.xc3_q) v(xm.xpair1.xcol0.xc4_q) v(xm.xpair1.xcol0.xc5_q) v(xm.xpair1.xcol0.xc6_q) v(xm.xpair1.xcol0.xc7_q) v(xm.xpair1.xcol0.xc8_q)
.save v(xm.xpair1.xcol0.xc9_q) v(xm.xpair1.xcol0.xc10_q) v(xm.xpair1.xcol0.xc11_q) v(xm.xpair1.xcol0.xc12_q) v(xm.xpair1.xcol0.xc13_q) v(xm.xpair1.xcol0.xc14_q)
.save v(xm.xpair1.xcol0.xc15_q) v(xm.xpair1.xcol1.xc0_q) v(xm.xpair1.xcol1.xc1_q) v(xm.xpair1.xcol1.xc2_q) v(xm.xpair1.xcol1.xc3_q) v(xm.xpair1.xcol1.xc4_q)
.save v(xm.xpair1.xcol1.xc5_q) v(xm.xpair1.xcol1.xc6_q) v(xm.xpair1.xcol1.xc7_q) v(xm.xpair1.xcol1.xc8_q) v(xm.xpair1.xcol1.xc9_q) v(xm.xpair1.xcol1.xc10_q)
.save v(xm.xpair1.xcol1.xc11_q) v(xm.xpair1.xcol1.xc12_q) v(xm.xpair1.xcol1.xc13_q) v(xm.xpair1.xcol1.xc14_q) v(xm.xpair1.xcol1.xc15_q) v(xm.xpair2.xcol0.xc0_q)
.save v(xm.xpair2.xcol0.xc1_q) v(xm.xpair2.xcol0.xc2_q) v(xm.xpair2.xcol0.xc3_q) v(xm.xpair2.xcol0.xc4_q) v(xm.xpair2.xcol0.xc5_q) v(xm.xpair2.xcol0.xc6_q)
.save v(xm.xpair2.xcol0.xc7_q) v(xm.xpair2.xcol0.xc8_q) v(xm.xpair2.xcol0.xc9_q) v(xm.xpair2.xcol0.xc10_q) v(xm.xpair2.xcol0.xc11_q) v(xm.xpair2.xcol0.xc12_q)
.save v(xm.xpair2.xcol0.xc13_q) v(xm.xpair2.xcol0.xc14_q) v(xm.xpair2.xcol0.xc15_q) v(xm.xpair2.xcol1.xc0_q) v(xm.xpair2.xcol1.xc1_q) v(xm.xpair2.xcol1.xc2_q)
.save v(xm.xpair2.xcol1.xc3_q) v(xm.xpair2.xcol1.xc4_q) v(xm.xpair2.xcol1.xc5_q) v(xm.xpair2.xcol1.xc6_q) v(xm.xpair2.xcol1.xc7_q) v(xm.xpair2.xcol1.xc8_q)
.save v(xm.xpair2.xcol1.xc9_q) v(xm.xpair2.xcol1.xc10_q) v(xm.xpair2.xcol1.xc11_q) v(xm.xpair2.xcol1.xc12_q) v(xm.xpair2.xcol1.xc13_q) v(xm.xpair2.xcol1.xc14_q)
.save v(xm.xpair2.xcol1.xc15_q) v(xm.xpair3.xcol0.xc0_q) v(xm.xpair3.xcol0.xc1_q) v(xm.xpair3.xcol0.xc2_q) v(xm.xpair3.xcol0.xc3_q) v(xm.xpair3.xcol0.xc4_q)
.save v(xm.xpair3.xcol0.xc5_q) v(xm.xpair3.xcol0.xc6_q) v(xm.xpair3.xcol0.xc7_q) v(xm.xpair3.xcol0.xc8_q) v(xm.xpair3.xcol0.xc9_q) v(xm.xpair3.xcol0.xc10_q)
.save v(xm.xpair3.xcol0.xc11_q) v(xm.xpair3.xcol0.xc12_q) v(xm.xpair3.xcol0.xc13_q) v(xm.xpair3.xcol0.xc14_q) v(xm.xpair3.xcol0.xc15_q) v(xm.xpair3.xcol1.xc0_q)
.save v(xm.xpair3.xcol1.xc1_q) v(xm.xpair3.xcol1.xc2_q) v(xm.xpair3.xcol1.xc3_q) v(xm.xpair3.xcol1.xc4_q) v(xm.xpair3.xcol1.xc5_q) v(xm.xpair3.xcol1.xc6_q)
.save v(xm.xpair3.xcol1.xc7_q) v(xm.xpair3.xcol1.xc8_q) v(xm.xpair3.xcol1.xc9_q) v(xm.xpair3.xcol1.xc10_q) v(xm.xpair3.xcol1.xc11_q) v(xm.xpair3.xcol1.xc12_q)
.save v(xm.xpair3.xcol1.xc13_q) v(xm.xpair3.xcol1.xc14_q) v(xm.xpair3.xcol1.xc15_q) v(xm.xpair4.xcol0.xc0_q) v(xm.xpair4.xcol0.xc1_q) v(xm.xpair4.xcol0.xc2_q)
.save v(xm.xpair4.xcol0.xc3_q) v(xm.xpair4.xcol0.xc4_q) v(xm.xpair4.xcol0.xc5_q) v(xm.xpair4.xcol0.xc6_q) v(xm.xpair4.xcol0.xc7_q) v(xm.xpair4.xcol0.xc8_q)
.save v(xm.xpair4.xcol0.xc9_q) v(xm.xpair4.xcol0.xc10_q) v(xm.xpair4.xcol0.xc11_q) v(xm.xpair4.xcol0.xc12_q) v(xm.xpair4.xcol0.xc13_q) v(xm.xpair4.xcol0.xc14_q)
.save v(xm.xpair4.xcol0.xc15_q) v(xm.xpair4.xcol1.xc0_q) v(xm.xpair4.xcol1.xc1_q) v(xm.xpair4.xcol1.xc2_q) v(xm.xpair4.xcol1.xc3_q) v(xm.xpair4.xcol1.xc4_q)
.save v(xm.xpair4.xcol1.xc5_q) v(xm.xpair4.xcol1.xc6_q) v(xm.xpair4.xcol1.xc7_q) v(xm.xpair4.xcol1.xc8_q) v(xm.xpair4.xcol1.xc9_q) v(xm.xpair4.xcol1.xc10_q)
.save v(xm.xpair4.xcol1.xc11_q) v(xm.xpair4.xcol1.xc12_q) v(xm.xpair4.xcol1.xc13_q) v(xm.xpair4.xcol1.xc14_q) v(xm.xpair4.xcol1.xc15_q) v(xm.xpair5.xcol0.xc0_q)
.save v(xm.xpair5.xcol0.xc1_q) v(xm.xpair5.xcol0.xc2_q) v(xm.xpair5.xcol0.xc3_q) v(xm.xpair5.xcol0.xc4_q) v(xm.xpair5.xcol0.xc5_q) v(xm.xpair5.xcol0.xc6_q)
.save v(xm.xpair5.xcol0.xc7_q) v(xm.xpair5.xcol0.xc8_q) v(xm.xpair5.xcol0.xc9_q) v(xm.xpair5.xcol0.xc10_q) v(xm.xpair5.xcol0.xc11_q) v(xm.xpair5.xcol0.xc12_q)
.save v(xm.xpair5.xcol0.xc13_q) v(xm.xpair5.xcol0.xc14_q) v(xm.xpair5.xcol0.xc15_q) v(xm.xpair5.xcol1.xc0_q) v(xm.xpair5.xcol1.xc1_q) v(xm.xpair5.xcol1.xc2_q)
.save v(xm.xpair5.xcol1.xc3_q) v(xm.xpair5.xcol1.xc4_q) v(xm.xpair5.xcol1.xc5_q) v(xm.xpair5.xcol1.xc6_q) v(xm.xpair5.xcol1.xc7_q) v(xm.xpair5.xcol1.xc8_q)
.save v(xm.xpair5.xcol1.xc9_q) v(xm.xpair5.xcol1.xc10_q) v(xm.xpair5.xcol1.xc11_q) v(xm.xpair5.xcol1.xc12_q) v(xm.xpair5.xcol1.xc13_q) v(xm.xpair5.xcol1.xc14_q)
.save v(xm.xpair5.xcol1.xc15_q) v(xm.xpair6.xcol0.xc0_q) v(xm.xpair6.xcol0.xc1_q) v(xm.xpair6.xcol0.xc2_q) v(xm.xpair6.xcol0.xc3_q) v(xm.xpair6.xcol0.xc4_q)
.save v(xm.xpair6.xcol0.xc5_q) v(xm.xpair6.xcol0.xc6_q) v(xm.xpair6.xcol0.xc7_q) v(xm.xpair6.xcol0.xc8_q) v(xm.xpair6.xcol0.xc9_q) v(xm.xpair6.xcol0.xc10_q)
.save v(xm.xpair6.xcol0.xc11_q) v(xm.xpair6.xcol0.xc12_q) v(xm.xpair6.xcol0.xc13_q) v(xm.xpair6.xcol0.xc14_q) v(xm.xpair6.xcol0.xc15_q) v(xm.xpair6.xcol1.xc0_q)
.save v(xm.xpair6.xcol1.xc1_q) v(xm.xpair6.xcol1.xc2_q) v(xm.xpair6.xcol1.xc3_q) v(xm.xpair6.xcol1.xc4_q) v(xm.xpair6.xcol1.xc5_q) v(xm.xpair6.xcol1.xc6_q)
.save v(xm.xpair6.xcol1.xc7_q) v(xm.xpair6.xcol1.xc8_q) v(xm.xpair6.xcol1.xc9_q) v(xm.xpair6.xcol1.xc10_q) v(xm.xpair6.xcol1.xc11_q) v(xm.xpair6.xcol1.xc12_q)
.save v(xm.xpair6.xcol1.xc13_q) v(xm.xpair6.xcol1.xc14_q) v(xm.xpair6.xcol1.xc15_q) v(xm.xpair7.xcol0.xc0_q) v(xm.xpair7.xcol0.xc1_q) v(xm.xpair7.xcol0.xc2_q)
.save v(xm.xpair7.xcol0.xc3_q) v(xm.xpair7.xcol0.xc4_q) v(xm.xpair7.xcol0.xc5_q) v(xm.xpair7.xcol0.xc6_q) v(xm.xpair7.xcol0.xc7_q) v(xm.xpair7.xcol0.xc8_q)
.save v(xm.xpair7.xcol0.xc9_q) v(xm.xpair7.xcol0.xc10_q) v(xm.xpair7.xcol0.xc11_q) v(xm.xpair7.xcol0.xc12_q) v(xm.xpair7.xcol0.xc13_q) v(xm.xpair7.xcol0.xc14_q)
.save v(xm.xpair7.xcol0.xc15_q) v(xm.xpair7.xcol1.xc0_q) v(xm.xpair7.xcol1.xc1_q) v(xm.xpair7.xcol1.xc2_q) v(xm.xpair7.xcol1.xc3_q) v(xm.xpair7.xcol1.xc4_q)
.save v(xm.xpair7.xcol1.xc5_q) v(xm.xpair7.xcol1.xc6_q) v(xm.xpair7.xcol1.xc7_q) v(xm.xpair7.xcol1.xc8_q) v(xm.xpair7.xcol1.xc9_q) v(xm.xpair7.xcol1.xc10_q)
.save v(xm.xpair7.xcol1.xc11_q) v(xm.xpair7.xcol1.xc12_q) v(xm.xpair7.xcol1.xc13_q) v(xm.xpair7.xcol1.xc14_q) v(xm.xpair7.xcol1.xc15_q)
