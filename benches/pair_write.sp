* pair_write: column writes with neighbours at the old value, then a read
* Written by benches/make_decks.py; edit that script, not this deck.

.param dat=1

* supply
vdd vdd 0 {vdd}

* column under test
* Rows 1 to 15 stay closed, so only row 0 is accessed.
.subckt column WL WLB PREB WSEL WSELB DIN SEL SELB SN SO AS0 AS1 ASB0 ASB1 VDD VSS
XS WL VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ WLB VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ PREB WSEL WSELB DIN SEL SELB AS0 AS1 ASB0 ASB1 SN SO VDD VSS slice
.ends column

* stimulus
* Ideal sources feed kit buffers, so every line sees a real driver.
vclk_wl  wl_in  0 pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0 22n 0 22.1n {vdd} 28n {vdd} 28.1n 0)
vclk_pre pre_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 9.5n {vdd} 9.6n 0 21.5n 0 21.6n {vdd} 29.5n {vdd} 29.6n 0)
vclk_ws  ws_in  0 pwl(0 0 1.8n 0 1.9n {vdd} 8.4n {vdd} 8.5n 0)
vclk_lat lat_in 0 pwl(0 0 26.5n 0 26.6n {vdd} 27.5n {vdd} 27.6n 0)
xbwl  wl   wl_in  vdd 0 sg13g2_buf_8
xbwlb wlb  wl_in  vdd 0 sg13g2_inv_8
xbpre preb pre_in vdd 0 sg13g2_buf_4
xbws  ws   ws_in  vdd 0 sg13g2_buf_4
xbwsb wsb  ws_in  vdd 0 sg13g2_inv_4
xblat lat  lat_in vdd 0 sg13g2_buf_2

* static lines
xtie_hi hi vdd 0 sg13g2_tiehi
xtie_lo lo vdd 0 sg13g2_tielo

* wire loads of the lines, 16 columns of 5 um
cwl  wl  0 16f
cwlb wlb 0 16f
cpre preb 0 16f
cws  ws  0 16f
cwsb wsb 0 16f

* pairs, default assist code 1
* xa and xah form one pair, xb and xbh another; xc and xd stand alone.
xa  wl wlb preb ws wsb hi hi lo sna soa hi lo lo hi vdd 0 column
xah wl wlb preb lo hi hi lo hi sna soa hi lo lo hi vdd 0 column
xb  wl wlb preb ws wsb lo hi lo snb sob hi lo lo hi vdd 0 column
xbh wl wlb preb lo hi lo lo hi snb sob hi lo lo hi vdd 0 column
xc  wl wlb preb ws wsb hi hi lo snc soc hi lo lo hi vdd 0 column
xd  wl wlb preb ws wsb lo hi lo snd sod hi lo lo hi vdd 0 column

* neighbour replicas
* Each is a closed cell whose own rail is swept after the transient, to find
* the level at which a neighbour holding the old value loses it.
xr0 vdd 0 vdd vdd rail0 vdd 0 bitcell
xr1 vdd 0 vdd rail1 0 vdd 0 bitcell
vrail0 rail0 0 0
vrail1 rail1 0 {vdd}
.nodeset v(xr0.q)=0 v(xr0.qb)={vdd} v(xr1.q)={vdd} v(xr1.qb)=0

