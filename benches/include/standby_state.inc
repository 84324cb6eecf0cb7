* Start state of standby, written by benches/make_decks.py; edit that script, not this file.

* macro xm0 all 0, macro xm1 all 1
.ic v(xm0.xcore.xpair0.xcol0.xc0_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc1_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc2_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc3_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc4_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc5_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc6_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc7_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc8_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc9_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc10_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc11_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc12_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc13_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc14_q)=0
.ic v(xm0.xcore.xpair0.xcol0.xc15_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc0_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc1_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc2_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc3_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc4_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc5_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc6_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc7_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc8_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc9_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc10_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc11_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc12_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc13_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc14_q)=0
.ic v(xm0.xcore.xpair0.xcol1.xc15_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc0_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc1_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc2_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc3_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc4_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc5_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc6_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc7_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc8_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc9_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc10_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc11_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc12_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc13_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc14_q)=0
.ic v(xm0.xcore.xpair1.xcol0.xc15_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc0_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc1_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc2_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc3_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc4_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc5_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc6_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc7_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc8_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc9_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc10_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc11_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc12_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc13_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc14_q)=0
.ic v(xm0.xcore.xpair1.xcol1.xc15_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc0_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc1_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc2_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc3_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc4_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc5_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc6_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc7_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc8_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc9_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc10_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc11_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc12_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc13_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc14_q)=0
.ic v(xm0.xcore.xpair2.xcol0.xc15_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc0_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc1_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc2_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc3_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc4_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc5_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc6_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc7_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc8_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc9_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc10_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc11_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc12_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc13_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc14_q)=0
.ic v(xm0.xcore.xpair2.xcol1.xc15_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc0_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc1_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc2_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc3_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc4_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc5_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc6_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc7_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc8_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc9_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc10_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc11_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc12_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc13_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc14_q)=0
.ic v(xm0.xcore.xpair3.xcol0.xc15_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc0_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc1_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc2_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc3_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc4_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc5_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc6_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc7_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc8_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc9_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc10_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc11_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc12_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc13_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc14_q)=0
.ic v(xm0.xcore.xpair3.xcol1.xc15_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc0_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc1_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc2_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc3_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc4_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc5_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc6_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc7_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc8_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc9_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc10_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc11_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc12_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc13_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc14_q)=0
.ic v(xm0.xcore.xpair4.xcol0.xc15_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc0_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc1_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc2_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc3_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc4_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc5_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc6_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc7_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc8_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc9_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc10_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc11_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc12_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc13_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc14_q)=0
.ic v(xm0.xcore.xpair4.xcol1.xc15_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc0_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc1_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc2_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc3_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc4_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc5_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc6_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc7_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc8_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc9_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc10_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc11_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc12_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc13_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc14_q)=0
.ic v(xm0.xcore.xpair5.xcol0.xc15_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc0_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc1_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc2_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc3_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc4_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc5_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc6_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc7_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc8_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc9_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc10_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc11_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc12_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc13_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc14_q)=0
.ic v(xm0.xcore.xpair5.xcol1.xc15_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc0_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc1_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc2_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc3_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc4_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc5_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc6_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc7_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc8_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc9_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc10_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc11_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc12_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc13_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc14_q)=0
.ic v(xm0.xcore.xpair6.xcol0.xc15_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc0_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc1_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc2_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc3_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc4_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc5_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc6_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc7_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc8_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc9_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc10_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc11_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc12_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc13_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc14_q)=0
.ic v(xm0.xcore.xpair6.xcol1.xc15_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc0_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc1_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc2_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc3_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc4_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc5_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc6_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc7_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc8_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc9_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc10_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc11_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc12_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc13_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc14_q)=0
.ic v(xm0.xcore.xpair7.xcol0.xc15_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc0_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc1_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc2_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc3_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc4_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc5_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc6_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc7_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc8_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc9_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc10_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc11_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc12_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc13_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc14_q)=0
.ic v(xm0.xcore.xpair7.xcol1.xc15_q)=0
.ic v(xm1.xcore.xpair0.xcol0.xc0_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc1_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc2_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc3_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc4_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc5_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc6_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc7_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc8_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc9_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc10_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc11_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc12_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc13_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc14_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol0.xc15_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc0_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc1_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc2_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc3_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc4_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc5_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc6_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc7_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc8_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc9_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc10_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc11_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc12_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc13_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc14_q)={vdd}
.ic v(xm1.xcore.xpair0.xcol1.xc15_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc0_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc1_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc2_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc3_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc4_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc5_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc6_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc7_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc8_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc9_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc10_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc11_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc12_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc13_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc14_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol0.xc15_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc0_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc1_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc2_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc3_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc4_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc5_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc6_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc7_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc8_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc9_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc10_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc11_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc12_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc13_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc14_q)={vdd}
.ic v(xm1.xcore.xpair1.xcol1.xc15_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc0_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc1_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc2_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc3_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc4_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc5_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc6_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc7_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc8_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc9_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc10_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc11_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc12_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc13_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc14_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol0.xc15_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc0_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc1_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc2_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc3_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc4_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc5_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc6_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc7_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc8_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc9_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc10_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc11_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc12_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc13_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc14_q)={vdd}
.ic v(xm1.xcore.xpair2.xcol1.xc15_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc0_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc1_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc2_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc3_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc4_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc5_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc6_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc7_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc8_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc9_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc10_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc11_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc12_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc13_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc14_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol0.xc15_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc0_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc1_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc2_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc3_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc4_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc5_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc6_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc7_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc8_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc9_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc10_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc11_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc12_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc13_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc14_q)={vdd}
.ic v(xm1.xcore.xpair3.xcol1.xc15_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc0_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc1_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc2_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc3_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc4_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc5_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc6_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc7_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc8_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc9_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc10_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc11_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc12_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc13_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc14_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol0.xc15_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc0_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc1_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc2_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc3_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc4_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc5_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc6_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc7_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc8_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc9_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc10_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc11_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc12_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc13_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc14_q)={vdd}
.ic v(xm1.xcore.xpair4.xcol1.xc15_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc0_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc1_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc2_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc3_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc4_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc5_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc6_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc7_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc8_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc9_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc10_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc11_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc12_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc13_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc14_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol0.xc15_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc0_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc1_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc2_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc3_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc4_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc5_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc6_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc7_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc8_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc9_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc10_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc11_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc12_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc13_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc14_q)={vdd}
.ic v(xm1.xcore.xpair5.xcol1.xc15_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc0_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc1_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc2_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc3_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc4_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc5_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc6_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc7_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc8_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc9_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc10_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc11_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc12_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc13_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc14_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol0.xc15_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc0_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc1_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc2_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc3_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc4_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc5_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc6_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc7_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc8_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc9_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc10_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc11_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc12_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc13_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc14_q)={vdd}
.ic v(xm1.xcore.xpair6.xcol1.xc15_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc0_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc1_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc2_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc3_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc4_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc5_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc6_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc7_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc8_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc9_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc10_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc11_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc12_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc13_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc14_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol0.xc15_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc0_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc1_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc2_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc3_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc4_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc5_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc6_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc7_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc8_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc9_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc10_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc11_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc12_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc13_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc14_q)={vdd}
.ic v(xm1.xcore.xpair7.xcol1.xc15_q)={vdd}

