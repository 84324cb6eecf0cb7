* pair_write: column writes with neighbours at the old value, then a read
* Written by benches/make_pair.py; edit that script, not this deck.

* solver
* KLU gives the default Sparse solver's figures within 7 ps and 1 mV for about
* a third less CPU. The pivot threshold is the whole-macro decks' 0.01.
* Gmin stepping in steps of 3 rather than 10 takes a third fewer iterations
* to the two operating points.
.option klu pivrel=0.01
.option gminfactor=3

.param assist=1

* supply
vdd vdd 0 {vdd}

* clock and write enable
* Ideal sources feed kit buffers, so every line sees a real driver.
vclk clk_in 0 pwl(0 0 1n 0 1.1n {vdd} 19n {vdd} 19.1n 0 27n 0 27.1n {vdd} 45n {vdd} 45.1n 0)
vwe  we_in  0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
xbclk clkg clk_in vdd 0 sg13g2_buf_4
xbwe  wef  we_in  vdd 0 sg13g2_buf_1

* timing, and row 0 driven from the word-line window
* The row decoder's own timing is covered by wl_timing. Here only the window's
* width matters, so kit gates stand in for the selected row's driver, with WLB
* asserted on writes only as in the decoder.
xtie_hi hi vdd 0 sg13g2_tiehi
xtie_lo lo vdd 0 sg13g2_tielo
xpulse clkg wef preb wlen wcol lat vdd 0 pulse_gen
xbwl  wl0  wlen vdd 0 sg13g2_buf_4
xbwlb wlb0 wlen wef vdd 0 sg13g2_nand2_2

* column write select, A0 low
xbws  ws  wcol vdd 0 sg13g2_buf_4
xbwsb wsb wcol vdd 0 sg13g2_inv_4

* assist code, static
vas0 as0_in 0 {vdd*(assist - 2*floor(assist/2))}
vas1 as1_in 0 {vdd*floor(assist/2)}
xbas0  as0  as0_in vdd 0 sg13g2_buf_1
xbas1  as1  as1_in vdd 0 sg13g2_buf_1
xbasb0 asb0 as0_in vdd 0 sg13g2_inv_1
xbasb1 asb1 as1_in vdd 0 sg13g2_inv_1

* wire loads of the row's lines
* Each slice carries its own share of every line across the row, so only the
* 10 columns that the bench leaves out and the lead-in are added here,
* 73.6 um. LAT runs along the 8 latches with its lead-in, 114.8 um.
xcwl  wl0  0 cparasitic c=14.72f
xcwlb wlb0 0 cparasitic c=14.72f
xcpre preb 0 cparasitic c=14.72f
xcws  ws   0 cparasitic c=14.72f
xcwsb wsb  0 cparasitic c=14.72f
xcas0  as0  0 cparasitic c=14.72f
xcas1  as1  0 cparasitic c=14.72f
xcasb0 asb0 0 cparasitic c=14.72f
xcasb1 asb1 0 cparasitic c=14.72f
xclat lat  0 cparasitic c=22.95f

* pairs
* xa and xah form one pair, xb and xbh another; xc and xd stand alone, with an
* idle pair crossing them.
xa  wl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb ws wsb lo hi hi hi lo lo hi as0 as1 asb0 asb1 sna soa vdd 0 slice
xah wl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb lo hi ws wsb hi lo hi hi lo as0 as1 asb0 asb1 sna soa vdd 0 slice
xb  wl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb ws wsb lo hi lo hi lo lo hi as0 as1 asb0 asb1 snb sob vdd 0 slice
xbh wl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb lo hi ws wsb lo lo hi hi lo as0 as1 asb0 asb1 snb sob vdd 0 slice
xc  wl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb ws wsb lo hi hi hi lo lo hi as0 as1 asb0 asb1 snc soc vdd 0 slice
xd  wl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb ws wsb lo hi lo hi lo lo hi as0 as1 asb0 asb1 snd sod vdd 0 slice

* read latches
* LAT drives the row's 8 latches. Two take the pairs' outputs and the other
* six are shared between the lone columns' outputs.
xlat0 soa lat lq0 vdd 0 latch
xlat1 sob lat lq1 vdd 0 latch
xlat2 soc lat lq2 vdd 0 latch
xlat3 soc lat lq3 vdd 0 latch
xlat4 soc lat lq4 vdd 0 latch
xlat5 sod lat lq5 vdd 0 latch
xlat6 sod lat lq6 vdd 0 latch
xlat7 sod lat lq7 vdd 0 latch

* forcing for the flip level, open during the access
* A second transient holds each written column's drooping rail (VGND for a
* held 0, VVDD for a held 1) at the extreme that the write reached and ramps
* the Q of each held neighbour and half-selected cell through a 0 V source, so
* slowly that the source's current is the cell's static restoring current. It
* changes sign at the cell's unstable point: the Q level at which it loses its state,
* on its own devices and mismatch draw. With Q forced there is one solution
* at every step, and the transient starts from the initial conditions where
* a DC sweep's own operating point failed in some samples.
vgforce gforce 0 0
vqsweep q0sweep 0 pwl(0 {vdd*0.25} 1000u {vdd*0.8})
bqsweep1 q1sweep 0 v = {vdd} - v(q0sweep)

