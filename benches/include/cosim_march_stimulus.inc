* Stimulus of cosim_march, written by benches/make_cosim.py; edit that script, not this file.

* clock of 26 ns, 98 rising edges from 10 ns, run to 2536 ns
v_clk clk_in 0 pwl(0n 0 10n 0 10.1n {vdd} 23n {vdd} 23.1n 0 36n 0 36.1n {vdd} 49n {vdd} 49.1n 0 62n 0 62.1n {vdd} 75n {vdd} 75.1n 0 88n 0 88.1n {vdd} 101n {vdd} 101.1n 0 114n 0 114.1n {vdd} 127n {vdd} 127.1n 0 140n 0 140.1n {vdd} 153n {vdd} 153.1n 0 166n 0 166.1n {vdd} 179n {vdd} 179.1n 0 192n 0 192.1n {vdd} 205n {vdd} 205.1n 0 218n 0 218.1n {vdd} 231n {vdd} 231.1n 0 244n 0 244.1n {vdd} 257n {vdd} 257.1n 0 270n 0 270.1n {vdd} 283n {vdd} 283.1n 0 296n 0 296.1n {vdd} 309n {vdd} 309.1n 0 322n 0 322.1n {vdd} 335n {vdd} 335.1n 0 348n 0 348.1n {vdd} 361n {vdd} 361.1n 0 374n 0 374.1n {vdd} 387n {vdd} 387.1n 0 400n 0 400.1n {vdd} 413n {vdd} 413.1n 0 426n 0 426.1n {vdd} 439n {vdd} 439.1n 0 452n 0 452.1n {vdd} 465n {vdd} 465.1n 0 478n 0 478.1n {vdd} 491n {vdd} 491.1n 0 504n 0 504.1n {vdd} 517n {vdd} 517.1n 0 530n 0 530.1n {vdd} 543n {vdd} 543.1n 0 556n 0 556.1n {vdd} 569n {vdd} 569.1n 0 582n 0 582.1n {vdd} 595n {vdd} 595.1n 0 608n 0 608.1n {vdd} 621n {vdd} 621.1n 0 634n 0 634.1n {vdd} 647n {vdd} 647.1n 0 660n 0 660.1n {vdd} 673n {vdd} 673.1n 0 686n 0 686.1n {vdd} 699n {vdd} 699.1n 0 712n 0 712.1n {vdd} 725n {vdd} 725.1n 0 738n 0 738.1n {vdd} 751n {vdd} 751.1n 0 764n 0 764.1n {vdd} 777n {vdd} 777.1n 0 790n 0 790.1n {vdd} 803n {vdd} 803.1n 0 816n 0 816.1n {vdd} 829n {vdd} 829.1n 0 842n 0 842.1n {vdd} 855n {vdd} 855.1n 0 868n 0 868.1n {vdd} 881n {vdd} 881.1n 0 894n 0 894.1n {vdd} 907n {vdd} 907.1n 0 920n 0 920.1n {vdd} 933n {vdd} 933.1n 0 946n 0 946.1n {vdd} 959n {vdd} 959.1n 0 972n 0 972.1n {vdd} 985n {vdd} 985.1n 0 998n 0 998.1n {vdd} 1011n {vdd} 1011.1n 0 1024n 0 1024.1n {vdd} 1037n {vdd} 1037.1n 0 1050n 0 1050.1n {vdd} 1063n {vdd} 1063.1n 0 1076n 0 1076.1n {vdd} 1089n {vdd} 1089.1n 0 1102n 0 1102.1n {vdd} 1115n {vdd} 1115.1n 0 1128n 0 1128.1n {vdd} 1141n {vdd} 1141.1n 0 1154n 0 1154.1n {vdd} 1167n {vdd} 1167.1n 0 1180n 0 1180.1n {vdd} 1193n {vdd} 1193.1n 0 1206n 0 1206.1n {vdd} 1219n {vdd} 1219.1n 0 1232n 0 1232.1n {vdd} 1245n {vdd} 1245.1n 0 1258n 0 1258.1n {vdd} 1271n {vdd} 1271.1n 0 1284n 0 1284.1n {vdd} 1297n {vdd} 1297.1n 0 1310n 0 1310.1n {vdd} 1323n {vdd} 1323.1n 0 1336n 0 1336.1n {vdd} 1349n {vdd} 1349.1n 0 1362n 0 1362.1n {vdd} 1375n {vdd} 1375.1n 0 1388n 0 1388.1n {vdd} 1401n {vdd} 1401.1n 0 1414n 0 1414.1n {vdd} 1427n {vdd} 1427.1n 0 1440n 0 1440.1n {vdd} 1453n {vdd} 1453.1n 0 1466n 0 1466.1n {vdd} 1479n {vdd} 1479.1n 0 1492n 0 1492.1n {vdd} 1505n {vdd} 1505.1n 0 1518n 0 1518.1n {vdd} 1531n {vdd} 1531.1n 0 1544n 0 1544.1n {vdd} 1557n {vdd} 1557.1n 0 1570n 0 1570.1n {vdd} 1583n {vdd} 1583.1n 0 1596n 0 1596.1n {vdd} 1609n {vdd} 1609.1n 0 1622n 0 1622.1n {vdd} 1635n {vdd} 1635.1n 0 1648n 0 1648.1n {vdd} 1661n {vdd} 1661.1n 0 1674n 0 1674.1n {vdd} 1687n {vdd} 1687.1n 0 1700n 0 1700.1n {vdd} 1713n {vdd} 1713.1n 0 1726n 0 1726.1n {vdd} 1739n {vdd} 1739.1n 0 1752n 0 1752.1n {vdd} 1765n {vdd} 1765.1n 0 1778n 0 1778.1n {vdd} 1791n {vdd} 1791.1n 0 1804n 0 1804.1n {vdd} 1817n {vdd} 1817.1n 0 1830n 0 1830.1n {vdd} 1843n {vdd} 1843.1n 0 1856n 0 1856.1n {vdd} 1869n {vdd} 1869.1n 0 1882n 0 1882.1n {vdd} 1895n {vdd} 1895.1n 0 1908n 0 1908.1n {vdd} 1921n {vdd} 1921.1n 0 1934n 0 1934.1n {vdd} 1947n {vdd} 1947.1n 0 1960n 0 1960.1n {vdd} 1973n {vdd} 1973.1n 0 1986n 0 1986.1n {vdd} 1999n {vdd} 1999.1n 0 2012n 0 2012.1n {vdd} 2025n {vdd} 2025.1n 0 2038n 0 2038.1n {vdd} 2051n {vdd} 2051.1n 0 2064n 0 2064.1n {vdd} 2077n {vdd} 2077.1n 0 2090n 0 2090.1n {vdd} 2103n {vdd} 2103.1n 0 2116n 0 2116.1n {vdd} 2129n {vdd} 2129.1n 0 2142n 0 2142.1n {vdd} 2155n {vdd} 2155.1n 0 2168n 0 2168.1n {vdd} 2181n {vdd} 2181.1n 0 2194n 0 2194.1n {vdd} 2207n {vdd} 2207.1n 0 2220n 0 2220.1n {vdd} 2233n {vdd} 2233.1n 0 2246n 0 2246.1n {vdd} 2259n {vdd} 2259.1n 0 2272n 0 2272.1n {vdd} 2285n {vdd} 2285.1n 0 2298n 0 2298.1n {vdd} 2311n {vdd} 2311.1n 0 2324n 0 2324.1n {vdd} 2337n {vdd} 2337.1n 0 2350n 0 2350.1n {vdd} 2363n {vdd} 2363.1n 0 2376n 0 2376.1n {vdd} 2389n {vdd} 2389.1n 0 2402n 0 2402.1n {vdd} 2415n {vdd} 2415.1n 0 2428n 0 2428.1n {vdd} 2441n {vdd} 2441.1n 0 2454n 0 2454.1n {vdd} 2467n {vdd} 2467.1n 0 2480n 0 2480.1n {vdd} 2493n {vdd} 2493.1n 0 2506n 0 2506.1n {vdd} 2519n {vdd} 2519.1n 0 2532n 0 2532.1n {vdd} 2545n {vdd} 2545.1n 0)
v_a0 a0_in 0 pwl(0n 0)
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
v_test test_in 0 pwl(0n 0 29.5n 0 29.6n {vdd})