* start states
* written column, 1 over 0, every neighbour at 0
.ic v(xa.xs.xc0.q)=0 v(xa.xs.xc0.qb)={vdd}
.ic v(xa.xs.xc1.q)=0 v(xa.xs.xc1.qb)={vdd}
.ic v(xa.xs.xc2.q)=0 v(xa.xs.xc2.qb)={vdd}
.ic v(xa.xs.xc3.q)=0 v(xa.xs.xc3.qb)={vdd}
.ic v(xa.xs.xc4.q)=0 v(xa.xs.xc4.qb)={vdd}
.ic v(xa.xs.xc5.q)=0 v(xa.xs.xc5.qb)={vdd}
.ic v(xa.xs.xc6.q)=0 v(xa.xs.xc6.qb)={vdd}
.ic v(xa.xs.xc7.q)=0 v(xa.xs.xc7.qb)={vdd}
.ic v(xa.xs.xc8.q)=0 v(xa.xs.xc8.qb)={vdd}
.ic v(xa.xs.xc9.q)=0 v(xa.xs.xc9.qb)={vdd}
.ic v(xa.xs.xc10.q)=0 v(xa.xs.xc10.qb)={vdd}
.ic v(xa.xs.xc11.q)=0 v(xa.xs.xc11.qb)={vdd}
.ic v(xa.xs.xc12.q)=0 v(xa.xs.xc12.qb)={vdd}
.ic v(xa.xs.xc13.q)=0 v(xa.xs.xc13.qb)={vdd}
.ic v(xa.xs.xc14.q)=0 v(xa.xs.xc14.qb)={vdd}
.ic v(xa.xs.xc15.q)=0 v(xa.xs.xc15.qb)={vdd}
* half-selected partner of xa, row 0 at 0
.ic v(xah.xs.xc0.q)=0 v(xah.xs.xc0.qb)={vdd}
.ic v(xah.xs.xc1.q)={vdd} v(xah.xs.xc1.qb)=0
.ic v(xah.xs.xc2.q)=0 v(xah.xs.xc2.qb)={vdd}
.ic v(xah.xs.xc3.q)={vdd} v(xah.xs.xc3.qb)=0
.ic v(xah.xs.xc4.q)=0 v(xah.xs.xc4.qb)={vdd}
.ic v(xah.xs.xc5.q)={vdd} v(xah.xs.xc5.qb)=0
.ic v(xah.xs.xc6.q)=0 v(xah.xs.xc6.qb)={vdd}
.ic v(xah.xs.xc7.q)={vdd} v(xah.xs.xc7.qb)=0
.ic v(xah.xs.xc8.q)=0 v(xah.xs.xc8.qb)={vdd}
.ic v(xah.xs.xc9.q)={vdd} v(xah.xs.xc9.qb)=0
.ic v(xah.xs.xc10.q)=0 v(xah.xs.xc10.qb)={vdd}
.ic v(xah.xs.xc11.q)={vdd} v(xah.xs.xc11.qb)=0
.ic v(xah.xs.xc12.q)=0 v(xah.xs.xc12.qb)={vdd}
.ic v(xah.xs.xc13.q)={vdd} v(xah.xs.xc13.qb)=0
.ic v(xah.xs.xc14.q)=0 v(xah.xs.xc14.qb)={vdd}
.ic v(xah.xs.xc15.q)={vdd} v(xah.xs.xc15.qb)=0
* written column, 0 over 1, every neighbour at 1
.ic v(xb.xs.xc0.q)={vdd} v(xb.xs.xc0.qb)=0
.ic v(xb.xs.xc1.q)={vdd} v(xb.xs.xc1.qb)=0
.ic v(xb.xs.xc2.q)={vdd} v(xb.xs.xc2.qb)=0
.ic v(xb.xs.xc3.q)={vdd} v(xb.xs.xc3.qb)=0
.ic v(xb.xs.xc4.q)={vdd} v(xb.xs.xc4.qb)=0
.ic v(xb.xs.xc5.q)={vdd} v(xb.xs.xc5.qb)=0
.ic v(xb.xs.xc6.q)={vdd} v(xb.xs.xc6.qb)=0
.ic v(xb.xs.xc7.q)={vdd} v(xb.xs.xc7.qb)=0
.ic v(xb.xs.xc8.q)={vdd} v(xb.xs.xc8.qb)=0
.ic v(xb.xs.xc9.q)={vdd} v(xb.xs.xc9.qb)=0
.ic v(xb.xs.xc10.q)={vdd} v(xb.xs.xc10.qb)=0
.ic v(xb.xs.xc11.q)={vdd} v(xb.xs.xc11.qb)=0
.ic v(xb.xs.xc12.q)={vdd} v(xb.xs.xc12.qb)=0
.ic v(xb.xs.xc13.q)={vdd} v(xb.xs.xc13.qb)=0
.ic v(xb.xs.xc14.q)={vdd} v(xb.xs.xc14.qb)=0
.ic v(xb.xs.xc15.q)={vdd} v(xb.xs.xc15.qb)=0
* half-selected partner of xb, row 0 at 1
.ic v(xbh.xs.xc0.q)={vdd} v(xbh.xs.xc0.qb)=0
.ic v(xbh.xs.xc1.q)=0 v(xbh.xs.xc1.qb)={vdd}
.ic v(xbh.xs.xc2.q)={vdd} v(xbh.xs.xc2.qb)=0
.ic v(xbh.xs.xc3.q)=0 v(xbh.xs.xc3.qb)={vdd}
.ic v(xbh.xs.xc4.q)={vdd} v(xbh.xs.xc4.qb)=0
.ic v(xbh.xs.xc5.q)=0 v(xbh.xs.xc5.qb)={vdd}
.ic v(xbh.xs.xc6.q)={vdd} v(xbh.xs.xc6.qb)=0
.ic v(xbh.xs.xc7.q)=0 v(xbh.xs.xc7.qb)={vdd}
.ic v(xbh.xs.xc8.q)={vdd} v(xbh.xs.xc8.qb)=0
.ic v(xbh.xs.xc9.q)=0 v(xbh.xs.xc9.qb)={vdd}
.ic v(xbh.xs.xc10.q)={vdd} v(xbh.xs.xc10.qb)=0
.ic v(xbh.xs.xc11.q)=0 v(xbh.xs.xc11.qb)={vdd}
.ic v(xbh.xs.xc12.q)={vdd} v(xbh.xs.xc12.qb)=0
.ic v(xbh.xs.xc13.q)=0 v(xbh.xs.xc13.qb)={vdd}
.ic v(xbh.xs.xc14.q)={vdd} v(xbh.xs.xc14.qb)=0
.ic v(xbh.xs.xc15.q)=0 v(xbh.xs.xc15.qb)={vdd}
* written column, 1 over 0, one neighbour at 0 and 14 at 1
.ic v(xc.xs.xc0.q)=0 v(xc.xs.xc0.qb)={vdd}
.ic v(xc.xs.xc1.q)=0 v(xc.xs.xc1.qb)={vdd}
.ic v(xc.xs.xc2.q)={vdd} v(xc.xs.xc2.qb)=0
.ic v(xc.xs.xc3.q)={vdd} v(xc.xs.xc3.qb)=0
.ic v(xc.xs.xc4.q)={vdd} v(xc.xs.xc4.qb)=0
.ic v(xc.xs.xc5.q)={vdd} v(xc.xs.xc5.qb)=0
.ic v(xc.xs.xc6.q)={vdd} v(xc.xs.xc6.qb)=0
.ic v(xc.xs.xc7.q)={vdd} v(xc.xs.xc7.qb)=0
.ic v(xc.xs.xc8.q)={vdd} v(xc.xs.xc8.qb)=0
.ic v(xc.xs.xc9.q)={vdd} v(xc.xs.xc9.qb)=0
.ic v(xc.xs.xc10.q)={vdd} v(xc.xs.xc10.qb)=0
.ic v(xc.xs.xc11.q)={vdd} v(xc.xs.xc11.qb)=0
.ic v(xc.xs.xc12.q)={vdd} v(xc.xs.xc12.qb)=0
.ic v(xc.xs.xc13.q)={vdd} v(xc.xs.xc13.qb)=0
.ic v(xc.xs.xc14.q)={vdd} v(xc.xs.xc14.qb)=0
.ic v(xc.xs.xc15.q)={vdd} v(xc.xs.xc15.qb)=0
* written column, 0 over 1, one neighbour at 1 and 14 at 0
.ic v(xd.xs.xc0.q)={vdd} v(xd.xs.xc0.qb)=0
.ic v(xd.xs.xc1.q)={vdd} v(xd.xs.xc1.qb)=0
.ic v(xd.xs.xc2.q)=0 v(xd.xs.xc2.qb)={vdd}
.ic v(xd.xs.xc3.q)=0 v(xd.xs.xc3.qb)={vdd}
.ic v(xd.xs.xc4.q)=0 v(xd.xs.xc4.qb)={vdd}
.ic v(xd.xs.xc5.q)=0 v(xd.xs.xc5.qb)={vdd}
.ic v(xd.xs.xc6.q)=0 v(xd.xs.xc6.qb)={vdd}
.ic v(xd.xs.xc7.q)=0 v(xd.xs.xc7.qb)={vdd}
.ic v(xd.xs.xc8.q)=0 v(xd.xs.xc8.qb)={vdd}
.ic v(xd.xs.xc9.q)=0 v(xd.xs.xc9.qb)={vdd}
.ic v(xd.xs.xc10.q)=0 v(xd.xs.xc10.qb)={vdd}
.ic v(xd.xs.xc11.q)=0 v(xd.xs.xc11.qb)={vdd}
.ic v(xd.xs.xc12.q)=0 v(xd.xs.xc12.qb)={vdd}
.ic v(xd.xs.xc13.q)=0 v(xd.xs.xc13.qb)={vdd}
.ic v(xd.xs.xc14.q)=0 v(xd.xs.xc14.qb)={vdd}
.ic v(xd.xs.xc15.q)=0 v(xd.xs.xc15.qb)={vdd}

