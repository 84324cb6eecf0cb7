* ilistor word-line timing

* access timing
* HIGH sets the clock's high time and LAG delays the address and WEF further,
* for sweeps of either.
.param vdd=0.75 period=40n first=2n lag=0 edge=100p high={period/2}
.param t1={first} t2={first+period} a1={first+lag} a2={first+period+lag}

* supplies
* Each block has its own source, so that its energy and leakage are measured
* apart from the cells, loads and drivers.
vdd vdd 0 {vdd}
vpulse vdd_pulse 0 {vdd}
vdecode vdd_decode 0 {vdd}

* clock and write enable, a write and then a read
vclk clk_in 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+high} {vdd} {t1+high+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+high} {vdd} {t2+high+edge} 0)
vwe we_in 0 pwl(0 0 {a1} 0 {a1+edge} {vdd} {a2} {vdd} {a2+edge} 0)
xbclk clkg clk_in vdd 0 sg13g2_buf_1
* A kit delay buffer behind each address and WEF driver stands in for the
* control block's flops, so these inputs lag CLKG more at slow corners and low
* supply, as flop outputs do.
xbwe we_buf we_in vdd 0 sg13g2_buf_1
xdwe wef we_buf vdd 0 sg13g2_dlygate4sd1_1

* address 15, then row 0 for the write and row 15 for the read
vhigh addr_high 0 pwl(0 {vdd} {a1} {vdd} {a1+edge} 0 {a2} 0 {a2+edge} {vdd})
vlow addr_low 0 pwl(0 0 {a1} 0 {a1+edge} {vdd} {a2} {vdd} {a2+edge} 0)
xba1 ar1_buf addr_high vdd 0 sg13g2_buf_1
xda1 ar1 ar1_buf vdd 0 sg13g2_dlygate4sd1_1
xba2 ar2_buf addr_high vdd 0 sg13g2_buf_1
xda2 ar2 ar2_buf vdd 0 sg13g2_dlygate4sd1_1
xba3 ar3_buf addr_high vdd 0 sg13g2_buf_1
xda3 ar3 ar3_buf vdd 0 sg13g2_dlygate4sd1_1
xba4 ar4_buf addr_high vdd 0 sg13g2_buf_1
xda4 ar4 ar4_buf vdd 0 sg13g2_dlygate4sd1_1
xbb1 arb1_buf addr_low vdd 0 sg13g2_buf_1
xdb1 arb1 arb1_buf vdd 0 sg13g2_dlygate4sd1_1
xbb2 arb2_buf addr_low vdd 0 sg13g2_buf_1
xdb2 arb2 arb2_buf vdd 0 sg13g2_dlygate4sd1_1
xbb3 arb3_buf addr_low vdd 0 sg13g2_buf_1
xdb3 arb3 arb3_buf vdd 0 sg13g2_dlygate4sd1_1
xbb4 arb4_buf addr_low vdd 0 sg13g2_buf_1
xdb4 arb4 arb4_buf vdd 0 sg13g2_dlygate4sd1_1

* blocks
xpulse clkg wef preb wlen wcol lat vdd_pulse 0 pulse_gen
xdecode ar1 ar2 ar3 ar4 arb1 arb2 arb3 arb4 wlen wef wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd_decode 0 row_decoder

* cells on the measured rows
* BL and VVDD sit at VDD and VGND at VSS, which loads WL and WLB as in the array.
xc0_0 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_1 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_2 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_3 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_4 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_5 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_6 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_7 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_8 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_9 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_10 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_11 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_12 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_13 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_14 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc0_15 vdd wl0 wlb0 vdd 0 vdd 0 bitcell
xc15_0 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_1 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_2 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_3 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_4 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_5 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_6 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_7 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_8 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_9 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_10 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_11 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_12 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_13 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_14 vdd wl15 wlb15 vdd 0 vdd 0 bitcell
xc15_15 vdd wl15 wlb15 vdd 0 vdd 0 bitcell

* precharge gates
xpre0 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre1 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre2 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre3 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre4 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre5 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre6 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre7 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre8 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre9 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre10 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre11 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre12 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre13 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre14 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xpre15 vdd preb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xwpre preb 0 cparasitic c=16f

