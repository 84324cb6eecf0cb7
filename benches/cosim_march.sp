* ilistor March C- engine in Icarus on the transistor macro, up(w0) and up(r0,w1)
* Written by benches/make_cosim.py; edit that script, not this deck.
* Every cell starts at 1, so the writes of 0 flip every cell.

.include ../spice/ilistor.sp
.include include/macro_pins.inc
.include include/cosim_march_stimulus.inc
.include include/cosim_march_engine.inc
.include include/cosim_march_state.inc
.include include/cosim_march_pacing.inc

* solver settings, with the reason for each, shared with a user's testbench
.include ../spice/ilistor_solver.inc

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* macro, its test side from the engine
xm clk a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 we
+ q0 q1 q2 q3 q4 q5 q6 q7 hold assist0 assist1
+ test ta0 ta1 ta2 ta3 ta4 td0 td1 td2 td3 td4 td5 td6 td7 twe
+ vdd 0 ilistor_core

.control
* d_cosim runs on with no ports, or hangs, when its .vvp is missing, so quit first.
set vvp_found = `test -s $ROOT/build/bist/cosim_top.vvp && echo 1 || echo 0`
if $vvp_found = 0
  echo cosim_march: the engine $ROOT/build/bist/cosim_top.vvp is missing or empty, so build it with make cosim_vvp
  quit 1
end
* XSPICE devices would lower trtol to 1 for the whole circuit, so keep the macro's 7.
set xtrtol=7
* The state file saves RUN and the cells.
save q0 q1 q2 q3 q4 q5 q6 q7 fail test clk vdd
tran 0.5n 2536n 0 2n
.include include/cosim_march_checks.inc
print start_errors pin_read_bits
print r0_reads r0_errors fail_end
print period_ns end_ns
print failures
rusage time
.endc
.end
