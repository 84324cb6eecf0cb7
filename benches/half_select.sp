* half_select: one write beside a half-selected column of each pair

* solver
* At ss, 0 C and 1.32 V the operating point failed every gmin and source
* stepping, with every node at NaN. A 1 TOhm shunt on each node lets dynamic
* gmin stepping converge, and adds under 1.5 pA a node.
.option rshunt=1e12

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock, one write edge at 2 ns
* The inputs are tied from the start, so the flops take them at the first edge.
vclk clk_in 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
xbclk clk clk_in vdrv 0 sg13g2_buf_1

* write A0 = 1, D0 = 1 and D1 = 0 into row 0
* Columns 1 and 3 are written. Columns 0 and 2 share their word line and
* hold the opposite of the data that passes them, so a driver enabled without
* its column select flips them.
xtie_hi hi vdrv 0 sg13g2_tiehi
xtie_lo lo vdrv 0 sg13g2_tielo

* control and timing
xctrl clk lo lo hi lo lo lo lo hi lo lo lo lo lo lo lo hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ wcol clkg ar1 ar2 ar3 ar4 arb1 arb2 arb3 arb4 wef sel0 sel0b sel1 sel1b wsel0 wsel0b wsel1 wsel1b
+ din0 din1 din2 din3 din4 din5 din6 din7 as0 as1 asb0 asb1 vdd 0 control
xpulse clkg wef preb wlen wcol lat vdd 0 pulse_gen

* row 0 from the word-line window
* wl_timing covers the decoder. Kit gates stand in for row 0's driver, with
* WLB asserted on writes only as in the decoder.
xbwl  wl0  wlen vdd 0 sg13g2_buf_4
xbwlb wlb0 wlen wef vdd 0 sg13g2_nand2_2

* wire loads of the row's lines
* Each slice carries its own share of every line across the row, so only the
* 12 columns of 6.86 um that the bench leaves out and a 5 um lead-in are added
* here, 87.3 um at 0.2 fF/um. LAT runs along the 8 latches with its lead-in,
* 114.8 um.
xcwl  wl0  0 cparasitic c=17.46f
xcwlb wlb0 0 cparasitic c=17.46f
xcpre preb 0 cparasitic c=17.46f
xcws0 wsel0 0 cparasitic c=17.46f
xcws0b wsel0b 0 cparasitic c=17.46f
xcws1 wsel1 0 cparasitic c=17.46f
xcws1b wsel1b 0 cparasitic c=17.46f
xcsel0 sel0 0 cparasitic c=17.46f
xcsel0b sel0b 0 cparasitic c=17.46f
xcsel1 sel1 0 cparasitic c=17.46f
xcsel1b sel1b 0 cparasitic c=17.46f
xcas0 as0 0 cparasitic c=17.46f
xcas1 as1 0 cparasitic c=17.46f
xcasb0 asb0 0 cparasitic c=17.46f
xcasb1 asb1 0 cparasitic c=17.46f
xclat lat 0 cparasitic c=22.95f

* two pairs, bits 0 and 1
xcol0 wl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb wsel0 wsel0b wsel1 wsel1b din0 sel0 sel0b sel1 sel1b as0 as1 asb0 asb1 sn0 so0 vdd 0 slice
xcol1 wl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb wsel1 wsel1b wsel0 wsel0b din0 sel1 sel1b sel0 sel0b as0 as1 asb0 asb1 sn0 so0 vdd 0 slice
xcol2 wl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb wsel0 wsel0b wsel1 wsel1b din1 sel0 sel0b sel1 sel1b as0 as1 asb0 asb1 sn1 so1 vdd 0 slice
xcol3 wl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb wsel1 wsel1b wsel0 wsel0b din1 sel1 sel1b sel0 sel0b as0 as1 asb0 asb1 sn1 so1 vdd 0 slice

