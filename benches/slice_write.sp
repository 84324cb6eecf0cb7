* slice_write: write time of one cell of the drawn slice, both directions

.option klu

* supply the slices
vdd vdd 0 {vdd}

* precharge released at 2 ns, write select and word line 0 from 3 ns to 11 ns
* Ideal sources with 100 ps edges feed kit buffers, so every line sees a real driver.
vpre pre_in 0 pwl(0 0 2n 0 2.1n {vdd})
vwsel wsel_in 0 pwl(0 0 3n 0 3.1n {vdd} 12n {vdd} 12.1n 0)
vwl wl_in 0 pwl(0 0 3n 0 3.1n {vdd} 11n {vdd} 11.1n 0)
vdin din_in 0 pwl(0 0 0.5n 0 0.6n {vdd})
xbpre preb pre_in vdd 0 sg13g2_buf_4
xbwsel wsel wsel_in vdd 0 sg13g2_buf_4
xbwselb wselb wsel_in vdd 0 sg13g2_inv_4
xbwl wl0 wl_in vdd 0 sg13g2_buf_4
xbwlb wlb0 wl_in vdd 0 sg13g2_inv_4
xbdin1 din1 din_in vdd 0 sg13g2_buf_4
xbdin0 din0 din_in vdd 0 sg13g2_inv_4

* the odd slices' own buffers and ties, so that their lines do not load the even ones
xopre opreb pre_in vdd 0 sg13g2_buf_4
xowsel owsel wsel_in vdd 0 sg13g2_buf_4
xowselb owselb wsel_in vdd 0 sg13g2_inv_4
xowl owl0 wl_in vdd 0 sg13g2_buf_4
xowlb owlb0 wl_in vdd 0 sg13g2_inv_4
xodin1 odin1 din_in vdd 0 sg13g2_buf_4
xodin0 odin0 din_in vdd 0 sg13g2_inv_4
xohi ohi vdd 0 sg13g2_tiehi
xolo olo vdd 0 sg13g2_tielo

* other rows off, mux leg off, assist code 1 (ASSIST0 high, ASSIST1 low)
xhi hi vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo

* xs1 and xo1 write 1 over 0 with their other 15 cells at 0, xs0 and xo0 write 0
* over 1 with their other 15 at 1, xs on the even slice and xo on the odd one
xs1 wl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb wsel wselb lo hi din1 lo hi lo hi hi lo lo hi sn1 so1 vdd 0 slice
xs0 wl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb wsel wselb lo hi din0 lo hi lo hi hi lo lo hi sn0 so0 vdd 0 slice
xo1 owl0 olo olo olo olo olo olo olo olo olo olo olo olo olo olo olo owlb0 ohi ohi ohi ohi ohi ohi ohi ohi ohi ohi ohi ohi ohi ohi ohi opreb owsel owselb olo ohi odin1 olo ohi olo ohi ohi olo olo ohi on1 oo1 vdd 0 slice_odd
xo0 owl0 olo olo olo olo olo olo olo olo olo olo olo olo olo olo olo owlb0 ohi ohi ohi ohi ohi ohi ohi ohi ohi ohi ohi ohi ohi ohi ohi opreb owsel owselb olo ohi odin0 olo ohi olo ohi ohi olo olo ohi on0 oo0 vdd 0 slice_odd