* analysis
.control
save vdd wl lat soa sob xa.xs.vgnd xb.xs.vvdd xr0.q
save xr0.qb xr1.q xr1.qb xa.xs.xc0.q xa.xs.xc0.qb xa.xs.xc1.q xa.xs.xc1.qb xa.xs.xc2.q
save xa.xs.xc2.qb xa.xs.xc3.q xa.xs.xc3.qb xa.xs.xc4.q xa.xs.xc4.qb xa.xs.xc5.q xa.xs.xc5.qb xa.xs.xc6.q
save xa.xs.xc6.qb xa.xs.xc7.q xa.xs.xc7.qb xa.xs.xc8.q xa.xs.xc8.qb xa.xs.xc9.q xa.xs.xc9.qb xa.xs.xc10.q
save xa.xs.xc10.qb xa.xs.xc11.q xa.xs.xc11.qb xa.xs.xc12.q xa.xs.xc12.qb xa.xs.xc13.q xa.xs.xc13.qb xa.xs.xc14.q
save xa.xs.xc14.qb xa.xs.xc15.q xa.xs.xc15.qb xah.xs.xc0.q xah.xs.xc0.qb xah.xs.xc1.q xah.xs.xc1.qb xah.xs.xc2.q
save xah.xs.xc2.qb xah.xs.xc3.q xah.xs.xc3.qb xah.xs.xc4.q xah.xs.xc4.qb xah.xs.xc5.q xah.xs.xc5.qb xah.xs.xc6.q
save xah.xs.xc6.qb xah.xs.xc7.q xah.xs.xc7.qb xah.xs.xc8.q xah.xs.xc8.qb xah.xs.xc9.q xah.xs.xc9.qb xah.xs.xc10.q
save xah.xs.xc10.qb xah.xs.xc11.q xah.xs.xc11.qb xah.xs.xc12.q xah.xs.xc12.qb xah.xs.xc13.q xah.xs.xc13.qb xah.xs.xc14.q
save xah.xs.xc14.qb xah.xs.xc15.q xah.xs.xc15.qb xb.xs.xc0.q xb.xs.xc0.qb xb.xs.xc1.q xb.xs.xc1.qb xb.xs.xc2.q
save xb.xs.xc2.qb xb.xs.xc3.q xb.xs.xc3.qb xb.xs.xc4.q xb.xs.xc4.qb xb.xs.xc5.q xb.xs.xc5.qb xb.xs.xc6.q
save xb.xs.xc6.qb xb.xs.xc7.q xb.xs.xc7.qb xb.xs.xc8.q xb.xs.xc8.qb xb.xs.xc9.q xb.xs.xc9.qb xb.xs.xc10.q
save xb.xs.xc10.qb xb.xs.xc11.q xb.xs.xc11.qb xb.xs.xc12.q xb.xs.xc12.qb xb.xs.xc13.q xb.xs.xc13.qb xb.xs.xc14.q
save xb.xs.xc14.qb xb.xs.xc15.q xb.xs.xc15.qb xbh.xs.xc0.q xbh.xs.xc0.qb xbh.xs.xc1.q xbh.xs.xc1.qb xbh.xs.xc2.q
save xbh.xs.xc2.qb xbh.xs.xc3.q xbh.xs.xc3.qb xbh.xs.xc4.q xbh.xs.xc4.qb xbh.xs.xc5.q xbh.xs.xc5.qb xbh.xs.xc6.q
save xbh.xs.xc6.qb xbh.xs.xc7.q xbh.xs.xc7.qb xbh.xs.xc8.q xbh.xs.xc8.qb xbh.xs.xc9.q xbh.xs.xc9.qb xbh.xs.xc10.q
save xbh.xs.xc10.qb xbh.xs.xc11.q xbh.xs.xc11.qb xbh.xs.xc12.q xbh.xs.xc12.qb xbh.xs.xc13.q xbh.xs.xc13.qb xbh.xs.xc14.q
save xbh.xs.xc14.qb xbh.xs.xc15.q xbh.xs.xc15.qb xc.xs.xc0.q xc.xs.xc0.qb xc.xs.xc1.q xc.xs.xc1.qb xc.xs.xc2.q
save xc.xs.xc2.qb xc.xs.xc3.q xc.xs.xc3.qb xc.xs.xc4.q xc.xs.xc4.qb xc.xs.xc5.q xc.xs.xc5.qb xc.xs.xc6.q
save xc.xs.xc6.qb xc.xs.xc7.q xc.xs.xc7.qb xc.xs.xc8.q xc.xs.xc8.qb xc.xs.xc9.q xc.xs.xc9.qb xc.xs.xc10.q
save xc.xs.xc10.qb xc.xs.xc11.q xc.xs.xc11.qb xc.xs.xc12.q xc.xs.xc12.qb xc.xs.xc13.q xc.xs.xc13.qb xc.xs.xc14.q
save xc.xs.xc14.qb xc.xs.xc15.q xc.xs.xc15.qb xd.xs.xc0.q xd.xs.xc0.qb xd.xs.xc1.q xd.xs.xc1.qb xd.xs.xc2.q
save xd.xs.xc2.qb xd.xs.xc3.q xd.xs.xc3.qb xd.xs.xc4.q xd.xs.xc4.qb xd.xs.xc5.q xd.xs.xc5.qb xd.xs.xc6.q
save xd.xs.xc6.qb xd.xs.xc7.q xd.xs.xc7.qb xd.xs.xc8.q xd.xs.xc8.qb xd.xs.xc9.q xd.xs.xc9.qb xd.xs.xc10.q
save xd.xs.xc10.qb xd.xs.xc11.q xd.xs.xc11.qb xd.xs.xc12.q xd.xs.xc12.qb xd.xs.xc13.q xd.xs.xc13.qb xd.xs.xc14.q
save xd.xs.xc14.qb xd.xs.xc15.q xd.xs.xc15.qb
tran 100p 32n
let half = v(vdd)[0]/2
let last = length(time) - 1