vhold_xa hold_xa 0 0
bforce_xa xa.vgnd 0 i = v(gforce)*(v(xa.vgnd) - v(hold_xa))
vhold_xb hold_xb 0 {vdd}
bforce_xb xb.vvdd 0 i = v(gforce)*(v(xb.vvdd) - v(hold_xb))
vhold_xc hold_xc 0 0
bforce_xc xc.vgnd 0 i = v(gforce)*(v(xc.vgnd) - v(hold_xc))
vhold_xd hold_xd 0 {vdd}
bforce_xd xd.vvdd 0 i = v(gforce)*(v(xd.vvdd) - v(hold_xd))
rq_xa1 q0sweep qf_xa1 1e15
vq_xa1 qf_xa1 xa.xc1.q 0
rq_xa2 q0sweep qf_xa2 1e15
vq_xa2 qf_xa2 xa.xc2.q 0
rq_xa3 q0sweep qf_xa3 1e15
vq_xa3 qf_xa3 xa.xc3.q 0
rq_xa4 q0sweep qf_xa4 1e15
vq_xa4 qf_xa4 xa.xc4.q 0
rq_xa5 q0sweep qf_xa5 1e15
vq_xa5 qf_xa5 xa.xc5.q 0
rq_xa6 q0sweep qf_xa6 1e15
vq_xa6 qf_xa6 xa.xc6.q 0
rq_xa7 q0sweep qf_xa7 1e15
vq_xa7 qf_xa7 xa.xc7.q 0
rq_xa8 q0sweep qf_xa8 1e15
vq_xa8 qf_xa8 xa.xc8.q 0
rq_xa9 q0sweep qf_xa9 1e15
vq_xa9 qf_xa9 xa.xc9.q 0
rq_xa10 q0sweep qf_xa10 1e15
vq_xa10 qf_xa10 xa.xc10.q 0
rq_xa11 q0sweep qf_xa11 1e15
vq_xa11 qf_xa11 xa.xc11.q 0
rq_xa12 q0sweep qf_xa12 1e15
vq_xa12 qf_xa12 xa.xc12.q 0
rq_xa13 q0sweep qf_xa13 1e15
vq_xa13 qf_xa13 xa.xc13.q 0
rq_xa14 q0sweep qf_xa14 1e15
vq_xa14 qf_xa14 xa.xc14.q 0
rq_xa15 q0sweep qf_xa15 1e15
vq_xa15 qf_xa15 xa.xc15.q 0
rq_xb1 q1sweep qf_xb1 1e15
vq_xb1 qf_xb1 xb.xc1.q 0
rq_xb2 q1sweep qf_xb2 1e15
vq_xb2 qf_xb2 xb.xc2.q 0
rq_xb3 q1sweep qf_xb3 1e15
vq_xb3 qf_xb3 xb.xc3.q 0
rq_xb4 q1sweep qf_xb4 1e15
vq_xb4 qf_xb4 xb.xc4.q 0
rq_xb5 q1sweep qf_xb5 1e15
vq_xb5 qf_xb5 xb.xc5.q 0
rq_xb6 q1sweep qf_xb6 1e15
vq_xb6 qf_xb6 xb.xc6.q 0
rq_xb7 q1sweep qf_xb7 1e15
vq_xb7 qf_xb7 xb.xc7.q 0
rq_xb8 q1sweep qf_xb8 1e15
vq_xb8 qf_xb8 xb.xc8.q 0
rq_xb9 q1sweep qf_xb9 1e15
vq_xb9 qf_xb9 xb.xc9.q 0
rq_xb10 q1sweep qf_xb10 1e15
vq_xb10 qf_xb10 xb.xc10.q 0
rq_xb11 q1sweep qf_xb11 1e15
vq_xb11 qf_xb11 xb.xc11.q 0
rq_xb12 q1sweep qf_xb12 1e15
vq_xb12 qf_xb12 xb.xc12.q 0
rq_xb13 q1sweep qf_xb13 1e15
vq_xb13 qf_xb13 xb.xc13.q 0
rq_xb14 q1sweep qf_xb14 1e15
vq_xb14 qf_xb14 xb.xc14.q 0
rq_xb15 q1sweep qf_xb15 1e15
vq_xb15 qf_xb15 xb.xc15.q 0
rq_xc1 q0sweep qf_xc1 1e15
vq_xc1 qf_xc1 xc.xc1.q 0
rq_xd1 q1sweep qf_xd1 1e15
vq_xd1 qf_xd1 xd.xc1.q 0
rq_xah0 q0sweep qf_xah0 1e15
vq_xah0 qf_xah0 xah.xc0.q 0
rq_xbh0 q1sweep qf_xbh0 1e15
vq_xbh0 qf_xbh0 xbh.xc0.q 0

* start states
* written column, 1 over 0, every neighbour at 0
.ic v(xa.xc0.q)=0
.ic v(xa.xc1.q)=0
.ic v(xa.xc2.q)=0
.ic v(xa.xc3.q)=0
.ic v(xa.xc4.q)=0
.ic v(xa.xc5.q)=0
.ic v(xa.xc6.q)=0
.ic v(xa.xc7.q)=0
.ic v(xa.xc8.q)=0
.ic v(xa.xc9.q)=0
.ic v(xa.xc10.q)=0
.ic v(xa.xc11.q)=0
.ic v(xa.xc12.q)=0
.ic v(xa.xc13.q)=0
.ic v(xa.xc14.q)=0
.ic v(xa.xc15.q)=0
* half-selected partner of xa, row 0 at 0
.ic v(xah.xc0.q)=0
.ic v(xah.xc1.q)={vdd}
.ic v(xah.xc2.q)=0
.ic v(xah.xc3.q)={vdd}
.ic v(xah.xc4.q)=0
.ic v(xah.xc5.q)={vdd}
.ic v(xah.xc6.q)=0
.ic v(xah.xc7.q)={vdd}
.ic v(xah.xc8.q)=0
.ic v(xah.xc9.q)={vdd}
.ic v(xah.xc10.q)=0
.ic v(xah.xc11.q)={vdd}
.ic v(xah.xc12.q)=0
.ic v(xah.xc13.q)={vdd}
.ic v(xah.xc14.q)=0
.ic v(xah.xc15.q)={vdd}
* written column, 0 over 1, every neighbour at 1
.ic v(xb.xc0.q)={vdd}
.ic v(xb.xc1.q)={vdd}
.ic v(xb.xc2.q)={vdd}
.ic v(xb.xc3.q)={vdd}
.ic v(xb.xc4.q)={vdd}
.ic v(xb.xc5.q)={vdd}
.ic v(xb.xc6.q)={vdd}
.ic v(xb.xc7.q)={vdd}
.ic v(xb.xc8.q)={vdd}
.ic v(xb.xc9.q)={vdd}
.ic v(xb.xc10.q)={vdd}
.ic v(xb.xc11.q)={vdd}
.ic v(xb.xc12.q)={vdd}
.ic v(xb.xc13.q)={vdd}
.ic v(xb.xc14.q)={vdd}
.ic v(xb.xc15.q)={vdd}
* half-selected partner of xb, row 0 at 1
.ic v(xbh.xc0.q)={vdd}
.ic v(xbh.xc1.q)=0
.ic v(xbh.xc2.q)={vdd}
.ic v(xbh.xc3.q)=0
.ic v(xbh.xc4.q)={vdd}
.ic v(xbh.xc5.q)=0
.ic v(xbh.xc6.q)={vdd}
.ic v(xbh.xc7.q)=0
.ic v(xbh.xc8.q)={vdd}
.ic v(xbh.xc9.q)=0
.ic v(xbh.xc10.q)={vdd}
.ic v(xbh.xc11.q)=0
.ic v(xbh.xc12.q)={vdd}
.ic v(xbh.xc13.q)=0
.ic v(xbh.xc14.q)={vdd}
.ic v(xbh.xc15.q)=0
* written column, 1 over 0, one neighbour at 0 and 14 at 1
.ic v(xc.xc0.q)=0
.ic v(xc.xc1.q)=0
.ic v(xc.xc2.q)={vdd}
.ic v(xc.xc3.q)={vdd}
.ic v(xc.xc4.q)={vdd}
.ic v(xc.xc5.q)={vdd}
.ic v(xc.xc6.q)={vdd}
.ic v(xc.xc7.q)={vdd}
.ic v(xc.xc8.q)={vdd}
.ic v(xc.xc9.q)={vdd}
.ic v(xc.xc10.q)={vdd}
.ic v(xc.xc11.q)={vdd}
.ic v(xc.xc12.q)={vdd}
.ic v(xc.xc13.q)={vdd}
.ic v(xc.xc14.q)={vdd}
.ic v(xc.xc15.q)={vdd}
* written column, 0 over 1, one neighbour at 1 and 14 at 0
.ic v(xd.xc0.q)={vdd}
.ic v(xd.xc1.q)={vdd}
.ic v(xd.xc2.q)=0
.ic v(xd.xc3.q)=0
.ic v(xd.xc4.q)=0
.ic v(xd.xc5.q)=0
.ic v(xd.xc6.q)=0
.ic v(xd.xc7.q)=0
.ic v(xd.xc8.q)=0
.ic v(xd.xc9.q)=0
.ic v(xd.xc10.q)=0
.ic v(xd.xc11.q)=0
.ic v(xd.xc12.q)=0
.ic v(xd.xc13.q)=0
.ic v(xd.xc14.q)=0
.ic v(xd.xc15.q)=0
* read latches, output low
* Without a start state the latches' keeper loops left the operating point
* to the transient fallback in ss_cold sample 18.
.ic v(lq0)=0
.ic v(lq1)=0
.ic v(lq2)=0
.ic v(lq3)=0
.ic v(lq4)=0
.ic v(lq5)=0
.ic v(lq6)=0
.ic v(lq7)=0