* store the old data
.ic v(xs1.xc0.q)=0 v(xs1.xc0.qb)={vdd}
.ic v(xs1.xc1.q)=0 v(xs1.xc1.qb)={vdd}
.ic v(xs1.xc2.q)=0 v(xs1.xc2.qb)={vdd}
.ic v(xs1.xc3.q)=0 v(xs1.xc3.qb)={vdd}
.ic v(xs1.xc4.q)=0 v(xs1.xc4.qb)={vdd}
.ic v(xs1.xc5.q)=0 v(xs1.xc5.qb)={vdd}
.ic v(xs1.xc6.q)=0 v(xs1.xc6.qb)={vdd}
.ic v(xs1.xc7.q)=0 v(xs1.xc7.qb)={vdd}
.ic v(xs1.xc8.q)=0 v(xs1.xc8.qb)={vdd}
.ic v(xs1.xc9.q)=0 v(xs1.xc9.qb)={vdd}
.ic v(xs1.xc10.q)=0 v(xs1.xc10.qb)={vdd}
.ic v(xs1.xc11.q)=0 v(xs1.xc11.qb)={vdd}
.ic v(xs1.xc12.q)=0 v(xs1.xc12.qb)={vdd}
.ic v(xs1.xc13.q)=0 v(xs1.xc13.qb)={vdd}
.ic v(xs1.xc14.q)=0 v(xs1.xc14.qb)={vdd}
.ic v(xs1.xc15.q)=0 v(xs1.xc15.qb)={vdd}
.ic v(xs0.xc0.q)={vdd} v(xs0.xc0.qb)=0
.ic v(xs0.xc1.q)={vdd} v(xs0.xc1.qb)=0
.ic v(xs0.xc2.q)={vdd} v(xs0.xc2.qb)=0
.ic v(xs0.xc3.q)={vdd} v(xs0.xc3.qb)=0
.ic v(xs0.xc4.q)={vdd} v(xs0.xc4.qb)=0
.ic v(xs0.xc5.q)={vdd} v(xs0.xc5.qb)=0
.ic v(xs0.xc6.q)={vdd} v(xs0.xc6.qb)=0
.ic v(xs0.xc7.q)={vdd} v(xs0.xc7.qb)=0
.ic v(xs0.xc8.q)={vdd} v(xs0.xc8.qb)=0
.ic v(xs0.xc9.q)={vdd} v(xs0.xc9.qb)=0
.ic v(xs0.xc10.q)={vdd} v(xs0.xc10.qb)=0
.ic v(xs0.xc11.q)={vdd} v(xs0.xc11.qb)=0
.ic v(xs0.xc12.q)={vdd} v(xs0.xc12.qb)=0
.ic v(xs0.xc13.q)={vdd} v(xs0.xc13.qb)=0
.ic v(xs0.xc14.q)={vdd} v(xs0.xc14.qb)=0
.ic v(xs0.xc15.q)={vdd} v(xs0.xc15.qb)=0
.ic v(xo1.x0.xc0.q)=0 v(xo1.x0.xc0.qb)={vdd}
.ic v(xo1.x0.xc1.q)=0 v(xo1.x0.xc1.qb)={vdd}
.ic v(xo1.x0.xc2.q)=0 v(xo1.x0.xc2.qb)={vdd}
.ic v(xo1.x0.xc3.q)=0 v(xo1.x0.xc3.qb)={vdd}
.ic v(xo1.x0.xc4.q)=0 v(xo1.x0.xc4.qb)={vdd}
.ic v(xo1.x0.xc5.q)=0 v(xo1.x0.xc5.qb)={vdd}
.ic v(xo1.x0.xc6.q)=0 v(xo1.x0.xc6.qb)={vdd}
.ic v(xo1.x0.xc7.q)=0 v(xo1.x0.xc7.qb)={vdd}
.ic v(xo1.x0.xc8.q)=0 v(xo1.x0.xc8.qb)={vdd}
.ic v(xo1.x0.xc9.q)=0 v(xo1.x0.xc9.qb)={vdd}
.ic v(xo1.x0.xc10.q)=0 v(xo1.x0.xc10.qb)={vdd}
.ic v(xo1.x0.xc11.q)=0 v(xo1.x0.xc11.qb)={vdd}
.ic v(xo1.x0.xc12.q)=0 v(xo1.x0.xc12.qb)={vdd}
.ic v(xo1.x0.xc13.q)=0 v(xo1.x0.xc13.qb)={vdd}
.ic v(xo1.x0.xc14.q)=0 v(xo1.x0.xc14.qb)={vdd}
.ic v(xo1.x0.xc15.q)=0 v(xo1.x0.xc15.qb)={vdd}
.ic v(xo0.x0.xc0.q)={vdd} v(xo0.x0.xc0.qb)=0
.ic v(xo0.x0.xc1.q)={vdd} v(xo0.x0.xc1.qb)=0
.ic v(xo0.x0.xc2.q)={vdd} v(xo0.x0.xc2.qb)=0
.ic v(xo0.x0.xc3.q)={vdd} v(xo0.x0.xc3.qb)=0
.ic v(xo0.x0.xc4.q)={vdd} v(xo0.x0.xc4.qb)=0
.ic v(xo0.x0.xc5.q)={vdd} v(xo0.x0.xc5.qb)=0
.ic v(xo0.x0.xc6.q)={vdd} v(xo0.x0.xc6.qb)=0
.ic v(xo0.x0.xc7.q)={vdd} v(xo0.x0.xc7.qb)=0
.ic v(xo0.x0.xc8.q)={vdd} v(xo0.x0.xc8.qb)=0
.ic v(xo0.x0.xc9.q)={vdd} v(xo0.x0.xc9.qb)=0
.ic v(xo0.x0.xc10.q)={vdd} v(xo0.x0.xc10.qb)=0
.ic v(xo0.x0.xc11.q)={vdd} v(xo0.x0.xc11.qb)=0
.ic v(xo0.x0.xc12.q)={vdd} v(xo0.x0.xc12.qb)=0
.ic v(xo0.x0.xc13.q)={vdd} v(xo0.x0.xc13.qb)=0
.ic v(xo0.x0.xc14.q)={vdd} v(xo0.x0.xc14.qb)=0
.ic v(xo0.x0.xc15.q)={vdd} v(xo0.x0.xc15.qb)=0

