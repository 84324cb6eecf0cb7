* ilistor assist code across a hold: first write of 1 after HOLD, new code against static codes

* solver settings of the whole-macro decks, for the same regenerating cells
.include ../spice/ilistor_solver.inc

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock, HOLD and the write inputs
* HOLD is high from the start and falls in the low phase 5 ns before the
* first edge, which writes 1 into row 0 of column 0 (A = 0, D0 = 1).
vclk clk_in 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
xbclk clk clk_in vdrv 0 sg13g2_buf_1
vhold hold_in 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
xbhold hold hold_in vdrv 0 sg13g2_buf_1
vwe we_in 0 {vdd}
xbwe we we_in vdrv 0 sg13g2_buf_1
vd0 d0_in 0 {vdd}
xbd0 d0 d0_in vdrv 0 sg13g2_buf_1
xtie_hi hi vdrv 0 sg13g2_tiehi
xtie_lo lo vdrv 0 sg13g2_tielo

* assist codes, one column set each
* Sets a and d change the code 5 ns before HOLD falls. Sets b, c and e hold
* their code from the start, so their rails give the static peaks.
* set a: code 1 until 10 ns, then code 2 while HOLD is high
vassist0_a assist0_a_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xbassist0_a assist0_a assist0_a_in vdrv 0 sg13g2_buf_1
vassist1_a assist1_a_in 0 pwl(0 0 10n 0 10.1n {vdd})
xbassist1_a assist1_a assist1_a_in vdrv 0 sg13g2_buf_1
* set b: code 2 from the start
vassist0_b assist0_b_in 0 0
xbassist0_b assist0_b assist0_b_in vdrv 0 sg13g2_buf_1
vassist1_b assist1_b_in 0 {vdd}
xbassist1_b assist1_b assist1_b_in vdrv 0 sg13g2_buf_1
* set c: code 3 from the start, the deepest droop
vassist0_c assist0_c_in 0 {vdd}
xbassist0_c assist0_c assist0_c_in vdrv 0 sg13g2_buf_1
vassist1_c assist1_c_in 0 {vdd}
xbassist1_c assist1_c assist1_c_in vdrv 0 sg13g2_buf_1
* set d: code 2 until 10 ns, then code 1 while HOLD is high
vassist0_d assist0_d_in 0 pwl(0 0 10n 0 10.1n {vdd})
xbassist0_d assist0_d assist0_d_in vdrv 0 sg13g2_buf_1
vassist1_d assist1_d_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xbassist1_d assist1_d assist1_d_in vdrv 0 sg13g2_buf_1
* set e: code 1 from the start
vassist0_e assist0_e_in 0 {vdd}
xbassist0_e assist0_e assist0_e_in vdrv 0 sg13g2_buf_1
vassist1_e assist1_e_in 0 0
xbassist1_e assist1_e assist1_e_in vdrv 0 sg13g2_buf_1

* column set a
xctrl_a clk hold lo lo lo lo lo lo d0 lo lo lo lo lo lo lo we assist0_a assist1_a lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ wcol_a clkg_a ar1_a ar2_a ar3_a ar4_a arb1_a arb2_a arb3_a arb4_a wef_a sel0_a sel0b_a sel1_a sel1b_a wsel0_a wsel0b_a wsel1_a wsel1b_a
+ din0_a din1_a din2_a din3_a din4_a din5_a din6_a din7_a as0_a as1_a asb0_a asb1_a vdd 0 control
xpulse_a clkg_a wef_a preb_a wlen_a wcol_a lat_a vdd 0 pulse_gen
xbwl_a wl0_a wlen_a vdd 0 sg13g2_buf_4
xbwlb_a wlb0_a wlen_a wef_a vdd 0 sg13g2_nand2_2
xcol_a wl0_a lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0_a hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb_a wsel0_a wsel0b_a wsel1_a wsel1b_a din0_a sel0_a sel0b_a sel1_a sel1b_a as0_a as1_a asb0_a asb1_a sn_a so_a vdd 0 slice