* analysis
.control
save vdd wl0 lat soa sob xa.vgnd xb.vvdd xc.vgnd
save xd.vvdd xpulse.run xa.xc0.q xa.xc0.qb xa.xc1.q xa.xc1.qb xa.xc2.q xa.xc2.qb
save xa.xc3.q xa.xc3.qb xa.xc4.q xa.xc4.qb xa.xc5.q xa.xc5.qb xa.xc6.q xa.xc6.qb
save xa.xc7.q xa.xc7.qb xa.xc8.q xa.xc8.qb xa.xc9.q xa.xc9.qb xa.xc10.q xa.xc10.qb
save xa.xc11.q xa.xc11.qb xa.xc12.q xa.xc12.qb xa.xc13.q xa.xc13.qb xa.xc14.q xa.xc14.qb
save xa.xc15.q xa.xc15.qb xah.xc0.q xah.xc0.qb xah.xc1.q xah.xc1.qb xah.xc2.q xah.xc2.qb
save xah.xc3.q xah.xc3.qb xah.xc4.q xah.xc4.qb xah.xc5.q xah.xc5.qb xah.xc6.q xah.xc6.qb
save xah.xc7.q xah.xc7.qb xah.xc8.q xah.xc8.qb xah.xc9.q xah.xc9.qb xah.xc10.q xah.xc10.qb
save xah.xc11.q xah.xc11.qb xah.xc12.q xah.xc12.qb xah.xc13.q xah.xc13.qb xah.xc14.q xah.xc14.qb
save xah.xc15.q xah.xc15.qb xb.xc0.q xb.xc0.qb xb.xc1.q xb.xc1.qb xb.xc2.q xb.xc2.qb
save xb.xc3.q xb.xc3.qb xb.xc4.q xb.xc4.qb xb.xc5.q xb.xc5.qb xb.xc6.q xb.xc6.qb
save xb.xc7.q xb.xc7.qb xb.xc8.q xb.xc8.qb xb.xc9.q xb.xc9.qb xb.xc10.q xb.xc10.qb
save xb.xc11.q xb.xc11.qb xb.xc12.q xb.xc12.qb xb.xc13.q xb.xc13.qb xb.xc14.q xb.xc14.qb
save xb.xc15.q xb.xc15.qb xbh.xc0.q xbh.xc0.qb xbh.xc1.q xbh.xc1.qb xbh.xc2.q xbh.xc2.qb
save xbh.xc3.q xbh.xc3.qb xbh.xc4.q xbh.xc4.qb xbh.xc5.q xbh.xc5.qb xbh.xc6.q xbh.xc6.qb
save xbh.xc7.q xbh.xc7.qb xbh.xc8.q xbh.xc8.qb xbh.xc9.q xbh.xc9.qb xbh.xc10.q xbh.xc10.qb
save xbh.xc11.q xbh.xc11.qb xbh.xc12.q xbh.xc12.qb xbh.xc13.q xbh.xc13.qb xbh.xc14.q xbh.xc14.qb
save xbh.xc15.q xbh.xc15.qb xc.xc0.q xc.xc0.qb xc.xc1.q xc.xc1.qb xc.xc2.q xc.xc2.qb
save xc.xc3.q xc.xc3.qb xc.xc4.q xc.xc4.qb xc.xc5.q xc.xc5.qb xc.xc6.q xc.xc6.qb
save xc.xc7.q xc.xc7.qb xc.xc8.q xc.xc8.qb xc.xc9.q xc.xc9.qb xc.xc10.q xc.xc10.qb
save xc.xc11.q xc.xc11.qb xc.xc12.q xc.xc12.qb xc.xc13.q xc.xc13.qb xc.xc14.q xc.xc14.qb
save xc.xc15.q xc.xc15.qb xd.xc0.q xd.xc0.qb xd.xc1.q xd.xc1.qb xd.xc2.q xd.xc2.qb
save xd.xc3.q xd.xc3.qb xd.xc4.q xd.xc4.qb xd.xc5.q xd.xc5.qb xd.xc6.q xd.xc6.qb
save xd.xc7.q xd.xc7.qb xd.xc8.q xd.xc8.qb xd.xc9.q xd.xc9.qb xd.xc10.q xd.xc10.qb
save xd.xc11.q xd.xc11.qb xd.xc12.q xd.xc12.qb xd.xc13.q xd.xc13.qb xd.xc14.q xd.xc14.qb
save xd.xc15.q xd.xc15.qb q0sweep q1sweep vq_xa1#branch vq_xa2#branch vq_xa3#branch vq_xa4#branch
save vq_xa5#branch vq_xa6#branch vq_xa7#branch vq_xa8#branch vq_xa9#branch vq_xa10#branch vq_xa11#branch vq_xa12#branch
save vq_xa13#branch vq_xa14#branch vq_xa15#branch vq_xb1#branch vq_xb2#branch vq_xb3#branch vq_xb4#branch vq_xb5#branch
save vq_xb6#branch vq_xb7#branch vq_xb8#branch vq_xb9#branch vq_xb10#branch vq_xb11#branch vq_xb12#branch vq_xb13#branch
save vq_xb14#branch vq_xb15#branch vq_xc1#branch vq_xd1#branch vq_xah0#branch vq_xbh0#branch
tran 1n 44n 0 0.1n
let half = v(vdd)[0]/2
let last = length(time) - 1

