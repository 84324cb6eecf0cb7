* ilistor read latch

.subckt latch SO LAT Q VDD VSS
* fast enough that the gate opens fully early in a 1 ns pulse
XLBN LATB LAT VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XLBP LATB LAT VDD VDD sg13_lv_pmos w=0.60u l=0.15u ng=1

* input gate, open while LAT is high
* X carries only the output gate and the keeper, so SO flips it quickly.
XIN X LAT SO VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XIP X LATB SO VDD sg13_lv_pmos w=0.40u l=0.13u ng=1

* output, a pin of about 12 fF
XQN Q X VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XQP Q X VDD VDD sg13_lv_pmos w=1.20u l=0.15u ng=1

* keeper, on while LAT is low
XKP1 KP Q VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XKP2 X LAT KP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XKN2 X LATB KN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XKN1 KN Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends latch