* write timing
meas tran t_wl when v(wl)=half rise=1
meas tran t_wl_end when v(wl)=half fall=1
meas tran t_flip1 when v(xa.xs.xc0.q)=v(xa.xs.xc0.qb) cross=1
meas tran t_flip0 when v(xb.xs.xc0.q)=v(xb.xs.xc0.qb) cross=1
let write1_ns = (t_flip1 - t_wl)*1e9
let write0_ns = (t_flip0 - t_wl)*1e9
let write_ns = write1_ns
let write_ns = (write_ns + write0_ns + abs(write_ns - write0_ns))/2

* write slack, word line fall less the flip completed to 90%
let done_hi = 1.8*half
let done_lo = 0.2*half
meas tran t_done_xa when v(xa.xs.xc0.q)=done_hi rise=1
meas tran t_done_xb when v(xb.xs.xc0.q)=done_lo fall=1
meas tran t_done_xc when v(xc.xs.xc0.q)=done_hi rise=1
meas tran t_done_xd when v(xd.xs.xc0.q)=done_lo fall=1
let t_done = t_done_xa
let t_done = (t_done + t_done_xb + abs(t_done - t_done_xb))/2
let t_done = (t_done + t_done_xc + abs(t_done - t_done_xc))/2
let t_done = (t_done + t_done_xd + abs(t_done - t_done_xd))/2
let write_slack_ns = (t_wl_end - t_done)*1e9
print write1_ns write0_ns write_ns write_slack_ns