* cells and pulse generator at their start state
let start_errors = (v(xpulse.run)[0] gt half)
let start_errors = start_errors + (v(xa.xc0.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc1.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc2.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc3.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc4.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc5.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc6.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc7.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc8.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc9.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc10.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc11.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc12.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc13.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc14.q)[0] gt half)
let start_errors = start_errors + (v(xa.xc15.q)[0] gt half)
let start_errors = start_errors + (v(xah.xc0.q)[0] gt half)
let start_errors = start_errors + (v(xah.xc1.q)[0] lt half)
let start_errors = start_errors + (v(xah.xc2.q)[0] gt half)
let start_errors = start_errors + (v(xah.xc3.q)[0] lt half)
let start_errors = start_errors + (v(xah.xc4.q)[0] gt half)
let start_errors = start_errors + (v(xah.xc5.q)[0] lt half)
let start_errors = start_errors + (v(xah.xc6.q)[0] gt half)
let start_errors = start_errors + (v(xah.xc7.q)[0] lt half)
let start_errors = start_errors + (v(xah.xc8.q)[0] gt half)
let start_errors = start_errors + (v(xah.xc9.q)[0] lt half)
let start_errors = start_errors + (v(xah.xc10.q)[0] gt half)
let start_errors = start_errors + (v(xah.xc11.q)[0] lt half)
let start_errors = start_errors + (v(xah.xc12.q)[0] gt half)
let start_errors = start_errors + (v(xah.xc13.q)[0] lt half)
let start_errors = start_errors + (v(xah.xc14.q)[0] gt half)
let start_errors = start_errors + (v(xah.xc15.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc0.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc1.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc2.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc3.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc4.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc5.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc6.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc7.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc8.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc9.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc10.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc11.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc12.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc13.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc14.q)[0] lt half)
let start_errors = start_errors + (v(xb.xc15.q)[0] lt half)
let start_errors = start_errors + (v(xbh.xc0.q)[0] lt half)
let start_errors = start_errors + (v(xbh.xc1.q)[0] gt half)
let start_errors = start_errors + (v(xbh.xc2.q)[0] lt half)
let start_errors = start_errors + (v(xbh.xc3.q)[0] gt half)
let start_errors = start_errors + (v(xbh.xc4.q)[0] lt half)
let start_errors = start_errors + (v(xbh.xc5.q)[0] gt half)
let start_errors = start_errors + (v(xbh.xc6.q)[0] lt half)
let start_errors = start_errors + (v(xbh.xc7.q)[0] gt half)
let start_errors = start_errors + (v(xbh.xc8.q)[0] lt half)
let start_errors = start_errors + (v(xbh.xc9.q)[0] gt half)
let start_errors = start_errors + (v(xbh.xc10.q)[0] lt half)
let start_errors = start_errors + (v(xbh.xc11.q)[0] gt half)
let start_errors = start_errors + (v(xbh.xc12.q)[0] lt half)
let start_errors = start_errors + (v(xbh.xc13.q)[0] gt half)
let start_errors = start_errors + (v(xbh.xc14.q)[0] lt half)
let start_errors = start_errors + (v(xbh.xc15.q)[0] gt half)
let start_errors = start_errors + (v(xc.xc0.q)[0] gt half)
let start_errors = start_errors + (v(xc.xc1.q)[0] gt half)
let start_errors = start_errors + (v(xc.xc2.q)[0] lt half)
let start_errors = start_errors + (v(xc.xc3.q)[0] lt half)
let start_errors = start_errors + (v(xc.xc4.q)[0] lt half)
let start_errors = start_errors + (v(xc.xc5.q)[0] lt half)
let start_errors = start_errors + (v(xc.xc6.q)[0] lt half)
let start_errors = start_errors + (v(xc.xc7.q)[0] lt half)
let start_errors = start_errors + (v(xc.xc8.q)[0] lt half)
let start_errors = start_errors + (v(xc.xc9.q)[0] lt half)
let start_errors = start_errors + (v(xc.xc10.q)[0] lt half)
let start_errors = start_errors + (v(xc.xc11.q)[0] lt half)
let start_errors = start_errors + (v(xc.xc12.q)[0] lt half)
let start_errors = start_errors + (v(xc.xc13.q)[0] lt half)
let start_errors = start_errors + (v(xc.xc14.q)[0] lt half)
let start_errors = start_errors + (v(xc.xc15.q)[0] lt half)
let start_errors = start_errors + (v(xd.xc0.q)[0] lt half)
let start_errors = start_errors + (v(xd.xc1.q)[0] lt half)
let start_errors = start_errors + (v(xd.xc2.q)[0] gt half)
let start_errors = start_errors + (v(xd.xc3.q)[0] gt half)
let start_errors = start_errors + (v(xd.xc4.q)[0] gt half)
let start_errors = start_errors + (v(xd.xc5.q)[0] gt half)
let start_errors = start_errors + (v(xd.xc6.q)[0] gt half)
let start_errors = start_errors + (v(xd.xc7.q)[0] gt half)
let start_errors = start_errors + (v(xd.xc8.q)[0] gt half)
let start_errors = start_errors + (v(xd.xc9.q)[0] gt half)
let start_errors = start_errors + (v(xd.xc10.q)[0] gt half)
let start_errors = start_errors + (v(xd.xc11.q)[0] gt half)
let start_errors = start_errors + (v(xd.xc12.q)[0] gt half)
let start_errors = start_errors + (v(xd.xc13.q)[0] gt half)
let start_errors = start_errors + (v(xd.xc14.q)[0] gt half)
let start_errors = start_errors + (v(xd.xc15.q)[0] gt half)
print start_errors

