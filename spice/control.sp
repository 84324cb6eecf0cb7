* ilistor control block

* master-slave flop, rising edge of CK
.subckt control_flop D CK CKB Q VDD VSS
* master, open while CK is low
XMIN M CKB D VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMIP M CK D VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN MB M VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP MB M VDD VDD sg13_lv_pmos w=0.60u l=0.15u ng=1
* master keeper, long data pull-up against leakage
XMKP1 MKP MB VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XMKP2 M CKB MKP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMKN2 M CK MKN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMKN1 MKN MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* slave, open while CK is high
XSIN S CK MB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XSIP S CKB MB VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* output stage, sized for a data line of about 20 fF
XQN Q S VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XQP Q S VDD VDD sg13_lv_pmos w=1.20u l=0.15u ng=1
* slave keeper
XSKP1 SKP Q VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XSKP2 S CK SKP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XSKN2 S CKB SKN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XSKN1 SKN Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends control_flop

* flop with two equal outputs for the column select lines
* Both drivers hang on S, so each line is one stage after the slave.
.subckt control_flop_select D CK CKB Q QX VDD VSS
XMIN M CKB D VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMIP M CK D VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* drives S with both line drivers on it
XMN MB M VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XMP MB M VDD VDD sg13_lv_pmos w=1.60u l=0.15u ng=2
XMKP1 MKP MB VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XMKP2 M CKB MKP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMKN2 M CK MKN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMKN1 MKN MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

XSIN S CK MB VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XSIP S CKB MB VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
* line drivers, 8 mux gates of 1 um and 16 fF of wire each
XQN Q S VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XQP Q S VDD VDD sg13_lv_pmos w=1.80u l=0.15u ng=2
XQXN QX S VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XQXP QX S VDD VDD sg13_lv_pmos w=1.80u l=0.15u ng=2
XSKP1 SKP Q VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XSKP2 S CK SKP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XSKN2 S CKB SKN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XSKN1 SKN Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends control_flop_select

* assist code latch with both line drivers, open while EN is high
* Each line drives the gates of 16 long assist legs (5 to 10 um2) and the wire
* across the array. Both drivers hang on the storage node pair, so AS and ASB
* move within one stage of each other.
.subckt control_assist D EN ENB Q QB VDD VSS
XIN L EN D VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XIP L ENB D VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XLN LB L VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XLP LB L VDD VDD sg13_lv_pmos w=0.60u l=0.15u ng=1
* keeper, on while EN is low
XKP1 KP LB VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XKP2 L EN KP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XKN2 L ENB KN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XKN1 KN LB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* line drivers
XQN Q LB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XQP Q LB VDD VDD sg13_lv_pmos w=1.20u l=0.15u ng=1
XQBN QB L VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XQBP QB L VDD VDD sg13_lv_pmos w=1.20u l=0.15u ng=1
.ends control_assist

* test select, TA when TEST is high
.subckt control_select A TA TEST TESTB Y VDD VSS
XAN Y TESTB A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XAP Y TEST A VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XTN Y TEST TA VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XTP Y TESTB TA VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends control_select

.subckt control CLK HOLD TEST A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 WE ASSIST0 ASSIST1 TA0 TA1 TA2 TA3 TA4 TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TWE WCOL CLKG AR1 AR2 AR3 AR4 ARB1 ARB2 ARB3 ARB4 WEF SEL0 SEL0B SEL1 SEL1B WSEL0 WSEL0B WSEL1 WSEL1B DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 AS0 AS1 ASB0 ASB1 VDD VSS

* test select
XTBN TESTB TEST VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XTBP TESTB TEST VDD VDD sg13_lv_pmos w=0.40u l=0.20u ng=1
XSA0 A0 TA0 TEST TESTB AM0 VDD VSS control_select
XSA1 A1 TA1 TEST TESTB AM1 VDD VSS control_select
XSA2 A2 TA2 TEST TESTB AM2 VDD VSS control_select
XSA3 A3 TA3 TEST TESTB AM3 VDD VSS control_select
XSA4 A4 TA4 TEST TESTB AM4 VDD VSS control_select
XSD0 D0 TD0 TEST TESTB DM0 VDD VSS control_select
XSD1 D1 TD1 TEST TESTB DM1 VDD VSS control_select
XSD2 D2 TD2 TEST TESTB DM2 VDD VSS control_select
XSD3 D3 TD3 TEST TESTB DM3 VDD VSS control_select
XSD4 D4 TD4 TEST TESTB DM4 VDD VSS control_select
XSD5 D5 TD5 TEST TESTB DM5 VDD VSS control_select
XSD6 D6 TD6 TEST TESTB DM6 VDD VSS control_select
XSD7 D7 TD7 TEST TESTB DM7 VDD VSS control_select
XSWE WE TWE TEST TESTB WM VDD VSS control_select

* hold latch, open while CLK is low
XCBN CLKB CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XCBP CLKB CLK VDD VDD sg13_lv_pmos w=0.40u l=0.20u ng=1
XHP1 HP HOLD VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
XHP2 EN CLK HP VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
XHN2 EN CLKB HN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XHN1 HN HOLD VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XENN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XENP ENB EN VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XEKP1 EKP ENB VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XEKP2 EN CLKB EKP VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XEKN2 EN CLK EKN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XEKN1 EKN ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* clock gate
* CLKGB and CLKG each carry 60 flop gates and the wire, about 36 fF.
* EN settles in the low phase, so its pull-up can be small.
XGN2 CLKGB CLK GN VSS sg13_lv_nmos w=4.00u l=0.13u ng=2
XGN1 GN EN VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=2
XGP1 CLKGB CLK VDD VDD sg13_lv_pmos w=2.40u l=0.15u ng=2
XGP2 CLKGB EN VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1
XGIN CLKG CLKGB VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XGIP CLKG CLKGB VDD VDD sg13_lv_pmos w=5.00u l=0.15u ng=4