* neighbour margin during the write, V(QB) - V(Q) for a held 0 and the reverse for a held 1
let diff = v(xa.xs.xc1.qb) - v(xa.xs.xc1.q)
meas tran peak_xa1 max v(xa.xs.xc1.q) from=0 to=20n
meas tran margin_xa1 min diff from=0 to=20n
let diff = v(xa.xs.xc2.qb) - v(xa.xs.xc2.q)
meas tran peak_xa2 max v(xa.xs.xc2.q) from=0 to=20n
meas tran margin_xa2 min diff from=0 to=20n
let diff = v(xa.xs.xc3.qb) - v(xa.xs.xc3.q)
meas tran peak_xa3 max v(xa.xs.xc3.q) from=0 to=20n
meas tran margin_xa3 min diff from=0 to=20n
let diff = v(xa.xs.xc4.qb) - v(xa.xs.xc4.q)
meas tran peak_xa4 max v(xa.xs.xc4.q) from=0 to=20n
meas tran margin_xa4 min diff from=0 to=20n
let diff = v(xa.xs.xc5.qb) - v(xa.xs.xc5.q)
meas tran peak_xa5 max v(xa.xs.xc5.q) from=0 to=20n
meas tran margin_xa5 min diff from=0 to=20n
let diff = v(xa.xs.xc6.qb) - v(xa.xs.xc6.q)
meas tran peak_xa6 max v(xa.xs.xc6.q) from=0 to=20n
meas tran margin_xa6 min diff from=0 to=20n
let diff = v(xa.xs.xc7.qb) - v(xa.xs.xc7.q)
meas tran peak_xa7 max v(xa.xs.xc7.q) from=0 to=20n
meas tran margin_xa7 min diff from=0 to=20n
let diff = v(xa.xs.xc8.qb) - v(xa.xs.xc8.q)
meas tran peak_xa8 max v(xa.xs.xc8.q) from=0 to=20n
meas tran margin_xa8 min diff from=0 to=20n
let diff = v(xa.xs.xc9.qb) - v(xa.xs.xc9.q)
meas tran peak_xa9 max v(xa.xs.xc9.q) from=0 to=20n
meas tran margin_xa9 min diff from=0 to=20n
let diff = v(xa.xs.xc10.qb) - v(xa.xs.xc10.q)
meas tran peak_xa10 max v(xa.xs.xc10.q) from=0 to=20n
meas tran margin_xa10 min diff from=0 to=20n
let diff = v(xa.xs.xc11.qb) - v(xa.xs.xc11.q)
meas tran peak_xa11 max v(xa.xs.xc11.q) from=0 to=20n
meas tran margin_xa11 min diff from=0 to=20n
let diff = v(xa.xs.xc12.qb) - v(xa.xs.xc12.q)
meas tran peak_xa12 max v(xa.xs.xc12.q) from=0 to=20n
meas tran margin_xa12 min diff from=0 to=20n
let diff = v(xa.xs.xc13.qb) - v(xa.xs.xc13.q)
meas tran peak_xa13 max v(xa.xs.xc13.q) from=0 to=20n
meas tran margin_xa13 min diff from=0 to=20n
let diff = v(xa.xs.xc14.qb) - v(xa.xs.xc14.q)
meas tran peak_xa14 max v(xa.xs.xc14.q) from=0 to=20n
meas tran margin_xa14 min diff from=0 to=20n
let diff = v(xa.xs.xc15.qb) - v(xa.xs.xc15.q)
meas tran peak_xa15 max v(xa.xs.xc15.q) from=0 to=20n
meas tran margin_xa15 min diff from=0 to=20n
let diff = v(xb.xs.xc1.q) - v(xb.xs.xc1.qb)
meas tran low_xb1 min v(xb.xs.xc1.q) from=0 to=20n
meas tran margin_xb1 min diff from=0 to=20n
let diff = v(xb.xs.xc2.q) - v(xb.xs.xc2.qb)
meas tran low_xb2 min v(xb.xs.xc2.q) from=0 to=20n
meas tran margin_xb2 min diff from=0 to=20n
let diff = v(xb.xs.xc3.q) - v(xb.xs.xc3.qb)
meas tran low_xb3 min v(xb.xs.xc3.q) from=0 to=20n
meas tran margin_xb3 min diff from=0 to=20n
let diff = v(xb.xs.xc4.q) - v(xb.xs.xc4.qb)
meas tran low_xb4 min v(xb.xs.xc4.q) from=0 to=20n
meas tran margin_xb4 min diff from=0 to=20n
let diff = v(xb.xs.xc5.q) - v(xb.xs.xc5.qb)
meas tran low_xb5 min v(xb.xs.xc5.q) from=0 to=20n
meas tran margin_xb5 min diff from=0 to=20n
let diff = v(xb.xs.xc6.q) - v(xb.xs.xc6.qb)
meas tran low_xb6 min v(xb.xs.xc6.q) from=0 to=20n
meas tran margin_xb6 min diff from=0 to=20n
let diff = v(xb.xs.xc7.q) - v(xb.xs.xc7.qb)
meas tran low_xb7 min v(xb.xs.xc7.q) from=0 to=20n
meas tran margin_xb7 min diff from=0 to=20n
let diff = v(xb.xs.xc8.q) - v(xb.xs.xc8.qb)
meas tran low_xb8 min v(xb.xs.xc8.q) from=0 to=20n
meas tran margin_xb8 min diff from=0 to=20n
let diff = v(xb.xs.xc9.q) - v(xb.xs.xc9.qb)
meas tran low_xb9 min v(xb.xs.xc9.q) from=0 to=20n
meas tran margin_xb9 min diff from=0 to=20n
let diff = v(xb.xs.xc10.q) - v(xb.xs.xc10.qb)
meas tran low_xb10 min v(xb.xs.xc10.q) from=0 to=20n
meas tran margin_xb10 min diff from=0 to=20n
let diff = v(xb.xs.xc11.q) - v(xb.xs.xc11.qb)
meas tran low_xb11 min v(xb.xs.xc11.q) from=0 to=20n
meas tran margin_xb11 min diff from=0 to=20n
let diff = v(xb.xs.xc12.q) - v(xb.xs.xc12.qb)
meas tran low_xb12 min v(xb.xs.xc12.q) from=0 to=20n
meas tran margin_xb12 min diff from=0 to=20n
let diff = v(xb.xs.xc13.q) - v(xb.xs.xc13.qb)
meas tran low_xb13 min v(xb.xs.xc13.q) from=0 to=20n
meas tran margin_xb13 min diff from=0 to=20n
let diff = v(xb.xs.xc14.q) - v(xb.xs.xc14.qb)
meas tran low_xb14 min v(xb.xs.xc14.q) from=0 to=20n
meas tran margin_xb14 min diff from=0 to=20n
let diff = v(xb.xs.xc15.q) - v(xb.xs.xc15.qb)
meas tran low_xb15 min v(xb.xs.xc15.q) from=0 to=20n
meas tran margin_xb15 min diff from=0 to=20n
let diff = v(xc.xs.xc1.qb) - v(xc.xs.xc1.q)
meas tran peak_xc1 max v(xc.xs.xc1.q) from=0 to=20n
meas tran margin_xc1 min diff from=0 to=20n
let diff = v(xd.xs.xc1.q) - v(xd.xs.xc1.qb)
meas tran low_xd1 min v(xd.xs.xc1.q) from=0 to=20n
meas tran margin_xd1 min diff from=0 to=20n
let margin = margin_xa1
let margin = (margin + margin_xa2 - abs(margin - margin_xa2))/2
let margin = (margin + margin_xa3 - abs(margin - margin_xa3))/2
let margin = (margin + margin_xa4 - abs(margin - margin_xa4))/2
let margin = (margin + margin_xa5 - abs(margin - margin_xa5))/2
let margin = (margin + margin_xa6 - abs(margin - margin_xa6))/2
let margin = (margin + margin_xa7 - abs(margin - margin_xa7))/2
let margin = (margin + margin_xa8 - abs(margin - margin_xa8))/2
let margin = (margin + margin_xa9 - abs(margin - margin_xa9))/2
let margin = (margin + margin_xa10 - abs(margin - margin_xa10))/2
let margin = (margin + margin_xa11 - abs(margin - margin_xa11))/2
let margin = (margin + margin_xa12 - abs(margin - margin_xa12))/2
let margin = (margin + margin_xa13 - abs(margin - margin_xa13))/2
let margin = (margin + margin_xa14 - abs(margin - margin_xa14))/2
let margin = (margin + margin_xa15 - abs(margin - margin_xa15))/2
let margin = (margin + margin_xb1 - abs(margin - margin_xb1))/2
let margin = (margin + margin_xb2 - abs(margin - margin_xb2))/2
let margin = (margin + margin_xb3 - abs(margin - margin_xb3))/2
let margin = (margin + margin_xb4 - abs(margin - margin_xb4))/2
let margin = (margin + margin_xb5 - abs(margin - margin_xb5))/2
let margin = (margin + margin_xb6 - abs(margin - margin_xb6))/2
let margin = (margin + margin_xb7 - abs(margin - margin_xb7))/2
let margin = (margin + margin_xb8 - abs(margin - margin_xb8))/2
let margin = (margin + margin_xb9 - abs(margin - margin_xb9))/2
let margin = (margin + margin_xb10 - abs(margin - margin_xb10))/2
let margin = (margin + margin_xb11 - abs(margin - margin_xb11))/2
let margin = (margin + margin_xb12 - abs(margin - margin_xb12))/2
let margin = (margin + margin_xb13 - abs(margin - margin_xb13))/2
let margin = (margin + margin_xb14 - abs(margin - margin_xb14))/2
let margin = (margin + margin_xb15 - abs(margin - margin_xb15))/2
let margin = (margin + margin_xc1 - abs(margin - margin_xc1))/2
let margin = (margin + margin_xd1 - abs(margin - margin_xd1))/2
let q_peak = peak_xa1
let q_peak = (q_peak + peak_xa2 + abs(q_peak - peak_xa2))/2
let q_peak = (q_peak + peak_xa3 + abs(q_peak - peak_xa3))/2
let q_peak = (q_peak + peak_xa4 + abs(q_peak - peak_xa4))/2
let q_peak = (q_peak + peak_xa5 + abs(q_peak - peak_xa5))/2
let q_peak = (q_peak + peak_xa6 + abs(q_peak - peak_xa6))/2
let q_peak = (q_peak + peak_xa7 + abs(q_peak - peak_xa7))/2
let q_peak = (q_peak + peak_xa8 + abs(q_peak - peak_xa8))/2
let q_peak = (q_peak + peak_xa9 + abs(q_peak - peak_xa9))/2
let q_peak = (q_peak + peak_xa10 + abs(q_peak - peak_xa10))/2
let q_peak = (q_peak + peak_xa11 + abs(q_peak - peak_xa11))/2
let q_peak = (q_peak + peak_xa12 + abs(q_peak - peak_xa12))/2
let q_peak = (q_peak + peak_xa13 + abs(q_peak - peak_xa13))/2
let q_peak = (q_peak + peak_xa14 + abs(q_peak - peak_xa14))/2
let q_peak = (q_peak + peak_xa15 + abs(q_peak - peak_xa15))/2
let q_peak = (q_peak + peak_xc1 + abs(q_peak - peak_xc1))/2
let q_low = low_xb1
let q_low = (q_low + low_xb2 - abs(q_low - low_xb2))/2
let q_low = (q_low + low_xb3 - abs(q_low - low_xb3))/2
let q_low = (q_low + low_xb4 - abs(q_low - low_xb4))/2
let q_low = (q_low + low_xb5 - abs(q_low - low_xb5))/2
let q_low = (q_low + low_xb6 - abs(q_low - low_xb6))/2
let q_low = (q_low + low_xb7 - abs(q_low - low_xb7))/2
let q_low = (q_low + low_xb8 - abs(q_low - low_xb8))/2
let q_low = (q_low + low_xb9 - abs(q_low - low_xb9))/2
let q_low = (q_low + low_xb10 - abs(q_low - low_xb10))/2
let q_low = (q_low + low_xb11 - abs(q_low - low_xb11))/2
let q_low = (q_low + low_xb12 - abs(q_low - low_xb12))/2
let q_low = (q_low + low_xb13 - abs(q_low - low_xb13))/2
let q_low = (q_low + low_xb14 - abs(q_low - low_xb14))/2
let q_low = (q_low + low_xb15 - abs(q_low - low_xb15))/2
let q_low = (q_low + low_xd1 - abs(q_low - low_xd1))/2
let neighbour_margin_mv = 1000*margin
meas tran peak_vgnd max v(xa.xs.vgnd) from=0 to=20n
meas tran low_vvdd min v(xb.xs.vvdd) from=0 to=20n
print neighbour_margin_mv