* write timing
meas tran t_wl when v(wl0)=half rise=1
meas tran t_wl_end when v(wl0)=half fall=1
meas tran t_flip1 when v(xa.xc0.q)=v(xa.xc0.qb) cross=1
meas tran t_flip0 when v(xb.xc0.q)=v(xb.xc0.qb) cross=1
let write1_ns = (t_flip1 - t_wl)*1e9
let write0_ns = (t_flip0 - t_wl)*1e9
let write_ns = write1_ns
let write_ns = (write_ns + write0_ns + abs(write_ns - write0_ns))/2

* write slack, word line fall less the flip completed to 90%
let done_hi = 1.8*half
let done_lo = 0.2*half
meas tran t_done_xa when v(xa.xc0.q)=done_hi rise=1
meas tran t_done_xb when v(xb.xc0.q)=done_lo fall=1
meas tran t_done_xc when v(xc.xc0.q)=done_hi rise=1
meas tran t_done_xd when v(xd.xc0.q)=done_lo fall=1
let t_done = t_done_xa
let t_done = (t_done + t_done_xb + abs(t_done - t_done_xb))/2
let t_done = (t_done + t_done_xc + abs(t_done - t_done_xc))/2
let t_done = (t_done + t_done_xd + abs(t_done - t_done_xd))/2
let write_slack_ns = (t_wl_end - t_done)*1e9
print write1_ns write0_ns write_ns write_slack_ns

* neighbour margin during the write, V(QB) - V(Q) for a held 0 and the reverse for a held 1
let diff = v(xa.xc1.qb) - v(xa.xc1.q)
meas tran peak_xa1 max v(xa.xc1.q) from=0 to=26n
meas tran margin_xa1 min diff from=0 to=26n
let diff = v(xa.xc2.qb) - v(xa.xc2.q)
meas tran peak_xa2 max v(xa.xc2.q) from=0 to=26n
meas tran margin_xa2 min diff from=0 to=26n
let diff = v(xa.xc3.qb) - v(xa.xc3.q)
meas tran peak_xa3 max v(xa.xc3.q) from=0 to=26n
meas tran margin_xa3 min diff from=0 to=26n
let diff = v(xa.xc4.qb) - v(xa.xc4.q)
meas tran peak_xa4 max v(xa.xc4.q) from=0 to=26n
meas tran margin_xa4 min diff from=0 to=26n
let diff = v(xa.xc5.qb) - v(xa.xc5.q)
meas tran peak_xa5 max v(xa.xc5.q) from=0 to=26n
meas tran margin_xa5 min diff from=0 to=26n
let diff = v(xa.xc6.qb) - v(xa.xc6.q)
meas tran peak_xa6 max v(xa.xc6.q) from=0 to=26n
meas tran margin_xa6 min diff from=0 to=26n
let diff = v(xa.xc7.qb) - v(xa.xc7.q)
meas tran peak_xa7 max v(xa.xc7.q) from=0 to=26n
meas tran margin_xa7 min diff from=0 to=26n
let diff = v(xa.xc8.qb) - v(xa.xc8.q)
meas tran peak_xa8 max v(xa.xc8.q) from=0 to=26n
meas tran margin_xa8 min diff from=0 to=26n
let diff = v(xa.xc9.qb) - v(xa.xc9.q)
meas tran peak_xa9 max v(xa.xc9.q) from=0 to=26n
meas tran margin_xa9 min diff from=0 to=26n
let diff = v(xa.xc10.qb) - v(xa.xc10.q)
meas tran peak_xa10 max v(xa.xc10.q) from=0 to=26n
meas tran margin_xa10 min diff from=0 to=26n
let diff = v(xa.xc11.qb) - v(xa.xc11.q)
meas tran peak_xa11 max v(xa.xc11.q) from=0 to=26n
meas tran margin_xa11 min diff from=0 to=26n
let diff = v(xa.xc12.qb) - v(xa.xc12.q)
meas tran peak_xa12 max v(xa.xc12.q) from=0 to=26n
meas tran margin_xa12 min diff from=0 to=26n
let diff = v(xa.xc13.qb) - v(xa.xc13.q)
meas tran peak_xa13 max v(xa.xc13.q) from=0 to=26n
meas tran margin_xa13 min diff from=0 to=26n
let diff = v(xa.xc14.qb) - v(xa.xc14.q)
meas tran peak_xa14 max v(xa.xc14.q) from=0 to=26n
meas tran margin_xa14 min diff from=0 to=26n
let diff = v(xa.xc15.qb) - v(xa.xc15.q)
meas tran peak_xa15 max v(xa.xc15.q) from=0 to=26n
meas tran margin_xa15 min diff from=0 to=26n
let diff = v(xb.xc1.q) - v(xb.xc1.qb)
meas tran peak_xb1 min v(xb.xc1.q) from=0 to=26n
meas tran margin_xb1 min diff from=0 to=26n
let diff = v(xb.xc2.q) - v(xb.xc2.qb)
meas tran peak_xb2 min v(xb.xc2.q) from=0 to=26n
meas tran margin_xb2 min diff from=0 to=26n
let diff = v(xb.xc3.q) - v(xb.xc3.qb)
meas tran peak_xb3 min v(xb.xc3.q) from=0 to=26n
meas tran margin_xb3 min diff from=0 to=26n
let diff = v(xb.xc4.q) - v(xb.xc4.qb)
meas tran peak_xb4 min v(xb.xc4.q) from=0 to=26n
meas tran margin_xb4 min diff from=0 to=26n
let diff = v(xb.xc5.q) - v(xb.xc5.qb)
meas tran peak_xb5 min v(xb.xc5.q) from=0 to=26n
meas tran margin_xb5 min diff from=0 to=26n
let diff = v(xb.xc6.q) - v(xb.xc6.qb)
meas tran peak_xb6 min v(xb.xc6.q) from=0 to=26n
meas tran margin_xb6 min diff from=0 to=26n
let diff = v(xb.xc7.q) - v(xb.xc7.qb)
meas tran peak_xb7 min v(xb.xc7.q) from=0 to=26n
meas tran margin_xb7 min diff from=0 to=26n
let diff = v(xb.xc8.q) - v(xb.xc8.qb)
meas tran peak_xb8 min v(xb.xc8.q) from=0 to=26n
meas tran margin_xb8 min diff from=0 to=26n
let diff = v(xb.xc9.q) - v(xb.xc9.qb)
meas tran peak_xb9 min v(xb.xc9.q) from=0 to=26n
meas tran margin_xb9 min diff from=0 to=26n
let diff = v(xb.xc10.q) - v(xb.xc10.qb)
meas tran peak_xb10 min v(xb.xc10.q) from=0 to=26n
meas tran margin_xb10 min diff from=0 to=26n
let diff = v(xb.xc11.q) - v(xb.xc11.qb)
meas tran peak_xb11 min v(xb.xc11.q) from=0 to=26n
meas tran margin_xb11 min diff from=0 to=26n
let diff = v(xb.xc12.q) - v(xb.xc12.qb)
meas tran peak_xb12 min v(xb.xc12.q) from=0 to=26n
meas tran margin_xb12 min diff from=0 to=26n
let diff = v(xb.xc13.q) - v(xb.xc13.qb)
meas tran peak_xb13 min v(xb.xc13.q) from=0 to=26n
meas tran margin_xb13 min diff from=0 to=26n
let diff = v(xb.xc14.q) - v(xb.xc14.qb)
meas tran peak_xb14 min v(xb.xc14.q) from=0 to=26n
meas tran margin_xb14 min diff from=0 to=26n
let diff = v(xb.xc15.q) - v(xb.xc15.qb)
meas tran peak_xb15 min v(xb.xc15.q) from=0 to=26n
meas tran margin_xb15 min diff from=0 to=26n
let diff = v(xc.xc1.qb) - v(xc.xc1.q)
meas tran peak_xc1 max v(xc.xc1.q) from=0 to=26n
meas tran margin_xc1 min diff from=0 to=26n
let diff = v(xd.xc1.q) - v(xd.xc1.qb)
meas tran peak_xd1 min v(xd.xc1.q) from=0 to=26n
meas tran margin_xd1 min diff from=0 to=26n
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
let neighbour_margin_mv = 1000*margin
print neighbour_margin_mv

