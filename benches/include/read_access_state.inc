* Start state of read_access, written by benches/make_decks.py; edit that script, not this file.

* row 0 against the opposite value in rows 1 to 15
.ic v(xm.xcol0.xc0_q)=0
.ic v(xm.xcol0.xc1_q)={vdd}
.ic v(xm.xcol0.xc2_q)={vdd}
.ic v(xm.xcol0.xc3_q)={vdd}
.ic v(xm.xcol0.xc4_q)={vdd}
.ic v(xm.xcol0.xc5_q)={vdd}
.ic v(xm.xcol0.xc6_q)={vdd}
.ic v(xm.xcol0.xc7_q)={vdd}
.ic v(xm.xcol0.xc8_q)={vdd}
.ic v(xm.xcol0.xc9_q)={vdd}
.ic v(xm.xcol0.xc10_q)={vdd}
.ic v(xm.xcol0.xc11_q)={vdd}
.ic v(xm.xcol0.xc12_q)={vdd}
.ic v(xm.xcol0.xc13_q)={vdd}
.ic v(xm.xcol0.xc14_q)={vdd}
.ic v(xm.xcol0.xc15_q)={vdd}
.ic v(xm.xcol1.xc0_q)={vdd}
.ic v(xm.xcol1.xc1_q)=0
.ic v(xm.xcol1.xc2_q)=0
.ic v(xm.xcol1.xc3_q)=0
.ic v(xm.xcol1.xc4_q)=0
.ic v(xm.xcol1.xc5_q)=0
.ic v(xm.xcol1.xc6_q)=0
.ic v(xm.xcol1.xc7_q)=0
.ic v(xm.xcol1.xc8_q)=0
.ic v(xm.xcol1.xc9_q)=0
.ic v(xm.xcol1.xc10_q)=0
.ic v(xm.xcol1.xc11_q)=0
.ic v(xm.xcol1.xc12_q)=0
.ic v(xm.xcol1.xc13_q)=0
.ic v(xm.xcol1.xc14_q)=0
.ic v(xm.xcol1.xc15_q)=0
.ic v(xm.xcol2.xc0_q)=0
.ic v(xm.xcol2.xc1_q)={vdd}
.ic v(xm.xcol2.xc2_q)={vdd}
.ic v(xm.xcol2.xc3_q)={vdd}
.ic v(xm.xcol2.xc4_q)={vdd}
.ic v(xm.xcol2.xc5_q)={vdd}
.ic v(xm.xcol2.xc6_q)={vdd}
.ic v(xm.xcol2.xc7_q)={vdd}
.ic v(xm.xcol2.xc8_q)={vdd}
.ic v(xm.xcol2.xc9_q)={vdd}
.ic v(xm.xcol2.xc10_q)={vdd}
.ic v(xm.xcol2.xc11_q)={vdd}
.ic v(xm.xcol2.xc12_q)={vdd}
.ic v(xm.xcol2.xc13_q)={vdd}
.ic v(xm.xcol2.xc14_q)={vdd}
.ic v(xm.xcol2.xc15_q)={vdd}
.ic v(xm.xcol3.xc0_q)={vdd}
.ic v(xm.xcol3.xc1_q)=0
.ic v(xm.xcol3.xc2_q)=0
.ic v(xm.xcol3.xc3_q)=0
.ic v(xm.xcol3.xc4_q)=0
.ic v(xm.xcol3.xc5_q)=0
.ic v(xm.xcol3.xc6_q)=0
.ic v(xm.xcol3.xc7_q)=0
.ic v(xm.xcol3.xc8_q)=0
.ic v(xm.xcol3.xc9_q)=0
.ic v(xm.xcol3.xc10_q)=0
.ic v(xm.xcol3.xc11_q)=0
.ic v(xm.xcol3.xc12_q)=0
.ic v(xm.xcol3.xc13_q)=0
.ic v(xm.xcol3.xc14_q)=0
.ic v(xm.xcol3.xc15_q)=0
.ic v(xm.xcol4.xc0_q)=0
.ic v(xm.xcol4.xc1_q)={vdd}
.ic v(xm.xcol4.xc2_q)={vdd}
.ic v(xm.xcol4.xc3_q)={vdd}
.ic v(xm.xcol4.xc4_q)={vdd}
.ic v(xm.xcol4.xc5_q)={vdd}
.ic v(xm.xcol4.xc6_q)={vdd}
.ic v(xm.xcol4.xc7_q)={vdd}
.ic v(xm.xcol4.xc8_q)={vdd}
.ic v(xm.xcol4.xc9_q)={vdd}
.ic v(xm.xcol4.xc10_q)={vdd}
.ic v(xm.xcol4.xc11_q)={vdd}
.ic v(xm.xcol4.xc12_q)={vdd}
.ic v(xm.xcol4.xc13_q)={vdd}
.ic v(xm.xcol4.xc14_q)={vdd}
.ic v(xm.xcol4.xc15_q)={vdd}
.ic v(xm.xcol5.xc0_q)={vdd}
.ic v(xm.xcol5.xc1_q)=0
.ic v(xm.xcol5.xc2_q)=0
.ic v(xm.xcol5.xc3_q)=0
.ic v(xm.xcol5.xc4_q)=0
.ic v(xm.xcol5.xc5_q)=0
.ic v(xm.xcol5.xc6_q)=0
.ic v(xm.xcol5.xc7_q)=0
.ic v(xm.xcol5.xc8_q)=0
.ic v(xm.xcol5.xc9_q)=0
.ic v(xm.xcol5.xc10_q)=0
.ic v(xm.xcol5.xc11_q)=0
.ic v(xm.xcol5.xc12_q)=0
.ic v(xm.xcol5.xc13_q)=0
.ic v(xm.xcol5.xc14_q)=0
.ic v(xm.xcol5.xc15_q)=0
.ic v(xm.xcol6.xc0_q)=0
.ic v(xm.xcol6.xc1_q)={vdd}
.ic v(xm.xcol6.xc2_q)={vdd}
.ic v(xm.xcol6.xc3_q)={vdd}
.ic v(xm.xcol6.xc4_q)={vdd}
.ic v(xm.xcol6.xc5_q)={vdd}
.ic v(xm.xcol6.xc6_q)={vdd}
.ic v(xm.xcol6.xc7_q)={vdd}
.ic v(xm.xcol6.xc8_q)={vdd}
.ic v(xm.xcol6.xc9_q)={vdd}
.ic v(xm.xcol6.xc10_q)={vdd}
.ic v(xm.xcol6.xc11_q)={vdd}
.ic v(xm.xcol6.xc12_q)={vdd}
.ic v(xm.xcol6.xc13_q)={vdd}
.ic v(xm.xcol6.xc14_q)={vdd}
.ic v(xm.xcol6.xc15_q)={vdd}
.ic v(xm.xcol7.xc0_q)={vdd}
.ic v(xm.xcol7.xc1_q)=0
.ic v(xm.xcol7.xc2_q)=0
.ic v(xm.xcol7.xc3_q)=0
.ic v(xm.xcol7.xc4_q)=0
.ic v(xm.xcol7.xc5_q)=0
.ic v(xm.xcol7.xc6_q)=0
.ic v(xm.xcol7.xc7_q)=0
.ic v(xm.xcol7.xc8_q)=0
.ic v(xm.xcol7.xc9_q)=0
.ic v(xm.xcol7.xc10_q)=0
.ic v(xm.xcol7.xc11_q)=0
.ic v(xm.xcol7.xc12_q)=0
.ic v(xm.xcol7.xc13_q)=0
.ic v(xm.xcol7.xc14_q)=0
.ic v(xm.xcol7.xc15_q)=0
.ic v(xm.xcol8.xc0_q)=0
.ic v(xm.xcol8.xc1_q)={vdd}
.ic v(xm.xcol8.xc2_q)={vdd}
.ic v(xm.xcol8.xc3_q)={vdd}
.ic v(xm.xcol8.xc4_q)={vdd}
.ic v(xm.xcol8.xc5_q)={vdd}
.ic v(xm.xcol8.xc6_q)={vdd}
.ic v(xm.xcol8.xc7_q)={vdd}
.ic v(xm.xcol8.xc8_q)={vdd}
.ic v(xm.xcol8.xc9_q)={vdd}
.ic v(xm.xcol8.xc10_q)={vdd}
.ic v(xm.xcol8.xc11_q)={vdd}
.ic v(xm.xcol8.xc12_q)={vdd}
.ic v(xm.xcol8.xc13_q)={vdd}
.ic v(xm.xcol8.xc14_q)={vdd}
.ic v(xm.xcol8.xc15_q)={vdd}
.ic v(xm.xcol9.xc0_q)={vdd}
.ic v(xm.xcol9.xc1_q)=0
.ic v(xm.xcol9.xc2_q)=0
.ic v(xm.xcol9.xc3_q)=0
.ic v(xm.xcol9.xc4_q)=0
.ic v(xm.xcol9.xc5_q)=0
.ic v(xm.xcol9.xc6_q)=0
.ic v(xm.xcol9.xc7_q)=0
.ic v(xm.xcol9.xc8_q)=0
.ic v(xm.xcol9.xc9_q)=0
.ic v(xm.xcol9.xc10_q)=0
.ic v(xm.xcol9.xc11_q)=0
.ic v(xm.xcol9.xc12_q)=0
.ic v(xm.xcol9.xc13_q)=0
.ic v(xm.xcol9.xc14_q)=0
.ic v(xm.xcol9.xc15_q)=0
.ic v(xm.xcol10.xc0_q)=0
.ic v(xm.xcol10.xc1_q)={vdd}
.ic v(xm.xcol10.xc2_q)={vdd}
.ic v(xm.xcol10.xc3_q)={vdd}
.ic v(xm.xcol10.xc4_q)={vdd}
.ic v(xm.xcol10.xc5_q)={vdd}
.ic v(xm.xcol10.xc6_q)={vdd}
.ic v(xm.xcol10.xc7_q)={vdd}
.ic v(xm.xcol10.xc8_q)={vdd}
.ic v(xm.xcol10.xc9_q)={vdd}
.ic v(xm.xcol10.xc10_q)={vdd}
.ic v(xm.xcol10.xc11_q)={vdd}
.ic v(xm.xcol10.xc12_q)={vdd}
.ic v(xm.xcol10.xc13_q)={vdd}
.ic v(xm.xcol10.xc14_q)={vdd}
.ic v(xm.xcol10.xc15_q)={vdd}
.ic v(xm.xcol11.xc0_q)={vdd}
.ic v(xm.xcol11.xc1_q)=0
.ic v(xm.xcol11.xc2_q)=0
.ic v(xm.xcol11.xc3_q)=0
.ic v(xm.xcol11.xc4_q)=0
.ic v(xm.xcol11.xc5_q)=0
.ic v(xm.xcol11.xc6_q)=0
.ic v(xm.xcol11.xc7_q)=0
.ic v(xm.xcol11.xc8_q)=0
.ic v(xm.xcol11.xc9_q)=0
.ic v(xm.xcol11.xc10_q)=0
.ic v(xm.xcol11.xc11_q)=0
.ic v(xm.xcol11.xc12_q)=0
.ic v(xm.xcol11.xc13_q)=0
.ic v(xm.xcol11.xc14_q)=0
.ic v(xm.xcol11.xc15_q)=0
.ic v(xm.xcol12.xc0_q)=0
.ic v(xm.xcol12.xc1_q)={vdd}
.ic v(xm.xcol12.xc2_q)={vdd}
.ic v(xm.xcol12.xc3_q)={vdd}
.ic v(xm.xcol12.xc4_q)={vdd}
.ic v(xm.xcol12.xc5_q)={vdd}
.ic v(xm.xcol12.xc6_q)={vdd}
.ic v(xm.xcol12.xc7_q)={vdd}
.ic v(xm.xcol12.xc8_q)={vdd}
.ic v(xm.xcol12.xc9_q)={vdd}
.ic v(xm.xcol12.xc10_q)={vdd}
.ic v(xm.xcol12.xc11_q)={vdd}
.ic v(xm.xcol12.xc12_q)={vdd}
.ic v(xm.xcol12.xc13_q)={vdd}
.ic v(xm.xcol12.xc14_q)={vdd}
.ic v(xm.xcol12.xc15_q)={vdd}
.ic v(xm.xcol13.xc0_q)={vdd}
.ic v(xm.xcol13.xc1_q)=0
.ic v(xm.xcol13.xc2_q)=0
.ic v(xm.xcol13.xc3_q)=0
.ic v(xm.xcol13.xc4_q)=0
.ic v(xm.xcol13.xc5_q)=0
.ic v(xm.xcol13.xc6_q)=0
.ic v(xm.xcol13.xc7_q)=0
.ic v(xm.xcol13.xc8_q)=0
.ic v(xm.xcol13.xc9_q)=0
.ic v(xm.xcol13.xc10_q)=0
.ic v(xm.xcol13.xc11_q)=0
.ic v(xm.xcol13.xc12_q)=0
.ic v(xm.xcol13.xc13_q)=0
.ic v(xm.xcol13.xc14_q)=0
.ic v(xm.xcol13.xc15_q)=0
.ic v(xm.xcol14.xc0_q)=0
.ic v(xm.xcol14.xc1_q)={vdd}
.ic v(xm.xcol14.xc2_q)={vdd}
.ic v(xm.xcol14.xc3_q)={vdd}
.ic v(xm.xcol14.xc4_q)={vdd}
.ic v(xm.xcol14.xc5_q)={vdd}
.ic v(xm.xcol14.xc6_q)={vdd}
.ic v(xm.xcol14.xc7_q)={vdd}
.ic v(xm.xcol14.xc8_q)={vdd}
.ic v(xm.xcol14.xc9_q)={vdd}
.ic v(xm.xcol14.xc10_q)={vdd}
.ic v(xm.xcol14.xc11_q)={vdd}
.ic v(xm.xcol14.xc12_q)={vdd}
.ic v(xm.xcol14.xc13_q)={vdd}
.ic v(xm.xcol14.xc14_q)={vdd}
.ic v(xm.xcol14.xc15_q)={vdd}
.ic v(xm.xcol15.xc0_q)={vdd}
.ic v(xm.xcol15.xc1_q)=0
.ic v(xm.xcol15.xc2_q)=0
.ic v(xm.xcol15.xc3_q)=0
.ic v(xm.xcol15.xc4_q)=0
.ic v(xm.xcol15.xc5_q)=0
.ic v(xm.xcol15.xc6_q)=0
.ic v(xm.xcol15.xc7_q)=0
.ic v(xm.xcol15.xc8_q)=0
.ic v(xm.xcol15.xc9_q)=0
.ic v(xm.xcol15.xc10_q)=0
.ic v(xm.xcol15.xc11_q)=0
.ic v(xm.xcol15.xc12_q)=0
.ic v(xm.xcol15.xc13_q)=0
.ic v(xm.xcol15.xc14_q)=0
.ic v(xm.xcol15.xc15_q)=0