* column set b
xctrl_b clk hold lo lo lo lo lo lo d0 lo lo lo lo lo lo lo we assist0_b assist1_b lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ wcol_b clkg_b ar1_b ar2_b ar3_b ar4_b arb1_b arb2_b arb3_b arb4_b wef_b sel0_b sel0b_b sel1_b sel1b_b wsel0_b wsel0b_b wsel1_b wsel1b_b
+ din0_b din1_b din2_b din3_b din4_b din5_b din6_b din7_b as0_b as1_b asb0_b asb1_b vdd 0 control
xpulse_b clkg_b wef_b preb_b wlen_b wcol_b lat_b vdd 0 pulse_gen
xbwl_b wl0_b wlen_b vdd 0 sg13g2_buf_4
xbwlb_b wlb0_b wlen_b wef_b vdd 0 sg13g2_nand2_2
xcol_b wl0_b lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0_b hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb_b wsel0_b wsel0b_b wsel1_b wsel1b_b din0_b sel0_b sel0b_b sel1_b sel1b_b as0_b as1_b asb0_b asb1_b sn_b so_b vdd 0 slice

* column set c
xctrl_c clk hold lo lo lo lo lo lo d0 lo lo lo lo lo lo lo we assist0_c assist1_c lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ wcol_c clkg_c ar1_c ar2_c ar3_c ar4_c arb1_c arb2_c arb3_c arb4_c wef_c sel0_c sel0b_c sel1_c sel1b_c wsel0_c wsel0b_c wsel1_c wsel1b_c
+ din0_c din1_c din2_c din3_c din4_c din5_c din6_c din7_c as0_c as1_c asb0_c asb1_c vdd 0 control
xpulse_c clkg_c wef_c preb_c wlen_c wcol_c lat_c vdd 0 pulse_gen
xbwl_c wl0_c wlen_c vdd 0 sg13g2_buf_4
xbwlb_c wlb0_c wlen_c wef_c vdd 0 sg13g2_nand2_2
xcol_c wl0_c lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0_c hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb_c wsel0_c wsel0b_c wsel1_c wsel1b_c din0_c sel0_c sel0b_c sel1_c sel1b_c as0_c as1_c asb0_c asb1_c sn_c so_c vdd 0 slice

* column set d
xctrl_d clk hold lo lo lo lo lo lo d0 lo lo lo lo lo lo lo we assist0_d assist1_d lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ wcol_d clkg_d ar1_d ar2_d ar3_d ar4_d arb1_d arb2_d arb3_d arb4_d wef_d sel0_d sel0b_d sel1_d sel1b_d wsel0_d wsel0b_d wsel1_d wsel1b_d
+ din0_d din1_d din2_d din3_d din4_d din5_d din6_d din7_d as0_d as1_d asb0_d asb1_d vdd 0 control
xpulse_d clkg_d wef_d preb_d wlen_d wcol_d lat_d vdd 0 pulse_gen
xbwl_d wl0_d wlen_d vdd 0 sg13g2_buf_4
xbwlb_d wlb0_d wlen_d wef_d vdd 0 sg13g2_nand2_2
xcol_d wl0_d lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0_d hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb_d wsel0_d wsel0b_d wsel1_d wsel1b_d din0_d sel0_d sel0b_d sel1_d sel1b_d as0_d as1_d asb0_d asb1_d sn_d so_d vdd 0 slice

