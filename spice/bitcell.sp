* ilistor bit cell

* I1 and the transmission gate
* I1 sits on the column rails VVDD and VGND, so a write that droops one of
* them weakens only the written column's storage inverter.
.subckt bitcell_access BL WL WLB Q QB VVDD VGND VDD VSS
* NMOS carries the read alone, weaker than I1's pull-down for the read SNM
XMTN BL WL Q VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* PMOS conducts on writes only (WLB), wide to pass a 1 against I1 at ss_cold
XMTP BL WLB Q VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
* pull-down wins a read of 0 against the gate, upsized against mismatch
XMN1 Q QB VGND VSS sg13_lv_nmos w=1.35u l=0.13u ng=1
* pull-up only holds 1 against the gate's leakage, long for low leakage and an easy write of 0
XMP1 Q QB VVDD VDD sg13_lv_pmos w=0.40u l=0.30u ng=1
.ends bitcell_access

* I2, the forward inverter on the true rails
* The trip point sits above VDD/2, because a neighbour holding 0 rides up on
* VGND during a write of 1 and flips once its Q reaches this inverter's trip
* point, while a neighbour holding 1 has hundreds of mV to spare. The gate
* area is doubled against trip-point spread. The NMOS is short, since a longer
* one leaks more on this kit.
.subckt bitcell_forward Q QB VDD VSS
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XMP2 QB Q VDD VDD sg13_lv_pmos w=1.60u l=0.20u ng=1
.ends bitcell_forward

* whole cell
.subckt bitcell BL WL WLB VVDD VGND VDD VSS
X1 BL WL WLB Q QB VVDD VGND VDD VSS bitcell_access
X2 Q QB VDD VSS bitcell_forward
.ends bitcell