* start states
* Column 0 holds 0 and column 2 holds 1 in every row; columns 1 and 3 hold
* the opposite of the data written into row 0, and the same in rows 1 to 15.
.ic v(xcol0.xc0.q)=0 v(xcol0.xc0.qb)={vdd}
.ic v(xcol0.xc1.q)=0 v(xcol0.xc1.qb)={vdd}
.ic v(xcol0.xc2.q)=0 v(xcol0.xc2.qb)={vdd}
.ic v(xcol0.xc3.q)=0 v(xcol0.xc3.qb)={vdd}
.ic v(xcol0.xc4.q)=0 v(xcol0.xc4.qb)={vdd}
.ic v(xcol0.xc5.q)=0 v(xcol0.xc5.qb)={vdd}
.ic v(xcol0.xc6.q)=0 v(xcol0.xc6.qb)={vdd}
.ic v(xcol0.xc7.q)=0 v(xcol0.xc7.qb)={vdd}
.ic v(xcol0.xc8.q)=0 v(xcol0.xc8.qb)={vdd}
.ic v(xcol0.xc9.q)=0 v(xcol0.xc9.qb)={vdd}
.ic v(xcol0.xc10.q)=0 v(xcol0.xc10.qb)={vdd}
.ic v(xcol0.xc11.q)=0 v(xcol0.xc11.qb)={vdd}
.ic v(xcol0.xc12.q)=0 v(xcol0.xc12.qb)={vdd}
.ic v(xcol0.xc13.q)=0 v(xcol0.xc13.qb)={vdd}
.ic v(xcol0.xc14.q)=0 v(xcol0.xc14.qb)={vdd}
.ic v(xcol0.xc15.q)=0 v(xcol0.xc15.qb)={vdd}
.ic v(xcol1.xc0.q)=0 v(xcol1.xc0.qb)={vdd}
.ic v(xcol1.xc1.q)=0 v(xcol1.xc1.qb)={vdd}
.ic v(xcol1.xc2.q)=0 v(xcol1.xc2.qb)={vdd}
.ic v(xcol1.xc3.q)=0 v(xcol1.xc3.qb)={vdd}
.ic v(xcol1.xc4.q)=0 v(xcol1.xc4.qb)={vdd}
.ic v(xcol1.xc5.q)=0 v(xcol1.xc5.qb)={vdd}
.ic v(xcol1.xc6.q)=0 v(xcol1.xc6.qb)={vdd}
.ic v(xcol1.xc7.q)=0 v(xcol1.xc7.qb)={vdd}
.ic v(xcol1.xc8.q)=0 v(xcol1.xc8.qb)={vdd}
.ic v(xcol1.xc9.q)=0 v(xcol1.xc9.qb)={vdd}
.ic v(xcol1.xc10.q)=0 v(xcol1.xc10.qb)={vdd}
.ic v(xcol1.xc11.q)=0 v(xcol1.xc11.qb)={vdd}
.ic v(xcol1.xc12.q)=0 v(xcol1.xc12.qb)={vdd}
.ic v(xcol1.xc13.q)=0 v(xcol1.xc13.qb)={vdd}
.ic v(xcol1.xc14.q)=0 v(xcol1.xc14.qb)={vdd}
.ic v(xcol1.xc15.q)=0 v(xcol1.xc15.qb)={vdd}
.ic v(xcol2.xc0.q)={vdd} v(xcol2.xc0.qb)=0
.ic v(xcol2.xc1.q)={vdd} v(xcol2.xc1.qb)=0
.ic v(xcol2.xc2.q)={vdd} v(xcol2.xc2.qb)=0
.ic v(xcol2.xc3.q)={vdd} v(xcol2.xc3.qb)=0
.ic v(xcol2.xc4.q)={vdd} v(xcol2.xc4.qb)=0
.ic v(xcol2.xc5.q)={vdd} v(xcol2.xc5.qb)=0
.ic v(xcol2.xc6.q)={vdd} v(xcol2.xc6.qb)=0
.ic v(xcol2.xc7.q)={vdd} v(xcol2.xc7.qb)=0
.ic v(xcol2.xc8.q)={vdd} v(xcol2.xc8.qb)=0
.ic v(xcol2.xc9.q)={vdd} v(xcol2.xc9.qb)=0
.ic v(xcol2.xc10.q)={vdd} v(xcol2.xc10.qb)=0
.ic v(xcol2.xc11.q)={vdd} v(xcol2.xc11.qb)=0
.ic v(xcol2.xc12.q)={vdd} v(xcol2.xc12.qb)=0
.ic v(xcol2.xc13.q)={vdd} v(xcol2.xc13.qb)=0
.ic v(xcol2.xc14.q)={vdd} v(xcol2.xc14.qb)=0
.ic v(xcol2.xc15.q)={vdd} v(xcol2.xc15.qb)=0
.ic v(xcol3.xc0.q)={vdd} v(xcol3.xc0.qb)=0
.ic v(xcol3.xc1.q)={vdd} v(xcol3.xc1.qb)=0
.ic v(xcol3.xc2.q)={vdd} v(xcol3.xc2.qb)=0
.ic v(xcol3.xc3.q)={vdd} v(xcol3.xc3.qb)=0
.ic v(xcol3.xc4.q)={vdd} v(xcol3.xc4.qb)=0
.ic v(xcol3.xc5.q)={vdd} v(xcol3.xc5.qb)=0
.ic v(xcol3.xc6.q)={vdd} v(xcol3.xc6.qb)=0
.ic v(xcol3.xc7.q)={vdd} v(xcol3.xc7.qb)=0
.ic v(xcol3.xc8.q)={vdd} v(xcol3.xc8.qb)=0
.ic v(xcol3.xc9.q)={vdd} v(xcol3.xc9.qb)=0
.ic v(xcol3.xc10.q)={vdd} v(xcol3.xc10.qb)=0
.ic v(xcol3.xc11.q)={vdd} v(xcol3.xc11.qb)=0
.ic v(xcol3.xc12.q)={vdd} v(xcol3.xc12.qb)=0
.ic v(xcol3.xc13.q)={vdd} v(xcol3.xc13.qb)=0
.ic v(xcol3.xc14.q)={vdd} v(xcol3.xc14.qb)=0
.ic v(xcol3.xc15.q)={vdd} v(xcol3.xc15.qb)=0