* nodes of the start and end checks
.save v(xm0.xcore.xpulse.run) v(xm0.xcore.xpair0.xcol0.xc0_q) v(xm0.xcore.xpair0.xcol0.xc1_q) v(xm0.xcore.xpair0.xcol0.xc2_q) v(xm0.xcore.xpair0.xcol0.xc3_q) v(xm0.xcore.xpair0.xcol0.xc4_q)
.save v(xm0.xcore.xpair0.xcol0.xc5_q) v(xm0.xcore.xpair0.xcol0.xc6_q) v(xm0.xcore.xpair0.xcol0.xc7_q) v(xm0.xcore.xpair0.xcol0.xc8_q) v(xm0.xcore.xpair0.xcol0.xc9_q) v(xm0.xcore.xpair0.xcol0.xc10_q)
.save v(xm0.xcore.xpair0.xcol0.xc11_q) v(xm0.xcore.xpair0.xcol0.xc12_q) v(xm0.xcore.xpair0.xcol0.xc13_q) v(xm0.xcore.xpair0.xcol0.xc14_q) v(xm0.xcore.xpair0.xcol0.xc15_q) v(xm0.xcore.xpair0.xcol1.xc0_q)
.save v(xm0.xcore.xpair0.xcol1.xc1_q) v(xm0.xcore.xpair0.xcol1.xc2_q) v(xm0.xcore.xpair0.xcol1.xc3_q) v(xm0.xcore.xpair0.xcol1.xc4_q) v(xm0.xcore.xpair0.xcol1.xc5_q) v(xm0.xcore.xpair0.xcol1.xc6_q)
.save v(xm0.xcore.xpair0.xcol1.xc7_q) v(xm0.xcore.xpair0.xcol1.xc8_q) v(xm0.xcore.xpair0.xcol1.xc9_q) v(xm0.xcore.xpair0.xcol1.xc10_q) v(xm0.xcore.xpair0.xcol1.xc11_q) v(xm0.xcore.xpair0.xcol1.xc12_q)
.save v(xm0.xcore.xpair0.xcol1.xc13_q) v(xm0.xcore.xpair0.xcol1.xc14_q) v(xm0.xcore.xpair0.xcol1.xc15_q) v(xm0.xcore.xpair1.xcol0.xc0_q) v(xm0.xcore.xpair1.xcol0.xc1_q) v(xm0.xcore.xpair1.xcol0.xc2_q)
.save v(xm0.xcore.xpair1.xcol0.xc3_q) v(xm0.xcore.xpair1.xcol0.xc4_q) v(xm0.xcore.xpair1.xcol0.xc5_q) v(xm0.xcore.xpair1.xcol0.xc6_q) v(xm0.xcore.xpair1.xcol0.xc7_q) v(xm0.xcore.xpair1.xcol0.xc8_q)
.save v(xm0.xcore.xpair1.xcol0.xc9_q) v(xm0.xcore.xpair1.xcol0.xc10_q) v(xm0.xcore.xpair1.xcol0.xc11_q) v(xm0.xcore.xpair1.xcol0.xc12_q) v(xm0.xcore.xpair1.xcol0.xc13_q) v(xm0.xcore.xpair1.xcol0.xc14_q)
.save v(xm0.xcore.xpair1.xcol0.xc15_q) v(xm0.xcore.xpair1.xcol1.xc0_q) v(xm0.xcore.xpair1.xcol1.xc1_q) v(xm0.xcore.xpair1.xcol1.xc2_q) v(xm0.xcore.xpair1.xcol1.xc3_q) v(xm0.xcore.xpair1.xcol1.xc4_q)
.save v(xm0.xcore.xpair1.xcol1.xc5_q) v(xm0.xcore.xpair1.xcol1.xc6_q) v(xm0.xcore.xpair1.xcol1.xc7_q) v(xm0.xcore.xpair1.xcol1.xc8_q) v(xm0.xcore.xpair1.xcol1.xc9_q) v(xm0.xcore.xpair1.xcol1.xc10_q)
.save v(xm0.xcore.xpair1.xcol1.xc11_q) v(xm0.xcore.xpair1.xcol1.xc12_q) v(xm0.xcore.xpair1.xcol1.xc13_q) v(xm0.xcore.xpair1.xcol1.xc14_q) v(xm0.xcore.xpair1.xcol1.xc15_q) v(xm0.xcore.xpair2.xcol0.xc0_q)
.save v(xm0.xcore.xpair2.xcol0.xc1_q) v(xm0.xcore.xpair2.xcol0.xc2_q) v(xm0.xcore.xpair2.xcol0.xc3_q) v(xm0.xcore.xpair2.xcol0.xc4_q) v(xm0.xcore.xpair2.xcol0.xc5_q) v(xm0.xcore.xpair2.xcol0.xc6_q)
.save v(xm0.xcore.xpair2.xcol0.xc7_q) v(xm0.xcore.xpair2.xcol0.xc8_q) v(xm0.xcore.xpair2.xcol0.xc9_q) v(xm0.xcore.xpair2.xcol0.xc10_q) v(xm0.xcore.xpair2.xcol0.xc11_q) v(xm0.xcore.xpair2.xcol0.xc12_q)
.save v(xm0.xcore.xpair2.xcol0.xc13_q) v(xm0.xcore.xpair2.xcol0.xc14_q) v(xm0.xcore.xpair2.xcol0.xc15_q) v(xm0.xcore.xpair2.xcol1.xc0_q) v(xm0.xcore.xpair2.xcol1.xc1_q) v(xm0.xcore.xpair2.xcol1.xc2_q)
.save v(xm0.xcore.xpair2.xcol1.xc3_q) v(xm0.xcore.xpair2.xcol1.xc4_q) v(xm0.xcore.xpair2.xcol1.xc5_q) v(xm0.xcore.xpair2.xcol1.xc6_q) v(xm0.xcore.xpair2.xcol1.xc7_q) v(xm0.xcore.xpair2.xcol1.xc8_q)
.save v(xm0.xcore.xpair2.xcol1.xc9_q) v(xm0.xcore.xpair2.xcol1.xc10_q) v(xm0.xcore.xpair2.xcol1.xc11_q) v(xm0.xcore.xpair2.xcol1.xc12_q) v(xm0.xcore.xpair2.xcol1.xc13_q) v(xm0.xcore.xpair2.xcol1.xc14_q)
.save v(xm0.xcore.xpair2.xcol1.xc15_q) v(xm0.xcore.xpair3.xcol0.xc0_q) v(xm0.xcore.xpair3.xcol0.xc1_q) v(xm0.xcore.xpair3.xcol0.xc2_q) v(xm0.xcore.xpair3.xcol0.xc3_q) v(xm0.xcore.xpair3.xcol0.xc4_q)
.save v(xm0.xcore.xpair3.xcol0.xc5_q) v(xm0.xcore.xpair3.xcol0.xc6_q) v(xm0.xcore.xpair3.xcol0.xc7_q) v(xm0.xcore.xpair3.xcol0.xc8_q) v(xm0.xcore.xpair3.xcol0.xc9_q) v(xm0.xcore.xpair3.xcol0.xc10_q)
.save v(xm0.xcore.xpair3.xcol0.xc11_q) v(xm0.xcore.xpair3.xcol0.xc12_q) v(xm0.xcore.xpair3.xcol0.xc13_q) v(xm0.xcore.xpair3.xcol0.xc14_q) v(xm0.xcore.xpair3.xcol0.xc15_q) v(xm0.xcore.xpair3.xcol1.xc0_q)
.save v(xm0.xcore.xpair3.xcol1.xc1_q) v(xm0.xcore.xpair3.xcol1.xc2_q) v(xm0.xcore.xpair3.xcol1.xc3_q) v(xm0.xcore.xpair3.xcol1.xc4_q) v(xm0.xcore.xpair3.xcol1.xc5_q) v(xm0.xcore.xpair3.xcol1.xc6_q)
.save v(xm0.xcore.xpair3.xcol1.xc7_q) v(xm0.xcore.xpair3.xcol1.xc8_q) v(xm0.xcore.xpair3.xcol1.xc9_q) v(xm0.xcore.xpair3.xcol1.xc10_q) v(xm0.xcore.xpair3.xcol1.xc11_q) v(xm0.xcore.xpair3.xcol1.xc12_q)
.save v(xm0.xcore.xpair3.xcol1.xc13_q) v(xm0.xcore.xpair3.xcol1.xc14_q) v(xm0.xcore.xpair3.xcol1.xc15_q) v(xm0.xcore.xpair4.xcol0.xc0_q) v(xm0.xcore.xpair4.xcol0.xc1_q) v(xm0.xcore.xpair4.xcol0.xc2_q)
.save v(xm0.xcore.xpair4.xcol0.xc3_q) v(xm0.xcore.xpair4.xcol0.xc4_q) v(xm0.xcore.xpair4.xcol0.xc5_q) v(xm0.xcore.xpair4.xcol0.xc6_q) v(xm0.xcore.xpair4.xcol0.xc7_q) v(xm0.xcore.xpair4.xcol0.xc8_q)
.save v(xm0.xcore.xpair4.xcol0.xc9_q) v(xm0.xcore.xpair4.xcol0.xc10_q) v(xm0.xcore.xpair4.xcol0.xc11_q) v(xm0.xcore.xpair4.xcol0.xc12_q) v(xm0.xcore.xpair4.xcol0.xc13_q) v(xm0.xcore.xpair4.xcol0.xc14_q)
.save v(xm0.xcore.xpair4.xcol0.xc15_q) v(xm0.xcore.xpair4.xcol1.xc0_q) v(xm0.xcore.xpair4.xcol1.xc1_q) v(xm0.xcore.xpair4.xcol1.xc2_q) v(xm0.xcore.xpair4.xcol1.xc3_q) v(xm0.xcore.xpair4.xcol1.xc4_q)
.save v(xm0.xcore.xpair4.xcol1.xc5_q) v(xm0.xcore.xpair4.xcol1.xc6_q) v(xm0.xcore.xpair4.xcol1.xc7_q) v(xm0.xcore.xpair4.xcol1.xc8_q) v(xm0.xcore.xpair4.xcol1.xc9_q) v(xm0.xcore.xpair4.xcol1.xc10_q)
.save v(xm0.xcore.xpair4.xcol1.xc11_q) v(xm0.xcore.xpair4.xcol1.xc12_q) v(xm0.xcore.xpair4.xcol1.xc13_q) v(xm0.xcore.xpair4.xcol1.xc14_q) v(xm0.xcore.xpair4.xcol1.xc15_q) v(xm0.xcore.xpair5.xcol0.xc0_q)
.save v(xm0.xcore.xpair5.xcol0.xc1_q) v(xm0.xcore.xpair5.xcol0.xc2_q) v(xm0.xcore.xpair5.xcol0.xc3_q) v(xm0.xcore.xpair5.xcol0.xc4_q) v(xm0.xcore.xpair5.xcol0.xc5_q) v(xm0.xcore.xpair5.xcol0.xc6_q)
.save v(xm0.xcore.xpair5.xcol0.xc7_q) v(xm0.xcore.xpair5.xcol0.xc8_q) v(xm0.xcore.xpair5.xcol0.xc9_q) v(xm0.xcore.xpair5.xcol0.xc10_q) v(xm0.xcore.xpair5.xcol0.xc11_q) v(xm0.xcore.xpair5.xcol0.xc12_q)
.save v(xm0.xcore.xpair5.xcol0.xc13_q) v(xm0.xcore.xpair5.xcol0.xc14_q) v(xm0.xcore.xpair5.xcol0.xc15_q) v(xm0.xcore.xpair5.xcol1.xc0_q) v(xm0.xcore.xpair5.xcol1.xc1_q) v(xm0.xcore.xpair5.xcol1.xc2_q)
.save v(xm0.xcore.xpair5.xcol1.xc3_q) v(xm0.xcore.xpair5.xcol1.xc4_q) v(xm0.xcore.xpair5.xcol1.xc5_q) v(xm0.xcore.xpair5.xcol1.xc6_q) v(xm0.xcore.xpair5.xcol1.xc7_q) v(xm0.xcore.xpair5.xcol1.xc8_q)
.save v(xm0.xcore.xpair5.xcol1.xc9_q) v(xm0.xcore.xpair5.xcol1.xc10_q) v(xm0.xcore.xpair5.xcol1.xc11_q) v(xm0.xcore.xpair5.xcol1.xc12_q) v(xm0.xcore.xpair5.xcol1.xc13_q) v(xm0.xcore.xpair5.xcol1.xc14_q)
.save v(xm0.xcore.xpair5.xcol1.xc15_q) v(xm0.xcore.xpair6.xcol0.xc0_q) v(xm0.xcore.xpair6.xcol0.xc1_q) v(xm0.xcore.xpair6.xcol0.xc2_q) v(xm0.xcore.xpair6.xcol0.xc3_q) v(xm0.xcore.xpair6.xcol0.xc4_q)
.save v(xm0.xcore.xpair6.xcol0.xc5_q) v(xm0.xcore.xpair6.xcol0.xc6_q) v(xm0.xcore.xpair6.xcol0.xc7_q) v(xm0.xcore.xpair6.xcol0.xc8_q) v(xm0.xcore.xpair6.xcol0.xc9_q) v(xm0.xcore.xpair6.xcol0.xc10_q)
.save v(xm0.xcore.xpair6.xcol0.xc11_q) v(xm0.xcore.xpair6.xcol0.xc12_q) v(xm0.xcore.xpair6.xcol0.xc13_q) v(xm0.xcore.xpair6.xcol0.xc14_q) v(xm0.xcore.xpair6.xcol0.xc15_q) v(xm0.xcore.xpair6.xcol1.xc0_q)
.save v(xm0.xcore.xpair6.xcol1.xc1_q) v(xm0.xcore.xpair6.xcol1.xc2_q) v(xm0.xcore.xpair6.xcol1.xc3_q) v(xm0.xcore.xpair6.xcol1.xc4_q) v(xm0.xcore.xpair6.xcol1.xc5_q) v(xm0.xcore.xpair6.xcol1.xc6_q)
.save v(xm0.xcore.xpair6.xcol1.xc7_q) v(xm0.xcore.xpair6.xcol1.xc8_q) v(xm0.xcore.xpair6.xcol1.xc9_q) v(xm0.xcore.xpair6.xcol1.xc10_q) v(xm0.xcore.xpair6.xcol1.xc11_q) v(xm0.xcore.xpair6.xcol1.xc12_q)
.save v(xm0.xcore.xpair6.xcol1.xc13_q) v(xm0.xcore.xpair6.xcol1.xc14_q) v(xm0.xcore.xpair6.xcol1.xc15_q) v(xm0.xcore.xpair7.xcol0.xc0_q) v(xm0.xcore.xpair7.xcol0.xc1_q) v(xm0.xcore.xpair7.xcol0.xc2_q)
.save v(xm0.xcore.xpair7.xcol0.xc3_q) v(xm0.xcore.xpair7.xcol0.xc4_q) v(xm0.xcore.xpair7.xcol0.xc5_q) v(xm0.xcore.xpair7.xcol0.xc6_q) v(xm0.xcore.xpair7.xcol0.xc7_q) v(xm0.xcore.xpair7.xcol0.xc8_q)
.save v(xm0.xcore.xpair7.xcol0.xc9_q) v(xm0.xcore.xpair7.xcol0.xc10_q) v(xm0.xcore.xpair7.xcol0.xc11_q) v(xm0.xcore.xpair7.xcol0.xc12_q) v(xm0.xcore.xpair7.xcol0.xc13_q) v(xm0.xcore.xpair7.xcol0.xc14_q)
.save v(xm0.xcore.xpair7.xcol0.xc15_q) v(xm0.xcore.xpair7.xcol1.xc0_q) v(xm0.xcore.xpair7.xcol1.xc1_q) v(xm0.xcore.xpair7.xcol1.xc2_q) v(xm0.xcore.xpair7.xcol1.xc3_q) v(xm0.xcore.xpair7.xcol1.xc4_q)
.save v(xm0.xcore.xpair7.xcol1.xc5_q) v(xm0.xcore.xpair7.xcol1.xc6_q) v(xm0.xcore.xpair7.xcol1.xc7_q) v(xm0.xcore.xpair7.xcol1.xc8_q) v(xm0.xcore.xpair7.xcol1.xc9_q) v(xm0.xcore.xpair7.xcol1.xc10_q)
.save v(xm0.xcore.xpair7.xcol1.xc11_q) v(xm0.xcore.xpair7.xcol1.xc12_q) v(xm0.xcore.xpair7.xcol1.xc13_q) v(xm0.xcore.xpair7.xcol1.xc14_q) v(xm0.xcore.xpair7.xcol1.xc15_q)
.save v(xm1.xcore.xpulse.run) v(xm1.xcore.xpair0.xcol0.xc0_q) v(xm1.xcore.xpair0.xcol0.xc1_q) v(xm1.xcore.xpair0.xcol0.xc2_q) v(xm1.xcore.xpair0.xcol0.xc3_q) v(xm1.xcore.xpair0.xcol0.xc4_q)
.save v(xm1.xcore.xpair0.xcol0.xc5_q) v(xm1.xcore.xpair0.xcol0.xc6_q) v(xm1.xcore.xpair0.xcol0.xc7_q) v(xm1.xcore.xpair0.xcol0.xc8_q) v(xm1.xcore.xpair0.xcol0.xc9_q) v(xm1.xcore.xpair0.xcol0.xc10_q)
.save v(xm1.xcore.xpair0.xcol0.xc11_q) v(xm1.xcore.xpair0.xcol0.xc12_q) v(xm1.xcore.xpair0.xcol0.xc13_q) v(xm1.xcore.xpair0.xcol0.xc14_q) v(xm1.xcore.xpair0.xcol0.xc15_q) v(xm1.xcore.xpair0.xcol1.xc0_q)
.save v(xm1.xcore.xpair0.xcol1.xc1_q) v(xm1.xcore.xpair0.xcol1.xc2_q) v(xm1.xcore.xpair0.xcol1.xc3_q) v(xm1.xcore.xpair0.xcol1.xc4_q) v(xm1.xcore.xpair0.xcol1.xc5_q) v(xm1.xcore.xpair0.xcol1.xc6_q)
.save v(xm1.xcore.xpair0.xcol1.xc7_q) v(xm1.xcore.xpair0.xcol1.xc8_q) v(xm1.xcore.xpair0.xcol1.xc9_q) v(xm1.xcore.xpair0.xcol1.xc10_q) v(xm1.xcore.xpair0.xcol1.xc11_q) v(xm1.xcore.xpair0.xcol1.xc12_q)
.save v(xm1.xcore.xpair0.xcol1.xc13_q) v(xm1.xcore.xpair0.xcol1.xc14_q) v(xm1.xcore.xpair0.xcol1.xc15_q) v(xm1.xcore.xpair1.xcol0.xc0_q) v(xm1.xcore.xpair1.xcol0.xc1_q) v(xm1.xcore.xpair1.xcol0.xc2_q)
.save v(xm1.xcore.xpair1.xcol0.xc3_q) v(xm1.xcore.xpair1.xcol0.xc4_q) v(xm1.xcore.xpair1.xcol0.xc5_q) v(xm1.xcore.xpair1.xcol0.xc6_q) v(xm1.xcore.xpair1.xcol0.xc7_q) v(xm1.xcore.xpair1.xcol0.xc8_q)
.save v(xm1.xcore.xpair1.xcol0.xc9_q) v(xm1.xcore.xpair1.xcol0.xc10_q) v(xm1.xcore.xpair1.xcol0.xc11_q) v(xm1.xcore.xpair1.xcol0.xc12_q) v(xm1.xcore.xpair1.xcol0.xc13_q) v(xm1.xcore.xpair1.xcol0.xc14_q)
.save v(xm1.xcore.xpair1.xcol0.xc15_q) v(xm1.xcore.xpair1.xcol1.xc0_q) v(xm1.xcore.xpair1.xcol1.xc1_q) v(xm1.xcore.xpair1.xcol1.xc2_q) v(xm1.xcore.xpair1.xcol1.xc3_q) v(xm1.xcore.xpair1.xcol1.xc4_q)
.save v(xm1.xcore.xpair1.xcol1.xc5_q) v(xm1.xcore.xpair1.xcol1.xc6_q) v(xm1.xcore.xpair1.xcol1.xc7_q) v(xm1.xcore.xpair1.xcol1.xc8_q) v(xm1.xcore.xpair1.xcol1.xc9_q) v(xm1.xcore.xpair1.xcol1.xc10_q)
.save v(xm1.xcore.xpair1.xcol1.xc11_q) v(xm1.xcore.xpair1.xcol1.xc12_q) v(xm1.xcore.xpair1.xcol1.xc13_q) v(xm1.xcore.xpair1.xcol1.xc14_q) v(xm1.xcore.xpair1.xcol1.xc15_q) v(xm1.xcore.xpair2.xcol0.xc0_q)
.save v(xm1.xcore.xpair2.xcol0.xc1_q) v(xm1.xcore.xpair2.xcol0.xc2_q) v(xm1.xcore.xpair2.xcol0.xc3_q) v(xm1.xcore.xpair2.xcol0.xc4_q) v(xm1.xcore.xpair2.xcol0.xc5_q) v(xm1.xcore.xpair2.xcol0.xc6_q)
.save v(xm1.xcore.xpair2.xcol0.xc7_q) v(xm1.xcore.xpair2.xcol0.xc8_q) v(xm1.xcore.xpair2.xcol0.xc9_q) v(xm1.xcore.xpair2.xcol0.xc10_q) v(xm1.xcore.xpair2.xcol0.xc11_q) v(xm1.xcore.xpair2.xcol0.xc12_q)
.save v(xm1.xcore.xpair2.xcol0.xc13_q) v(xm1.xcore.xpair2.xcol0.xc14_q) v(xm1.xcore.xpair2.xcol0.xc15_q) v(xm1.xcore.xpair2.xcol1.xc0_q) v(xm1.xcore.xpair2.xcol1.xc1_q) v(xm1.xcore.xpair2.xcol1.xc2_q)
.save v(xm1.xcore.xpair2.xcol1.xc3_q) v(xm1.xcore.xpair2.xcol1.xc4_q) v(xm1.xcore.xpair2.xcol1.xc5_q) v(xm1.xcore.xpair2.xcol1.xc6_q) v(xm1.xcore.xpair2.xcol1.xc7_q) v(xm1.xcore.xpair2.xcol1.xc8_q)
.save v(xm1.xcore.xpair2.xcol1.xc9_q) v(xm1.xcore.xpair2.xcol1.xc10_q) v(xm1.xcore.xpair2.xcol1.xc11_q) v(xm1.xcore.xpair2.xcol1.xc12_q) v(xm1.xcore.xpair2.xcol1.xc13_q) v(xm1.xcore.xpair2.xcol1.xc14_q)
.save v(xm1.xcore.xpair2.xcol1.xc15_q) v(xm1.xcore.xpair3.xcol0.xc0_q) v(xm1.xcore.xpair3.xcol0.xc1_q) v(xm1.xcore.xpair3.xcol0.xc2_q) v(xm1.xcore.xpair3.xcol0.xc3_q) v(xm1.xcore.xpair3.xcol0.xc4_q)
.save v(xm1.xcore.xpair3.xcol0.xc5_q) v(xm1.xcore.xpair3.xcol0.xc6_q) v(xm1.xcore.xpair3.xcol0.xc7_q) v(xm1.xcore.xpair3.xcol0.xc8_q) v(xm1.xcore.xpair3.xcol0.xc9_q) v(xm1.xcore.xpair3.xcol0.xc10_q)
.save v(xm1.xcore.xpair3.xcol0.xc11_q) v(xm1.xcore.xpair3.xcol0.xc12_q) v(xm1.xcore.xpair3.xcol0.xc13_q) v(xm1.xcore.xpair3.xcol0.xc14_q) v(xm1.xcore.xpair3.xcol0.xc15_q) v(xm1.xcore.xpair3.xcol1.xc0_q)
.save v(xm1.xcore.xpair3.xcol1.xc1_q) v(xm1.xcore.xpair3.xcol1.xc2_q) v(xm1.xcore.xpair3.xcol1.xc3_q) v(xm1.xcore.xpair3.xcol1.xc4_q) v(xm1.xcore.xpair3.xcol1.xc5_q) v(xm1.xcore.xpair3.xcol1.xc6_q)
.save v(xm1.xcore.xpair3.xcol1.xc7_q) v(xm1.xcore.xpair3.xcol1.xc8_q) v(xm1.xcore.xpair3.xcol1.xc9_q) v(xm1.xcore.xpair3.xcol1.xc10_q) v(xm1.xcore.xpair3.xcol1.xc11_q) v(xm1.xcore.xpair3.xcol1.xc12_q)
.save v(xm1.xcore.xpair3.xcol1.xc13_q) v(xm1.xcore.xpair3.xcol1.xc14_q) v(xm1.xcore.xpair3.xcol1.xc15_q) v(xm1.xcore.xpair4.xcol0.xc0_q) v(xm1.xcore.xpair4.xcol0.xc1_q) v(xm1.xcore.xpair4.xcol0.xc2_q)
.save v(xm1.xcore.xpair4.xcol0.xc3_q) v(xm1.xcore.xpair4.xcol0.xc4_q) v(xm1.xcore.xpair4.xcol0.xc5_q) v(xm1.xcore.xpair4.xcol0.xc6_q) v(xm1.xcore.xpair4.xcol0.xc7_q) v(xm1.xcore.xpair4.xcol0.xc8_q)
.save v(xm1.xcore.xpair4.xcol0.xc9_q) v(xm1.xcore.xpair4.xcol0.xc10_q) v(xm1.xcore.xpair4.xcol0.xc11_q) v(xm1.xcore.xpair4.xcol0.xc12_q) v(xm1.xcore.xpair4.xcol0.xc13_q) v(xm1.xcore.xpair4.xcol0.xc14_q)
.save v(xm1.xcore.xpair4.xcol0.xc15_q) v(xm1.xcore.xpair4.xcol1.xc0_q) v(xm1.xcore.xpair4.xcol1.xc1_q) v(xm1.xcore.xpair4.xcol1.xc2_q) v(xm1.xcore.xpair4.xcol1.xc3_q) v(xm1.xcore.xpair4.xcol1.xc4_q)
.save v(xm1.xcore.xpair4.xcol1.xc5_q) v(xm1.xcore.xpair4.xcol1.xc6_q) v(xm1.xcore.xpair4.xcol1.xc7_q) v(xm1.xcore.xpair4.xcol1.xc8_q) v(xm1.xcore.xpair4.xcol1.xc9_q) v(xm1.xcore.xpair4.xcol1.xc10_q)
.save v(xm1.xcore.xpair4.xcol1.xc11_q) v(xm1.xcore.xpair4.xcol1.xc12_q) v(xm1.xcore.xpair4.xcol1.xc13_q) v(xm1.xcore.xpair4.xcol1.xc14_q) v(xm1.xcore.xpair4.xcol1.xc15_q) v(xm1.xcore.xpair5.xcol0.xc0_q)
.save v(xm1.xcore.xpair5.xcol0.xc1_q) v(xm1.xcore.xpair5.xcol0.xc2_q) v(xm1.xcore.xpair5.xcol0.xc3_q) v(xm1.xcore.xpair5.xcol0.xc4_q) v(xm1.xcore.xpair5.xcol0.xc5_q) v(xm1.xcore.xpair5.xcol0.xc6_q)
.save v(xm1.xcore.xpair5.xcol0.xc7_q) v(xm1.xcore.xpair5.xcol0.xc8_q) v(xm1.xcore.xpair5.xcol0.xc9_q) v(xm1.xcore.xpair5.xcol0.xc10_q) v(xm1.xcore.xpair5.xcol0.xc11_q) v(xm1.xcore.xpair5.xcol0.xc12_q)
.save v(xm1.xcore.xpair5.xcol0.xc13_q) v(xm1.xcore.xpair5.xcol0.xc14_q) v(xm1.xcore.xpair5.xcol0.xc15_q) v(xm1.xcore.xpair5.xcol1.xc0_q) v(xm1.xcore.xpair5.xcol1.xc1_q) v(xm1.xcore.xpair5.xcol1.xc2_q)
.save v(xm1.xcore.xpair5.xcol1.xc3_q) v(xm1.xcore.xpair5.xcol1.xc4_q) v(xm1.xcore.xpair5.xcol1.xc5_q) v(xm1.xcore.xpair5.xcol1.xc6_q) v(xm1.xcore.xpair5.xcol1.xc7_q) v(xm1.xcore.xpair5.xcol1.xc8_q)
.save v(xm1.xcore.xpair5.xcol1.xc9_q) v(xm1.xcore.xpair5.xcol1.xc10_q) v(xm1.xcore.xpair5.xcol1.xc11_q) v(xm1.xcore.xpair5.xcol1.xc12_q) v(xm1.xcore.xpair5.xcol1.xc13_q) v(xm1.xcore.xpair5.xcol1.xc14_q)
.save v(xm1.xcore.xpair5.xcol1.xc15_q) v(xm1.xcore.xpair6.xcol0.xc0_q) v(xm1.xcore.xpair6.xcol0.xc1_q) v(xm1.xcore.xpair6.xcol0.xc2_q) v(xm1.xcore.xpair6.xcol0.xc3_q) v(xm1.xcore.xpair6.xcol0.xc4_q)
.save v(xm1.xcore.xpair6.xcol0.xc5_q) v(xm1.xcore.xpair6.xcol0.xc6_q) v(xm1.xcore.xpair6.xcol0.xc7_q) v(xm1.xcore.xpair6.xcol0.xc8_q) v(xm1.xcore.xpair6.xcol0.xc9_q) v(xm1.xcore.xpair6.xcol0.xc10_q)
.save v(xm1.xcore.xpair6.xcol0.xc11_q) v(xm1.xcore.xpair6.xcol0.xc12_q) v(xm1.xcore.xpair6.xcol0.xc13_q) v(xm1.xcore.xpair6.xcol0.xc14_q) v(xm1.xcore.xpair6.xcol0.xc15_q) v(xm1.xcore.xpair6.xcol1.xc0_q)
.save v(xm1.xcore.xpair6.xcol1.xc1_q) v(xm1.xcore.xpair6.xcol1.xc2_q) v(xm1.xcore.xpair6.xcol1.xc3_q) v(xm1.xcore.xpair6.xcol1.xc4_q) v(xm1.xcore.xpair6.xcol1.xc5_q) v(xm1.xcore.xpair6.xcol1.xc6_q)
.save v(xm1.xcore.xpair6.xcol1.xc7_q) v(xm1.xcore.xpair6.xcol1.xc8_q) v(xm1.xcore.xpair6.xcol1.xc9_q) v(xm1.xcore.xpair6.xcol1.xc10_q) v(xm1.xcore.xpair6.xcol1.xc11_q) v(xm1.xcore.xpair6.xcol1.xc12_q)
.save v(xm1.xcore.xpair6.xcol1.xc13_q) v(xm1.xcore.xpair6.xcol1.xc14_q) v(xm1.xcore.xpair6.xcol1.xc15_q) v(xm1.xcore.xpair7.xcol0.xc0_q) v(xm1.xcore.xpair7.xcol0.xc1_q) v(xm1.xcore.xpair7.xcol0.xc2_q)
.save v(xm1.xcore.xpair7.xcol0.xc3_q) v(xm1.xcore.xpair7.xcol0.xc4_q) v(xm1.xcore.xpair7.xcol0.xc5_q) v(xm1.xcore.xpair7.xcol0.xc6_q) v(xm1.xcore.xpair7.xcol0.xc7_q) v(xm1.xcore.xpair7.xcol0.xc8_q)
.save v(xm1.xcore.xpair7.xcol0.xc9_q) v(xm1.xcore.xpair7.xcol0.xc10_q) v(xm1.xcore.xpair7.xcol0.xc11_q) v(xm1.xcore.xpair7.xcol0.xc12_q) v(xm1.xcore.xpair7.xcol0.xc13_q) v(xm1.xcore.xpair7.xcol0.xc14_q)
.save v(xm1.xcore.xpair7.xcol0.xc15_q) v(xm1.xcore.xpair7.xcol1.xc0_q) v(xm1.xcore.xpair7.xcol1.xc1_q) v(xm1.xcore.xpair7.xcol1.xc2_q) v(xm1.xcore.xpair7.xcol1.xc3_q) v(xm1.xcore.xpair7.xcol1.xc4_q)
.save v(xm1.xcore.xpair7.xcol1.xc5_q) v(xm1.xcore.xpair7.xcol1.xc6_q) v(xm1.xcore.xpair7.xcol1.xc7_q) v(xm1.xcore.xpair7.xcol1.xc8_q) v(xm1.xcore.xpair7.xcol1.xc9_q) v(xm1.xcore.xpair7.xcol1.xc10_q)
.save v(xm1.xcore.xpair7.xcol1.xc11_q) v(xm1.xcore.xpair7.xcol1.xc12_q) v(xm1.xcore.xpair7.xcol1.xc13_q) v(xm1.xcore.xpair7.xcol1.xc14_q) v(xm1.xcore.xpair7.xcol1.xc15_q)
