* Stimulus of random_sequence_b, written by benches/make_decks.py; edit that script, not this file.

* access  edge (ns)  kind   word  data
*      0         10  write    18  0x8e
*      1         50  write    18  0xfb
*      2         90  read     18  0xfb expected
*      3        130  write    30  0x02
*      4        170  read     28  0xea expected
*      5        210  write    16  0xad
*      6        250  read     17  0x5b expected
*      7        290  read     19  0xd8 expected
*      8        330  read     24  0x26 expected
*      9        370  write    25  0x40
*     10        410  read      7  0xae expected
*     11        450  read      3  0x3c expected

v_clk clk_in 0 pwl(0n 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 150n {vdd} 150.1n 0 170n 0 170.1n {vdd} 190n {vdd} 190.1n 0 210n 0 210.1n {vdd} 230n {vdd} 230.1n 0 250n 0 250.1n {vdd} 270n {vdd} 270.1n 0 290n 0 290.1n {vdd} 310n {vdd} 310.1n 0 330n 0 330.1n {vdd} 350n {vdd} 350.1n 0 370n 0 370.1n {vdd} 390n {vdd} 390.1n 0 410n 0 410.1n {vdd} 430n {vdd} 430.1n 0 450n 0 450.1n {vdd} 470n {vdd} 470.1n 0)
v_a0 a0_in 0 pwl(0n 0 230n 0 230.1n {vdd} 310n {vdd} 310.1n 0 350n 0 350.1n {vdd})
v_a1 a1_in 0 pwl(0n {vdd} 150n {vdd} 150.1n 0 270n 0 270.1n {vdd} 310n {vdd} 310.1n 0 390n 0 390.1n {vdd})
v_a2 a2_in 0 pwl(0n 0 110n 0 110.1n {vdd} 190n {vdd} 190.1n 0 390n 0 390.1n {vdd} 430n {vdd} 430.1n 0)
v_a3 a3_in 0 pwl(0n 0 110n 0 110.1n {vdd} 190n {vdd} 190.1n 0 310n 0 310.1n {vdd} 390n {vdd} 390.1n 0)
v_a4 a4_in 0 pwl(0n {vdd} 390n {vdd} 390.1n 0)
v_d0 d0_in 0 pwl(0n 0 30n 0 30.1n {vdd} 110n {vdd} 110.1n 0 190n 0 190.1n {vdd} 350n {vdd} 350.1n 0)
v_d1 d1_in 0 pwl(0n {vdd} 190n {vdd} 190.1n 0)
v_d2 d2_in 0 pwl(0n {vdd} 30n {vdd} 30.1n 0 190n 0 190.1n {vdd} 350n {vdd} 350.1n 0)
v_d3 d3_in 0 pwl(0n {vdd} 110n {vdd} 110.1n 0 190n 0 190.1n {vdd} 350n {vdd} 350.1n 0)
v_d4 d4_in 0 pwl(0n 0 30n 0 30.1n {vdd} 110n {vdd} 110.1n 0)
v_d5 d5_in 0 pwl(0n 0 30n 0 30.1n {vdd} 110n {vdd} 110.1n 0 190n 0 190.1n {vdd} 350n {vdd} 350.1n 0)
v_d6 d6_in 0 pwl(0n 0 30n 0 30.1n {vdd} 110n {vdd} 110.1n 0 350n 0 350.1n {vdd})
v_d7 d7_in 0 pwl(0n {vdd} 110n {vdd} 110.1n 0 190n 0 190.1n {vdd} 350n {vdd} 350.1n 0)
v_we we_in 0 pwl(0n {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd} 150n {vdd} 150.1n 0 190n 0 190.1n {vdd} 230n {vdd} 230.1n 0 350n 0 350.1n {vdd} 390n {vdd} 390.1n 0)
v_hold hold_in 0 pwl(0n {vdd} 5n {vdd} 5.1n 0)
v_assist0 assist0_in 0 pwl(0n {vdd})
v_assist1 assist1_in 0 pwl(0n 0)
