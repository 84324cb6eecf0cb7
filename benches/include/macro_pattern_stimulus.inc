* Stimulus of macro_pattern, written by benches/make_decks.py; edit that script, not this file.

v_clk clk_in 0 pwl(0n 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 150n {vdd} 150.1n 0 170n 0 170.1n {vdd} 190n {vdd} 190.1n 0 210n 0 210.1n {vdd} 230n {vdd} 230.1n 0 250n 0 250.1n {vdd} 270n {vdd} 270.1n 0 290n 0 290.1n {vdd} 310n {vdd} 310.1n 0 330n 0 330.1n {vdd} 350n {vdd} 350.1n 0 370n 0 370.1n {vdd} 390n {vdd} 390.1n 0 410n 0 410.1n {vdd} 430n {vdd} 430.1n 0 450n 0 450.1n {vdd} 470n {vdd} 470.1n 0 490n 0 490.1n {vdd} 510n {vdd} 510.1n 0 530n 0 530.1n {vdd} 550n {vdd} 550.1n 0 570n 0 570.1n {vdd} 590n {vdd} 590.1n 0 610n 0 610.1n {vdd} 630n {vdd} 630.1n 0 650n 0 650.1n {vdd} 670n {vdd} 670.1n 0 690n 0 690.1n {vdd} 710n {vdd} 710.1n 0 730n 0 730.1n {vdd} 750n {vdd} 750.1n 0 770n 0 770.1n {vdd} 790n {vdd} 790.1n 0 810n 0 810.1n {vdd} 830n {vdd} 830.1n 0 850n 0 850.1n {vdd} 870n {vdd} 870.1n 0 890n 0 890.1n {vdd} 910n {vdd} 910.1n 0 930n 0 930.1n {vdd} 950n {vdd} 950.1n 0 970n 0 970.1n {vdd} 990n {vdd} 990.1n 0 1010n 0 1010.1n {vdd} 1030n {vdd} 1030.1n 0 1050n 0 1050.1n {vdd} 1070n {vdd} 1070.1n 0 1090n 0 1090.1n {vdd} 1110n {vdd} 1110.1n 0 1130n 0 1130.1n {vdd} 1150n {vdd} 1150.1n 0 1170n 0 1170.1n {vdd} 1190n {vdd} 1190.1n 0 1210n 0 1210.1n {vdd} 1230n {vdd} 1230.1n 0 1250n 0 1250.1n {vdd} 1270n {vdd} 1270.1n 0 1290n 0 1290.1n {vdd} 1310n {vdd} 1310.1n 0 1330n 0 1330.1n {vdd} 1350n {vdd} 1350.1n 0 1370n 0 1370.1n {vdd} 1390n {vdd} 1390.1n 0 1410n 0 1410.1n {vdd} 1430n {vdd} 1430.1n 0 1450n 0 1450.1n {vdd} 1470n {vdd} 1470.1n 0 1490n 0 1490.1n {vdd} 1510n {vdd} 1510.1n 0 1530n 0 1530.1n {vdd} 1550n {vdd} 1550.1n 0 1570n 0 1570.1n {vdd} 1590n {vdd} 1590.1n 0 1610n 0 1610.1n {vdd} 1630n {vdd} 1630.1n 0 1650n 0 1650.1n {vdd} 1670n {vdd} 1670.1n 0 1690n 0 1690.1n {vdd} 1710n {vdd} 1710.1n 0 1730n 0 1730.1n {vdd} 1750n {vdd} 1750.1n 0 1770n 0 1770.1n {vdd} 1790n {vdd} 1790.1n 0 1810n 0 1810.1n {vdd} 1830n {vdd} 1830.1n 0 1850n 0 1850.1n {vdd} 1870n {vdd} 1870.1n 0 1890n 0 1890.1n {vdd} 1910n {vdd} 1910.1n 0 1930n 0 1930.1n {vdd} 1950n {vdd} 1950.1n 0 1970n 0 1970.1n {vdd} 1990n {vdd} 1990.1n 0 2010n 0 2010.1n {vdd} 2030n {vdd} 2030.1n 0 2050n 0 2050.1n {vdd} 2070n {vdd} 2070.1n 0 2090n 0 2090.1n {vdd} 2110n {vdd} 2110.1n 0 2130n 0 2130.1n {vdd} 2150n {vdd} 2150.1n 0 2170n 0 2170.1n {vdd} 2190n {vdd} 2190.1n 0 2210n 0 2210.1n {vdd} 2230n {vdd} 2230.1n 0 2250n 0 2250.1n {vdd} 2270n {vdd} 2270.1n 0 2290n 0 2290.1n {vdd} 2310n {vdd} 2310.1n 0 2330n 0 2330.1n {vdd} 2350n {vdd} 2350.1n 0 2370n 0 2370.1n {vdd} 2390n {vdd} 2390.1n 0 2410n 0 2410.1n {vdd} 2430n {vdd} 2430.1n 0 2450n 0 2450.1n {vdd} 2470n {vdd} 2470.1n 0 2490n 0 2490.1n {vdd} 2510n {vdd} 2510.1n 0 2530n 0 2530.1n {vdd} 2550n {vdd} 2550.1n 0 2570n 0 2570.1n {vdd} 2590n {vdd} 2590.1n 0 2610n 0 2610.1n {vdd} 2630n {vdd} 2630.1n 0 2650n 0 2650.1n {vdd} 2670n {vdd} 2670.1n 0)
v_a0 a0_in 0 pwl(0n 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd} 150n {vdd} 150.1n 0 190n 0 190.1n {vdd} 230n {vdd} 230.1n 0 270n 0 270.1n {vdd} 310n {vdd} 310.1n 0 350n 0 350.1n {vdd} 390n {vdd} 390.1n 0 430n 0 430.1n {vdd} 470n {vdd} 470.1n 0 510n 0 510.1n {vdd} 550n {vdd} 550.1n 0 590n 0 590.1n {vdd} 630n {vdd} 630.1n 0 670n 0 670.1n {vdd} 710n {vdd} 710.1n 0 750n 0 750.1n {vdd} 790n {vdd} 790.1n 0 830n 0 830.1n {vdd} 870n {vdd} 870.1n 0 910n 0 910.1n {vdd} 950n {vdd} 950.1n 0 990n 0 990.1n {vdd} 1030n {vdd} 1030.1n 0 1070n 0 1070.1n {vdd} 1110n {vdd} 1110.1n 0 1150n 0 1150.1n {vdd} 1190n {vdd} 1190.1n 0 1230n 0 1230.1n {vdd} 1270n {vdd} 1270.1n 0 1430n 0 1430.1n {vdd} 1470n {vdd} 1470.1n 0 1510n 0 1510.1n {vdd} 1550n {vdd} 1550.1n 0 1590n 0 1590.1n {vdd} 1630n {vdd} 1630.1n 0 1670n 0 1670.1n {vdd} 1710n {vdd} 1710.1n 0 1750n 0 1750.1n {vdd} 1790n {vdd} 1790.1n 0 1830n 0 1830.1n {vdd} 1870n {vdd} 1870.1n 0 1910n 0 1910.1n {vdd} 1950n {vdd} 1950.1n 0 1990n 0 1990.1n {vdd} 2030n {vdd} 2030.1n 0 2070n 0 2070.1n {vdd} 2110n {vdd} 2110.1n 0 2150n 0 2150.1n {vdd} 2190n {vdd} 2190.1n 0 2230n 0 2230.1n {vdd} 2270n {vdd} 2270.1n 0 2310n 0 2310.1n {vdd} 2350n {vdd} 2350.1n 0 2390n 0 2390.1n {vdd} 2430n {vdd} 2430.1n 0 2470n 0 2470.1n {vdd} 2510n {vdd} 2510.1n 0 2550n 0 2550.1n {vdd} 2590n {vdd} 2590.1n 0 2630n 0 2630.1n {vdd})
v_a1 a1_in 0 pwl(0n 0 70n 0 70.1n {vdd} 150n {vdd} 150.1n 0 230n 0 230.1n {vdd} 310n {vdd} 310.1n 0 390n 0 390.1n {vdd} 470n {vdd} 470.1n 0 550n 0 550.1n {vdd} 630n {vdd} 630.1n 0 710n 0 710.1n {vdd} 790n {vdd} 790.1n 0 870n 0 870.1n {vdd} 950n {vdd} 950.1n 0 1030n 0 1030.1n {vdd} 1110n {vdd} 1110.1n 0 1190n 0 1190.1n {vdd} 1270n {vdd} 1270.1n 0 1470n 0 1470.1n {vdd} 1550n {vdd} 1550.1n 0 1630n 0 1630.1n {vdd} 1710n {vdd} 1710.1n 0 1790n 0 1790.1n {vdd} 1870n {vdd} 1870.1n 0 1950n 0 1950.1n {vdd} 2030n {vdd} 2030.1n 0 2110n 0 2110.1n {vdd} 2190n {vdd} 2190.1n 0 2270n 0 2270.1n {vdd} 2350n {vdd} 2350.1n 0 2430n 0 2430.1n {vdd} 2510n {vdd} 2510.1n 0 2590n 0 2590.1n {vdd})
v_a2 a2_in 0 pwl(0n 0 150n 0 150.1n {vdd} 310n {vdd} 310.1n 0 470n 0 470.1n {vdd} 630n {vdd} 630.1n 0 790n 0 790.1n {vdd} 950n {vdd} 950.1n 0 1110n 0 1110.1n {vdd} 1270n {vdd} 1270.1n 0 1550n 0 1550.1n {vdd} 1710n {vdd} 1710.1n 0 1870n 0 1870.1n {vdd} 2030n {vdd} 2030.1n 0 2190n 0 2190.1n {vdd} 2350n {vdd} 2350.1n 0 2510n 0 2510.1n {vdd})
v_a3 a3_in 0 pwl(0n 0 310n 0 310.1n {vdd} 630n {vdd} 630.1n 0 950n 0 950.1n {vdd} 1270n {vdd} 1270.1n 0 1710n 0 1710.1n {vdd} 2030n {vdd} 2030.1n 0 2350n 0 2350.1n {vdd})
v_a4 a4_in 0 pwl(0n 0 630n 0 630.1n {vdd} 1270n {vdd} 1270.1n 0 2030n 0 2030.1n {vdd})
v_d0 d0_in 0 pwl(0n 0 30n 0 30.1n {vdd} 110n {vdd} 110.1n 0 190n 0 190.1n {vdd} 270n {vdd} 270.1n 0 350n 0 350.1n {vdd} 430n {vdd} 430.1n 0 510n 0 510.1n {vdd} 590n {vdd} 590.1n 0 670n 0 670.1n {vdd} 750n {vdd} 750.1n 0 830n 0 830.1n {vdd} 910n {vdd} 910.1n 0 990n 0 990.1n {vdd} 1070n {vdd} 1070.1n 0 1150n 0 1150.1n {vdd} 1230n {vdd} 1230.1n 0 1270n 0 1270.1n {vdd})
v_d1 d1_in 0 pwl(0n {vdd} 30n {vdd} 30.1n 0 70n 0 70.1n {vdd} 110n {vdd} 110.1n 0 190n 0 190.1n {vdd} 230n {vdd} 230.1n 0 270n 0 270.1n {vdd} 350n {vdd} 350.1n 0 390n 0 390.1n {vdd} 430n {vdd} 430.1n 0 510n 0 510.1n {vdd} 550n {vdd} 550.1n 0 590n 0 590.1n {vdd} 670n {vdd} 670.1n 0 710n 0 710.1n {vdd} 750n {vdd} 750.1n 0 830n 0 830.1n {vdd} 870n {vdd} 870.1n 0 910n 0 910.1n {vdd} 990n {vdd} 990.1n 0 1030n 0 1030.1n {vdd} 1070n {vdd} 1070.1n 0 1150n 0 1150.1n {vdd} 1190n {vdd} 1190.1n 0 1230n 0 1230.1n {vdd} 1270n {vdd} 1270.1n 0)
v_d2 d2_in 0 pwl(0n 0 30n 0 30.1n {vdd} 150n {vdd} 150.1n 0 190n 0 190.1n {vdd} 230n {vdd} 230.1n 0 310n 0 310.1n {vdd} 350n {vdd} 350.1n 0 470n 0 470.1n {vdd} 510n {vdd} 510.1n 0 550n 0 550.1n {vdd} 630n {vdd} 630.1n 0 670n 0 670.1n {vdd} 790n {vdd} 790.1n 0 830n 0 830.1n {vdd} 870n {vdd} 870.1n 0 950n 0 950.1n {vdd} 990n {vdd} 990.1n 0 1110n 0 1110.1n {vdd} 1150n {vdd} 1150.1n 0 1190n 0 1190.1n {vdd})
v_d3 d3_in 0 pwl(0n {vdd} 30n {vdd} 30.1n 0 230n 0 230.1n {vdd} 350n {vdd} 350.1n 0 470n 0 470.1n {vdd} 630n {vdd} 630.1n 0 670n 0 670.1n {vdd} 870n {vdd} 870.1n 0 990n 0 990.1n {vdd} 1110n {vdd} 1110.1n 0)
v_d4 d4_in 0 pwl(0n {vdd} 110n {vdd} 110.1n 0 190n 0 190.1n {vdd} 270n {vdd} 270.1n 0 350n 0 350.1n {vdd} 430n {vdd} 430.1n 0 470n 0 470.1n {vdd} 510n {vdd} 510.1n 0 590n 0 590.1n {vdd} 750n {vdd} 750.1n 0 830n 0 830.1n {vdd} 870n {vdd} 870.1n 0 910n 0 910.1n {vdd} 990n {vdd} 990.1n 0 1070n 0 1070.1n {vdd} 1150n {vdd} 1150.1n 0 1230n 0 1230.1n {vdd} 1270n {vdd} 1270.1n 0)
v_d5 d5_in 0 pwl(0n 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0 230n 0 230.1n {vdd} 390n {vdd} 390.1n 0 630n 0 630.1n {vdd} 670n {vdd} 670.1n 0 710n 0 710.1n {vdd} 750n {vdd} 750.1n 0 830n 0 830.1n {vdd} 870n {vdd} 870.1n 0 910n 0 910.1n {vdd} 950n {vdd} 950.1n 0 990n 0 990.1n {vdd} 1070n {vdd} 1070.1n 0 1110n 0 1110.1n {vdd} 1150n {vdd} 1150.1n 0 1230n 0 1230.1n {vdd})
v_d6 d6_in 0 pwl(0n {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd} 190n {vdd} 190.1n 0 230n 0 230.1n {vdd} 270n {vdd} 270.1n 0 310n 0 310.1n {vdd} 350n {vdd} 350.1n 0 390n 0 390.1n {vdd} 430n {vdd} 430.1n 0 510n 0 510.1n {vdd} 590n {vdd} 590.1n 0 670n 0 670.1n {vdd} 710n {vdd} 710.1n 0 790n 0 790.1n {vdd} 830n {vdd} 830.1n 0 950n 0 950.1n {vdd} 990n {vdd} 990.1n 0 1030n 0 1030.1n {vdd} 1150n {vdd} 1150.1n 0 1190n 0 1190.1n {vdd} 1270n {vdd} 1270.1n 0)
v_d7 d7_in 0 pwl(0n 0 70n 0 70.1n {vdd} 110n {vdd} 110.1n 0 150n 0 150.1n {vdd} 310n {vdd} 310.1n 0 350n 0 350.1n {vdd} 390n {vdd} 390.1n 0 430n 0 430.1n {vdd} 470n {vdd} 470.1n 0 550n 0 550.1n {vdd} 630n {vdd} 630.1n 0 670n 0 670.1n {vdd} 710n {vdd} 710.1n 0 950n 0 950.1n {vdd} 990n {vdd} 990.1n 0 1030n 0 1030.1n {vdd} 1110n {vdd} 1110.1n 0 1270n 0 1270.1n {vdd})
v_we we_in 0 pwl(0n {vdd} 1390n {vdd} 1390.1n 0)
v_hold hold_in 0 pwl(0n {vdd} 5n {vdd} 5.1n 0 1275n 0 1275.1n {vdd} 1405n {vdd} 1405.1n 0)
v_assist0 assist0_in 0 pwl(0n {vdd})
v_assist1 assist1_in 0 pwl(0n 0)