.control
save vdd wl0 owl0
save xs1.xc0.q xs1.xc0.qb xs1.xc1.q xs1.xc1.qb xs1.xc2.q xs1.xc2.qb xs1.xc3.q xs1.xc3.qb
save xs1.xc4.q xs1.xc4.qb xs1.xc5.q xs1.xc5.qb xs1.xc6.q xs1.xc6.qb xs1.xc7.q xs1.xc7.qb
save xs1.xc8.q xs1.xc8.qb xs1.xc9.q xs1.xc9.qb xs1.xc10.q xs1.xc10.qb xs1.xc11.q xs1.xc11.qb
save xs1.xc12.q xs1.xc12.qb xs1.xc13.q xs1.xc13.qb xs1.xc14.q xs1.xc14.qb xs1.xc15.q xs1.xc15.qb
save xs0.xc0.q xs0.xc0.qb xs0.xc1.q xs0.xc1.qb xs0.xc2.q xs0.xc2.qb xs0.xc3.q xs0.xc3.qb
save xs0.xc4.q xs0.xc4.qb xs0.xc5.q xs0.xc5.qb xs0.xc6.q xs0.xc6.qb xs0.xc7.q xs0.xc7.qb
save xs0.xc8.q xs0.xc8.qb xs0.xc9.q xs0.xc9.qb xs0.xc10.q xs0.xc10.qb xs0.xc11.q xs0.xc11.qb
save xs0.xc12.q xs0.xc12.qb xs0.xc13.q xs0.xc13.qb xs0.xc14.q xs0.xc14.qb xs0.xc15.q xs0.xc15.qb
save xo1.x0.xc0.q xo1.x0.xc0.qb xo1.x0.xc1.q xo1.x0.xc1.qb xo1.x0.xc2.q xo1.x0.xc2.qb xo1.x0.xc3.q xo1.x0.xc3.qb
save xo1.x0.xc4.q xo1.x0.xc4.qb xo1.x0.xc5.q xo1.x0.xc5.qb xo1.x0.xc6.q xo1.x0.xc6.qb xo1.x0.xc7.q xo1.x0.xc7.qb
save xo1.x0.xc8.q xo1.x0.xc8.qb xo1.x0.xc9.q xo1.x0.xc9.qb xo1.x0.xc10.q xo1.x0.xc10.qb xo1.x0.xc11.q xo1.x0.xc11.qb
save xo1.x0.xc12.q xo1.x0.xc12.qb xo1.x0.xc13.q xo1.x0.xc13.qb xo1.x0.xc14.q xo1.x0.xc14.qb xo1.x0.xc15.q xo1.x0.xc15.qb
save xo0.x0.xc0.q xo0.x0.xc0.qb xo0.x0.xc1.q xo0.x0.xc1.qb xo0.x0.xc2.q xo0.x0.xc2.qb xo0.x0.xc3.q xo0.x0.xc3.qb
save xo0.x0.xc4.q xo0.x0.xc4.qb xo0.x0.xc5.q xo0.x0.xc5.qb xo0.x0.xc6.q xo0.x0.xc6.qb xo0.x0.xc7.q xo0.x0.xc7.qb
save xo0.x0.xc8.q xo0.x0.xc8.qb xo0.x0.xc9.q xo0.x0.xc9.qb xo0.x0.xc10.q xo0.x0.xc10.qb xo0.x0.xc11.q xo0.x0.xc11.qb
save xo0.x0.xc12.q xo0.x0.xc12.qb xo0.x0.xc13.q xo0.x0.xc13.qb xo0.x0.xc14.q xo0.x0.xc14.qb xo0.x0.xc15.q xo0.x0.xc15.qb
tran 50p 30n
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let last = length(time) - 1

