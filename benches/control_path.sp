* control path testbench

* supplies
* The block under test has its own source, so energy and leakage exclude the drivers.
vdd vdd 0 {vdd}
vdut vddc 0 {vdd}

* stimulus through kit buffers
vclk clk_in 0 pwl(0n 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 150n {vdd} 150.1n 0 170n 0 170.1n {vdd} 190n {vdd} 190.1n 0)
xbclk clk clk_in vdd 0 sg13g2_buf_1
vhold hold_in 0 pwl(0n {vdd} 4n {vdd} 4.1n 0 75n 0 75.1n {vdd} 115n {vdd} 115.1n 0 195n 0 195.1n {vdd})
xbhold hold hold_in vdd 0 sg13g2_buf_1
vtest test_in 0 pwl(0n 0 121n 0 121.1n {vdd} 161n {vdd} 161.1n 0)
xbtest test test_in vdd 0 sg13g2_buf_1
vwcol wcol_in 0 pwl(0n 0 12n 0 12.1n {vdd} 18n {vdd} 18.1n 0)
xbwcol wcol wcol_in vdd 0 sg13g2_buf_1
vlat lat_in 0 pwl(0n 0 58n 0 58.1n {vdd} 59n {vdd} 59.1n 0 138n 0 138.1n {vdd} 139n {vdd} 139.1n 0)
xblat lat lat_in vdd 0 sg13g2_buf_1
va0 a0_in 0 pwl(0n 0 2n 0 2.1n {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd})
xba0 a0 a0_in vdd 0 sg13g2_buf_1
vta0 ta0_in 0 pwl(0n 0)
xbta0 ta0 ta0_in vdd 0 sg13g2_buf_1
va1 a1_in 0 pwl(0n 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0)
xba1 a1 a1_in vdd 0 sg13g2_buf_1
vta1 ta1_in 0 pwl(0n 0 121n 0 121.1n {vdd})
xbta1 ta1 ta1_in vdd 0 sg13g2_buf_1
va2 a2_in 0 pwl(0n 0 40n 0 40.1n {vdd})
xba2 a2 a2_in vdd 0 sg13g2_buf_1
vta2 ta2_in 0 pwl(0n 0)
xbta2 ta2 ta2_in vdd 0 sg13g2_buf_1
va3 a3_in 0 pwl(0n 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0)
xba3 a3 a3_in vdd 0 sg13g2_buf_1
vta3 ta3_in 0 pwl(0n 0 121n 0 121.1n {vdd})
xbta3 ta3 ta3_in vdd 0 sg13g2_buf_1
va4 a4_in 0 pwl(0n 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0)
xba4 a4 a4_in vdd 0 sg13g2_buf_1
vta4 ta4_in 0 pwl(0n 0 121n 0 121.1n {vdd})
xbta4 ta4 ta4_in vdd 0 sg13g2_buf_1
vd0 d0_in 0 pwl(0n 0 2n 0 2.1n {vdd})
xbd0 d0 d0_in vdd 0 sg13g2_buf_1
vtd0 td0_in 0 pwl(0n 0)
xbtd0 td0 td0_in vdd 0 sg13g2_buf_1
vd1 d1_in 0 pwl(0n 0 80n 0 80.1n {vdd})
xbd1 d1 d1_in vdd 0 sg13g2_buf_1
vtd1 td1_in 0 pwl(0n 0)
xbtd1 td1 td1_in vdd 0 sg13g2_buf_1
vd2 d2_in 0 pwl(0n 0 2n 0 2.1n {vdd} 80n {vdd} 80.1n 0)
xbd2 d2 d2_in vdd 0 sg13g2_buf_1
vtd2 td2_in 0 pwl(0n 0 121n 0 121.1n {vdd})
xbtd2 td2 td2_in vdd 0 sg13g2_buf_1
vd3 d3_in 0 pwl(0n 0)
xbd3 d3 d3_in vdd 0 sg13g2_buf_1
vtd3 td3_in 0 pwl(0n 0 121n 0 121.1n {vdd})
xbtd3 td3 td3_in vdd 0 sg13g2_buf_1
vd4 d4_in 0 pwl(0n 0)
xbd4 d4 d4_in vdd 0 sg13g2_buf_1
vtd4 td4_in 0 pwl(0n 0 121n 0 121.1n {vdd})
xbtd4 td4 td4_in vdd 0 sg13g2_buf_1
vd5 d5_in 0 pwl(0n 0 2n 0 2.1n {vdd} 80n {vdd} 80.1n 0)
xbd5 d5 d5_in vdd 0 sg13g2_buf_1
vtd5 td5_in 0 pwl(0n 0 121n 0 121.1n {vdd})
xbtd5 td5 td5_in vdd 0 sg13g2_buf_1
vd6 d6_in 0 pwl(0n 0 80n 0 80.1n {vdd})
xbd6 d6 d6_in vdd 0 sg13g2_buf_1
vtd6 td6_in 0 pwl(0n 0)
xbtd6 td6 td6_in vdd 0 sg13g2_buf_1
vd7 d7_in 0 pwl(0n 0 2n 0 2.1n {vdd})
xbd7 d7 d7_in vdd 0 sg13g2_buf_1
vtd7 td7_in 0 pwl(0n 0)
xbtd7 td7 td7_in vdd 0 sg13g2_buf_1
vwe we_in 0 pwl(0n 0 2n 0 2.1n {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 161n {vdd} 161.1n 0)
xbwe we we_in vdd 0 sg13g2_buf_1
vtwe twe_in 0 pwl(0n 0 161n 0 161.1n {vdd})
xbtwe twe twe_in vdd 0 sg13g2_buf_1
vassist0 assist0_in 0 pwl(0n 0 90n 0 90.1n {vdd} 161n {vdd} 161.1n 0)
xbassist0 assist0 assist0_in vdd 0 sg13g2_buf_1
vassist1 assist1_in 0 pwl(0n {vdd} 90n {vdd} 90.1n 0 161n 0 161.1n {vdd})
xbassist1 assist1 assist1_in vdd 0 sg13g2_buf_1
vso0 so0_in 0 pwl(0n 0 44n 0 44.1n {vdd} 124n {vdd} 124.1n 0 165n 0 165.1n {vdd})
xbso0 so0 so0_in vdd 0 sg13g2_buf_1
vso1 so1_in 0 pwl(0n 0 124n 0 124.1n {vdd})
xbso1 so1 so1_in vdd 0 sg13g2_buf_1
vso2 so2_in 0 pwl(0n 0 44n 0 44.1n {vdd} 124n {vdd} 124.1n 0 165n 0 165.1n {vdd})
xbso2 so2 so2_in vdd 0 sg13g2_buf_1
vso3 so3_in 0 pwl(0n 0 124n 0 124.1n {vdd})
xbso3 so3 so3_in vdd 0 sg13g2_buf_1
vso4 so4_in 0 pwl(0n 0 44n 0 44.1n {vdd} 124n {vdd} 124.1n 0)
xbso4 so4 so4_in vdd 0 sg13g2_buf_1
vso5 so5_in 0 pwl(0n 0 124n 0 124.1n {vdd} 165n {vdd} 165.1n 0)
xbso5 so5 so5_in vdd 0 sg13g2_buf_1
vso6 so6_in 0 pwl(0n 0 44n 0 44.1n {vdd} 124n {vdd} 124.1n 0)
xbso6 so6 so6_in vdd 0 sg13g2_buf_1
vso7 so7_in 0 pwl(0n 0 124n 0 124.1n {vdd} 165n {vdd} 165.1n 0)
xbso7 so7 so7_in vdd 0 sg13g2_buf_1

* block under test
xdut clk hold test a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 we assist0 assist1 ta0 ta1 ta2 ta3 ta4 td0 td1 td2 td3 td4 td5 td6 td7 twe wcol clkg ar1 ar2 ar3 ar4 arb1 arb2 arb3 arb4 wef sel0 sel0b sel1 sel1b wsel0 wsel0b wsel1 wsel1b din0 din1 din2 din3 din4 din5 din6 din7 as0 as1 asb0 asb1 vddc 0 control
xlat0 so0 lat q0 vddc 0 latch
xlat1 so1 lat q1 vddc 0 latch
xlat2 so2 lat q2 vddc 0 latch
xlat3 so3 lat q3 vddc 0 latch
xlat4 so4 lat q4 vddc 0 latch
xlat5 so5 lat q5 vddc 0 latch
xlat6 so6 lat q6 vddc 0 latch
xlat7 so7 lat q7 vddc 0 latch

* loads
* Gate loads are lumped into one device per net with the same total area.
* one row decoder gate of about 2 um per address line
xlar1n 0 ar1 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1
xlar1p vdd ar1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xlarb1n 0 arb1 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1
xlarb1p vdd arb1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xlar2n 0 ar2 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1
xlar2p vdd ar2 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xlarb2n 0 arb2 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1
xlarb2p vdd arb2 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xlar3n 0 ar3 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1
xlar3p vdd ar3 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xlarb3n 0 arb3 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1
xlarb3p vdd arb3 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xlar4n 0 ar4 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1
xlar4p vdd ar4 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xlarb4n 0 arb4 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1
xlarb4p vdd arb4 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
* 8 mux gates and wire per select line
xlsel0 0 sel0 0 0 sg13_lv_nmos w=8.00u l=0.13u ng=8
csel0 sel0 0 16f
xlsel1 0 sel1 0 0 sg13_lv_nmos w=8.00u l=0.13u ng=8
csel1 sel1 0 16f
xlsel0b vdd sel0b vdd vdd sg13_lv_pmos w=8.00u l=0.13u ng=8
csel0b sel0b 0 16f
xlsel1b vdd sel1b vdd vdd sg13_lv_pmos w=8.00u l=0.13u ng=8
csel1b sel1b 0 16f
* 8 write gate inputs and wire per write select line
xlwsel0n 0 wsel0 0 0 sg13_lv_nmos w=6.40u l=0.13u ng=8
xlwsel0p vdd wsel0 vdd vdd sg13_lv_pmos w=4.80u l=0.13u ng=8
cwsel0 wsel0 0 16f
xlwsel1n 0 wsel1 0 0 sg13_lv_nmos w=6.40u l=0.13u ng=8
xlwsel1p vdd wsel1 vdd vdd sg13_lv_pmos w=4.80u l=0.13u ng=8
cwsel1 wsel1 0 16f
xlwsel0bn 0 wsel0b 0 0 sg13_lv_nmos w=3.20u l=0.13u ng=8
xlwsel0bp vdd wsel0b vdd vdd sg13_lv_pmos w=9.60u l=0.13u ng=8
cwsel0b wsel0b 0 16f
xlwsel1bn 0 wsel1b 0 0 sg13_lv_nmos w=3.20u l=0.13u ng=8
xlwsel1bp vdd wsel1b vdd vdd sg13_lv_pmos w=9.60u l=0.13u ng=8
cwsel1b wsel1b 0 16f
* two columns of write gates and wire per data line
xldin0n 0 din0 0 0 sg13_lv_nmos w=2.40u l=0.13u ng=4
xldin0p vdd din0 vdd vdd sg13_lv_pmos w=3.60u l=0.13u ng=4
cdin0 din0 0 10f
xldin1n 0 din1 0 0 sg13_lv_nmos w=2.40u l=0.13u ng=4
xldin1p vdd din1 vdd vdd sg13_lv_pmos w=3.60u l=0.13u ng=4
cdin1 din1 0 10f
xldin2n 0 din2 0 0 sg13_lv_nmos w=2.40u l=0.13u ng=4
xldin2p vdd din2 vdd vdd sg13_lv_pmos w=3.60u l=0.13u ng=4
cdin2 din2 0 10f
xldin3n 0 din3 0 0 sg13_lv_nmos w=2.40u l=0.13u ng=4
xldin3p vdd din3 vdd vdd sg13_lv_pmos w=3.60u l=0.13u ng=4
cdin3 din3 0 10f
xldin4n 0 din4 0 0 sg13_lv_nmos w=2.40u l=0.13u ng=4
xldin4p vdd din4 vdd vdd sg13_lv_pmos w=3.60u l=0.13u ng=4
cdin4 din4 0 10f
xldin5n 0 din5 0 0 sg13_lv_nmos w=2.40u l=0.13u ng=4
xldin5p vdd din5 vdd vdd sg13_lv_pmos w=3.60u l=0.13u ng=4
cdin5 din5 0 10f
xldin6n 0 din6 0 0 sg13_lv_nmos w=2.40u l=0.13u ng=4
xldin6p vdd din6 vdd vdd sg13_lv_pmos w=3.60u l=0.13u ng=4
cdin6 din6 0 10f
xldin7n 0 din7 0 0 sg13_lv_nmos w=2.40u l=0.13u ng=4
xldin7p vdd din7 vdd vdd sg13_lv_pmos w=3.60u l=0.13u ng=4
cdin7 din7 0 10f
* 16 assist legs and wire per assist line
xlas1 vdd as1 vdd vdd sg13_lv_pmos w=4.80u l=2.00u ng=16
xlas0 vdd as0 vdd vdd sg13_lv_pmos w=2.40u l=2.00u ng=16
xlasb1 0 asb1 0 0 sg13_lv_nmos w=2.40u l=2.00u ng=16
xlasb0 0 asb0 0 0 sg13_lv_nmos w=2.40u l=4.00u ng=16
cas0 as0 0 16f
cas1 as1 0 16f
casb0 asb0 0 16f
casb1 asb1 0 16f
* pulse generator inputs, estimated
xlwef wef_load wef vdd 0 sg13g2_inv_1
cwef wef 0 5f
xlclkg clkg_load clkg vdd 0 sg13g2_inv_1
cclkg clkg 0 5f
* output pins
xlq0 q0_pin q0 vdd 0 sg13g2_buf_1
cq0 q0 0 10f
xlq1 q1_pin q1 vdd 0 sg13g2_buf_1
cq1 q1 0 10f
xlq2 q2_pin q2 vdd 0 sg13g2_buf_1
cq2 q2 0 10f
xlq3 q3_pin q3 vdd 0 sg13g2_buf_1
cq3 q3 0 10f
xlq4 q4_pin q4 vdd 0 sg13g2_buf_1
cq4 q4 0 10f
xlq5 q5_pin q5 vdd 0 sg13g2_buf_1
cq5 q5 0 10f
xlq6 q6_pin q6 vdd 0 sg13g2_buf_1
cq6 q6 0 10f
xlq7 q7_pin q7 vdd 0 sg13g2_buf_1
cq7 q7 0 10f

.control
save clk clkg wcol lat vddc vdut#branch assist0 wsel0 wsel1 wsel0b wsel1b as0 as1 asb0 asb1 arb1 arb2 arb3 arb4 sel0 sel1b ar1 ar2 ar3 ar4 sel1 sel0b wef din0 din1 din2 din3 din4 din5 din6 din7 q0 q1 q2 q3 q4 q5 q6 q7
tran 50p 215n
let half = 0.5*v(vddc)[0]

* clock to outputs
* Address, select and enable lines all toggle on the read, and four data lines on the test read.
let clk_to_out_ns = 0
foreach n ar1 ar2 ar3 ar4 arb1 arb2 arb3 arb4 sel0 sel0b sel1 sel1b wef
  meas tran delay trig v(clk) val=$&half td=45n rise=1 targ v($n) val=$&half td=45n cross=1
  if delay*1e9 > clk_to_out_ns
    let clk_to_out_ns = delay*1e9
  end
end
foreach n din0 din3 din4 din7
  meas tran delay trig v(clk) val=$&half td=125n rise=1 targ v($n) val=$&half td=125n cross=1
  if delay*1e9 > clk_to_out_ns
    let clk_to_out_ns = delay*1e9
  end
end
meas tran clkg_delay trig v(clk) val=$&half td=45n rise=1 targ v(clkg) val=$&half td=45n rise=1
let clkg_delay_ns = clkg_delay*1e9

* assist lines, code 2 to code 1 while HOLD is high
* A failed measure keeps its old value, so each one starts from a failing value.
let as_delay_ns = 0
foreach n as0 as1 asb0 asb1
  let delay = 1
  meas tran delay trig v(assist0) val=$&half td=85n rise=1 targ v($n) val=$&half td=85n cross=1
  if delay*1e9 > as_delay_ns
    let as_delay_ns = delay*1e9
  end
end

* write select on the write to column 1
meas tran wsel_rise trig v(wcol) val=$&half rise=1 targ v(wsel1) val=$&half rise=1
meas tran wselb_fall trig v(wcol) val=$&half rise=1 targ v(wsel1b) val=$&half fall=1
let wsel_delay_ns = 1e9*wsel_rise
if wselb_fall > wsel_rise
  let wsel_delay_ns = 1e9*wselb_fall
end

* write select glitches on reads and on the other column
* A window outside the run reads 0 without an error, so the count also takes
* the write select that must rise, on the write to column 1.
let wsel_glitch = 0
let peak = 2*half
meas tran peak max v(wsel0) from=0n to=40n
if peak > half
  let wsel_glitch = wsel_glitch + 1
end
foreach n wsel0 wsel1
  let peak = 2*half
  meas tran peak max v($n) from=40n to=215n
  if peak > half
    let wsel_glitch = wsel_glitch + 1
  end
end
let peak = 0
meas tran peak max v(wsel1) from=0n to=40n
if peak < half
  let wsel_glitch = wsel_glitch + 1
end

* clock edges while HOLD is high, and the edge that HOLD low lets through
let held_edges = 0
let peak = 2*half
meas tran peak max v(clkg) from=0n to=4n
if peak > half
  let held_edges = held_edges + 1
end
let peak = 2*half
meas tran peak max v(clkg) from=76n to=115n
if peak > half
  let held_edges = held_edges + 1
end
let peak = 0
meas tran peak max v(clkg) from=40n to=75n
if peak < half
  let held_edges = held_edges + 1
end

* assist code on the lines
let assist_errors = 0
* code 2 from the start
set at = 50n
set hi = ( as1 asb0 )
set lo = ( as0 asb1 )
foreach n $hi
  let level = 0
  meas tran level find v($n) at=$at
  if level < half
    let assist_errors = assist_errors + 1
  end
end
foreach n $lo
  let level = 2*half
  meas tran level find v($n) at=$at
  if level > half
    let assist_errors = assist_errors + 1
  end
end

* code 1, taken while HOLD is high
set at = 110n
set hi = ( as0 asb1 )
set lo = ( as1 asb0 )
foreach n $hi
  let level = 0
  meas tran level find v($n) at=$at
  if level < half
    let assist_errors = assist_errors + 1
  end
end
foreach n $lo
  let level = 2*half
  meas tran level find v($n) at=$at
  if level > half
    let assist_errors = assist_errors + 1
  end
end

* code 1 held, pins at code 2 with HOLD low
set at = 190n
set hi = ( as0 asb1 )
set lo = ( as1 asb0 )
foreach n $hi
  let level = 0
  meas tran level find v($n) at=$at
  if level < half
    let assist_errors = assist_errors + 1
  end
end
foreach n $lo
  let level = 2*half
  meas tran level find v($n) at=$at
  if level > half
    let assist_errors = assist_errors + 1
  end
end

* code 2, taken once HOLD rises again
set at = 214n
set hi = ( as1 asb0 )
set lo = ( as0 asb1 )
foreach n $hi
  let level = 0
  meas tran level find v($n) at=$at
  if level < half
    let assist_errors = assist_errors + 1
  end
end
foreach n $lo
  let level = 2*half
  meas tran level find v($n) at=$at
  if level > half
    let assist_errors = assist_errors + 1
  end
end

* settled flop outputs, timing is judged by clk_to_out_ns
let flop_errors = 0
* write, address 1, data A5
set at = 15n
set hi = ( arb1 arb2 arb3 arb4 sel1 sel0b wef din0 din2 din5 din7 )
set lo = ( ar1 ar2 ar3 ar4 sel0 sel1b din1 din3 din4 din6 )
foreach n $hi
  meas tran level find v($n) at=$at
  if level < half
    let flop_errors = flop_errors + 1
  end
end
foreach n $lo
  meas tran level find v($n) at=$at
  if level > half
    let flop_errors = flop_errors + 1
  end
end

* read, address 30
set at = 55n
set hi = ( ar1 ar2 ar3 ar4 sel0 sel1b din0 din2 din5 din7 )
set lo = ( arb1 arb2 arb3 arb4 sel1 sel0b wef din1 din3 din4 din6 )
foreach n $hi
  meas tran level find v($n) at=$at
  if level < half
    let flop_errors = flop_errors + 1
  end
end
foreach n $lo
  meas tran level find v($n) at=$at
  if level > half
    let flop_errors = flop_errors + 1
  end
end

* held edge with the pins at address 5
set at = 95n
set hi = ( ar1 ar2 ar3 ar4 sel0 sel1b din0 din2 din5 din7 )
set lo = ( arb1 arb2 arb3 arb4 sel1 sel0b wef din1 din3 din4 din6 )
foreach n $hi
  meas tran level find v($n) at=$at
  if level < half
    let flop_errors = flop_errors + 1
  end
end
foreach n $lo
  meas tran level find v($n) at=$at
  if level > half
    let flop_errors = flop_errors + 1
  end
end

* end of the held cycle
set at = 109n
set hi = ( ar1 ar2 ar3 ar4 sel0 sel1b din0 din2 din5 din7 )
set lo = ( arb1 arb2 arb3 arb4 sel1 sel0b wef din1 din3 din4 din6 )
foreach n $hi
  meas tran level find v($n) at=$at
  if level < half
    let flop_errors = flop_errors + 1
  end
end
foreach n $lo
  meas tran level find v($n) at=$at
  if level > half
    let flop_errors = flop_errors + 1
  end
end

let test_mux_errors = 0
* TEST high takes TA, TD and TWE
set at = 135n
set hi = ( ar1 arb2 ar3 ar4 sel0 sel1b din2 din3 din4 din5 )
set lo = ( arb1 ar2 arb3 arb4 sel1 sel0b wef din0 din1 din6 din7 )
foreach n $hi
  meas tran level find v($n) at=$at
  if level < half
    let test_mux_errors = test_mux_errors + 1
  end
end
foreach n $lo
  meas tran level find v($n) at=$at
  if level > half
    let test_mux_errors = test_mux_errors + 1
  end
end

* TEST low takes A, D and WE again
set at = 175n
set hi = ( arb1 ar2 arb3 arb4 sel1 sel0b din0 din1 din6 din7 )
set lo = ( ar1 arb2 ar3 ar4 sel0 sel1b wef din2 din3 din4 din5 )
foreach n $hi
  meas tran level find v($n) at=$at
  if level < half
    let test_mux_errors = test_mux_errors + 1
  end
end
foreach n $lo
  meas tran level find v($n) at=$at
  if level > half
    let test_mux_errors = test_mux_errors + 1
  end
end

let latch_errors = 0
* 1 ns after the first pulse
set at = 60n
set hi = ( q1 q3 q5 q7 )
set lo = ( q0 q2 q4 q6 )
foreach n $hi
  meas tran level find v($n) at=$at
  if level < half
    let latch_errors = latch_errors + 1
  end
end
foreach n $lo
  meas tran level find v($n) at=$at
  if level > half
    let latch_errors = latch_errors + 1
  end
end

* held while SO changes
set at = 137n
set hi = ( q1 q3 q5 q7 )
set lo = ( q0 q2 q4 q6 )
foreach n $hi
  meas tran level find v($n) at=$at
  if level < half
    let latch_errors = latch_errors + 1
  end
end
foreach n $lo
  meas tran level find v($n) at=$at
  if level > half
    let latch_errors = latch_errors + 1
  end
end

* 1 ns after the second pulse
set at = 140n
set hi = ( q0 q2 q4 q6 )
set lo = ( q1 q3 q5 q7 )
foreach n $hi
  meas tran level find v($n) at=$at
  if level < half
    let latch_errors = latch_errors + 1
  end
end
foreach n $lo
  meas tran level find v($n) at=$at
  if level > half
    let latch_errors = latch_errors + 1
  end
end

* held to the end
set at = 214n
set hi = ( q0 q2 q4 q6 )
set lo = ( q1 q3 q5 q7 )
foreach n $hi
  meas tran level find v($n) at=$at
  if level < half
    let latch_errors = latch_errors + 1
  end
end
foreach n $lo
  meas tran level find v($n) at=$at
  if level > half
    let latch_errors = latch_errors + 1
  end
end

* energy per access from the block supply
meas tran charge_write integ i(vdut) from=0n to=40n
meas tran charge_read integ i(vdut) from=40n to=80n
meas tran charge_hold integ i(vdut) from=80n to=120n
meas tran charge_test integ i(vdut) from=120n to=160n
let energy_write_fj = -1e15*charge_write*v(vddc)[0]
let energy_read_fj = -1e15*charge_read*v(vddc)[0]
let energy_hold_fj = -1e15*charge_hold*v(vddc)[0]
let energy_fj = -1e15*(charge_write + charge_read + charge_test)*v(vddc)[0]/3

* leakage with HOLD high and CLK low
meas tran leak avg i(vdut) from=205n to=215n
let leak_na = -1e9*leak

print clk_to_out_ns clkg_delay_ns as_delay_ns wsel_delay_ns
print held_edges wsel_glitch assist_errors flop_errors test_mux_errors latch_errors
print energy_fj energy_write_fj energy_read_fj energy_hold_fj leak_na
rusage time
.endc

.end