* clock wire loads
* estimated, 50 um across two rows of flops
XCWCLKG CLKG VSS cparasitic c=10f
XCWCLKGB CLKGB VSS cparasitic c=10f

* address flops
XFA1 AM1 CLKG CLKGB AR1 VDD VSS control_flop
XFA2 AM2 CLKG CLKGB AR2 VDD VSS control_flop
XFA3 AM3 CLKG CLKGB AR3 VDD VSS control_flop
XFA4 AM4 CLKG CLKGB AR4 VDD VSS control_flop

* data and write enable flops
XFD0 DM0 CLKG CLKGB DIN0 VDD VSS control_flop
XFD1 DM1 CLKG CLKGB DIN1 VDD VSS control_flop
XFD2 DM2 CLKG CLKGB DIN2 VDD VSS control_flop
XFD3 DM3 CLKG CLKGB DIN3 VDD VSS control_flop
XFD4 DM4 CLKG CLKGB DIN4 VDD VSS control_flop
XFD5 DM5 CLKG CLKGB DIN5 VDD VSS control_flop
XFD6 DM6 CLKG CLKGB DIN6 VDD VSS control_flop
XFD7 DM7 CLKG CLKGB DIN7 VDD VSS control_flop
XFWE WM CLKG CLKGB WEF VDD VSS control_flop

* assist code latch, open while HOLD is high
* The code is taken only across a hold, so it has settled on the column rails
* before the first access after HOLD falls, and CLK low with HOLD high at
* power-up loads the pins' code. ASSIST must be steady from 5 ns before HOLD
* falls until HOLD rises again, since the lines take up to 3.4 ns (ss_cold).
XHBN HOLDB HOLD VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XHBP HOLDB HOLD VDD VDD sg13_lv_pmos w=0.40u l=0.20u ng=1
XAS0 ASSIST0 HOLD HOLDB AS0 ASB0 VDD VSS control_assist
XAS1 ASSIST1 HOLD HOLDB AS1 ASB1 VDD VSS control_assist

* row address complements
XRB1N ARB1 AR1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XRB1P ARB1 AR1 VDD VDD sg13_lv_pmos w=0.80u l=0.15u ng=1
XRB2N ARB2 AR2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XRB2P ARB2 AR2 VDD VDD sg13_lv_pmos w=0.80u l=0.15u ng=1
XRB3N ARB3 AR3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XRB3P ARB3 AR3 VDD VDD sg13_lv_pmos w=0.80u l=0.15u ng=1
XRB4N ARB4 AR4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XRB4P ARB4 AR4 VDD VDD sg13_lv_pmos w=0.80u l=0.15u ng=1

* column select
* Column 0 has its own flop fed with the inverted address, so every select
* line is driven straight from a slave.
XA0BN AM0B AM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XA0BP AM0B AM0 VDD VDD sg13_lv_pmos w=0.20u l=0.15u ng=1
XFC1 AM0 CLKG CLKGB SEL1 SEL0B VDD VSS control_flop_select
XFC0 AM0B CLKG CLKGB SEL0 SEL1B VDD VSS control_flop_select

* write select, column 0
* WCOL sits next to the output in each stack because it arrives last.
* SEL0 and SEL1 double as the column inputs, which are settled long before WCOL.
XW0GN2 W0G WCOL W0GM VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XW0GN1 W0GM SEL0 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XW0GP1 W0G WCOL VDD VDD sg13_lv_pmos w=0.60u l=0.15u ng=1
XW0GP2 W0G SEL0 VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1
* drivers for about 35 fF each, WSEL0 two stages after WCOL and WSEL0B one
XW0N WSEL0 W0G VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XW0P WSEL0 W0G VDD VDD sg13_lv_pmos w=6.00u l=0.15u ng=4
XW0BN2 WSEL0B WCOL W0BM VSS sg13_lv_nmos w=4.00u l=0.13u ng=2
XW0BN1 W0BM SEL0 VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=2
XW0BP1 WSEL0B WCOL VDD VDD sg13_lv_pmos w=1.20u l=0.15u ng=1
XW0BP2 WSEL0B SEL0 VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1

* write select, column 1
XW1GN2 W1G WCOL W1GM VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XW1GN1 W1GM SEL1 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XW1GP1 W1G WCOL VDD VDD sg13_lv_pmos w=0.60u l=0.15u ng=1
XW1GP2 W1G SEL1 VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1
XW1N WSEL1 W1G VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XW1P WSEL1 W1G VDD VDD sg13_lv_pmos w=6.00u l=0.15u ng=4
XW1BN2 WSEL1B WCOL W1BM VSS sg13_lv_nmos w=4.00u l=0.13u ng=2
XW1BN1 W1BM SEL1 VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=2
XW1BP1 WSEL1B WCOL VDD VDD sg13_lv_pmos w=1.20u l=0.15u ng=1
XW1BP2 WSEL1B SEL1 VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1
.ends control