* peak Q of each half-selected cell on the written row, against its floating bitline
meas tran peak_xah0 max v(xah.xc0.q) from=0 to=26n
meas tran peak_xbh0 min v(xbh.xc0.q) from=0 to=26n

* read of the written cells, LAT's start less SO's crossing
meas tran t_lat when v(lat)=half rise=1
meas tran t_lat_end when v(lat)=half fall=1
meas tran t_sense when v(sob)=half rise=1 td=27n
let read_slack_ns = (t_lat - t_sense)*1e9
let lat_width_ns = (t_lat_end - t_lat)*1e9
meas tran lat_peak max v(lat) from=27n to=44n
let lat_peak_pct = 100*lat_peak/v(vdd)[0]
meas tran so_a find v(soa) when v(lat)=half fall=1
meas tran so_b find v(sob) when v(lat)=half fall=1
let read_errors = (so_a gt half) + (so_b lt half)
print read_slack_ns lat_width_ns lat_peak_pct read_errors

* unaccessed cells that changed, and written cells that did not
let flips = 0
let flips = flips + (v(xa.xc1.q)[last] gt half)
let flips = flips + (v(xa.xc2.q)[last] gt half)
let flips = flips + (v(xa.xc3.q)[last] gt half)
let flips = flips + (v(xa.xc4.q)[last] gt half)
let flips = flips + (v(xa.xc5.q)[last] gt half)
let flips = flips + (v(xa.xc6.q)[last] gt half)
let flips = flips + (v(xa.xc7.q)[last] gt half)
let flips = flips + (v(xa.xc8.q)[last] gt half)
let flips = flips + (v(xa.xc9.q)[last] gt half)
let flips = flips + (v(xa.xc10.q)[last] gt half)
let flips = flips + (v(xa.xc11.q)[last] gt half)
let flips = flips + (v(xa.xc12.q)[last] gt half)
let flips = flips + (v(xa.xc13.q)[last] gt half)
let flips = flips + (v(xa.xc14.q)[last] gt half)
let flips = flips + (v(xa.xc15.q)[last] gt half)
let flips = flips + (v(xah.xc0.q)[last] gt half)
let flips = flips + (v(xah.xc1.q)[last] lt half)
let flips = flips + (v(xah.xc2.q)[last] gt half)
let flips = flips + (v(xah.xc3.q)[last] lt half)
let flips = flips + (v(xah.xc4.q)[last] gt half)
let flips = flips + (v(xah.xc5.q)[last] lt half)
let flips = flips + (v(xah.xc6.q)[last] gt half)
let flips = flips + (v(xah.xc7.q)[last] lt half)
let flips = flips + (v(xah.xc8.q)[last] gt half)
let flips = flips + (v(xah.xc9.q)[last] lt half)
let flips = flips + (v(xah.xc10.q)[last] gt half)
let flips = flips + (v(xah.xc11.q)[last] lt half)
let flips = flips + (v(xah.xc12.q)[last] gt half)
let flips = flips + (v(xah.xc13.q)[last] lt half)
let flips = flips + (v(xah.xc14.q)[last] gt half)
let flips = flips + (v(xah.xc15.q)[last] lt half)
let flips = flips + (v(xb.xc1.q)[last] lt half)
let flips = flips + (v(xb.xc2.q)[last] lt half)
let flips = flips + (v(xb.xc3.q)[last] lt half)
let flips = flips + (v(xb.xc4.q)[last] lt half)
let flips = flips + (v(xb.xc5.q)[last] lt half)
let flips = flips + (v(xb.xc6.q)[last] lt half)
let flips = flips + (v(xb.xc7.q)[last] lt half)
let flips = flips + (v(xb.xc8.q)[last] lt half)
let flips = flips + (v(xb.xc9.q)[last] lt half)
let flips = flips + (v(xb.xc10.q)[last] lt half)
let flips = flips + (v(xb.xc11.q)[last] lt half)
let flips = flips + (v(xb.xc12.q)[last] lt half)
let flips = flips + (v(xb.xc13.q)[last] lt half)
let flips = flips + (v(xb.xc14.q)[last] lt half)
let flips = flips + (v(xb.xc15.q)[last] lt half)
let flips = flips + (v(xbh.xc0.q)[last] lt half)
let flips = flips + (v(xbh.xc1.q)[last] gt half)
let flips = flips + (v(xbh.xc2.q)[last] lt half)
let flips = flips + (v(xbh.xc3.q)[last] gt half)
let flips = flips + (v(xbh.xc4.q)[last] lt half)
let flips = flips + (v(xbh.xc5.q)[last] gt half)
let flips = flips + (v(xbh.xc6.q)[last] lt half)
let flips = flips + (v(xbh.xc7.q)[last] gt half)
let flips = flips + (v(xbh.xc8.q)[last] lt half)
let flips = flips + (v(xbh.xc9.q)[last] gt half)
let flips = flips + (v(xbh.xc10.q)[last] lt half)
let flips = flips + (v(xbh.xc11.q)[last] gt half)
let flips = flips + (v(xbh.xc12.q)[last] lt half)
let flips = flips + (v(xbh.xc13.q)[last] gt half)
let flips = flips + (v(xbh.xc14.q)[last] lt half)
let flips = flips + (v(xbh.xc15.q)[last] gt half)
let flips = flips + (v(xc.xc1.q)[last] gt half)
let flips = flips + (v(xc.xc2.q)[last] lt half)
let flips = flips + (v(xc.xc3.q)[last] lt half)
let flips = flips + (v(xc.xc4.q)[last] lt half)
let flips = flips + (v(xc.xc5.q)[last] lt half)
let flips = flips + (v(xc.xc6.q)[last] lt half)
let flips = flips + (v(xc.xc7.q)[last] lt half)
let flips = flips + (v(xc.xc8.q)[last] lt half)
let flips = flips + (v(xc.xc9.q)[last] lt half)
let flips = flips + (v(xc.xc10.q)[last] lt half)
let flips = flips + (v(xc.xc11.q)[last] lt half)
let flips = flips + (v(xc.xc12.q)[last] lt half)
let flips = flips + (v(xc.xc13.q)[last] lt half)
let flips = flips + (v(xc.xc14.q)[last] lt half)
let flips = flips + (v(xc.xc15.q)[last] lt half)
let flips = flips + (v(xd.xc1.q)[last] lt half)
let flips = flips + (v(xd.xc2.q)[last] gt half)
let flips = flips + (v(xd.xc3.q)[last] gt half)
let flips = flips + (v(xd.xc4.q)[last] gt half)
let flips = flips + (v(xd.xc5.q)[last] gt half)
let flips = flips + (v(xd.xc6.q)[last] gt half)
let flips = flips + (v(xd.xc7.q)[last] gt half)
let flips = flips + (v(xd.xc8.q)[last] gt half)
let flips = flips + (v(xd.xc9.q)[last] gt half)
let flips = flips + (v(xd.xc10.q)[last] gt half)
let flips = flips + (v(xd.xc11.q)[last] gt half)
let flips = flips + (v(xd.xc12.q)[last] gt half)
let flips = flips + (v(xd.xc13.q)[last] gt half)
let flips = flips + (v(xd.xc14.q)[last] gt half)
let flips = flips + (v(xd.xc15.q)[last] gt half)
let write_errors = start_errors
let write_errors = write_errors + (v(xa.xc0.q)[last] lt half)
let write_errors = write_errors + (v(xb.xc0.q)[last] gt half)
let write_errors = write_errors + (v(xc.xc0.q)[last] lt half)
let write_errors = write_errors + (v(xd.xc0.q)[last] gt half)
print flips write_errors

