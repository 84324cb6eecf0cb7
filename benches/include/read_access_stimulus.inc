* Stimulus of read_access, written by benches/make_decks.py; edit that script, not this file.

v_clk clk_in 0 pwl(0n 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 150n {vdd} 150.1n 0 170n 0 170.1n {vdd} 190n {vdd} 190.1n 0 210n 0 210.1n {vdd} 230n {vdd} 230.1n 0)
v_a0 a0_in 0 pwl(0n 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd} 150n {vdd} 150.1n 0 190n 0 190.1n {vdd})
v_a1 a1_in 0 pwl(0n 0)
v_a2 a2_in 0 pwl(0n 0)
v_a3 a3_in 0 pwl(0n 0)
v_a4 a4_in 0 pwl(0n 0)
v_d0 d0_in 0 pwl(0n 0)
v_d1 d1_in 0 pwl(0n 0)
v_d2 d2_in 0 pwl(0n 0)
v_d3 d3_in 0 pwl(0n 0)
v_d4 d4_in 0 pwl(0n 0)
v_d5 d5_in 0 pwl(0n 0)
v_d6 d6_in 0 pwl(0n 0)
v_d7 d7_in 0 pwl(0n 0)
v_we we_in 0 pwl(0n 0)
v_hold hold_in 0 pwl(0n {vdd} 5n {vdd} 5.1n 0)
v_assist0 assist0_in 0 pwl(0n {vdd})
v_assist1 assist1_in 0 pwl(0n 0)
