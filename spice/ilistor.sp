* ilistor macro

* The test-side inputs TA, TD and TWE are pins until the March C- engine drives them.
.subckt ilistor CLK A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 WE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 HOLD ASSIST0 ASSIST1 TEST TA0 TA1 TA2 TA3 TA4 TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TWE VDD VSS

* control and timing
XCTRL CLK HOLD TEST A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 WE ASSIST0 ASSIST1 TA0 TA1 TA2 TA3 TA4 TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TWE WCOL CLKG
+ AR1 AR2 AR3 AR4 ARB1 ARB2 ARB3 ARB4 WEF SEL0 SEL0B SEL1 SEL1B WSEL0 WSEL0B WSEL1 WSEL1B
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 AS0 AS1 ASB0 ASB1 VDD VSS control
XPULSE CLKG WEF PREB WLEN WCOL LAT VDD VSS pulse_gen
XROW AR1 AR2 AR3 AR4 ARB1 ARB2 ARB3 ARB4 WLEN WEF
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 VDD VSS row_decoder

* columns, bit k on columns 2k (A0 low) and 2k+1 (A0 high)
XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN0 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN0 SO0 VDD VSS slice
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL1 WSEL1B WSEL0 WSEL0B DIN0 SEL1 SEL1B SEL0 SEL0B AS0 AS1 ASB0 ASB1 SN0 SO0 VDD VSS slice
XCOL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN1 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN1 SO1 VDD VSS slice
XCOL3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL1 WSEL1B WSEL0 WSEL0B DIN1 SEL1 SEL1B SEL0 SEL0B AS0 AS1 ASB0 ASB1 SN1 SO1 VDD VSS slice
XCOL4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN2 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN2 SO2 VDD VSS slice
XCOL5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL1 WSEL1B WSEL0 WSEL0B DIN2 SEL1 SEL1B SEL0 SEL0B AS0 AS1 ASB0 ASB1 SN2 SO2 VDD VSS slice
XCOL6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN3 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN3 SO3 VDD VSS slice
XCOL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL1 WSEL1B WSEL0 WSEL0B DIN3 SEL1 SEL1B SEL0 SEL0B AS0 AS1 ASB0 ASB1 SN3 SO3 VDD VSS slice
XCOL8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN4 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN4 SO4 VDD VSS slice
XCOL9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL1 WSEL1B WSEL0 WSEL0B DIN4 SEL1 SEL1B SEL0 SEL0B AS0 AS1 ASB0 ASB1 SN4 SO4 VDD VSS slice
XCOL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN5 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN5 SO5 VDD VSS slice
XCOL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL1 WSEL1B WSEL0 WSEL0B DIN5 SEL1 SEL1B SEL0 SEL0B AS0 AS1 ASB0 ASB1 SN5 SO5 VDD VSS slice
XCOL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN6 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN6 SO6 VDD VSS slice
XCOL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL1 WSEL1B WSEL0 WSEL0B DIN6 SEL1 SEL1B SEL0 SEL0B AS0 AS1 ASB0 ASB1 SN6 SO6 VDD VSS slice
XCOL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL0 WSEL0B WSEL1 WSEL1B DIN7 SEL0 SEL0B SEL1 SEL1B AS0 AS1 ASB0 ASB1 SN7 SO7 VDD VSS slice
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ PREB WSEL1 WSEL1B WSEL0 WSEL0B DIN7 SEL1 SEL1B SEL0 SEL0B AS0 AS1 ASB0 ASB1 SN7 SO7 VDD VSS slice

* read latches
XLAT0 SO0 LAT Q0 VDD VSS latch
XLAT1 SO1 LAT Q1 VDD VSS latch
XLAT2 SO2 LAT Q2 VDD VSS latch
XLAT3 SO3 LAT Q3 VDD VSS latch
XLAT4 SO4 LAT Q4 VDD VSS latch
XLAT5 SO5 LAT Q5 VDD VSS latch
XLAT6 SO6 LAT Q6 VDD VSS latch
XLAT7 SO7 LAT Q7 VDD VSS latch

* wire loads of the lines across the 16 columns
* The drawn slices carry PREB and the assist lines across the array, so only a
* 5 um lead-in is estimated for them. Each slice draws only its own select
* lines, so the 8 slices of the other column (55 um) and the lead-in are
* estimated for those. LAT runs along the 8 latches, 110 um.
XCPREB PREB VSS cparasitic c=1f
XCWSEL0 WSEL0 VSS cparasitic c=12f
XCWSEL0B WSEL0B VSS cparasitic c=12f
XCWSEL1 WSEL1 VSS cparasitic c=12f
XCWSEL1B WSEL1B VSS cparasitic c=12f
XCSEL0 SEL0 VSS cparasitic c=12f
XCSEL0B SEL0B VSS cparasitic c=12f
XCSEL1 SEL1 VSS cparasitic c=12f
XCSEL1B SEL1B VSS cparasitic c=12f
XCAS0 AS0 VSS cparasitic c=1f
XCAS1 AS1 VSS cparasitic c=1f
XCASB0 ASB0 VSS cparasitic c=1f
XCASB1 ASB1 VSS cparasitic c=1f
XCLAT LAT VSS cparasitic c=22f
* data lines span one pair, 10 um
XCDIN0 DIN0 VSS cparasitic c=2f
XCDIN1 DIN1 VSS cparasitic c=2f
XCDIN2 DIN2 VSS cparasitic c=2f
XCDIN3 DIN3 VSS cparasitic c=2f
XCDIN4 DIN4 VSS cparasitic c=2f
XCDIN5 DIN5 VSS cparasitic c=2f
XCDIN6 DIN6 VSS cparasitic c=2f
XCDIN7 DIN7 VSS cparasitic c=2f
.ends ilistor
