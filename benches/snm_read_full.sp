* read static noise margin with the full gate

.include ../spice/bitcell.sp
.include ../spice/slice.sp

* hold WL on and WLB on, as on a half-selected cell of a written row, and the bitline at the precharge level
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vwlb wlb 0 0
vbl bl 0 {vdd}

* keep both strong rail devices on, assist code 1
vfg fg 0 {vdd}
vhg hg 0 0
va0 assist0 0 {vdd}
va1 assist1 0 0
vab0 assistb0 0 0
vab1 assistb1 0 {vdd}

* sweep Q for I2 and QB for I1 together
vin in 0 0

* feed I1 and its gate through the column rails
* A half-selected column does not droop, so its rails stay strong and the
* footer carries this cell's current through both gate devices.
xaccess bl wl wlb q in vvdd vgnd vdd 0 bitcell_access
xrails vvdd vgnd fg hg assist0 assist1 assistb0 assistb1 vdd 0 column_rails

* run I2 on the true rails
xforward in qb vdd 0 bitcell_forward

.dc vin 0 {vdd} 1m

* write both curves for scripts/snm.py
.control
save q qb
run
set wr_singlescale
set wr_vecnames
wrdata snm_i1.dat v(q)
wrdata snm_i2.dat v(qb)
rusage time
.endc

.end