* read of the written cells, LAT's start less SO's crossing
meas tran t_lat when v(lat)=half rise=1
meas tran t_sense when v(sob)=half rise=1 td=20n
let read_slack_ns = (t_lat - t_sense)*1e9
meas tran so_a find v(soa) when v(lat)=half fall=1
meas tran so_b find v(sob) when v(lat)=half fall=1
let read_errors = (so_a gt half) + (so_b lt half)
print read_slack_ns read_errors

* unaccessed cells that changed, and written cells that did not
let flips = 0
let flips = flips + (v(xa.xs.xc1.q)[last] gt half)
let flips = flips + (v(xa.xs.xc2.q)[last] gt half)
let flips = flips + (v(xa.xs.xc3.q)[last] gt half)
let flips = flips + (v(xa.xs.xc4.q)[last] gt half)
let flips = flips + (v(xa.xs.xc5.q)[last] gt half)
let flips = flips + (v(xa.xs.xc6.q)[last] gt half)
let flips = flips + (v(xa.xs.xc7.q)[last] gt half)
let flips = flips + (v(xa.xs.xc8.q)[last] gt half)
let flips = flips + (v(xa.xs.xc9.q)[last] gt half)
let flips = flips + (v(xa.xs.xc10.q)[last] gt half)
let flips = flips + (v(xa.xs.xc11.q)[last] gt half)
let flips = flips + (v(xa.xs.xc12.q)[last] gt half)
let flips = flips + (v(xa.xs.xc13.q)[last] gt half)
let flips = flips + (v(xa.xs.xc14.q)[last] gt half)
let flips = flips + (v(xa.xs.xc15.q)[last] gt half)
let flips = flips + (v(xah.xs.xc0.q)[last] gt half)
let flips = flips + (v(xah.xs.xc1.q)[last] lt half)
let flips = flips + (v(xah.xs.xc2.q)[last] gt half)
let flips = flips + (v(xah.xs.xc3.q)[last] lt half)
let flips = flips + (v(xah.xs.xc4.q)[last] gt half)
let flips = flips + (v(xah.xs.xc5.q)[last] lt half)
let flips = flips + (v(xah.xs.xc6.q)[last] gt half)
let flips = flips + (v(xah.xs.xc7.q)[last] lt half)
let flips = flips + (v(xah.xs.xc8.q)[last] gt half)
let flips = flips + (v(xah.xs.xc9.q)[last] lt half)
let flips = flips + (v(xah.xs.xc10.q)[last] gt half)
let flips = flips + (v(xah.xs.xc11.q)[last] lt half)
let flips = flips + (v(xah.xs.xc12.q)[last] gt half)
let flips = flips + (v(xah.xs.xc13.q)[last] lt half)
let flips = flips + (v(xah.xs.xc14.q)[last] gt half)
let flips = flips + (v(xah.xs.xc15.q)[last] lt half)
let flips = flips + (v(xb.xs.xc1.q)[last] lt half)
let flips = flips + (v(xb.xs.xc2.q)[last] lt half)
let flips = flips + (v(xb.xs.xc3.q)[last] lt half)
let flips = flips + (v(xb.xs.xc4.q)[last] lt half)
let flips = flips + (v(xb.xs.xc5.q)[last] lt half)
let flips = flips + (v(xb.xs.xc6.q)[last] lt half)
let flips = flips + (v(xb.xs.xc7.q)[last] lt half)
let flips = flips + (v(xb.xs.xc8.q)[last] lt half)
let flips = flips + (v(xb.xs.xc9.q)[last] lt half)
let flips = flips + (v(xb.xs.xc10.q)[last] lt half)
let flips = flips + (v(xb.xs.xc11.q)[last] lt half)
let flips = flips + (v(xb.xs.xc12.q)[last] lt half)
let flips = flips + (v(xb.xs.xc13.q)[last] lt half)
let flips = flips + (v(xb.xs.xc14.q)[last] lt half)
let flips = flips + (v(xb.xs.xc15.q)[last] lt half)
let flips = flips + (v(xbh.xs.xc0.q)[last] lt half)
let flips = flips + (v(xbh.xs.xc1.q)[last] gt half)
let flips = flips + (v(xbh.xs.xc2.q)[last] lt half)
let flips = flips + (v(xbh.xs.xc3.q)[last] gt half)
let flips = flips + (v(xbh.xs.xc4.q)[last] lt half)
let flips = flips + (v(xbh.xs.xc5.q)[last] gt half)
let flips = flips + (v(xbh.xs.xc6.q)[last] lt half)
let flips = flips + (v(xbh.xs.xc7.q)[last] gt half)
let flips = flips + (v(xbh.xs.xc8.q)[last] lt half)
let flips = flips + (v(xbh.xs.xc9.q)[last] gt half)
let flips = flips + (v(xbh.xs.xc10.q)[last] lt half)
let flips = flips + (v(xbh.xs.xc11.q)[last] gt half)
let flips = flips + (v(xbh.xs.xc12.q)[last] lt half)
let flips = flips + (v(xbh.xs.xc13.q)[last] gt half)
let flips = flips + (v(xbh.xs.xc14.q)[last] lt half)
let flips = flips + (v(xbh.xs.xc15.q)[last] gt half)
let flips = flips + (v(xc.xs.xc1.q)[last] gt half)
let flips = flips + (v(xc.xs.xc2.q)[last] lt half)
let flips = flips + (v(xc.xs.xc3.q)[last] lt half)
let flips = flips + (v(xc.xs.xc4.q)[last] lt half)
let flips = flips + (v(xc.xs.xc5.q)[last] lt half)
let flips = flips + (v(xc.xs.xc6.q)[last] lt half)
let flips = flips + (v(xc.xs.xc7.q)[last] lt half)
let flips = flips + (v(xc.xs.xc8.q)[last] lt half)
let flips = flips + (v(xc.xs.xc9.q)[last] lt half)
let flips = flips + (v(xc.xs.xc10.q)[last] lt half)
let flips = flips + (v(xc.xs.xc11.q)[last] lt half)
let flips = flips + (v(xc.xs.xc12.q)[last] lt half)
let flips = flips + (v(xc.xs.xc13.q)[last] lt half)
let flips = flips + (v(xc.xs.xc14.q)[last] lt half)
let flips = flips + (v(xc.xs.xc15.q)[last] lt half)
let flips = flips + (v(xd.xs.xc1.q)[last] lt half)
let flips = flips + (v(xd.xs.xc2.q)[last] gt half)
let flips = flips + (v(xd.xs.xc3.q)[last] gt half)
let flips = flips + (v(xd.xs.xc4.q)[last] gt half)
let flips = flips + (v(xd.xs.xc5.q)[last] gt half)
let flips = flips + (v(xd.xs.xc6.q)[last] gt half)
let flips = flips + (v(xd.xs.xc7.q)[last] gt half)
let flips = flips + (v(xd.xs.xc8.q)[last] gt half)
let flips = flips + (v(xd.xs.xc9.q)[last] gt half)
let flips = flips + (v(xd.xs.xc10.q)[last] gt half)
let flips = flips + (v(xd.xs.xc11.q)[last] gt half)
let flips = flips + (v(xd.xs.xc12.q)[last] gt half)
let flips = flips + (v(xd.xs.xc13.q)[last] gt half)
let flips = flips + (v(xd.xs.xc14.q)[last] gt half)
let flips = flips + (v(xd.xs.xc15.q)[last] gt half)
let write_errors = 0
let write_errors = write_errors + (v(xa.xs.xc0.q)[last] lt half)
let write_errors = write_errors + (v(xb.xs.xc0.q)[last] gt half)
let write_errors = write_errors + (v(xc.xs.xc0.q)[last] lt half)
let write_errors = write_errors + (v(xd.xs.xc0.q)[last] gt half)
print flips write_errors

* flip level of a replica neighbour, swept on its own rail
dc vrail0 0.15 0.55 0.005
meas dc rail_flip0 when v(xr0.q)=v(xr0.qb) cross=1
let rail_kept0 = rail_flip0 - 0.005
meas dc q_flip0 find v(xr0.q) at=rail_kept0
dc vrail1 0.6 0.2 -0.005
meas dc rail_flip1 when v(xr1.q)=v(xr1.qb) cross=1
let rail_kept1 = rail_flip1 + 0.005
meas dc q_flip1 find v(xr1.q) at=rail_kept1
setplot tran1
let margin_held0 = dc1.q_flip0 - q_peak
let margin_held1 = q_low - dc2.q_flip1
let q_margin = margin_held0
let q_margin = (q_margin + margin_held1 - abs(q_margin - margin_held1))/2
let neighbour_q_margin_mv = 1000*q_margin
print neighbour_q_margin_mv
.endc
.end
