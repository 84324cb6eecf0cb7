* bitline read current and leakage

* supply the slices, assist code 1
vdd vdd 0 {vdd}
va0 assist0 0 {vdd}
va1 assist1 0 0
vab0 assistb0 0 0
vab1 assistb1 0 {vdd}

* drive each bitline from its sensing node through the mux leg
* Precharge is off and WSEL low turns the write driver off, so each source
* supplies the net current that its bitline sinks.
vsna sna 0 {vdd}
vsnb snb 0 {vdd}

* read row 0 of slice xa while it holds 0, WLB off as on every read
* Rows 1 to 15 hold 1, so their leakage works against the read current.
xa vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd 0 vdd 0 vdd 0 0 vdd assist0 assist1 assistb0 assistb1 sna soa vdd 0 slice

* leak into the bitline of slice xb from rows 1 to 15, every row off
* Rows 1 to 15 hold 0 to discharge a bitline at VDD. Row 0 holds 1 and draws
* nothing. The off write-driver NMOS leaks here too, as on a real bitline.
xb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd 0 vdd 0 vdd 0 0 vdd assist0 assist1 assistb0 assistb1 snb sob vdd 0 slice

* set the stored data
.nodeset v(xa.xc0.q)=0 v(xa.xc0.qb)={vdd}
.nodeset v(xa.xc1.q)={vdd} v(xa.xc1.qb)=0
.nodeset v(xa.xc2.q)={vdd} v(xa.xc2.qb)=0
.nodeset v(xa.xc3.q)={vdd} v(xa.xc3.qb)=0
.nodeset v(xa.xc4.q)={vdd} v(xa.xc4.qb)=0
.nodeset v(xa.xc5.q)={vdd} v(xa.xc5.qb)=0
.nodeset v(xa.xc6.q)={vdd} v(xa.xc6.qb)=0
.nodeset v(xa.xc7.q)={vdd} v(xa.xc7.qb)=0
.nodeset v(xa.xc8.q)={vdd} v(xa.xc8.qb)=0
.nodeset v(xa.xc9.q)={vdd} v(xa.xc9.qb)=0
.nodeset v(xa.xc10.q)={vdd} v(xa.xc10.qb)=0
.nodeset v(xa.xc11.q)={vdd} v(xa.xc11.qb)=0
.nodeset v(xa.xc12.q)={vdd} v(xa.xc12.qb)=0
.nodeset v(xa.xc13.q)={vdd} v(xa.xc13.qb)=0
.nodeset v(xa.xc14.q)={vdd} v(xa.xc14.qb)=0
.nodeset v(xa.xc15.q)={vdd} v(xa.xc15.qb)=0
.nodeset v(xb.xc0.q)={vdd} v(xb.xc0.qb)=0
.nodeset v(xb.xc1.q)=0 v(xb.xc1.qb)={vdd}
.nodeset v(xb.xc2.q)=0 v(xb.xc2.qb)={vdd}
.nodeset v(xb.xc3.q)=0 v(xb.xc3.qb)={vdd}
.nodeset v(xb.xc4.q)=0 v(xb.xc4.qb)={vdd}
.nodeset v(xb.xc5.q)=0 v(xb.xc5.qb)={vdd}
.nodeset v(xb.xc6.q)=0 v(xb.xc6.qb)={vdd}
.nodeset v(xb.xc7.q)=0 v(xb.xc7.qb)={vdd}
.nodeset v(xb.xc8.q)=0 v(xb.xc8.qb)={vdd}
.nodeset v(xb.xc9.q)=0 v(xb.xc9.qb)={vdd}
.nodeset v(xb.xc10.q)=0 v(xb.xc10.qb)={vdd}
.nodeset v(xb.xc11.q)=0 v(xb.xc11.qb)={vdd}
.nodeset v(xb.xc12.q)=0 v(xb.xc12.qb)={vdd}
.nodeset v(xb.xc13.q)=0 v(xb.xc13.qb)={vdd}
.nodeset v(xb.xc14.q)=0 v(xb.xc14.qb)={vdd}
.nodeset v(xb.xc15.q)=0 v(xb.xc15.qb)={vdd}

* sweep the read slice's sensing node down from the precharge level
* Its half of the sensing inverter has the whole inverter's ratio, so the
* crossing of SO and SN is the sense trip.
.dc vsna {vdd} 0 -2m

.control
save sna soa i(vsna) i(vsnb) vdd
save xa.xc0.q xa.xc1.q xa.xc2.q xa.xc3.q xa.xc4.q xa.xc5.q xa.xc6.q xa.xc7.q
save xa.xc8.q xa.xc9.q xa.xc10.q xa.xc11.q xa.xc12.q xa.xc13.q xa.xc14.q xa.xc15.q
save xb.xc0.q xb.xc1.q xb.xc2.q xb.xc3.q xb.xc4.q xb.xc5.q xb.xc6.q xb.xc7.q
save xb.xc8.q xb.xc9.q xb.xc10.q xb.xc11.q xb.xc12.q xb.xc13.q xb.xc14.q xb.xc15.q
run

* take both currents at the sensing inverter's trip
let sn_mv = v(sna) * 1e3
let read_ua = -i(vsna) * 1e6
let leak_na = -i(vsnb) * 1e9
meas dc vtrip_mv find sn_mv when v(soa)=v(sna)
meas dc iread_ua find read_ua when v(soa)=v(sna)
meas dc ileak_na find leak_na when v(soa)=v(sna)

* count cells that lost their data anywhere in the sweep
let half = v(vdd)[0] / 2
let flips = 0
foreach node xa.xc1.q xa.xc2.q xa.xc3.q xa.xc4.q xa.xc5.q xa.xc6.q xa.xc7.q xa.xc8.q xa.xc9.q xa.xc10.q xa.xc11.q xa.xc12.q xa.xc13.q xa.xc14.q xa.xc15.q xb.xc0.q
  if vecmin($node) < half
    let flips = flips + 1
  end
end
foreach node xa.xc0.q xb.xc1.q xb.xc2.q xb.xc3.q xb.xc4.q xb.xc5.q xb.xc6.q xb.xc7.q xb.xc8.q xb.xc9.q xb.xc10.q xb.xc11.q xb.xc12.q xb.xc13.q xb.xc14.q xb.xc15.q
  if vecmax($node) > half
    let flips = flips + 1
  end
end

* report, with a flipped cell voiding the ratio
let ratio = iread_ua * 1e3 / ileak_na
if flips > 0
  let ratio = 0
end
echo "flips = $&flips"
echo "read_ratio = $&ratio"
rusage time
.endc

.end