* nodes of the start and end checks
.save v(xm.xpulse.run) v(xm.xcol0.xc0_q) v(xm.xcol0.xc1_q) v(xm.xcol0.xc2_q) v(xm.xcol0.xc3_q) v(xm.xcol0.xc4_q)
.save v(xm.xcol0.xc5_q) v(xm.xcol0.xc6_q) v(xm.xcol0.xc7_q) v(xm.xcol0.xc8_q) v(xm.xcol0.xc9_q) v(xm.xcol0.xc10_q)
.save v(xm.xcol0.xc11_q) v(xm.xcol0.xc12_q) v(xm.xcol0.xc13_q) v(xm.xcol0.xc14_q) v(xm.xcol0.xc15_q) v(xm.xcol1.xc0_q)
.save v(xm.xcol1.xc1_q) v(xm.xcol1.xc2_q) v(xm.xcol1.xc3_q) v(xm.xcol1.xc4_q) v(xm.xcol1.xc5_q) v(xm.xcol1.xc6_q)
.save v(xm.xcol1.xc7_q) v(xm.xcol1.xc8_q) v(xm.xcol1.xc9_q) v(xm.xcol1.xc10_q) v(xm.xcol1.xc11_q) v(xm.xcol1.xc12_q)
.save v(xm.xcol1.xc13_q) v(xm.xcol1.xc14_q) v(xm.xcol1.xc15_q) v(xm.xcol2.xc0_q) v(xm.xcol2.xc1_q) v(xm.xcol2.xc2_q)
.save v(xm.xcol2.xc3_q) v(xm.xcol2.xc4_q) v(xm.xcol2.xc5_q) v(xm.xcol2.xc6_q) v(xm.xcol2.xc7_q) v(xm.xcol2.xc8_q)
.save v(xm.xcol2.xc9_q) v(xm.xcol2.xc10_q) v(xm.xcol2.xc11_q) v(xm.xcol2.xc12_q) v(xm.xcol2.xc13_q) v(xm.xcol2.xc14_q)
.save v(xm.xcol2.xc15_q) v(xm.xcol3.xc0_q) v(xm.xcol3.xc1_q) v(xm.xcol3.xc2_q) v(xm.xcol3.xc3_q) v(xm.xcol3.xc4_q)
.save v(xm.xcol3.xc5_q) v(xm.xcol3.xc6_q) v(xm.xcol3.xc7_q) v(xm.xcol3.xc8_q) v(xm.xcol3.xc9_q) v(xm.xcol3.xc10_q)
.save v(xm.xcol3.xc11_q) v(xm.xcol3.xc12_q) v(xm.xcol3.xc13_q) v(xm.xcol3.xc14_q) v(xm.xcol3.xc15_q) v(xm.xcol4.xc0_q)
.save v(xm.xcol4.xc1_q) v(xm.xcol4.xc2_q) v(xm.xcol4.xc3_q) v(xm.xcol4.xc4_q) v(xm.xcol4.xc5_q) v(xm.xcol4.xc6_q)
.save v(xm.xcol4.xc7_q) v(xm.xcol4.xc8_q) v(xm.xcol4.xc9_q) v(xm.xcol4.xc10_q) v(xm.xcol4.xc11_q) v(xm.xcol4.xc12_q)
.save v(xm.xcol4.xc13_q) v(xm.xcol4.xc14_q) v(xm.xcol4.xc15_q) v(xm.xcol5.xc0_q) v(xm.xcol5.xc1_q) v(xm.xcol5.xc2_q)
.save v(xm.xcol5.xc3_q) v(xm.xcol5.xc4_q) v(xm.xcol5.xc5_q) v(xm.xcol5.xc6_q) v(xm.xcol5.xc7_q) v(xm.xcol5.xc8_q)
.save v(xm.xcol5.xc9_q) v(xm.xcol5.xc10_q) v(xm.xcol5.xc11_q) v(xm.xcol5.xc12_q) v(xm.xcol5.xc13_q) v(xm.xcol5.xc14_q)
.save v(xm.xcol5.xc15_q) v(xm.xcol6.xc0_q) v(xm.xcol6.xc1_q) v(xm.xcol6.xc2_q) v(xm.xcol6.xc3_q) v(xm.xcol6.xc4_q)
.save v(xm.xcol6.xc5_q) v(xm.xcol6.xc6_q) v(xm.xcol6.xc7_q) v(xm.xcol6.xc8_q) v(xm.xcol6.xc9_q) v(xm.xcol6.xc10_q)
.save v(xm.xcol6.xc11_q) v(xm.xcol6.xc12_q) v(xm.xcol6.xc13_q) v(xm.xcol6.xc14_q) v(xm.xcol6.xc15_q) v(xm.xcol7.xc0_q)
.save v(xm.xcol7.xc1_q) v(xm.xcol7.xc2_q) v(xm.xcol7.xc3_q) v(xm.xcol7.xc4_q) v(xm.xcol7.xc5_q) v(xm.xcol7.xc6_q)
.save v(xm.xcol7.xc7_q) v(xm.xcol7.xc8_q) v(xm.xcol7.xc9_q) v(xm.xcol7.xc10_q) v(xm.xcol7.xc11_q) v(xm.xcol7.xc12_q)
.save v(xm.xcol7.xc13_q) v(xm.xcol7.xc14_q) v(xm.xcol7.xc15_q) v(xm.xcol8.xc0_q) v(xm.xcol8.xc1_q) v(xm.xcol8.xc2_q)
.save v(xm.xcol8.xc3_q) v(xm.xcol8.xc4_q) v(xm.xcol8.xc5_q) v(xm.xcol8.xc6_q) v(xm.xcol8.xc7_q) v(xm.xcol8.xc8_q)
.save v(xm.xcol8.xc9_q) v(xm.xcol8.xc10_q) v(xm.xcol8.xc11_q) v(xm.xcol8.xc12_q) v(xm.xcol8.xc13_q) v(xm.xcol8.xc14_q)
.save v(xm.xcol8.xc15_q) v(xm.xcol9.xc0_q) v(xm.xcol9.xc1_q) v(xm.xcol9.xc2_q) v(xm.xcol9.xc3_q) v(xm.xcol9.xc4_q)
.save v(xm.xcol9.xc5_q) v(xm.xcol9.xc6_q) v(xm.xcol9.xc7_q) v(xm.xcol9.xc8_q) v(xm.xcol9.xc9_q) v(xm.xcol9.xc10_q)
.save v(xm.xcol9.xc11_q) v(xm.xcol9.xc12_q) v(xm.xcol9.xc13_q) v(xm.xcol9.xc14_q) v(xm.xcol9.xc15_q) v(xm.xcol10.xc0_q)
.save v(xm.xcol10.xc1_q) v(xm.xcol10.xc2_q) v(xm.xcol10.xc3_q) v(xm.xcol10.xc4_q) v(xm.xcol10.xc5_q) v(xm.xcol10.xc6_q)
.save v(xm.xcol10.xc7_q) v(xm.xcol10.xc8_q) v(xm.xcol10.xc9_q) v(xm.xcol10.xc10_q) v(xm.xcol10.xc11_q) v(xm.xcol10.xc12_q)
.save v(xm.xcol10.xc13_q) v(xm.xcol10.xc14_q) v(xm.xcol10.xc15_q) v(xm.xcol11.xc0_q) v(xm.xcol11.xc1_q) v(xm.xcol11.xc2_q)
.save v(xm.xcol11.xc3_q) v(xm.xcol11.xc4_q) v(xm.xcol11.xc5_q) v(xm.xcol11.xc6_q) v(xm.xcol11.xc7_q) v(xm.xcol11.xc8_q)
.save v(xm.xcol11.xc9_q) v(xm.xcol11.xc10_q) v(xm.xcol11.xc11_q) v(xm.xcol11.xc12_q) v(xm.xcol11.xc13_q) v(xm.xcol11.xc14_q)
.save v(xm.xcol11.xc15_q) v(xm.xcol12.xc0_q) v(xm.xcol12.xc1_q) v(xm.xcol12.xc2_q) v(xm.xcol12.xc3_q) v(xm.xcol12.xc4_q)
.save v(xm.xcol12.xc5_q) v(xm.xcol12.xc6_q) v(xm.xcol12.xc7_q) v(xm.xcol12.xc8_q) v(xm.xcol12.xc9_q) v(xm.xcol12.xc10_q)
.save v(xm.xcol12.xc11_q) v(xm.xcol12.xc12_q) v(xm.xcol12.xc13_q) v(xm.xcol12.xc14_q) v(xm.xcol12.xc15_q) v(xm.xcol13.xc0_q)
.save v(xm.xcol13.xc1_q) v(xm.xcol13.xc2_q) v(xm.xcol13.xc3_q) v(xm.xcol13.xc4_q) v(xm.xcol13.xc5_q) v(xm.xcol13.xc6_q)
.save v(xm.xcol13.xc7_q) v(xm.xcol13.xc8_q) v(xm.xcol13.xc9_q) v(xm.xcol13.xc10_q) v(xm.xcol13.xc11_q) v(xm.xcol13.xc12_q)
.save v(xm.xcol13.xc13_q) v(xm.xcol13.xc14_q) v(xm.xcol13.xc15_q) v(xm.xcol14.xc0_q) v(xm.xcol14.xc1_q) v(xm.xcol14.xc2_q)
.save v(xm.xcol14.xc3_q) v(xm.xcol14.xc4_q) v(xm.xcol14.xc5_q) v(xm.xcol14.xc6_q) v(xm.xcol14.xc7_q) v(xm.xcol14.xc8_q)
.save v(xm.xcol14.xc9_q) v(xm.xcol14.xc10_q) v(xm.xcol14.xc11_q) v(xm.xcol14.xc12_q) v(xm.xcol14.xc13_q) v(xm.xcol14.xc14_q)
.save v(xm.xcol14.xc15_q) v(xm.xcol15.xc0_q) v(xm.xcol15.xc1_q) v(xm.xcol15.xc2_q) v(xm.xcol15.xc3_q) v(xm.xcol15.xc4_q)
.save v(xm.xcol15.xc5_q) v(xm.xcol15.xc6_q) v(xm.xcol15.xc7_q) v(xm.xcol15.xc8_q) v(xm.xcol15.xc9_q) v(xm.xcol15.xc10_q)
.save v(xm.xcol15.xc11_q) v(xm.xcol15.xc12_q) v(xm.xcol15.xc13_q) v(xm.xcol15.xc14_q) v(xm.xcol15.xc15_q)