* column set e
xctrl_e clk hold lo lo lo lo lo lo d0 lo lo lo lo lo lo lo we assist0_e assist1_e lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ wcol_e clkg_e ar1_e ar2_e ar3_e ar4_e arb1_e arb2_e arb3_e arb4_e wef_e sel0_e sel0b_e sel1_e sel1b_e wsel0_e wsel0b_e wsel1_e wsel1b_e
+ din0_e din1_e din2_e din3_e din4_e din5_e din6_e din7_e as0_e as1_e asb0_e asb1_e vdd 0 control
xpulse_e clkg_e wef_e preb_e wlen_e wcol_e lat_e vdd 0 pulse_gen
xbwl_e wl0_e wlen_e vdd 0 sg13g2_buf_4
xbwlb_e wlb0_e wlen_e wef_e vdd 0 sg13g2_nand2_2
xcol_e wl0_e lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wlb0_e hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi preb_e wsel0_e wsel0b_e wsel1_e wsel1b_e din0_e sel0_e sel0b_e sel1_e sel1b_e as0_e as1_e asb0_e asb1_e sn_e so_e vdd 0 slice

* loads
* Row 0's word lines and the lines across 16 columns, with 15 more columns'
* assist legs lumped into one device per line of the same gate area.
xcwl0_a wl0_a 0 cparasitic c=16f
xcwlb0_a wlb0_a 0 cparasitic c=16f
xcpreb_a preb_a 0 cparasitic c=16f
xclat_a lat_a 0 cparasitic c=22f
xcwsel0_a wsel0_a 0 cparasitic c=16f
xcwsel0b_a wsel0b_a 0 cparasitic c=16f
xcsel0_a sel0_a 0 cparasitic c=16f
xcsel0b_a sel0b_a 0 cparasitic c=16f
xlas1_a vdd as1_a vdd vdd sg13_lv_pmos w=4.50u l=2.00u ng=15
xlas0_a vdd as0_a vdd vdd sg13_lv_pmos w=2.25u l=2.00u ng=15
xlasb1_a 0 asb1_a 0 0 sg13_lv_nmos w=2.25u l=2.00u ng=15
xlasb0_a 0 asb0_a 0 0 sg13_lv_nmos w=2.25u l=4.00u ng=15
xcwl0_b wl0_b 0 cparasitic c=16f
xcwlb0_b wlb0_b 0 cparasitic c=16f
xcpreb_b preb_b 0 cparasitic c=16f
xclat_b lat_b 0 cparasitic c=22f
xcwsel0_b wsel0_b 0 cparasitic c=16f
xcwsel0b_b wsel0b_b 0 cparasitic c=16f
xcsel0_b sel0_b 0 cparasitic c=16f
xcsel0b_b sel0b_b 0 cparasitic c=16f
xlas1_b vdd as1_b vdd vdd sg13_lv_pmos w=4.50u l=2.00u ng=15
xlas0_b vdd as0_b vdd vdd sg13_lv_pmos w=2.25u l=2.00u ng=15
xlasb1_b 0 asb1_b 0 0 sg13_lv_nmos w=2.25u l=2.00u ng=15
xlasb0_b 0 asb0_b 0 0 sg13_lv_nmos w=2.25u l=4.00u ng=15
xcwl0_c wl0_c 0 cparasitic c=16f
xcwlb0_c wlb0_c 0 cparasitic c=16f
xcpreb_c preb_c 0 cparasitic c=16f
xclat_c lat_c 0 cparasitic c=22f
xcwsel0_c wsel0_c 0 cparasitic c=16f
xcwsel0b_c wsel0b_c 0 cparasitic c=16f
xcsel0_c sel0_c 0 cparasitic c=16f
xcsel0b_c sel0b_c 0 cparasitic c=16f
xlas1_c vdd as1_c vdd vdd sg13_lv_pmos w=4.50u l=2.00u ng=15
xlas0_c vdd as0_c vdd vdd sg13_lv_pmos w=2.25u l=2.00u ng=15
xlasb1_c 0 asb1_c 0 0 sg13_lv_nmos w=2.25u l=2.00u ng=15
xlasb0_c 0 asb0_c 0 0 sg13_lv_nmos w=2.25u l=4.00u ng=15
xcwl0_d wl0_d 0 cparasitic c=16f
xcwlb0_d wlb0_d 0 cparasitic c=16f
xcpreb_d preb_d 0 cparasitic c=16f
xclat_d lat_d 0 cparasitic c=22f
xcwsel0_d wsel0_d 0 cparasitic c=16f
xcwsel0b_d wsel0b_d 0 cparasitic c=16f
xcsel0_d sel0_d 0 cparasitic c=16f
xcsel0b_d sel0b_d 0 cparasitic c=16f
xlas1_d vdd as1_d vdd vdd sg13_lv_pmos w=4.50u l=2.00u ng=15
xlas0_d vdd as0_d vdd vdd sg13_lv_pmos w=2.25u l=2.00u ng=15
xlasb1_d 0 asb1_d 0 0 sg13_lv_nmos w=2.25u l=2.00u ng=15
xlasb0_d 0 asb0_d 0 0 sg13_lv_nmos w=2.25u l=4.00u ng=15
xcwl0_e wl0_e 0 cparasitic c=16f
xcwlb0_e wlb0_e 0 cparasitic c=16f
xcpreb_e preb_e 0 cparasitic c=16f
xclat_e lat_e 0 cparasitic c=22f
xcwsel0_e wsel0_e 0 cparasitic c=16f
xcwsel0b_e wsel0b_e 0 cparasitic c=16f
xcsel0_e sel0_e 0 cparasitic c=16f
xcsel0b_e sel0b_e 0 cparasitic c=16f
xlas1_e vdd as1_e vdd vdd sg13_lv_pmos w=4.50u l=2.00u ng=15
xlas0_e vdd as0_e vdd vdd sg13_lv_pmos w=2.25u l=2.00u ng=15
xlasb1_e 0 asb1_e 0 0 sg13_lv_nmos w=2.25u l=2.00u ng=15
xlasb0_e 0 asb0_e 0 0 sg13_lv_nmos w=2.25u l=4.00u ng=15
* start state, every cell of each column at 0
.ic v(xcol_a.xc0.q)=0
.ic v(xcol_a.xc1.q)=0
.ic v(xcol_a.xc2.q)=0
.ic v(xcol_a.xc3.q)=0
.ic v(xcol_a.xc4.q)=0
.ic v(xcol_a.xc5.q)=0
.ic v(xcol_a.xc6.q)=0
.ic v(xcol_a.xc7.q)=0
.ic v(xcol_a.xc8.q)=0
.ic v(xcol_a.xc9.q)=0
.ic v(xcol_a.xc10.q)=0
.ic v(xcol_a.xc11.q)=0
.ic v(xcol_a.xc12.q)=0
.ic v(xcol_a.xc13.q)=0
.ic v(xcol_a.xc14.q)=0
.ic v(xcol_a.xc15.q)=0
.ic v(xcol_b.xc0.q)=0
.ic v(xcol_b.xc1.q)=0
.ic v(xcol_b.xc2.q)=0
.ic v(xcol_b.xc3.q)=0
.ic v(xcol_b.xc4.q)=0
.ic v(xcol_b.xc5.q)=0
.ic v(xcol_b.xc6.q)=0
.ic v(xcol_b.xc7.q)=0
.ic v(xcol_b.xc8.q)=0
.ic v(xcol_b.xc9.q)=0
.ic v(xcol_b.xc10.q)=0
.ic v(xcol_b.xc11.q)=0
.ic v(xcol_b.xc12.q)=0
.ic v(xcol_b.xc13.q)=0
.ic v(xcol_b.xc14.q)=0
.ic v(xcol_b.xc15.q)=0
.ic v(xcol_c.xc0.q)=0
.ic v(xcol_c.xc1.q)=0
.ic v(xcol_c.xc2.q)=0
.ic v(xcol_c.xc3.q)=0
.ic v(xcol_c.xc4.q)=0
.ic v(xcol_c.xc5.q)=0
.ic v(xcol_c.xc6.q)=0
.ic v(xcol_c.xc7.q)=0
.ic v(xcol_c.xc8.q)=0
.ic v(xcol_c.xc9.q)=0
.ic v(xcol_c.xc10.q)=0
.ic v(xcol_c.xc11.q)=0
.ic v(xcol_c.xc12.q)=0
.ic v(xcol_c.xc13.q)=0
.ic v(xcol_c.xc14.q)=0
.ic v(xcol_c.xc15.q)=0
.ic v(xcol_d.xc0.q)=0
.ic v(xcol_d.xc1.q)=0
.ic v(xcol_d.xc2.q)=0
.ic v(xcol_d.xc3.q)=0
.ic v(xcol_d.xc4.q)=0
.ic v(xcol_d.xc5.q)=0
.ic v(xcol_d.xc6.q)=0
.ic v(xcol_d.xc7.q)=0
.ic v(xcol_d.xc8.q)=0
.ic v(xcol_d.xc9.q)=0
.ic v(xcol_d.xc10.q)=0
.ic v(xcol_d.xc11.q)=0
.ic v(xcol_d.xc12.q)=0
.ic v(xcol_d.xc13.q)=0
.ic v(xcol_d.xc14.q)=0
.ic v(xcol_d.xc15.q)=0
.ic v(xcol_e.xc0.q)=0
.ic v(xcol_e.xc1.q)=0
.ic v(xcol_e.xc2.q)=0
.ic v(xcol_e.xc3.q)=0
.ic v(xcol_e.xc4.q)=0
.ic v(xcol_e.xc5.q)=0
.ic v(xcol_e.xc6.q)=0
.ic v(xcol_e.xc7.q)=0
.ic v(xcol_e.xc8.q)=0
.ic v(xcol_e.xc9.q)=0
.ic v(xcol_e.xc10.q)=0
.ic v(xcol_e.xc11.q)=0
.ic v(xcol_e.xc12.q)=0
.ic v(xcol_e.xc13.q)=0
.ic v(xcol_e.xc14.q)=0
.ic v(xcol_e.xc15.q)=0
.save v(as0_a) v(as1_a) v(asb0_a) v(asb1_a) v(as0_d) v(as1_d) v(asb0_d) v(asb1_d)
.save v(xcol_a.vgnd) v(xcol_a.xc0.q) v(xcol_a.xc1.q) v(xcol_a.xc2.q) v(xcol_a.xc3.q) v(xcol_a.xc4.q) v(xcol_a.xc5.q) v(xcol_a.xc6.q)
.save v(xcol_a.xc7.q) v(xcol_a.xc8.q) v(xcol_a.xc9.q) v(xcol_a.xc10.q) v(xcol_a.xc11.q) v(xcol_a.xc12.q) v(xcol_a.xc13.q) v(xcol_a.xc14.q)
.save v(xcol_a.xc15.q) v(xcol_b.vgnd) v(xcol_b.xc0.q) v(xcol_b.xc1.q) v(xcol_b.xc2.q) v(xcol_b.xc3.q) v(xcol_b.xc4.q) v(xcol_b.xc5.q)
.save v(xcol_b.xc6.q) v(xcol_b.xc7.q) v(xcol_b.xc8.q) v(xcol_b.xc9.q) v(xcol_b.xc10.q) v(xcol_b.xc11.q) v(xcol_b.xc12.q) v(xcol_b.xc13.q)
.save v(xcol_b.xc14.q) v(xcol_b.xc15.q) v(xcol_c.vgnd) v(xcol_c.xc0.q) v(xcol_c.xc1.q) v(xcol_c.xc2.q) v(xcol_c.xc3.q) v(xcol_c.xc4.q)
.save v(xcol_c.xc5.q) v(xcol_c.xc6.q) v(xcol_c.xc7.q) v(xcol_c.xc8.q) v(xcol_c.xc9.q) v(xcol_c.xc10.q) v(xcol_c.xc11.q) v(xcol_c.xc12.q)
.save v(xcol_c.xc13.q) v(xcol_c.xc14.q) v(xcol_c.xc15.q) v(xcol_d.vgnd) v(xcol_d.xc0.q) v(xcol_d.xc1.q) v(xcol_d.xc2.q) v(xcol_d.xc3.q)
.save v(xcol_d.xc4.q) v(xcol_d.xc5.q) v(xcol_d.xc6.q) v(xcol_d.xc7.q) v(xcol_d.xc8.q) v(xcol_d.xc9.q) v(xcol_d.xc10.q) v(xcol_d.xc11.q)
.save v(xcol_d.xc12.q) v(xcol_d.xc13.q) v(xcol_d.xc14.q) v(xcol_d.xc15.q) v(xcol_e.vgnd) v(xcol_e.xc0.q) v(xcol_e.xc1.q) v(xcol_e.xc2.q)
.save v(xcol_e.xc3.q) v(xcol_e.xc4.q) v(xcol_e.xc5.q) v(xcol_e.xc6.q) v(xcol_e.xc7.q) v(xcol_e.xc8.q) v(xcol_e.xc9.q) v(xcol_e.xc10.q)
.save v(xcol_e.xc11.q) v(xcol_e.xc12.q) v(xcol_e.xc13.q) v(xcol_e.xc14.q) v(xcol_e.xc15.q)
.tran 0.1n 60n 0 0.5n