* analysis
.control
save vdd xpulse.run xcol0.xc0.q xcol0.xc1.q xcol0.xc2.q xcol0.xc3.q xcol0.xc4.q xcol0.xc5.q
save xcol0.xc6.q xcol0.xc7.q xcol0.xc8.q xcol0.xc9.q xcol0.xc10.q xcol0.xc11.q xcol0.xc12.q xcol0.xc13.q
save xcol0.xc14.q xcol0.xc15.q xcol1.xc0.q xcol1.xc1.q xcol1.xc2.q xcol1.xc3.q xcol1.xc4.q xcol1.xc5.q
save xcol1.xc6.q xcol1.xc7.q xcol1.xc8.q xcol1.xc9.q xcol1.xc10.q xcol1.xc11.q xcol1.xc12.q xcol1.xc13.q
save xcol1.xc14.q xcol1.xc15.q xcol2.xc0.q xcol2.xc1.q xcol2.xc2.q xcol2.xc3.q xcol2.xc4.q xcol2.xc5.q
save xcol2.xc6.q xcol2.xc7.q xcol2.xc8.q xcol2.xc9.q xcol2.xc10.q xcol2.xc11.q xcol2.xc12.q xcol2.xc13.q
save xcol2.xc14.q xcol2.xc15.q xcol3.xc0.q xcol3.xc1.q xcol3.xc2.q xcol3.xc3.q xcol3.xc4.q xcol3.xc5.q
save xcol3.xc6.q xcol3.xc7.q xcol3.xc8.q xcol3.xc9.q xcol3.xc10.q xcol3.xc11.q xcol3.xc12.q xcol3.xc13.q
save xcol3.xc14.q xcol3.xc15.q
tran 1n 30n
let half = v(vdd)[0]/2
let last = length(time) - 1

* start state, since a failed operating point silently drops the .ic lines
let start_errors = (v(xpulse.run)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc0.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc1.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc2.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc3.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc4.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc5.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc6.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc7.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc8.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc9.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc10.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc11.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc12.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc13.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc14.q)[0] gt half)
let start_errors = start_errors + (v(xcol0.xc15.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc0.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc1.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc2.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc3.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc4.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc5.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc6.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc7.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc8.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc9.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc10.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc11.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc12.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc13.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc14.q)[0] gt half)
let start_errors = start_errors + (v(xcol1.xc15.q)[0] gt half)
let start_errors = start_errors + (v(xcol2.xc0.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc1.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc2.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc3.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc4.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc5.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc6.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc7.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc8.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc9.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc10.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc11.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc12.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc13.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc14.q)[0] lt half)
let start_errors = start_errors + (v(xcol2.xc15.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc0.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc1.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc2.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc3.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc4.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc5.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc6.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc7.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc8.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc9.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc10.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc11.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc12.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc13.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc14.q)[0] lt half)
let start_errors = start_errors + (v(xcol3.xc15.q)[0] lt half)

* every cell against its expected state at the end
let cell_errors = 0
let cell_errors = cell_errors + (v(xcol0.xc0.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc1.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc2.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc3.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc4.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc5.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc6.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc7.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc8.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc9.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc10.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc11.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc12.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc13.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc14.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol0.xc15.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc0.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol1.xc1.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc2.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc3.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc4.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc5.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc6.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc7.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc8.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc9.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc10.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc11.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc12.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc13.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc14.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol1.xc15.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol2.xc0.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc1.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc2.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc3.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc4.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc5.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc6.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc7.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc8.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc9.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc10.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc11.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc12.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc13.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc14.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol2.xc15.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc0.q)[last] gt half)
let cell_errors = cell_errors + (v(xcol3.xc1.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc2.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc3.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc4.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc5.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc6.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc7.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc8.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc9.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc10.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc11.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc12.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc13.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc14.q)[last] lt half)
let cell_errors = cell_errors + (v(xcol3.xc15.q)[last] lt half)
let errors = start_errors + cell_errors
print start_errors cell_errors errors
rusage time
.endc
.end
