* ilistor pulse generator

.subckt pulse_gen CLKG WEF PREB WLEN WCOL LAT VDD VSS

* clock into the chain
* RUN follows CLKG, so CLKG low sets every node of the block with no loop and
* the idle state has exactly one operating point. Each window is the interval
* between two taps of the chain, so none depends on the clock's high time as
* long as CLKG stays high until the precharge returns, which takes 15 ns at
* ss_cold and 16 ns at tt and 0.65 V. The pair is slow enough that RUN rises
* when the former set latch did, which keeps WCOL ahead of WLEN.
XCK_N CLKD CLKG VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XCK_P CLKD CLKG VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XRUN_N RUN CLKD VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XRUN_P RUN CLKD VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1

* delay chain
* Only the device that drives the access edge of a stage is long. The other
* edge belongs to the reset, which runs in the clock's low phase.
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
* word-line width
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
* precharge hold after the write window
XD14_N D14 D13 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD14_P D14 D13 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XD15_N D15 D14 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XD15_P D15 D14 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* latch pulse width, a branch from D6
* E2 and E3 are long devices like D4 and D5, whose delay spreads less over
* the corners than that of short stages, so LAT is 1.7 ns wide at ff_hot and
* 5.4 ns at ss_cold. D6 to D11 alone gave 0.26 ns at ff_hot.
XE1_N E1 D6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XE1_P E1 D6 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XE2_N E2 E1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XE2_P E2 E1 VDD VDD sg13_lv_pmos w=0.15u l=1.50u ng=1
XE3_N E3 E2 VSS VSS sg13_lv_nmos w=0.15u l=2.40u ng=1
XE3_P E3 E2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* precharge hold after the latch closes
XE4_N E4 E3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XE4_P E4 E3 VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1
XE5_N E5 E4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XE5_P E5 E4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* precharge window, RUN rise to the later of D15 and E5
* The chain returns the precharge, not the clock's falling edge. E5 holds it
* off until the latch has closed, since the branch and the chain scale apart.
XPD_P1 PRED RUN VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPD_P2 PD_M2 D15 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XPD_P3 PRED E5 PD_M2 VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XPD_N1 PRED RUN PD_M1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XPD_N2 PD_M1 D15 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPD_N3 PD_M1 E5 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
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

* latch pulse, D6 rise to E3 fall
* It outlasts the word line, since SO holds until PREB falls.
XLT_P1 LATB D6 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XLT_P2 LATB E3 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XLT_P3 LATB WEB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XLT_N1 LATB D6 LT_M1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XLT_N2 LT_M1 E3 LT_M2 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XLT_N3 LT_M2 WEB VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XLTO_N LAT LATB VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XLTO_P LAT LATB VDD VDD sg13_lv_pmos w=2.50u l=0.18u ng=1
.ends pulse_gen
