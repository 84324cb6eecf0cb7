* ilistor macro

* two abutted columns, which share their data line, SN and SO
.subckt column_pair WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN SEL0 SEL0B SEL1 SEL1B ASSIST0 ASSIST1 ASSISTB0 ASSISTB1 SN SO VDD VSS
XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN SEL0 SEL0B SEL1 SEL1B ASSIST0 ASSIST1 ASSISTB0 ASSISTB1 SN SO VDD VSS slice
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL1 WSEL1B WSEL0 WSEL0B DIN SEL1 SEL1B SEL0 SEL0B ASSIST0 ASSIST1 ASSISTB0 ASSISTB1 SN SO VDD VSS slice
.ends column_pair

* array, periphery and control, with the test side that the engine drives
.subckt ilistor_core CLK A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 WE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 HOLD ASSIST0 ASSIST1 TEST TA0 TA1 TA2 TA3 TA4 TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TWE VDD VSS

* control and timing
XCTRL CLK HOLD TEST A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 WE ASSIST0 ASSIST1 TA0 TA1 TA2 TA3 TA4 TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TWE WCOL CLKG
+ AR1 AR2 AR3 AR4 ARB1 ARB2 ARB3 ARB4 WEF SEL0 SEL0B SEL1 SEL1B WSEL0 WSEL0B WSEL1 WSEL1B
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 AS0 AS1 ASB0 ASB1 VDD VSS control
XPULSE CLKG WEF PREB WLEN WCOL LAT VDD VSS pulse_gen
XROW AR1 AR2 AR3 AR4 ARB1 ARB2 ARB3 ARB4 WLEN WEF
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 VDD VSS row_decoder

* column pairs, bit k on columns 2k (A0 low) and 2k+1 (A0 high)
XPAIR0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN0 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN0 SO0 VDD VSS column_pair
XPAIR1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN1 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN1 SO1 VDD VSS column_pair
XPAIR2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN2 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN2 SO2 VDD VSS column_pair
XPAIR3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN3 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN3 SO3 VDD VSS column_pair
XPAIR4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN4 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN4 SO4 VDD VSS column_pair
XPAIR5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN5 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN5 SO5 VDD VSS column_pair
XPAIR6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN6 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN6 SO6 VDD VSS column_pair
XPAIR7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN7 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN7 SO7 VDD VSS column_pair

* read latches
XLAT0 SO0 LAT Q0 VDD VSS latch
XLAT1 SO1 LAT Q1 VDD VSS latch
XLAT2 SO2 LAT Q2 VDD VSS latch
XLAT3 SO3 LAT Q3 VDD VSS latch
XLAT4 SO4 LAT Q4 VDD VSS latch
XLAT5 SO5 LAT Q5 VDD VSS latch
XLAT6 SO6 LAT Q6 VDD VSS latch
XLAT7 SO7 LAT Q7 VDD VSS latch

* wire loads of the lines across the 16 columns, at 0.2 fF/um
* The drawn slices carry PREB, the assist lines and both select pairs across
* the array, so only the 5 um lead-in from the control block is estimated.
XCPREB PREB VSS cparasitic c=1f
XCWSEL0 WSEL0 VSS cparasitic c=1f
XCWSEL0B WSEL0B VSS cparasitic c=1f
XCWSEL1 WSEL1 VSS cparasitic c=1f
XCWSEL1B WSEL1B VSS cparasitic c=1f
XCSEL0 SEL0 VSS cparasitic c=1f
XCSEL0B SEL0B VSS cparasitic c=1f
XCSEL1 SEL1 VSS cparasitic c=1f
XCSEL1B SEL1B VSS cparasitic c=1f
XCAS0 AS0 VSS cparasitic c=1f
XCAS1 AS1 VSS cparasitic c=1f
XCASB0 ASB0 VSS cparasitic c=1f
XCASB1 ASB1 VSS cparasitic c=1f

* LAT, the 5 um lead-in and 8 latches at the pair pitch of 13.72 um, 115 um
XCLAT LAT VSS cparasitic c=23f

* data lines
* The drawn pair carries DIN between its two columns. The line reaches pair k
* from the control block at the column 0 end over the k pairs before it, so
* the estimate is 5 um plus k times 13.72 um: 5.0, 18.7, 32.4, 46.2, 59.9,
* 73.6, 87.3 and 101.0 um.
XCDIN0 DIN0 VSS cparasitic c=1.0f
XCDIN1 DIN1 VSS cparasitic c=3.7f
XCDIN2 DIN2 VSS cparasitic c=6.5f
XCDIN3 DIN3 VSS cparasitic c=9.2f
XCDIN4 DIN4 VSS cparasitic c=12.0f
XCDIN5 DIN5 VSS cparasitic c=14.7f
XCDIN6 DIN6 VSS cparasitic c=17.5f
XCDIN7 DIN7 VSS cparasitic c=20.2f
.ends ilistor_core

* macro with its March C- engine
.subckt ilistor CLK A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 WE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 HOLD ASSIST0 ASSIST1 TEST DONE FAIL FAIL_ADDR0 FAIL_ADDR1 FAIL_ADDR2 FAIL_ADDR3 FAIL_ADDR4 VDD VSS
XCORE CLK A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 WE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 HOLD ASSIST0 ASSIST1 TEST TA0 TA1 TA2 TA3 TA4 TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TWE VDD VSS ilistor_core
XBIST CLK TEST Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 TA0 TA1 TA2 TA3 TA4 TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TWE DONE FAIL FAIL_ADDR0 FAIL_ADDR1 FAIL_ADDR2 FAIL_ADDR3 FAIL_ADDR4 VDD VSS march_bist
.ends ilistor