* flip level of each neighbour and half-selected cell: the Q at which its restoring
* current changes sign, with a written column's drooping rail held at the write's extreme
meas tran droop_xa max v(xa.vgnd) from=0 to=26n
alter vhold_xa dc = droop_xa
meas tran droop_xb min v(xb.vvdd) from=0 to=26n
alter vhold_xb dc = droop_xb
meas tran droop_xc max v(xc.vgnd) from=0 to=26n
alter vhold_xc dc = droop_xc
meas tran droop_xd min v(xd.vvdd) from=0 to=26n
alter vhold_xd dc = droop_xd
alter vgforce dc = 1
alter rq_xa1 1
alter rq_xa2 1
alter rq_xa3 1
alter rq_xa4 1
alter rq_xa5 1
alter rq_xa6 1
alter rq_xa7 1
alter rq_xa8 1
alter rq_xa9 1
alter rq_xa10 1
alter rq_xa11 1
alter rq_xa12 1
alter rq_xa13 1
alter rq_xa14 1
alter rq_xa15 1
alter rq_xb1 1
alter rq_xb2 1
alter rq_xb3 1
alter rq_xb4 1
alter rq_xb5 1
alter rq_xb6 1
alter rq_xb7 1
alter rq_xb8 1
alter rq_xb9 1
alter rq_xb10 1
alter rq_xb11 1
alter rq_xb12 1
alter rq_xb13 1
alter rq_xb14 1
alter rq_xb15 1
alter rq_xc1 1
alter rq_xd1 1
alter rq_xah0 1
alter rq_xbh0 1
* clock and write enable low from the start
alter @vclk[pwl] = [ 0 0 1 0 ]
alter @vwe[pwl] = [ 0 0 1 0 ]
tran 10u 1000u 0 10u
meas tran flip_xa1 find v(q0sweep) when i(vq_xa1)=0 fall=last
meas tran flip_xa2 find v(q0sweep) when i(vq_xa2)=0 fall=last
meas tran flip_xa3 find v(q0sweep) when i(vq_xa3)=0 fall=last
meas tran flip_xa4 find v(q0sweep) when i(vq_xa4)=0 fall=last
meas tran flip_xa5 find v(q0sweep) when i(vq_xa5)=0 fall=last
meas tran flip_xa6 find v(q0sweep) when i(vq_xa6)=0 fall=last
meas tran flip_xa7 find v(q0sweep) when i(vq_xa7)=0 fall=last
meas tran flip_xa8 find v(q0sweep) when i(vq_xa8)=0 fall=last
meas tran flip_xa9 find v(q0sweep) when i(vq_xa9)=0 fall=last
meas tran flip_xa10 find v(q0sweep) when i(vq_xa10)=0 fall=last
meas tran flip_xa11 find v(q0sweep) when i(vq_xa11)=0 fall=last
meas tran flip_xa12 find v(q0sweep) when i(vq_xa12)=0 fall=last
meas tran flip_xa13 find v(q0sweep) when i(vq_xa13)=0 fall=last
meas tran flip_xa14 find v(q0sweep) when i(vq_xa14)=0 fall=last
meas tran flip_xa15 find v(q0sweep) when i(vq_xa15)=0 fall=last
meas tran flip_xb1 find v(q1sweep) when i(vq_xb1)=0 rise=last
meas tran flip_xb2 find v(q1sweep) when i(vq_xb2)=0 rise=last
meas tran flip_xb3 find v(q1sweep) when i(vq_xb3)=0 rise=last
meas tran flip_xb4 find v(q1sweep) when i(vq_xb4)=0 rise=last
meas tran flip_xb5 find v(q1sweep) when i(vq_xb5)=0 rise=last
meas tran flip_xb6 find v(q1sweep) when i(vq_xb6)=0 rise=last
meas tran flip_xb7 find v(q1sweep) when i(vq_xb7)=0 rise=last
meas tran flip_xb8 find v(q1sweep) when i(vq_xb8)=0 rise=last
meas tran flip_xb9 find v(q1sweep) when i(vq_xb9)=0 rise=last
meas tran flip_xb10 find v(q1sweep) when i(vq_xb10)=0 rise=last
meas tran flip_xb11 find v(q1sweep) when i(vq_xb11)=0 rise=last
meas tran flip_xb12 find v(q1sweep) when i(vq_xb12)=0 rise=last
meas tran flip_xb13 find v(q1sweep) when i(vq_xb13)=0 rise=last
meas tran flip_xb14 find v(q1sweep) when i(vq_xb14)=0 rise=last
meas tran flip_xb15 find v(q1sweep) when i(vq_xb15)=0 rise=last
meas tran flip_xc1 find v(q0sweep) when i(vq_xc1)=0 fall=last
meas tran flip_xd1 find v(q1sweep) when i(vq_xd1)=0 rise=last
meas tran flip_xah0 find v(q0sweep) when i(vq_xah0)=0 fall=last
meas tran flip_xbh0 find v(q1sweep) when i(vq_xbh0)=0 rise=last
let q_margin = (flip_xa1 - tran1.peak_xa1)
let q_margin = (q_margin + (flip_xa2 - tran1.peak_xa2) - abs(q_margin - (flip_xa2 - tran1.peak_xa2)))/2
let q_margin = (q_margin + (flip_xa3 - tran1.peak_xa3) - abs(q_margin - (flip_xa3 - tran1.peak_xa3)))/2
let q_margin = (q_margin + (flip_xa4 - tran1.peak_xa4) - abs(q_margin - (flip_xa4 - tran1.peak_xa4)))/2
let q_margin = (q_margin + (flip_xa5 - tran1.peak_xa5) - abs(q_margin - (flip_xa5 - tran1.peak_xa5)))/2
let q_margin = (q_margin + (flip_xa6 - tran1.peak_xa6) - abs(q_margin - (flip_xa6 - tran1.peak_xa6)))/2
let q_margin = (q_margin + (flip_xa7 - tran1.peak_xa7) - abs(q_margin - (flip_xa7 - tran1.peak_xa7)))/2
let q_margin = (q_margin + (flip_xa8 - tran1.peak_xa8) - abs(q_margin - (flip_xa8 - tran1.peak_xa8)))/2
let q_margin = (q_margin + (flip_xa9 - tran1.peak_xa9) - abs(q_margin - (flip_xa9 - tran1.peak_xa9)))/2
let q_margin = (q_margin + (flip_xa10 - tran1.peak_xa10) - abs(q_margin - (flip_xa10 - tran1.peak_xa10)))/2
let q_margin = (q_margin + (flip_xa11 - tran1.peak_xa11) - abs(q_margin - (flip_xa11 - tran1.peak_xa11)))/2
let q_margin = (q_margin + (flip_xa12 - tran1.peak_xa12) - abs(q_margin - (flip_xa12 - tran1.peak_xa12)))/2
let q_margin = (q_margin + (flip_xa13 - tran1.peak_xa13) - abs(q_margin - (flip_xa13 - tran1.peak_xa13)))/2
let q_margin = (q_margin + (flip_xa14 - tran1.peak_xa14) - abs(q_margin - (flip_xa14 - tran1.peak_xa14)))/2
let q_margin = (q_margin + (flip_xa15 - tran1.peak_xa15) - abs(q_margin - (flip_xa15 - tran1.peak_xa15)))/2
let q_margin = (q_margin + (tran1.peak_xb1 - flip_xb1) - abs(q_margin - (tran1.peak_xb1 - flip_xb1)))/2
let q_margin = (q_margin + (tran1.peak_xb2 - flip_xb2) - abs(q_margin - (tran1.peak_xb2 - flip_xb2)))/2
let q_margin = (q_margin + (tran1.peak_xb3 - flip_xb3) - abs(q_margin - (tran1.peak_xb3 - flip_xb3)))/2
let q_margin = (q_margin + (tran1.peak_xb4 - flip_xb4) - abs(q_margin - (tran1.peak_xb4 - flip_xb4)))/2
let q_margin = (q_margin + (tran1.peak_xb5 - flip_xb5) - abs(q_margin - (tran1.peak_xb5 - flip_xb5)))/2
let q_margin = (q_margin + (tran1.peak_xb6 - flip_xb6) - abs(q_margin - (tran1.peak_xb6 - flip_xb6)))/2
let q_margin = (q_margin + (tran1.peak_xb7 - flip_xb7) - abs(q_margin - (tran1.peak_xb7 - flip_xb7)))/2
let q_margin = (q_margin + (tran1.peak_xb8 - flip_xb8) - abs(q_margin - (tran1.peak_xb8 - flip_xb8)))/2
let q_margin = (q_margin + (tran1.peak_xb9 - flip_xb9) - abs(q_margin - (tran1.peak_xb9 - flip_xb9)))/2
let q_margin = (q_margin + (tran1.peak_xb10 - flip_xb10) - abs(q_margin - (tran1.peak_xb10 - flip_xb10)))/2
let q_margin = (q_margin + (tran1.peak_xb11 - flip_xb11) - abs(q_margin - (tran1.peak_xb11 - flip_xb11)))/2
let q_margin = (q_margin + (tran1.peak_xb12 - flip_xb12) - abs(q_margin - (tran1.peak_xb12 - flip_xb12)))/2
let q_margin = (q_margin + (tran1.peak_xb13 - flip_xb13) - abs(q_margin - (tran1.peak_xb13 - flip_xb13)))/2
let q_margin = (q_margin + (tran1.peak_xb14 - flip_xb14) - abs(q_margin - (tran1.peak_xb14 - flip_xb14)))/2
let q_margin = (q_margin + (tran1.peak_xb15 - flip_xb15) - abs(q_margin - (tran1.peak_xb15 - flip_xb15)))/2
let q_margin = (q_margin + (flip_xc1 - tran1.peak_xc1) - abs(q_margin - (flip_xc1 - tran1.peak_xc1)))/2
let q_margin = (q_margin + (tran1.peak_xd1 - flip_xd1) - abs(q_margin - (tran1.peak_xd1 - flip_xd1)))/2
let half_margin = (flip_xah0 - tran1.peak_xah0)
let half_margin = (half_margin + (tran1.peak_xbh0 - flip_xbh0) - abs(half_margin - (tran1.peak_xbh0 - flip_xbh0)))/2
let neighbour_q_margin_mv = 1000*q_margin
let half_select_q_margin_mv = 1000*half_margin
print neighbour_q_margin_mv half_select_q_margin_mv
rusage time
.endc
.end