* column rail peaks over the write
.meas tran vgnd_peak_a max v(xcol_a.vgnd) from=20n to=45n
.meas tran vgnd_peak_b max v(xcol_b.vgnd) from=20n to=45n
.meas tran vgnd_peak_c max v(xcol_c.vgnd) from=20n to=45n
.meas tran vgnd_peak_d max v(xcol_d.vgnd) from=20n to=45n
.meas tran vgnd_peak_e max v(xcol_e.vgnd) from=20n to=45n
* written cell and its 15 neighbours at the end
.meas tran q0_a find v(xcol_a.xc0.q) at=58n
.meas tran q1_a find v(xcol_a.xc1.q) at=58n
.meas tran q2_a find v(xcol_a.xc2.q) at=58n
.meas tran q3_a find v(xcol_a.xc3.q) at=58n
.meas tran q4_a find v(xcol_a.xc4.q) at=58n
.meas tran q5_a find v(xcol_a.xc5.q) at=58n
.meas tran q6_a find v(xcol_a.xc6.q) at=58n
.meas tran q7_a find v(xcol_a.xc7.q) at=58n
.meas tran q8_a find v(xcol_a.xc8.q) at=58n
.meas tran q9_a find v(xcol_a.xc9.q) at=58n
.meas tran q10_a find v(xcol_a.xc10.q) at=58n
.meas tran q11_a find v(xcol_a.xc11.q) at=58n
.meas tran q12_a find v(xcol_a.xc12.q) at=58n
.meas tran q13_a find v(xcol_a.xc13.q) at=58n
.meas tran q14_a find v(xcol_a.xc14.q) at=58n
.meas tran q15_a find v(xcol_a.xc15.q) at=58n
.meas tran q0_b find v(xcol_b.xc0.q) at=58n
.meas tran q1_b find v(xcol_b.xc1.q) at=58n
.meas tran q2_b find v(xcol_b.xc2.q) at=58n
.meas tran q3_b find v(xcol_b.xc3.q) at=58n
.meas tran q4_b find v(xcol_b.xc4.q) at=58n
.meas tran q5_b find v(xcol_b.xc5.q) at=58n
.meas tran q6_b find v(xcol_b.xc6.q) at=58n
.meas tran q7_b find v(xcol_b.xc7.q) at=58n
.meas tran q8_b find v(xcol_b.xc8.q) at=58n
.meas tran q9_b find v(xcol_b.xc9.q) at=58n
.meas tran q10_b find v(xcol_b.xc10.q) at=58n
.meas tran q11_b find v(xcol_b.xc11.q) at=58n
.meas tran q12_b find v(xcol_b.xc12.q) at=58n
.meas tran q13_b find v(xcol_b.xc13.q) at=58n
.meas tran q14_b find v(xcol_b.xc14.q) at=58n
.meas tran q15_b find v(xcol_b.xc15.q) at=58n
.meas tran q0_c find v(xcol_c.xc0.q) at=58n
.meas tran q1_c find v(xcol_c.xc1.q) at=58n
.meas tran q2_c find v(xcol_c.xc2.q) at=58n
.meas tran q3_c find v(xcol_c.xc3.q) at=58n
.meas tran q4_c find v(xcol_c.xc4.q) at=58n
.meas tran q5_c find v(xcol_c.xc5.q) at=58n
.meas tran q6_c find v(xcol_c.xc6.q) at=58n
.meas tran q7_c find v(xcol_c.xc7.q) at=58n
.meas tran q8_c find v(xcol_c.xc8.q) at=58n
.meas tran q9_c find v(xcol_c.xc9.q) at=58n
.meas tran q10_c find v(xcol_c.xc10.q) at=58n
.meas tran q11_c find v(xcol_c.xc11.q) at=58n
.meas tran q12_c find v(xcol_c.xc12.q) at=58n
.meas tran q13_c find v(xcol_c.xc13.q) at=58n
.meas tran q14_c find v(xcol_c.xc14.q) at=58n
.meas tran q15_c find v(xcol_c.xc15.q) at=58n
.meas tran q0_d find v(xcol_d.xc0.q) at=58n
.meas tran q1_d find v(xcol_d.xc1.q) at=58n
.meas tran q2_d find v(xcol_d.xc2.q) at=58n
.meas tran q3_d find v(xcol_d.xc3.q) at=58n
.meas tran q4_d find v(xcol_d.xc4.q) at=58n
.meas tran q5_d find v(xcol_d.xc5.q) at=58n
.meas tran q6_d find v(xcol_d.xc6.q) at=58n
.meas tran q7_d find v(xcol_d.xc7.q) at=58n
.meas tran q8_d find v(xcol_d.xc8.q) at=58n
.meas tran q9_d find v(xcol_d.xc9.q) at=58n
.meas tran q10_d find v(xcol_d.xc10.q) at=58n
.meas tran q11_d find v(xcol_d.xc11.q) at=58n
.meas tran q12_d find v(xcol_d.xc12.q) at=58n
.meas tran q13_d find v(xcol_d.xc13.q) at=58n
.meas tran q14_d find v(xcol_d.xc14.q) at=58n
.meas tran q15_d find v(xcol_d.xc15.q) at=58n
.meas tran q0_e find v(xcol_e.xc0.q) at=58n
.meas tran q1_e find v(xcol_e.xc1.q) at=58n
.meas tran q2_e find v(xcol_e.xc2.q) at=58n
.meas tran q3_e find v(xcol_e.xc3.q) at=58n
.meas tran q4_e find v(xcol_e.xc4.q) at=58n
.meas tran q5_e find v(xcol_e.xc5.q) at=58n
.meas tran q6_e find v(xcol_e.xc6.q) at=58n
.meas tran q7_e find v(xcol_e.xc7.q) at=58n
.meas tran q8_e find v(xcol_e.xc8.q) at=58n
.meas tran q9_e find v(xcol_e.xc9.q) at=58n
.meas tran q10_e find v(xcol_e.xc10.q) at=58n
.meas tran q11_e find v(xcol_e.xc11.q) at=58n
.meas tran q12_e find v(xcol_e.xc12.q) at=58n
.meas tran q13_e find v(xcol_e.xc13.q) at=58n
.meas tran q14_e find v(xcol_e.xc14.q) at=58n
.meas tran q15_e find v(xcol_e.xc15.q) at=58n
* assist lines of the changed sets at the first edge, already at the new code
.meas tran as0_a find v(as0_a) at=20n
.meas tran as1_a find v(as1_a) at=20n
.meas tran asb0_a find v(asb0_a) at=20n
.meas tran asb1_a find v(asb1_a) at=20n
.meas tran as0_d find v(as0_d) at=20n
.meas tran as1_d find v(as1_d) at=20n
.meas tran asb0_d find v(asb0_d) at=20n
.meas tran asb1_d find v(asb1_d) at=20n

