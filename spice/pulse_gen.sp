* ilistor pulse generator

.subckt pulse_gen CLKG WEF PREB WLEN WCOL LAT VDD VSS

* detect the rising edge
* CLKD follows CLKG through one slow pull-down, so SETB can fall only just after
* a rising edge. HOLDB ends SETB once the latch has flipped, because a half-set
* latch at 0.75 V and ss takes nanoseconds to resolve.
XED_N CLKD CLKG VSS VSS sg13_lv_nmos w=0.15u l=3.00u ng=1
XED_P CLKD CLKG VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XSET_P1 SETB CLKG VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XSET_P2 SETB CLKD VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XSET_P3 SETB HOLDB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XSET_N1 SETB CLKG SET_M1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XSET_N2 SET_M1 CLKD SET_M2 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XSET_N3 SET_M2 HOLDB VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1

* run latch
* The edge sets RUN and the end of its own chain clears it, so no window
* depends on the clock's high time.
XRUN_P1 RUN SETB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XRUN_P2 RUN HOLDB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XRUN_N1 RUN SETB RUN_M1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XRUN_N2 RUN_M1 HOLDB VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
* The weak pull-down here and the low threshold of D1 keep the latch's
* metastable point off the DC solution, so an operating point with CLKG low
* always finds RUN low.
XHOLD_P1 HOLDB RUN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XHOLD_P2 HOLDB RSTB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XHOLD_N1 HOLDB RUN HOLD_M1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XHOLD_N2 HOLD_M1 RSTB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* delay chain
* Only the device that drives the access edge of a stage is long. The other
* edge belongs to the reset and has the whole idle time.
XD1_N D1 RUN VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XD1_P D1 RUN VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XD2_N D2 D1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XD2_P D2 D1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XD3_N D3 D2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD3_P D3 D2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* bitline evaluation time, one PMOS and one NMOS stage to follow both
XD4_N D4 D3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD4_P D4 D3 VDD VDD sg13_lv_pmos w=0.15u l=2.40u ng=1
XD5_N D5 D4 VSS VSS sg13_lv_nmos w=0.15u l=3.00u ng=1
XD5_P D5 D4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XD6_N D6 D5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XD6_P D6 D5 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* latch pulse width
XD7_N D7 D6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XD7_P D7 D6 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XD8_N D8 D7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD8_P D8 D7 VDD VDD sg13_lv_pmos w=0.15u l=0.60u ng=1
XD9_N D9 D8 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XD9_P D9 D8 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XD10_N D10 D9 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XD10_P D10 D9 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XD11_N D11 D10 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XD11_P D11 D10 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* write hold after the word line falls
XD12_N D12 D11 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD12_P D12 D11 VDD VDD sg13_lv_pmos w=0.15u l=1.20u ng=1
XD13_N D13 D12 VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1
XD13_P D13 D12 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XD14_N D14 D13 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD14_P D14 D13 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XD15_N RSTB D14 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD15_P RSTB D14 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* release the precharge
XPD_N PRED RUN VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XPD_P PRED RUN VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPRE_N PREB PRED VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPRE_P PREB PRED VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=1

* invert the write enable
XWEB_N WEB WEF VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XWEB_P WEB WEF VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1

* write window, D2 rise to D13 fall
* WCOL and WLEN open on the same tap. This gate and its driver are the faster
* pair, so WCOL rises first whenever WEF is already valid.
XWC_P1 WCOLB D2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XWC_P2 WCOLB D13 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XWC_P3 WCOLB WEF VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XWC_N1 WCOLB D2 WC_M1 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1
XWC_N2 WC_M1 D13 WC_M2 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1
XWC_N3 WC_M2 WEF VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1
XWCO_N WCOL WCOLB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XWCO_P WCOL WCOLB VDD VDD sg13_lv_pmos w=4.50u l=0.18u ng=1

* word-line window, D2 rise to D11 fall
XWL_P1 WLENB D2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XWL_P2 WLENB D11 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XWL_N1 WLENB D2 WL_M1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XWL_N2 WL_M1 D11 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XWLO_N WLEN WLENB VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XWLO_P WLEN WLENB VDD VDD sg13_lv_pmos w=3.40u l=0.18u ng=1

* latch pulse, D6 rise to D11 fall
* It closes with the word line. SO stays valid until PREB falls, which comes
* later, and a pulse ending at D9 was a runt at sf_cold under the 8 latches.
XLT_P1 LATB D6 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XLT_P2 LATB D11 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XLT_P3 LATB WEB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XLT_N1 LATB D6 LT_M1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XLT_N2 LT_M1 D11 LT_M2 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XLT_N3 LT_M2 WEB VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XLTO_N LAT LATB VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XLTO_P LAT LATB VDD VDD sg13_lv_pmos w=2.50u l=0.18u ng=1
.ends pulse_gen