* measure from word line 0 at 50% to the crossing of Q and QB
meas tran t_wl when v(wl0)=half rise=1
meas tran t_flip1 when v(xs1.xc0.q)=v(xs1.xc0.qb) cross=1
meas tran t_flip0 when v(xs0.xc0.q)=v(xs0.xc0.qb) cross=1
let write1_ns = (t_flip1 - t_wl)*1e9
let write0_ns = (t_flip0 - t_wl)*1e9
let write_ns = (write1_ns + write0_ns + abs(write1_ns - write0_ns))/2
meas tran t_odd_wl when v(owl0)=half rise=1
meas tran t_odd_flip1 when v(xo1.x0.xc0.q)=v(xo1.x0.xc0.qb) cross=1
meas tran t_odd_flip0 when v(xo0.x0.xc0.q)=v(xo0.x0.xc0.qb) cross=1
let odd_write1_ns = (t_odd_flip1 - t_odd_wl)*1e9
let odd_write0_ns = (t_odd_flip0 - t_odd_wl)*1e9
let odd_write_ns = (odd_write1_ns + odd_write0_ns + abs(odd_write1_ns - odd_write0_ns))/2

* A failed operating point drops the .ic values silently, so every cell is checked at the first point.
let write_errors = 0
let write_errors = write_errors + (v(xs1.xc0.q)[0] gt low) + (v(xs1.xc0.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc1.q)[0] gt low) + (v(xs1.xc1.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc2.q)[0] gt low) + (v(xs1.xc2.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc3.q)[0] gt low) + (v(xs1.xc3.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc4.q)[0] gt low) + (v(xs1.xc4.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc5.q)[0] gt low) + (v(xs1.xc5.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc6.q)[0] gt low) + (v(xs1.xc6.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc7.q)[0] gt low) + (v(xs1.xc7.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc8.q)[0] gt low) + (v(xs1.xc8.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc9.q)[0] gt low) + (v(xs1.xc9.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc10.q)[0] gt low) + (v(xs1.xc10.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc11.q)[0] gt low) + (v(xs1.xc11.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc12.q)[0] gt low) + (v(xs1.xc12.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc13.q)[0] gt low) + (v(xs1.xc13.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc14.q)[0] gt low) + (v(xs1.xc14.qb)[0] lt high)
let write_errors = write_errors + (v(xs1.xc15.q)[0] gt low) + (v(xs1.xc15.qb)[0] lt high)
let write_errors = write_errors + (v(xs0.xc0.q)[0] lt high) + (v(xs0.xc0.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc1.q)[0] lt high) + (v(xs0.xc1.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc2.q)[0] lt high) + (v(xs0.xc2.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc3.q)[0] lt high) + (v(xs0.xc3.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc4.q)[0] lt high) + (v(xs0.xc4.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc5.q)[0] lt high) + (v(xs0.xc5.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc6.q)[0] lt high) + (v(xs0.xc6.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc7.q)[0] lt high) + (v(xs0.xc7.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc8.q)[0] lt high) + (v(xs0.xc8.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc9.q)[0] lt high) + (v(xs0.xc9.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc10.q)[0] lt high) + (v(xs0.xc10.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc11.q)[0] lt high) + (v(xs0.xc11.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc12.q)[0] lt high) + (v(xs0.xc12.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc13.q)[0] lt high) + (v(xs0.xc13.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc14.q)[0] lt high) + (v(xs0.xc14.qb)[0] gt low)
let write_errors = write_errors + (v(xs0.xc15.q)[0] lt high) + (v(xs0.xc15.qb)[0] gt low)