* figures
* A window outside the run reads 0 without an error, so a static droop under
* 50 mV counts as an error too.
.meas tran assist_hold_errors param='(q0_a < vdd/2) + (q1_a > vdd/2) + (q2_a > vdd/2) + (q3_a > vdd/2) + (q4_a > vdd/2) + (q5_a > vdd/2) + (q6_a > vdd/2) + (q7_a > vdd/2) + (q8_a > vdd/2) + (q9_a > vdd/2) + (q10_a > vdd/2) + (q11_a > vdd/2) + (q12_a > vdd/2) + (q13_a > vdd/2) + (q14_a > vdd/2) + (q15_a > vdd/2) + (q0_b < vdd/2) + (q1_b > vdd/2) + (q2_b > vdd/2) + (q3_b > vdd/2) + (q4_b > vdd/2) + (q5_b > vdd/2) + (q6_b > vdd/2) + (q7_b > vdd/2) + (q8_b > vdd/2) + (q9_b > vdd/2) + (q10_b > vdd/2) + (q11_b > vdd/2) + (q12_b > vdd/2) + (q13_b > vdd/2) + (q14_b > vdd/2) + (q15_b > vdd/2) + (q0_c < vdd/2) + (q1_c > vdd/2) + (q2_c > vdd/2) + (q3_c > vdd/2) + (q4_c > vdd/2) + (q5_c > vdd/2) + (q6_c > vdd/2) + (q7_c > vdd/2) + (q8_c > vdd/2) + (q9_c > vdd/2) + (q10_c > vdd/2) + (q11_c > vdd/2) + (q12_c > vdd/2) + (q13_c > vdd/2) + (q14_c > vdd/2) + (q15_c > vdd/2) + (q0_d < vdd/2) + (q1_d > vdd/2) + (q2_d > vdd/2) + (q3_d > vdd/2) + (q4_d > vdd/2) + (q5_d > vdd/2) + (q6_d > vdd/2) + (q7_d > vdd/2) + (q8_d > vdd/2) + (q9_d > vdd/2) + (q10_d > vdd/2) + (q11_d > vdd/2) + (q12_d > vdd/2) + (q13_d > vdd/2) + (q14_d > vdd/2) + (q15_d > vdd/2) + (q0_e < vdd/2) + (q1_e > vdd/2) + (q2_e > vdd/2) + (q3_e > vdd/2) + (q4_e > vdd/2) + (q5_e > vdd/2) + (q6_e > vdd/2) + (q7_e > vdd/2) + (q8_e > vdd/2) + (q9_e > vdd/2) + (q10_e > vdd/2) + (q11_e > vdd/2) + (q12_e > vdd/2) + (q13_e > vdd/2) + (q14_e > vdd/2) + (q15_e > vdd/2) + (vgnd_peak_b < 0.05) + (vgnd_peak_e < 0.05) + (as0_a > vdd/2) + (as1_a < vdd/2) + (asb0_a < vdd/2) + (asb1_a > vdd/2) + (as0_d < vdd/2) + (as1_d > vdd/2) + (asb0_d > vdd/2) + (asb1_d < vdd/2)'
.meas tran assist_excess_12_mv param='(vgnd_peak_a - vgnd_peak_b)*1e3'
.meas tran assist_excess_21_mv param='(vgnd_peak_d - vgnd_peak_e)*1e3'
* The larger size of the two is the figure, because a late code that lowered
* the peak is as wrong as one that raised it.
.meas tran assist_excess_mv param='max(abs(assist_excess_12_mv), abs(assist_excess_21_mv))'
.meas tran code3_excess_mv param='(vgnd_peak_c - vgnd_peak_b)*1e3'
.end
