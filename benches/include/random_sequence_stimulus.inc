* Stimulus of random_sequence, written by benches/make_decks.py; edit that script, not this file.

* access  edge (ns)  kind   word  data
*      0         10  write     8  0x7b
*      1         50  write    31  0xde
*      2         90  write    22  0xb9
*      3        130  write    26  0x7a
*      4        170  write    26  0x42
*      5        210  read     26  0x42 expected
*      6        250  write    10  0xe2
*      7        290  read     11  0xa2 expected
*      8        330  write    31  0x67
*      9        370  write    25  0x6c
*     10        410  write    31  0x4f
*     11        450  write    12  0xbe
*     12        490  read     12  0xbe expected
*     13        530  read     31  0x4f expected
*     14        570  read      2  0xe1 expected
*     15        610  read      7  0x40 expected
*     16        650  read     10  0xe2 expected
*     17        690  read     22  0xb9 expected
*     18        730  read      0  0x25 expected
*     19        770  read     20  0x5f expected
*     20        810  write     7  0x86
*     21        850  write    19  0xb9
*     22        890  write     0  0x82
*     23        930  write    26  0xd3

v_clk clk_in 0 pwl(0n 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 150n {vdd} 150.1n 0 170n 0 170.1n {vdd} 190n {vdd} 190.1n 0 210n 0 210.1n {vdd} 230n {vdd} 230.1n 0 250n 0 250.1n {vdd} 270n {vdd} 270.1n 0 290n 0 290.1n {vdd} 310n {vdd} 310.1n 0 330n 0 330.1n {vdd} 350n {vdd} 350.1n 0 370n 0 370.1n {vdd} 390n {vdd} 390.1n 0 410n 0 410.1n {vdd} 430n {vdd} 430.1n 0 450n 0 450.1n {vdd} 470n {vdd} 470.1n 0 490n 0 490.1n {vdd} 510n {vdd} 510.1n 0 530n 0 530.1n {vdd} 550n {vdd} 550.1n 0 570n 0 570.1n {vdd} 590n {vdd} 590.1n 0 610n 0 610.1n {vdd} 630n {vdd} 630.1n 0 650n 0 650.1n {vdd} 670n {vdd} 670.1n 0 690n 0 690.1n {vdd} 710n {vdd} 710.1n 0 730n 0 730.1n {vdd} 750n {vdd} 750.1n 0 770n 0 770.1n {vdd} 790n {vdd} 790.1n 0 810n 0 810.1n {vdd} 830n {vdd} 830.1n 0 850n 0 850.1n {vdd} 870n {vdd} 870.1n 0 890n 0 890.1n {vdd} 910n {vdd} 910.1n 0 930n 0 930.1n {vdd} 950n {vdd} 950.1n 0)
v_a0 a0_in 0 pwl(0n 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0 270n 0 270.1n {vdd} 430n {vdd} 430.1n 0 510n 0 510.1n {vdd} 550n {vdd} 550.1n 0 590n 0 590.1n {vdd} 630n {vdd} 630.1n 0 790n 0 790.1n {vdd} 870n {vdd} 870.1n 0)
v_a1 a1_in 0 pwl(0n 0 30n 0 30.1n {vdd} 350n {vdd} 350.1n 0 390n 0 390.1n {vdd} 430n {vdd} 430.1n 0 510n 0 510.1n {vdd} 710n {vdd} 710.1n 0 790n 0 790.1n {vdd} 870n {vdd} 870.1n 0 910n 0 910.1n {vdd})
v_a2 a2_in 0 pwl(0n 0 30n 0 30.1n {vdd} 110n {vdd} 110.1n 0 310n 0 310.1n {vdd} 350n {vdd} 350.1n 0 390n 0 390.1n {vdd} 550n {vdd} 550.1n 0 590n 0 590.1n {vdd} 630n {vdd} 630.1n 0 670n 0 670.1n {vdd} 710n {vdd} 710.1n 0 750n 0 750.1n {vdd} 830n {vdd} 830.1n 0)
v_a3 a3_in 0 pwl(0n {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd} 550n {vdd} 550.1n 0 630n 0 630.1n {vdd} 670n {vdd} 670.1n 0 910n 0 910.1n {vdd})
v_a4 a4_in 0 pwl(0n 0 30n 0 30.1n {vdd} 230n {vdd} 230.1n 0 310n 0 310.1n {vdd} 430n {vdd} 430.1n 0 510n 0 510.1n {vdd} 550n {vdd} 550.1n 0 670n 0 670.1n {vdd} 710n {vdd} 710.1n 0 750n 0 750.1n {vdd} 790n {vdd} 790.1n 0 830n 0 830.1n {vdd} 870n {vdd} 870.1n 0 910n 0 910.1n {vdd})
v_d0 d0_in 0 pwl(0n {vdd} 30n {vdd} 30.1n 0 70n 0 70.1n {vdd} 110n {vdd} 110.1n 0 310n 0 310.1n {vdd} 350n {vdd} 350.1n 0 390n 0 390.1n {vdd} 430n {vdd} 430.1n 0 830n 0 830.1n {vdd} 870n {vdd} 870.1n 0 910n 0 910.1n {vdd})
v_d1 d1_in 0 pwl(0n {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd} 350n {vdd} 350.1n 0 390n 0 390.1n {vdd} 830n {vdd} 830.1n 0 870n 0 870.1n {vdd})
v_d2 d2_in 0 pwl(0n 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0 310n 0 310.1n {vdd} 830n {vdd} 830.1n 0)
v_d3 d3_in 0 pwl(0n {vdd} 150n {vdd} 150.1n 0 350n 0 350.1n {vdd} 790n {vdd} 790.1n 0 830n 0 830.1n {vdd} 870n {vdd} 870.1n 0)
v_d4 d4_in 0 pwl(0n {vdd} 150n {vdd} 150.1n 0 430n 0 430.1n {vdd} 790n {vdd} 790.1n 0 830n 0 830.1n {vdd} 870n {vdd} 870.1n 0 910n 0 910.1n {vdd})
v_d5 d5_in 0 pwl(0n {vdd} 30n {vdd} 30.1n 0 70n 0 70.1n {vdd} 150n {vdd} 150.1n 0 230n 0 230.1n {vdd} 390n {vdd} 390.1n 0 430n 0 430.1n {vdd} 790n {vdd} 790.1n 0 830n 0 830.1n {vdd} 870n {vdd} 870.1n 0)
v_d6 d6_in 0 pwl(0n {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd} 430n {vdd} 430.1n 0 910n 0 910.1n {vdd})
v_d7 d7_in 0 pwl(0n 0 30n 0 30.1n {vdd} 110n {vdd} 110.1n 0 230n 0 230.1n {vdd} 310n {vdd} 310.1n 0 430n 0 430.1n {vdd})
v_we we_in 0 pwl(0n {vdd} 190n {vdd} 190.1n 0 230n 0 230.1n {vdd} 270n {vdd} 270.1n 0 310n 0 310.1n {vdd} 470n {vdd} 470.1n 0 790n 0 790.1n {vdd})
v_hold hold_in 0 pwl(0n {vdd} 5n {vdd} 5.1n 0)
v_assist0 assist0_in 0 pwl(0n {vdd})
v_assist1 assist1_in 0 pwl(0n 0)
