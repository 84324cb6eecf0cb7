* ilistor column slice

* header and footer with their assist legs
.subckt column_rails VVDD VGND FG HG ASSIST0 ASSIST1 ASSISTB0 ASSISTB1 VDD VSS
* header
XHS VVDD HG VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2
* weak opposite type, conducts only below VDD - Vtn
XHW VVDD VDD VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* assist legs, long so that the code sets the droop from 0 V
XHA1 VVDD ASSIST1 VDD VDD sg13_lv_pmos w=0.30u l=2.00u ng=1
XHA0 VVDD ASSIST0 VDD VDD sg13_lv_pmos w=0.15u l=2.00u ng=1

* footer
* sized for the read current, whose drop adds to the read bump
XFS VGND FG VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=2
* weak opposite type, conducts only above |Vtp|
XFW VGND VSS VSS VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* assist legs
XFA1 VGND ASSISTB1 VSS VSS sg13_lv_nmos w=0.15u l=2.00u ng=1
XFA0 VGND ASSISTB0 VSS VSS sg13_lv_nmos w=0.15u l=4.00u ng=1
.ends column_rails

* The other pair's select lines (WSELX, WSELXB, SELX, SELXB) only cross the
* slice, so that abutted even and odd slices join the pair's lines.
.subckt slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 PREB WSEL WSELB WSELX WSELXB DIN SEL SELB SELX SELXB ASSIST0 ASSIST1 ASSISTB0 ASSISTB1 SN SO VDD VSS

* cells
XC0 BL WL0 WLB0 VVDD VGND VDD VSS bitcell
XC1 BL WL1 WLB1 VVDD VGND VDD VSS bitcell
XC2 BL WL2 WLB2 VVDD VGND VDD VSS bitcell
XC3 BL WL3 WLB3 VVDD VGND VDD VSS bitcell
XC4 BL WL4 WLB4 VVDD VGND VDD VSS bitcell
XC5 BL WL5 WLB5 VVDD VGND VDD VSS bitcell
XC6 BL WL6 WLB6 VVDD VGND VDD VSS bitcell
XC7 BL WL7 WLB7 VVDD VGND VDD VSS bitcell
XC8 BL WL8 WLB8 VVDD VGND VDD VSS bitcell
XC9 BL WL9 WLB9 VVDD VGND VDD VSS bitcell
XC10 BL WL10 WLB10 VVDD VGND VDD VSS bitcell
XC11 BL WL11 WLB11 VVDD VGND VDD VSS bitcell
XC12 BL WL12 WLB12 VVDD VGND VDD VSS bitcell
XC13 BL WL13 WLB13 VVDD VGND VDD VSS bitcell
XC14 BL WL14 WLB14 VVDD VGND VDD VSS bitcell
XC15 BL WL15 WLB15 VVDD VGND VDD VSS bitcell

* write direction
* FG low opens only the footer (writing 1), HG high only the header (writing 0).
XFGP1 FG WSEL VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XFGP2 FG DIN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XFGN1 FG WSEL FGM VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XFGN2 FGM DIN VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XHGP1 HGM WSELB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XHGP2 HG DIN HGM VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XHGN1 HG WSELB VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XHGN2 HG DIN VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1

* write driver
* The same two gates drive BL, so the driver is off whenever both rails are strong.
XWP BL FG VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XWN BL HG VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

* rails
XR VVDD VGND FG HG ASSIST0 ASSIST1 ASSISTB0 ASSISTB1 VDD VSS column_rails

* precharge
XPRE BL PREB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1

* mux leg
XMN BL SEL SN VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMP BL SELB SN VDD sg13_lv_pmos w=1.00u l=0.13u ng=1

* sensing inverter half
* strong pull-up puts the trip point high, so a read of 0 needs a small swing
XSP SO SN VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XSN SO SN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends slice

* odd column of a pair, drawn with the tapped and crossing select tracks exchanged
.subckt slice_odd WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 PREB WSEL WSELB WSELX WSELXB DIN SEL SELB SELX SELXB ASSIST0 ASSIST1 ASSISTB0 ASSISTB1 SN SO VDD VSS
X0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 PREB WSEL WSELB WSELX WSELXB DIN SEL SELB SELX SELXB ASSIST0 ASSIST1 ASSISTB0 ASSISTB1 SN SO VDD VSS slice
.ends slice_odd
