* ilistor bit cell

* I1 and the transmission gate
* I1 sits on the column rails VVDD and VGND, so a write that droops one of
* them weakens only the written column's storage inverter.
.subckt bitcell_access BL WL WLB Q QB VVDD VGND VDD VSS
* gate is weaker than I1's pull-down, so a read bump stays well under I2's trip
XMTN BL WL Q VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XMTP BL WLB Q VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
* pull-down wins a read of 0 against the gate, upsized against mismatch
XMN1 Q QB VGND VSS sg13_lv_nmos w=1.35u l=0.13u ng=1
* pull-up only has to hold 1 against the gate passing 0, long for low leakage
XMP1 Q QB VVDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
.ends bitcell_access

* I2, the forward inverter on the true rails
.subckt bitcell_forward Q QB VDD VSS
* long devices set the trip point near VDD/2 with a small spread
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.40u l=0.30u ng=1
XMP2 QB Q VDD VDD sg13_lv_pmos w=0.80u l=0.20u ng=1
.ends bitcell_forward

* whole cell
.subckt bitcell BL WL WLB VVDD VGND VDD VSS
X1 BL WL WLB Q QB VVDD VGND VDD VSS bitcell_access
X2 Q QB VDD VSS bitcell_forward
.ends bitcell
