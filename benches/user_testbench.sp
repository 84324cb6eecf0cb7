* ilistor testbench template: two writes and two reads through the pins

* The deck takes the macro's solver include and a 0.15 ns step cap in place of
* the project's step pacer. For a standalone run, put the kit's corner
* sections (cornerMOSlv.lib and the others) and .param vdd ahead of it.
.include ../spice/ilistor.sp
.include ../spice/ilistor_solver.inc

* supply
vdd vdd 0 {vdd}

* clock, 40 ns period, high 20 ns, first edge at 10 ns
vclk clk_in 0 pulse(0 {vdd} 10n 0.2n 0.2n 19.8n 40n)

* hold, released in the low phase before the first edge
vhold hold_in 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)

* write 0xA5 to word 5, write 0x5A to word 26, read word 5, read word 26
* Each input changes on the falling edge before the edge that samples it.
va0 a0_in 0 pwl(0 {vdd} 30n {vdd} 30.2n 0 70n 0 70.2n {vdd} 110n {vdd} 110.2n 0)
va1 a1_in 0 pwl(0 0 30n 0 30.2n {vdd} 70n {vdd} 70.2n 0 110n 0 110.2n {vdd})
va2 a2_in 0 pwl(0 {vdd} 30n {vdd} 30.2n 0 70n 0 70.2n {vdd} 110n {vdd} 110.2n 0)
va3 a3_in 0 pwl(0 0 30n 0 30.2n {vdd} 70n {vdd} 70.2n 0 110n 0 110.2n {vdd})
va4 a4_in 0 pwl(0 0 30n 0 30.2n {vdd} 70n {vdd} 70.2n 0 110n 0 110.2n {vdd})
vd0 d0_in 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
vd1 d1_in 0 pwl(0 0 30n 0 30.2n {vdd})
vd2 d2_in 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
vd3 d3_in 0 pwl(0 0 30n 0 30.2n {vdd})
vd4 d4_in 0 pwl(0 0 30n 0 30.2n {vdd})
vd5 d5_in 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
vd6 d6_in 0 pwl(0 0 30n 0 30.2n {vdd})
vd7 d7_in 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
vwe we_in 0 pwl(0 {vdd} 70n {vdd} 70.2n 0)
vassist0 assist0_in 0 {vdd}
vassist1 assist1_in 0 0

* every input through a kit buffer
xbclk clk clk_in vdd 0 sg13g2_buf_1
xbhold hold hold_in vdd 0 sg13g2_buf_1
xbwe we we_in vdd 0 sg13g2_buf_1
xbas0 assist0 assist0_in vdd 0 sg13g2_buf_1
xbas1 assist1 assist1_in vdd 0 sg13g2_buf_1
xba0 a0 a0_in vdd 0 sg13g2_buf_1
xba1 a1 a1_in vdd 0 sg13g2_buf_1
xba2 a2 a2_in vdd 0 sg13g2_buf_1
xba3 a3 a3_in vdd 0 sg13g2_buf_1
xba4 a4 a4_in vdd 0 sg13g2_buf_1
xbd0 d0 d0_in vdd 0 sg13g2_buf_1
xbd1 d1 d1_in vdd 0 sg13g2_buf_1
xbd2 d2 d2_in vdd 0 sg13g2_buf_1
xbd3 d3 d3_in vdd 0 sg13g2_buf_1
xbd4 d4 d4_in vdd 0 sg13g2_buf_1
xbd5 d5 d5_in vdd 0 sg13g2_buf_1
xbd6 d6 d6_in vdd 0 sg13g2_buf_1
xbd7 d7 d7_in vdd 0 sg13g2_buf_1

* TEST low holds the built-in test in reset
xtie test_lo vdd 0 sg13g2_tielo

* outputs, a kit buffer each
xlq0 q0_load q0 vdd 0 sg13g2_buf_1
xlq1 q1_load q1 vdd 0 sg13g2_buf_1
xlq2 q2_load q2 vdd 0 sg13g2_buf_1
xlq3 q3_load q3 vdd 0 sg13g2_buf_1
xlq4 q4_load q4 vdd 0 sg13g2_buf_1
xlq5 q5_load q5 vdd 0 sg13g2_buf_1
xlq6 q6_load q6 vdd 0 sg13g2_buf_1
xlq7 q7_load q7 vdd 0 sg13g2_buf_1

* macro
xm clk a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 we
+ q0 q1 q2 q3 q4 q5 q6 q7 hold assist0 assist1
+ test_lo done fail fail_addr0 fail_addr1 fail_addr2 fail_addr3 fail_addr4
+ vdd 0 ilistor

.control
save vdd q0 q1 q2 q3 q4 q5 q6 q7
tran 0.1n 170n 0 0.15n
let half = v(vdd)[0]/2

* compare each read with its word, 0xA5 before the edge at 130 ns and 0x5A at the end
let errors = 0
meas tran q0_r5 find v(q0) at=128n
let errors = errors + (q0_r5 lt half)
meas tran q0_r26 find v(q0) at=169n
let errors = errors + (q0_r26 gt half)
meas tran q1_r5 find v(q1) at=128n
let errors = errors + (q1_r5 gt half)
meas tran q1_r26 find v(q1) at=169n
let errors = errors + (q1_r26 lt half)
meas tran q2_r5 find v(q2) at=128n
let errors = errors + (q2_r5 lt half)
meas tran q2_r26 find v(q2) at=169n
let errors = errors + (q2_r26 gt half)
meas tran q3_r5 find v(q3) at=128n
let errors = errors + (q3_r5 gt half)
meas tran q3_r26 find v(q3) at=169n
let errors = errors + (q3_r26 lt half)
meas tran q4_r5 find v(q4) at=128n
let errors = errors + (q4_r5 gt half)
meas tran q4_r26 find v(q4) at=169n
let errors = errors + (q4_r26 lt half)
meas tran q5_r5 find v(q5) at=128n
let errors = errors + (q5_r5 lt half)
meas tran q5_r26 find v(q5) at=169n
let errors = errors + (q5_r26 gt half)
meas tran q6_r5 find v(q6) at=128n
let errors = errors + (q6_r5 gt half)
meas tran q6_r26 find v(q6) at=169n
let errors = errors + (q6_r26 lt half)
meas tran q7_r5 find v(q7) at=128n
let errors = errors + (q7_r5 lt half)
meas tran q7_r26 find v(q7) at=169n
let errors = errors + (q7_r26 gt half)
print errors
rusage time
.endc
.end
