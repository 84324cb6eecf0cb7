* ilistor row decoder

* predecode line
.subckt row_predecode LINE A B VDD VSS
XP_A LINEB A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP_B LINEB B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN_A LINEB A M VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN_B M B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* long pull-up, since six of the eight lines idle low
XO_N LINE LINEB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XO_P LINE LINEB VDD VDD sg13_lv_pmos w=1.50u l=0.18u ng=1
* estimated wire load, a line along 16 rows of 5.01 um (80 um)
XCW LINE VSS cparasitic c=16f
.ends row_predecode

* row gate and drivers
.subckt row_driver WL WLB LOW HIGH WLEN WEB VDD VSS
* WLEN gates each row rather than the predecode, so that only two stages lie
* between WLEN and WL. It arrives last and switches the device next to SEL.
XG_PEN SEL WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XG_PL SEL LOW VDD VDD sg13_lv_pmos w=0.20u l=0.13u ng=1
XG_PH SEL HIGH VDD VDD sg13_lv_pmos w=0.20u l=0.13u ng=1
XG_NEN SEL WLEN G_M1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XG_NH G_M1 HIGH G_M2 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XG_NL G_M2 LOW VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1

* WL driver
* long pull-up, since it is off and leaking in every idle row
XWL_N WL SEL VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XWL_P WL SEL VDD VDD sg13_lv_pmos w=2.40u l=0.18u ng=1

* WLB driver, asserted on writes only
* A read passes its 0 through the gate's NMOS alone, so the PMOS can be sized
* for the write without raising the read bump. The NOR ahead of the driver is
* the only extra delay, and the fast pull-down below it makes up most of that,
* so WLB stays within a gate delay of WL.
XSB_P1 SB_M SEL VDD VDD sg13_lv_pmos w=1.20u l=0.15u ng=1
XSB_P2 SELB WEB SB_M VDD sg13_lv_pmos w=1.20u l=0.15u ng=1
XSB_N1 SELB SEL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XSB_N2 SELB WEB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XWLB_N WLB SELB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XWLB_P WLB SELB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1

* estimated wire loads, the 5 um from the driver to the first column
* The drawn slices carry WL and WLB across the array, so only the lead-in is
* estimated here.
XCWL WL VSS cparasitic c=1f
XCWLB WLB VSS cparasitic c=1f
.ends row_driver

.subckt row_decoder AR1 AR2 AR3 AR4 ARB1 ARB2 ARB3 ARB4 WLEN WEF WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 VDD VSS

* A[2:1] predecode
XLOW0 LOW0 ARB2 ARB1 VDD VSS row_predecode
XLOW1 LOW1 ARB2 AR1 VDD VSS row_predecode
XLOW2 LOW2 AR2 ARB1 VDD VSS row_predecode
XLOW3 LOW3 AR2 AR1 VDD VSS row_predecode

* A[4:3] predecode
XHIGH0 HIGH0 ARB4 ARB3 VDD VSS row_predecode
XHIGH1 HIGH1 ARB4 AR3 VDD VSS row_predecode
XHIGH2 HIGH2 AR4 ARB3 VDD VSS row_predecode
XHIGH3 HIGH3 AR4 AR3 VDD VSS row_predecode

* estimated wire load, WLEN along the 16 row gates of 5.01 um (80 um)
XCWLEN WLEN VSS cparasitic c=16f

* write enable for the WLB gates
* WEF settles from its flop well before WLEN rises, so this stage is small.
XWEB_N WEB WEF VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XWEB_P WEB WEF VDD VDD sg13_lv_pmos w=0.80u l=0.15u ng=1
* estimated wire load, WEB along the 16 row gates of 5.01 um (80 um)
XCWEB WEB VSS cparasitic c=16f

* rows
XROW0 WL0 WLB0 LOW0 HIGH0 WLEN WEB VDD VSS row_driver
XROW1 WL1 WLB1 LOW1 HIGH0 WLEN WEB VDD VSS row_driver
XROW2 WL2 WLB2 LOW2 HIGH0 WLEN WEB VDD VSS row_driver
XROW3 WL3 WLB3 LOW3 HIGH0 WLEN WEB VDD VSS row_driver
XROW4 WL4 WLB4 LOW0 HIGH1 WLEN WEB VDD VSS row_driver
XROW5 WL5 WLB5 LOW1 HIGH1 WLEN WEB VDD VSS row_driver
XROW6 WL6 WLB6 LOW2 HIGH1 WLEN WEB VDD VSS row_driver
XROW7 WL7 WLB7 LOW3 HIGH1 WLEN WEB VDD VSS row_driver
XROW8 WL8 WLB8 LOW0 HIGH2 WLEN WEB VDD VSS row_driver
XROW9 WL9 WLB9 LOW1 HIGH2 WLEN WEB VDD VSS row_driver
XROW10 WL10 WLB10 LOW2 HIGH2 WLEN WEB VDD VSS row_driver
XROW11 WL11 WLB11 LOW3 HIGH2 WLEN WEB VDD VSS row_driver
XROW12 WL12 WLB12 LOW0 HIGH3 WLEN WEB VDD VSS row_driver
XROW13 WL13 WLB13 LOW1 HIGH3 WLEN WEB VDD VSS row_driver
XROW14 WL14 WLB14 LOW2 HIGH3 WLEN WEB VDD VSS row_driver
XROW15 WL15 WLB15 LOW3 HIGH3 WLEN WEB VDD VSS row_driver
.ends row_decoder