* column write gates
.subckt write_gate_load A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
.ends write_gate_load
xwcol0 wcol vdd 0 write_gate_load
xwcol1 wcol vdd 0 write_gate_load
xwcol2 wcol vdd 0 write_gate_load
xwcol3 wcol vdd 0 write_gate_load
xwwcol wcol 0 cparasitic c=16f

* pulsed latch clocks
.subckt latch_clock_load A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
.ends latch_clock_load
xlat0 lat vdd 0 latch_clock_load
xlat1 lat vdd 0 latch_clock_load
xlat2 lat vdd 0 latch_clock_load
xlat3 lat vdd 0 latch_clock_load
xlat4 lat vdd 0 latch_clock_load
xlat5 lat vdd 0 latch_clock_load
xlat6 lat vdd 0 latch_clock_load
xlat7 lat vdd 0 latch_clock_load
xwlat lat 0 cparasitic c=16f

.save v(clkg) v(preb) v(wlen) v(wcol) v(lat) i(vpulse) i(vdecode)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.save v(wlb0) v(wlb1) v(wlb2) v(wlb3) v(wlb4) v(wlb5) v(wlb6) v(wlb7) v(wlb8) v(wlb9) v(wlb10) v(wlb11) v(wlb12) v(wlb13) v(wlb14) v(wlb15)
.tran 0.2n {2*period}

* write edges, row 0
.meas tran clk_w when v(clkg)={vdd/2} rise=1
.meas tran wl_w_up when v(wl0)={vdd/2} rise=1
.meas tran wl_w_down when v(wl0)={vdd/2} fall=1
.meas tran wlb_w_down when v(wlb0)={vdd/2} fall=1
.meas tran wlb_w_up when v(wlb0)={vdd/2} rise=1
.meas tran pre_w_up when v(preb)={vdd/2} rise=1
.meas tran pre_w_down when v(preb)={vdd/2} fall=1
.meas tran wlen_w_up when v(wlen)={vdd/2} rise=1
.meas tran wcol_up when v(wcol)={vdd/2} rise=1
.meas tran wcol_down when v(wcol)={vdd/2} fall=1

* read edges, row 15
.meas tran clk_r when v(clkg)={vdd/2} rise=2
.meas tran wl_r_up when v(wl15)={vdd/2} rise=1 td={t2}
.meas tran wl_r_down when v(wl15)={vdd/2} fall=1 td={t2}
.meas tran pre_r_up when v(preb)={vdd/2} rise=2
.meas tran pre_r_down when v(preb)={vdd/2} fall=2
.meas tran wlen_r_down when v(wlen)={vdd/2} fall=2
.meas tran lat_up when v(lat)={vdd/2} rise=1 td={t2}
.meas tran lat_down when v(lat)={vdd/2} fall=1 td={t2}
.meas tran lat_peak_v max v(lat) from={t2} to={2*period}

* pulses in the wrong access
* WLB is asserted on writes only, so the read row's WLB stays high.
.meas tran lat_in_write max v(lat) from=0 to={t2}
.meas tran wcol_in_read max v(wcol) from={t2} to={2*period}
.meas tran wlb_in_read min v(wlb15) from={t2} to={2*period}
* A window outside the run reads 0 without an error, so each line's own
* pulse is measured the same way and a missing one counts as a stray pulse.
.meas tran wcol_in_write max v(wcol) from=0 to={t2}
.meas tran wlb_in_write min v(wlb0) from=0 to={t2}

* unselected rows
* A row counts as wrong if its WL rose or its WLB fell past VDD/2 while it was
* not addressed.
.meas tran wl0_max max v(wl0) from={t2} to={2*period}
.meas tran wlb0_min min v(wlb0) from={t2} to={2*period}
.meas tran wl1_max max v(wl1)
.meas tran wlb1_min min v(wlb1)
.meas tran wl2_max max v(wl2)
.meas tran wlb2_min min v(wlb2)
.meas tran wl3_max max v(wl3)
.meas tran wlb3_min min v(wlb3)
.meas tran wl4_max max v(wl4)
.meas tran wlb4_min min v(wlb4)
.meas tran wl5_max max v(wl5)
.meas tran wlb5_min min v(wlb5)
.meas tran wl6_max max v(wl6)
.meas tran wlb6_min min v(wlb6)
.meas tran wl7_max max v(wl7)
.meas tran wlb7_min min v(wlb7)
.meas tran wl8_max max v(wl8)
.meas tran wlb8_min min v(wlb8)
.meas tran wl9_max max v(wl9)
.meas tran wlb9_min min v(wlb9)
.meas tran wl10_max max v(wl10)
.meas tran wlb10_min min v(wlb10)
.meas tran wl11_max max v(wl11)
.meas tran wlb11_min min v(wlb11)
.meas tran wl12_max max v(wl12)
.meas tran wlb12_min min v(wlb12)
.meas tran wl13_max max v(wl13)
.meas tran wlb13_min min v(wlb13)
.meas tran wl14_max max v(wl14)
.meas tran wlb14_min min v(wlb14)
.meas tran wl15_max max v(wl15) from=0 to={t2}
.meas tran wlb15_min min v(wlb15) from=0 to={t2}