* count a written cell that kept its value and a neighbour that lost it
let write_errors = write_errors + (v(xs1.xc0.q)[last] lt half) + (v(xs0.xc0.q)[last] gt half)
let write_errors = write_errors + (v(xs1.xc1.q)[last] gt half) + (v(xs0.xc1.q)[last] lt half)
let write_errors = write_errors + (v(xs1.xc2.q)[last] gt half) + (v(xs0.xc2.q)[last] lt half)
let write_errors = write_errors + (v(xs1.xc3.q)[last] gt half) + (v(xs0.xc3.q)[last] lt half)
let write_errors = write_errors + (v(xs1.xc4.q)[last] gt half) + (v(xs0.xc4.q)[last] lt half)
let write_errors = write_errors + (v(xs1.xc5.q)[last] gt half) + (v(xs0.xc5.q)[last] lt half)
let write_errors = write_errors + (v(xs1.xc6.q)[last] gt half) + (v(xs0.xc6.q)[last] lt half)
let write_errors = write_errors + (v(xs1.xc7.q)[last] gt half) + (v(xs0.xc7.q)[last] lt half)
let write_errors = write_errors + (v(xs1.xc8.q)[last] gt half) + (v(xs0.xc8.q)[last] lt half)
let write_errors = write_errors + (v(xs1.xc9.q)[last] gt half) + (v(xs0.xc9.q)[last] lt half)
let write_errors = write_errors + (v(xs1.xc10.q)[last] gt half) + (v(xs0.xc10.q)[last] lt half)
let write_errors = write_errors + (v(xs1.xc11.q)[last] gt half) + (v(xs0.xc11.q)[last] lt half)
let write_errors = write_errors + (v(xs1.xc12.q)[last] gt half) + (v(xs0.xc12.q)[last] lt half)
let write_errors = write_errors + (v(xs1.xc13.q)[last] gt half) + (v(xs0.xc13.q)[last] lt half)
let write_errors = write_errors + (v(xs1.xc14.q)[last] gt half) + (v(xs0.xc14.q)[last] lt half)
let write_errors = write_errors + (v(xs1.xc15.q)[last] gt half) + (v(xs0.xc15.q)[last] lt half)
* check the odd slice in the same way
let odd_write_errors = 0
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc0.q)[0] gt low) + (v(xo1.x0.xc0.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc1.q)[0] gt low) + (v(xo1.x0.xc1.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc2.q)[0] gt low) + (v(xo1.x0.xc2.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc3.q)[0] gt low) + (v(xo1.x0.xc3.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc4.q)[0] gt low) + (v(xo1.x0.xc4.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc5.q)[0] gt low) + (v(xo1.x0.xc5.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc6.q)[0] gt low) + (v(xo1.x0.xc6.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc7.q)[0] gt low) + (v(xo1.x0.xc7.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc8.q)[0] gt low) + (v(xo1.x0.xc8.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc9.q)[0] gt low) + (v(xo1.x0.xc9.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc10.q)[0] gt low) + (v(xo1.x0.xc10.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc11.q)[0] gt low) + (v(xo1.x0.xc11.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc12.q)[0] gt low) + (v(xo1.x0.xc12.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc13.q)[0] gt low) + (v(xo1.x0.xc13.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc14.q)[0] gt low) + (v(xo1.x0.xc14.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc15.q)[0] gt low) + (v(xo1.x0.xc15.qb)[0] lt high)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc0.q)[0] lt high) + (v(xo0.x0.xc0.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc1.q)[0] lt high) + (v(xo0.x0.xc1.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc2.q)[0] lt high) + (v(xo0.x0.xc2.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc3.q)[0] lt high) + (v(xo0.x0.xc3.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc4.q)[0] lt high) + (v(xo0.x0.xc4.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc5.q)[0] lt high) + (v(xo0.x0.xc5.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc6.q)[0] lt high) + (v(xo0.x0.xc6.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc7.q)[0] lt high) + (v(xo0.x0.xc7.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc8.q)[0] lt high) + (v(xo0.x0.xc8.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc9.q)[0] lt high) + (v(xo0.x0.xc9.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc10.q)[0] lt high) + (v(xo0.x0.xc10.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc11.q)[0] lt high) + (v(xo0.x0.xc11.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc12.q)[0] lt high) + (v(xo0.x0.xc12.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc13.q)[0] lt high) + (v(xo0.x0.xc13.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc14.q)[0] lt high) + (v(xo0.x0.xc14.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo0.x0.xc15.q)[0] lt high) + (v(xo0.x0.xc15.qb)[0] gt low)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc0.q)[last] lt half) + (v(xo0.x0.xc0.q)[last] gt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc1.q)[last] gt half) + (v(xo0.x0.xc1.q)[last] lt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc2.q)[last] gt half) + (v(xo0.x0.xc2.q)[last] lt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc3.q)[last] gt half) + (v(xo0.x0.xc3.q)[last] lt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc4.q)[last] gt half) + (v(xo0.x0.xc4.q)[last] lt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc5.q)[last] gt half) + (v(xo0.x0.xc5.q)[last] lt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc6.q)[last] gt half) + (v(xo0.x0.xc6.q)[last] lt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc7.q)[last] gt half) + (v(xo0.x0.xc7.q)[last] lt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc8.q)[last] gt half) + (v(xo0.x0.xc8.q)[last] lt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc9.q)[last] gt half) + (v(xo0.x0.xc9.q)[last] lt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc10.q)[last] gt half) + (v(xo0.x0.xc10.q)[last] lt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc11.q)[last] gt half) + (v(xo0.x0.xc11.q)[last] lt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc12.q)[last] gt half) + (v(xo0.x0.xc12.q)[last] lt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc13.q)[last] gt half) + (v(xo0.x0.xc13.q)[last] lt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc14.q)[last] gt half) + (v(xo0.x0.xc14.q)[last] lt half)
let odd_write_errors = odd_write_errors + (v(xo1.x0.xc15.q)[last] gt half) + (v(xo0.x0.xc15.q)[last] lt half)

print write1_ns write0_ns write_ns write_errors
print odd_write1_ns odd_write0_ns odd_write_ns odd_write_errors
rusage time
.endc

.end
