* Step pacer of cosim_march, written by benches/make_cosim.py; edit that script, not this file.

* The loads hold the step at or below about 0.15 ns while cells, latches and
* flops regenerate after each clock edge, as in the pattern benches. Nothing
* of the macro, the engine or the drivers connects to them.
bpace_sin pace_sin 0 v = 0.1*sin(2.51327412e+09*time)*pwl(time, 0n,0, 11n,0, 11.5n,1, 19.5n,1, 20n,0, 23.5n,0, 24n,1, 29n,1, 29.5n,0, 37n,0, 37.5n,1, 45.5n,1, 46n,0, 49.5n,0, 50n,1, 55n,1, 55.5n,0, 63n,0, 63.5n,1, 71.5n,1, 72n,0, 75.5n,0, 76n,1, 81n,1, 81.5n,0, 89n,0, 89.5n,1, 97.5n,1, 98n,0, 101.5n,0, 102n,1, 107n,1, 107.5n,0, 115n,0, 115.5n,1, 123.5n,1, 124n,0, 127.5n,0, 128n,1, 133n,1, 133.5n,0, 141n,0, 141.5n,1, 149.5n,1, 150n,0, 153.5n,0, 154n,1, 159n,1, 159.5n,0, 167n,0, 167.5n,1, 175.5n,1, 176n,0, 179.5n,0, 180n,1, 185n,1, 185.5n,0, 193n,0, 193.5n,1, 201.5n,1, 202n,0, 205.5n,0, 206n,1, 211n,1, 211.5n,0, 219n,0, 219.5n,1, 227.5n,1, 228n,0, 231.5n,0, 232n,1, 237n,1, 237.5n,0, 245n,0, 245.5n,1, 253.5n,1, 254n,0, 257.5n,0, 258n,1, 263n,1, 263.5n,0, 271n,0, 271.5n,1, 279.5n,1, 280n,0, 283.5n,0, 284n,1, 289n,1, 289.5n,0, 297n,0, 297.5n,1, 305.5n,1, 306n,0, 309.5n,0, 310n,1, 315n,1, 315.5n,0, 323n,0, 323.5n,1, 331.5n,1, 332n,0, 335.5n,0, 336n,1, 341n,1, 341.5n,0, 349n,0, 349.5n,1, 357.5n,1, 358n,0, 361.5n,0, 362n,1, 367n,1, 367.5n,0, 375n,0, 375.5n,1, 383.5n,1, 384n,0, 387.5n,0, 388n,1, 393n,1, 393.5n,0, 401n,0, 401.5n,1, 409.5n,1, 410n,0, 413.5n,0, 414n,1, 419n,1, 419.5n,0, 427n,0, 427.5n,1, 435.5n,1, 436n,0, 439.5n,0, 440n,1, 445n,1, 445.5n,0, 453n,0, 453.5n,1, 461.5n,1, 462n,0, 465.5n,0, 466n,1, 471n,1, 471.5n,0, 479n,0, 479.5n,1, 487.5n,1, 488n,0, 491.5n,0, 492n,1, 497n,1, 497.5n,0, 505n,0, 505.5n,1, 513.5n,1, 514n,0, 517.5n,0, 518n,1, 523n,1, 523.5n,0, 531n,0, 531.5n,1, 539.5n,1, 540n,0, 543.5n,0, 544n,1, 549n,1, 549.5n,0, 557n,0, 557.5n,1, 565.5n,1, 566n,0, 569.5n,0, 570n,1, 575n,1, 575.5n,0, 583n,0, 583.5n,1, 591.5n,1, 592n,0, 595.5n,0, 596n,1, 601n,1, 601.5n,0, 609n,0, 609.5n,1, 617.5n,1, 618n,0, 621.5n,0, 622n,1, 627n,1, 627.5n,0, 635n,0, 635.5n,1, 643.5n,1, 644n,0, 647.5n,0, 648n,1, 653n,1, 653.5n,0, 661n,0, 661.5n,1, 669.5n,1, 670n,0, 673.5n,0, 674n,1, 679n,1, 679.5n,0, 687n,0, 687.5n,1, 695.5n,1, 696n,0, 699.5n,0, 700n,1, 705n,1, 705.5n,0, 713n,0, 713.5n,1, 721.5n,1, 722n,0, 725.5n,0, 726n,1, 731n,1, 731.5n,0, 739n,0, 739.5n,1, 747.5n,1, 748n,0, 751.5n,0, 752n,1, 757n,1, 757.5n,0, 765n,0, 765.5n,1, 773.5n,1, 774n,0, 777.5n,0, 778n,1, 783n,1, 783.5n,0, 791n,0, 791.5n,1, 799.5n,1, 800n,0, 803.5n,0, 804n,1, 809n,1, 809.5n,0, 817n,0, 817.5n,1, 825.5n,1, 826n,0, 829.5n,0, 830n,1, 835n,1, 835.5n,0, 843n,0, 843.5n,1, 851.5n,1, 852n,0, 855.5n,0, 856n,1, 861n,1, 861.5n,0, 869n,0, 869.5n,1, 877.5n,1, 878n,0, 881.5n,0, 882n,1, 887n,1, 887.5n,0, 895n,0, 895.5n,1, 903.5n,1, 904n,0, 907.5n,0, 908n,1, 913n,1, 913.5n,0, 921n,0, 921.5n,1, 929.5n,1, 930n,0, 933.5n,0, 934n,1, 939n,1, 939.5n,0, 947n,0, 947.5n,1, 955.5n,1, 956n,0, 959.5n,0, 960n,1, 965n,1, 965.5n,0, 973n,0, 973.5n,1, 981.5n,1, 982n,0, 985.5n,0, 986n,1, 991n,1, 991.5n,0, 999n,0, 999.5n,1, 1007.5n,1, 1008n,0, 1011.5n,0, 1012n,1, 1017n,1, 1017.5n,0, 1025n,0, 1025.5n,1, 1033.5n,1, 1034n,0, 1037.5n,0, 1038n,1, 1043n,1, 1043.5n,0, 1051n,0, 1051.5n,1, 1059.5n,1, 1060n,0, 1063.5n,0, 1064n,1, 1069n,1, 1069.5n,0, 1077n,0, 1077.5n,1, 1085.5n,1, 1086n,0, 1089.5n,0, 1090n,1, 1095n,1, 1095.5n,0, 1103n,0, 1103.5n,1, 1111.5n,1, 1112n,0, 1115.5n,0, 1116n,1, 1121n,1, 1121.5n,0, 1129n,0, 1129.5n,1, 1137.5n,1, 1138n,0, 1141.5n,0, 1142n,1, 1147n,1, 1147.5n,0, 1155n,0, 1155.5n,1, 1163.5n,1, 1164n,0, 1167.5n,0, 1168n,1, 1173n,1, 1173.5n,0, 1181n,0, 1181.5n,1, 1189.5n,1, 1190n,0, 1193.5n,0, 1194n,1, 1199n,1, 1199.5n,0, 1207n,0, 1207.5n,1, 1215.5n,1, 1216n,0, 1219.5n,0, 1220n,1, 1225n,1, 1225.5n,0, 1233n,0, 1233.5n,1, 1241.5n,1, 1242n,0, 1245.5n,0, 1246n,1, 1251n,1, 1251.5n,0, 1259n,0, 1259.5n,1, 1267.5n,1, 1268n,0, 1271.5n,0, 1272n,1, 1277n,1, 1277.5n,0, 1285n,0, 1285.5n,1, 1293.5n,1, 1294n,0, 1297.5n,0, 1298n,1, 1303n,1, 1303.5n,0, 1311n,0, 1311.5n,1, 1319.5n,1, 1320n,0, 1323.5n,0, 1324n,1, 1329n,1, 1329.5n,0, 1337n,0, 1337.5n,1, 1345.5n,1, 1346n,0, 1349.5n,0, 1350n,1, 1355n,1, 1355.5n,0, 1363n,0, 1363.5n,1, 1371.5n,1, 1372n,0, 1375.5n,0, 1376n,1, 1381n,1, 1381.5n,0, 1389n,0, 1389.5n,1, 1397.5n,1, 1398n,0, 1401.5n,0, 1402n,1, 1407n,1, 1407.5n,0, 1415n,0, 1415.5n,1, 1423.5n,1, 1424n,0, 1427.5n,0, 1428n,1, 1433n,1, 1433.5n,0, 1441n,0, 1441.5n,1, 1449.5n,1, 1450n,0, 1453.5n,0, 1454n,1, 1459n,1, 1459.5n,0, 1467n,0, 1467.5n,1, 1475.5n,1, 1476n,0, 1479.5n,0, 1480n,1, 1485n,1, 1485.5n,0, 1493n,0, 1493.5n,1, 1501.5n,1, 1502n,0, 1505.5n,0, 1506n,1, 1511n,1, 1511.5n,0, 1519n,0, 1519.5n,1, 1527.5n,1, 1528n,0, 1531.5n,0, 1532n,1, 1537n,1, 1537.5n,0, 1545n,0, 1545.5n,1, 1553.5n,1, 1554n,0, 1557.5n,0, 1558n,1, 1563n,1, 1563.5n,0, 1571n,0, 1571.5n,1, 1579.5n,1, 1580n,0, 1583.5n,0, 1584n,1, 1589n,1, 1589.5n,0, 1597n,0, 1597.5n,1, 1605.5n,1, 1606n,0, 1609.5n,0, 1610n,1, 1615n,1, 1615.5n,0, 1623n,0, 1623.5n,1, 1631.5n,1, 1632n,0, 1635.5n,0, 1636n,1, 1641n,1, 1641.5n,0, 1649n,0, 1649.5n,1, 1657.5n,1, 1658n,0, 1661.5n,0, 1662n,1, 1667n,1, 1667.5n,0, 1675n,0, 1675.5n,1, 1683.5n,1, 1684n,0, 1687.5n,0, 1688n,1, 1693n,1, 1693.5n,0, 1701n,0, 1701.5n,1, 1709.5n,1, 1710n,0, 1713.5n,0, 1714n,1, 1719n,1, 1719.5n,0, 1727n,0, 1727.5n,1, 1735.5n,1, 1736n,0, 1739.5n,0, 1740n,1, 1745n,1, 1745.5n,0, 1753n,0, 1753.5n,1, 1761.5n,1, 1762n,0, 1765.5n,0, 1766n,1, 1771n,1, 1771.5n,0, 1779n,0, 1779.5n,1, 1787.5n,1, 1788n,0, 1791.5n,0, 1792n,1, 1797n,1, 1797.5n,0, 1805n,0, 1805.5n,1, 1813.5n,1, 1814n,0, 1817.5n,0, 1818n,1, 1823n,1, 1823.5n,0, 1831n,0, 1831.5n,1, 1839.5n,1, 1840n,0, 1843.5n,0, 1844n,1, 1849n,1, 1849.5n,0, 1857n,0, 1857.5n,1, 1865.5n,1, 1866n,0, 1869.5n,0, 1870n,1, 1875n,1, 1875.5n,0, 1883n,0, 1883.5n,1, 1891.5n,1, 1892n,0, 1895.5n,0, 1896n,1, 1901n,1, 1901.5n,0, 1909n,0, 1909.5n,1, 1917.5n,1, 1918n,0, 1921.5n,0, 1922n,1, 1927n,1, 1927.5n,0, 1935n,0, 1935.5n,1, 1943.5n,1, 1944n,0, 1947.5n,0, 1948n,1, 1953n,1, 1953.5n,0, 1961n,0, 1961.5n,1, 1969.5n,1, 1970n,0, 1973.5n,0, 1974n,1, 1979n,1, 1979.5n,0, 1987n,0, 1987.5n,1, 1995.5n,1, 1996n,0, 1999.5n,0, 2000n,1, 2005n,1, 2005.5n,0, 2013n,0, 2013.5n,1, 2021.5n,1, 2022n,0, 2025.5n,0, 2026n,1, 2031n,1, 2031.5n,0, 2039n,0, 2039.5n,1, 2047.5n,1, 2048n,0, 2051.5n,0, 2052n,1, 2057n,1, 2057.5n,0, 2065n,0, 2065.5n,1, 2073.5n,1, 2074n,0, 2077.5n,0, 2078n,1, 2083n,1, 2083.5n,0, 2091n,0, 2091.5n,1, 2099.5n,1, 2100n,0, 2103.5n,0, 2104n,1, 2109n,1, 2109.5n,0, 2117n,0, 2117.5n,1, 2125.5n,1, 2126n,0, 2129.5n,0, 2130n,1, 2135n,1, 2135.5n,0, 2143n,0, 2143.5n,1, 2151.5n,1, 2152n,0, 2155.5n,0, 2156n,1, 2161n,1, 2161.5n,0, 2169n,0, 2169.5n,1, 2177.5n,1, 2178n,0, 2181.5n,0, 2182n,1, 2187n,1, 2187.5n,0, 2195n,0, 2195.5n,1, 2203.5n,1, 2204n,0, 2207.5n,0, 2208n,1, 2213n,1, 2213.5n,0, 2221n,0, 2221.5n,1, 2229.5n,1, 2230n,0, 2233.5n,0, 2234n,1, 2239n,1, 2239.5n,0, 2247n,0, 2247.5n,1, 2255.5n,1, 2256n,0, 2259.5n,0, 2260n,1, 2265n,1, 2265.5n,0, 2273n,0, 2273.5n,1, 2281.5n,1, 2282n,0, 2285.5n,0, 2286n,1, 2291n,1, 2291.5n,0, 2299n,0, 2299.5n,1, 2307.5n,1, 2308n,0, 2311.5n,0, 2312n,1, 2317n,1, 2317.5n,0, 2325n,0, 2325.5n,1, 2333.5n,1, 2334n,0, 2337.5n,0, 2338n,1, 2343n,1, 2343.5n,0, 2351n,0, 2351.5n,1, 2359.5n,1, 2360n,0, 2363.5n,0, 2364n,1, 2369n,1, 2369.5n,0, 2377n,0, 2377.5n,1, 2385.5n,1, 2386n,0, 2389.5n,0, 2390n,1, 2395n,1, 2395.5n,0, 2403n,0, 2403.5n,1, 2411.5n,1, 2412n,0, 2415.5n,0, 2416n,1, 2421n,1, 2421.5n,0, 2429n,0, 2429.5n,1, 2437.5n,1, 2438n,0, 2441.5n,0, 2442n,1, 2447n,1, 2447.5n,0, 2455n,0, 2455.5n,1, 2463.5n,1, 2464n,0, 2467.5n,0, 2468n,1, 2473n,1, 2473.5n,0, 2481n,0, 2481.5n,1, 2489.5n,1, 2490n,0, 2493.5n,0, 2494n,1, 2499n,1, 2499.5n,0, 2507n,0, 2507.5n,1, 2515.5n,1, 2516n,0, 2519.5n,0, 2520n,1, 2525n,1, 2525.5n,0, 2533n,0, 2533.5n,1, 2541.5n,1, 2542n,0, 2545.5n,0, 2546n,1, 2551n,1, 2551.5n,0, 2651.5n,0)
bpace_cos pace_cos 0 v = 0.1*cos(2.51327412e+09*time)*pwl(time, 0n,0, 11n,0, 11.5n,1, 19.5n,1, 20n,0, 23.5n,0, 24n,1, 29n,1, 29.5n,0, 37n,0, 37.5n,1, 45.5n,1, 46n,0, 49.5n,0, 50n,1, 55n,1, 55.5n,0, 63n,0, 63.5n,1, 71.5n,1, 72n,0, 75.5n,0, 76n,1, 81n,1, 81.5n,0, 89n,0, 89.5n,1, 97.5n,1, 98n,0, 101.5n,0, 102n,1, 107n,1, 107.5n,0, 115n,0, 115.5n,1, 123.5n,1, 124n,0, 127.5n,0, 128n,1, 133n,1, 133.5n,0, 141n,0, 141.5n,1, 149.5n,1, 150n,0, 153.5n,0, 154n,1, 159n,1, 159.5n,0, 167n,0, 167.5n,1, 175.5n,1, 176n,0, 179.5n,0, 180n,1, 185n,1, 185.5n,0, 193n,0, 193.5n,1, 201.5n,1, 202n,0, 205.5n,0, 206n,1, 211n,1, 211.5n,0, 219n,0, 219.5n,1, 227.5n,1, 228n,0, 231.5n,0, 232n,1, 237n,1, 237.5n,0, 245n,0, 245.5n,1, 253.5n,1, 254n,0, 257.5n,0, 258n,1, 263n,1, 263.5n,0, 271n,0, 271.5n,1, 279.5n,1, 280n,0, 283.5n,0, 284n,1, 289n,1, 289.5n,0, 297n,0, 297.5n,1, 305.5n,1, 306n,0, 309.5n,0, 310n,1, 315n,1, 315.5n,0, 323n,0, 323.5n,1, 331.5n,1, 332n,0, 335.5n,0, 336n,1, 341n,1, 341.5n,0, 349n,0, 349.5n,1, 357.5n,1, 358n,0, 361.5n,0, 362n,1, 367n,1, 367.5n,0, 375n,0, 375.5n,1, 383.5n,1, 384n,0, 387.5n,0, 388n,1, 393n,1, 393.5n,0, 401n,0, 401.5n,1, 409.5n,1, 410n,0, 413.5n,0, 414n,1, 419n,1, 419.5n,0, 427n,0, 427.5n,1, 435.5n,1, 436n,0, 439.5n,0, 440n,1, 445n,1, 445.5n,0, 453n,0, 453.5n,1, 461.5n,1, 462n,0, 465.5n,0, 466n,1, 471n,1, 471.5n,0, 479n,0, 479.5n,1, 487.5n,1, 488n,0, 491.5n,0, 492n,1, 497n,1, 497.5n,0, 505n,0, 505.5n,1, 513.5n,1, 514n,0, 517.5n,0, 518n,1, 523n,1, 523.5n,0, 531n,0, 531.5n,1, 539.5n,1, 540n,0, 543.5n,0, 544n,1, 549n,1, 549.5n,0, 557n,0, 557.5n,1, 565.5n,1, 566n,0, 569.5n,0, 570n,1, 575n,1, 575.5n,0, 583n,0, 583.5n,1, 591.5n,1, 592n,0, 595.5n,0, 596n,1, 601n,1, 601.5n,0, 609n,0, 609.5n,1, 617.5n,1, 618n,0, 621.5n,0, 622n,1, 627n,1, 627.5n,0, 635n,0, 635.5n,1, 643.5n,1, 644n,0, 647.5n,0, 648n,1, 653n,1, 653.5n,0, 661n,0, 661.5n,1, 669.5n,1, 670n,0, 673.5n,0, 674n,1, 679n,1, 679.5n,0, 687n,0, 687.5n,1, 695.5n,1, 696n,0, 699.5n,0, 700n,1, 705n,1, 705.5n,0, 713n,0, 713.5n,1, 721.5n,1, 722n,0, 725.5n,0, 726n,1, 731n,1, 731.5n,0, 739n,0, 739.5n,1, 747.5n,1, 748n,0, 751.5n,0, 752n,1, 757n,1, 757.5n,0, 765n,0, 765.5n,1, 773.5n,1, 774n,0, 777.5n,0, 778n,1, 783n,1, 783.5n,0, 791n,0, 791.5n,1, 799.5n,1, 800n,0, 803.5n,0, 804n,1, 809n,1, 809.5n,0, 817n,0, 817.5n,1, 825.5n,1, 826n,0, 829.5n,0, 830n,1, 835n,1, 835.5n,0, 843n,0, 843.5n,1, 851.5n,1, 852n,0, 855.5n,0, 856n,1, 861n,1, 861.5n,0, 869n,0, 869.5n,1, 877.5n,1, 878n,0, 881.5n,0, 882n,1, 887n,1, 887.5n,0, 895n,0, 895.5n,1, 903.5n,1, 904n,0, 907.5n,0, 908n,1, 913n,1, 913.5n,0, 921n,0, 921.5n,1, 929.5n,1, 930n,0, 933.5n,0, 934n,1, 939n,1, 939.5n,0, 947n,0, 947.5n,1, 955.5n,1, 956n,0, 959.5n,0, 960n,1, 965n,1, 965.5n,0, 973n,0, 973.5n,1, 981.5n,1, 982n,0, 985.5n,0, 986n,1, 991n,1, 991.5n,0, 999n,0, 999.5n,1, 1007.5n,1, 1008n,0, 1011.5n,0, 1012n,1, 1017n,1, 1017.5n,0, 1025n,0, 1025.5n,1, 1033.5n,1, 1034n,0, 1037.5n,0, 1038n,1, 1043n,1, 1043.5n,0, 1051n,0, 1051.5n,1, 1059.5n,1, 1060n,0, 1063.5n,0, 1064n,1, 1069n,1, 1069.5n,0, 1077n,0, 1077.5n,1, 1085.5n,1, 1086n,0, 1089.5n,0, 1090n,1, 1095n,1, 1095.5n,0, 1103n,0, 1103.5n,1, 1111.5n,1, 1112n,0, 1115.5n,0, 1116n,1, 1121n,1, 1121.5n,0, 1129n,0, 1129.5n,1, 1137.5n,1, 1138n,0, 1141.5n,0, 1142n,1, 1147n,1, 1147.5n,0, 1155n,0, 1155.5n,1, 1163.5n,1, 1164n,0, 1167.5n,0, 1168n,1, 1173n,1, 1173.5n,0, 1181n,0, 1181.5n,1, 1189.5n,1, 1190n,0, 1193.5n,0, 1194n,1, 1199n,1, 1199.5n,0, 1207n,0, 1207.5n,1, 1215.5n,1, 1216n,0, 1219.5n,0, 1220n,1, 1225n,1, 1225.5n,0, 1233n,0, 1233.5n,1, 1241.5n,1, 1242n,0, 1245.5n,0, 1246n,1, 1251n,1, 1251.5n,0, 1259n,0, 1259.5n,1, 1267.5n,1, 1268n,0, 1271.5n,0, 1272n,1, 1277n,1, 1277.5n,0, 1285n,0, 1285.5n,1, 1293.5n,1, 1294n,0, 1297.5n,0, 1298n,1, 1303n,1, 1303.5n,0, 1311n,0, 1311.5n,1, 1319.5n,1, 1320n,0, 1323.5n,0, 1324n,1, 1329n,1, 1329.5n,0, 1337n,0, 1337.5n,1, 1345.5n,1, 1346n,0, 1349.5n,0, 1350n,1, 1355n,1, 1355.5n,0, 1363n,0, 1363.5n,1, 1371.5n,1, 1372n,0, 1375.5n,0, 1376n,1, 1381n,1, 1381.5n,0, 1389n,0, 1389.5n,1, 1397.5n,1, 1398n,0, 1401.5n,0, 1402n,1, 1407n,1, 1407.5n,0, 1415n,0, 1415.5n,1, 1423.5n,1, 1424n,0, 1427.5n,0, 1428n,1, 1433n,1, 1433.5n,0, 1441n,0, 1441.5n,1, 1449.5n,1, 1450n,0, 1453.5n,0, 1454n,1, 1459n,1, 1459.5n,0, 1467n,0, 1467.5n,1, 1475.5n,1, 1476n,0, 1479.5n,0, 1480n,1, 1485n,1, 1485.5n,0, 1493n,0, 1493.5n,1, 1501.5n,1, 1502n,0, 1505.5n,0, 1506n,1, 1511n,1, 1511.5n,0, 1519n,0, 1519.5n,1, 1527.5n,1, 1528n,0, 1531.5n,0, 1532n,1, 1537n,1, 1537.5n,0, 1545n,0, 1545.5n,1, 1553.5n,1, 1554n,0, 1557.5n,0, 1558n,1, 1563n,1, 1563.5n,0, 1571n,0, 1571.5n,1, 1579.5n,1, 1580n,0, 1583.5n,0, 1584n,1, 1589n,1, 1589.5n,0, 1597n,0, 1597.5n,1, 1605.5n,1, 1606n,0, 1609.5n,0, 1610n,1, 1615n,1, 1615.5n,0, 1623n,0, 1623.5n,1, 1631.5n,1, 1632n,0, 1635.5n,0, 1636n,1, 1641n,1, 1641.5n,0, 1649n,0, 1649.5n,1, 1657.5n,1, 1658n,0, 1661.5n,0, 1662n,1, 1667n,1, 1667.5n,0, 1675n,0, 1675.5n,1, 1683.5n,1, 1684n,0, 1687.5n,0, 1688n,1, 1693n,1, 1693.5n,0, 1701n,0, 1701.5n,1, 1709.5n,1, 1710n,0, 1713.5n,0, 1714n,1, 1719n,1, 1719.5n,0, 1727n,0, 1727.5n,1, 1735.5n,1, 1736n,0, 1739.5n,0, 1740n,1, 1745n,1, 1745.5n,0, 1753n,0, 1753.5n,1, 1761.5n,1, 1762n,0, 1765.5n,0, 1766n,1, 1771n,1, 1771.5n,0, 1779n,0, 1779.5n,1, 1787.5n,1, 1788n,0, 1791.5n,0, 1792n,1, 1797n,1, 1797.5n,0, 1805n,0, 1805.5n,1, 1813.5n,1, 1814n,0, 1817.5n,0, 1818n,1, 1823n,1, 1823.5n,0, 1831n,0, 1831.5n,1, 1839.5n,1, 1840n,0, 1843.5n,0, 1844n,1, 1849n,1, 1849.5n,0, 1857n,0, 1857.5n,1, 1865.5n,1, 1866n,0, 1869.5n,0, 1870n,1, 1875n,1, 1875.5n,0, 1883n,0, 1883.5n,1, 1891.5n,1, 1892n,0, 1895.5n,0, 1896n,1, 1901n,1, 1901.5n,0, 1909n,0, 1909.5n,1, 1917.5n,1, 1918n,0, 1921.5n,0, 1922n,1, 1927n,1, 1927.5n,0, 1935n,0, 1935.5n,1, 1943.5n,1, 1944n,0, 1947.5n,0, 1948n,1, 1953n,1, 1953.5n,0, 1961n,0, 1961.5n,1, 1969.5n,1, 1970n,0, 1973.5n,0, 1974n,1, 1979n,1, 1979.5n,0, 1987n,0, 1987.5n,1, 1995.5n,1, 1996n,0, 1999.5n,0, 2000n,1, 2005n,1, 2005.5n,0, 2013n,0, 2013.5n,1, 2021.5n,1, 2022n,0, 2025.5n,0, 2026n,1, 2031n,1, 2031.5n,0, 2039n,0, 2039.5n,1, 2047.5n,1, 2048n,0, 2051.5n,0, 2052n,1, 2057n,1, 2057.5n,0, 2065n,0, 2065.5n,1, 2073.5n,1, 2074n,0, 2077.5n,0, 2078n,1, 2083n,1, 2083.5n,0, 2091n,0, 2091.5n,1, 2099.5n,1, 2100n,0, 2103.5n,0, 2104n,1, 2109n,1, 2109.5n,0, 2117n,0, 2117.5n,1, 2125.5n,1, 2126n,0, 2129.5n,0, 2130n,1, 2135n,1, 2135.5n,0, 2143n,0, 2143.5n,1, 2151.5n,1, 2152n,0, 2155.5n,0, 2156n,1, 2161n,1, 2161.5n,0, 2169n,0, 2169.5n,1, 2177.5n,1, 2178n,0, 2181.5n,0, 2182n,1, 2187n,1, 2187.5n,0, 2195n,0, 2195.5n,1, 2203.5n,1, 2204n,0, 2207.5n,0, 2208n,1, 2213n,1, 2213.5n,0, 2221n,0, 2221.5n,1, 2229.5n,1, 2230n,0, 2233.5n,0, 2234n,1, 2239n,1, 2239.5n,0, 2247n,0, 2247.5n,1, 2255.5n,1, 2256n,0, 2259.5n,0, 2260n,1, 2265n,1, 2265.5n,0, 2273n,0, 2273.5n,1, 2281.5n,1, 2282n,0, 2285.5n,0, 2286n,1, 2291n,1, 2291.5n,0, 2299n,0, 2299.5n,1, 2307.5n,1, 2308n,0, 2311.5n,0, 2312n,1, 2317n,1, 2317.5n,0, 2325n,0, 2325.5n,1, 2333.5n,1, 2334n,0, 2337.5n,0, 2338n,1, 2343n,1, 2343.5n,0, 2351n,0, 2351.5n,1, 2359.5n,1, 2360n,0, 2363.5n,0, 2364n,1, 2369n,1, 2369.5n,0, 2377n,0, 2377.5n,1, 2385.5n,1, 2386n,0, 2389.5n,0, 2390n,1, 2395n,1, 2395.5n,0, 2403n,0, 2403.5n,1, 2411.5n,1, 2412n,0, 2415.5n,0, 2416n,1, 2421n,1, 2421.5n,0, 2429n,0, 2429.5n,1, 2437.5n,1, 2438n,0, 2441.5n,0, 2442n,1, 2447n,1, 2447.5n,0, 2455n,0, 2455.5n,1, 2463.5n,1, 2464n,0, 2467.5n,0, 2468n,1, 2473n,1, 2473.5n,0, 2481n,0, 2481.5n,1, 2489.5n,1, 2490n,0, 2493.5n,0, 2494n,1, 2499n,1, 2499.5n,0, 2507n,0, 2507.5n,1, 2515.5n,1, 2516n,0, 2519.5n,0, 2520n,1, 2525n,1, 2525.5n,0, 2533n,0, 2533.5n,1, 2541.5n,1, 2542n,0, 2545.5n,0, 2546n,1, 2551n,1, 2551.5n,0, 2651.5n,0)
cpace_sin pace_sin 0 1p
cpace_cos pace_cos 0 1p