* energy and idle current
* Leakage is taken before the first edge, with CLKG low.
.meas tran charge_pulse integ i(vpulse) from=0 to={2*period}
.meas tran charge_decode integ i(vdecode) from=0 to={2*period}
.meas tran idle_pulse avg i(vpulse) from={first/4} to={3*first/4}
.meas tran idle_decode avg i(vdecode) from={first/4} to={3*first/4}

* figures
.meas tran clk_to_wl_ns param='max(wl_w_up - clk_w, wl_r_up - clk_r)*1e9'
.meas tran wlen_delay_ns param='(wlen_w_up - clk_w)*1e9'
.meas tran wl_width_ns param='min(wl_w_down - wl_w_up, wl_r_down - wl_r_up)*1e9'
.meas tran wl_skew_ns param='max(abs(wlb_w_down - wl_w_up), abs(wlb_w_up - wl_w_down))*1e9'
.meas tran prel_ns param='max(pre_w_up - clk_w, pre_r_up - clk_r)*1e9'
.meas tran wcol_lead_ns param='(wlen_w_up - wcol_up)*1e9'
.meas tran wcol_tail_ns param='(wcol_down - wl_w_down)*1e9'
.meas tran lat_delay_ns param='(lat_up - wl_r_up)*1e9'
.meas tran lat_width_ns param='(lat_down - lat_up)*1e9'
.meas tran lat_end_ns param='(wlen_r_down - lat_down)*1e9'
.meas tran lat_hold_ns param='(pre_r_down - lat_down)*1e9'
.meas tran pre_after_ns param='min(pre_w_down - max(wl_w_down, wcol_down), pre_r_down - wl_r_down)*1e9'
.meas tran stray_pulses param='(lat_in_write > vdd/2) + (wcol_in_read > vdd/2) + (wlb_in_read < vdd/2) + (lat_peak_v < vdd/2) + (wcol_in_write < vdd/2) + (wlb_in_write > vdd/2)'
.meas tran wrong_rows param='max(wl0_max > vdd/2, wlb0_min < vdd/2) + max(wl1_max > vdd/2, wlb1_min < vdd/2) + max(wl2_max > vdd/2, wlb2_min < vdd/2) + max(wl3_max > vdd/2, wlb3_min < vdd/2) + max(wl4_max > vdd/2, wlb4_min < vdd/2) + max(wl5_max > vdd/2, wlb5_min < vdd/2) + max(wl6_max > vdd/2, wlb6_min < vdd/2) + max(wl7_max > vdd/2, wlb7_min < vdd/2) + max(wl8_max > vdd/2, wlb8_min < vdd/2) + max(wl9_max > vdd/2, wlb9_min < vdd/2) + max(wl10_max > vdd/2, wlb10_min < vdd/2) + max(wl11_max > vdd/2, wlb11_min < vdd/2) + max(wl12_max > vdd/2, wlb12_min < vdd/2) + max(wl13_max > vdd/2, wlb13_min < vdd/2) + max(wl14_max > vdd/2, wlb14_min < vdd/2) + max(wl15_max > vdd/2, wlb15_min < vdd/2)'
.meas tran energy_pulse_fj param='-charge_pulse*vdd*1e15'
.meas tran energy_decoder_fj param='-charge_decode*vdd*1e15'
.meas tran energy_fj param='energy_pulse_fj + energy_decoder_fj'
.meas tran leak_pulse_na param='-idle_pulse*1e9'
.meas tran leak_decoder_na param='-idle_decode*1e9'
.end
