* Step pacer of macro_pattern, written by benches/make_decks.py; edit that script, not this file.

* A written cell, a read latch or a control flop regenerates after a clock
* edge. A time step near its time constant makes the Newton matrix near
* singular, an iterate runs off to millions of volts and PSP returns NaN.
* ngspice restarts each smaller step from that iterate, so the run ends on
* 'timestep too small'. Two loads on their own nodes, driven only from 1.5 ns
* to 9.5 ns after each access's rising edge and from 1 ns to 6 ns after its
* falling edge, hold the step there at or below about 0.15 ns through their
* truncation error. Nothing of the macro or its drivers connects to them.

* sine and cosine, so that one bounds the step where the other's third derivative is zero
bpace_sin pace_sin 0 v = 0.1*sin(2.51327412e+09*time)*pwl(time, 0n,0, 11n,0, 11.5n,1, 19.5n,1, 20n,0, 30.5n,0, 31n,1, 36n,1, 36.5n,0, 51n,0, 51.5n,1, 59.5n,1, 60n,0, 70.5n,0, 71n,1, 76n,1, 76.5n,0, 91n,0, 91.5n,1, 99.5n,1, 100n,0, 110.5n,0, 111n,1, 116n,1, 116.5n,0, 131n,0, 131.5n,1, 139.5n,1, 140n,0, 150.5n,0, 151n,1, 156n,1, 156.5n,0, 171n,0, 171.5n,1, 179.5n,1, 180n,0, 190.5n,0, 191n,1, 196n,1, 196.5n,0, 211n,0, 211.5n,1, 219.5n,1, 220n,0, 230.5n,0, 231n,1, 236n,1, 236.5n,0, 251n,0, 251.5n,1, 259.5n,1, 260n,0, 270.5n,0, 271n,1, 276n,1, 276.5n,0, 291n,0, 291.5n,1, 299.5n,1, 300n,0, 310.5n,0, 311n,1, 316n,1, 316.5n,0, 331n,0, 331.5n,1, 339.5n,1, 340n,0, 350.5n,0, 351n,1, 356n,1, 356.5n,0, 371n,0, 371.5n,1, 379.5n,1, 380n,0, 390.5n,0, 391n,1, 396n,1, 396.5n,0, 411n,0, 411.5n,1, 419.5n,1, 420n,0, 430.5n,0, 431n,1, 436n,1, 436.5n,0, 451n,0, 451.5n,1, 459.5n,1, 460n,0, 470.5n,0, 471n,1, 476n,1, 476.5n,0, 491n,0, 491.5n,1, 499.5n,1, 500n,0, 510.5n,0, 511n,1, 516n,1, 516.5n,0, 531n,0, 531.5n,1, 539.5n,1, 540n,0, 550.5n,0, 551n,1, 556n,1, 556.5n,0, 571n,0, 571.5n,1, 579.5n,1, 580n,0, 590.5n,0, 591n,1, 596n,1, 596.5n,0, 611n,0, 611.5n,1, 619.5n,1, 620n,0, 630.5n,0, 631n,1, 636n,1, 636.5n,0, 651n,0, 651.5n,1, 659.5n,1, 660n,0, 670.5n,0, 671n,1, 676n,1, 676.5n,0, 691n,0, 691.5n,1, 699.5n,1, 700n,0, 710.5n,0, 711n,1, 716n,1, 716.5n,0, 731n,0, 731.5n,1, 739.5n,1, 740n,0, 750.5n,0, 751n,1, 756n,1, 756.5n,0, 771n,0, 771.5n,1, 779.5n,1, 780n,0, 790.5n,0, 791n,1, 796n,1, 796.5n,0, 811n,0, 811.5n,1, 819.5n,1, 820n,0, 830.5n,0, 831n,1, 836n,1, 836.5n,0, 851n,0, 851.5n,1, 859.5n,1, 860n,0, 870.5n,0, 871n,1, 876n,1, 876.5n,0, 891n,0, 891.5n,1, 899.5n,1, 900n,0, 910.5n,0, 911n,1, 916n,1, 916.5n,0, 931n,0, 931.5n,1, 939.5n,1, 940n,0, 950.5n,0, 951n,1, 956n,1, 956.5n,0, 971n,0, 971.5n,1, 979.5n,1, 980n,0, 990.5n,0, 991n,1, 996n,1, 996.5n,0, 1011n,0, 1011.5n,1, 1019.5n,1, 1020n,0, 1030.5n,0, 1031n,1, 1036n,1, 1036.5n,0, 1051n,0, 1051.5n,1, 1059.5n,1, 1060n,0, 1070.5n,0, 1071n,1, 1076n,1, 1076.5n,0, 1091n,0, 1091.5n,1, 1099.5n,1, 1100n,0, 1110.5n,0, 1111n,1, 1116n,1, 1116.5n,0, 1131n,0, 1131.5n,1, 1139.5n,1, 1140n,0, 1150.5n,0, 1151n,1, 1156n,1, 1156.5n,0, 1171n,0, 1171.5n,1, 1179.5n,1, 1180n,0, 1190.5n,0, 1191n,1, 1196n,1, 1196.5n,0, 1211n,0, 1211.5n,1, 1219.5n,1, 1220n,0, 1230.5n,0, 1231n,1, 1236n,1, 1236.5n,0, 1251n,0, 1251.5n,1, 1259.5n,1, 1260n,0, 1270.5n,0, 1271n,1, 1276n,1, 1276.5n,0, 1411n,0, 1411.5n,1, 1419.5n,1, 1420n,0, 1430.5n,0, 1431n,1, 1436n,1, 1436.5n,0, 1451n,0, 1451.5n,1, 1459.5n,1, 1460n,0, 1470.5n,0, 1471n,1, 1476n,1, 1476.5n,0, 1491n,0, 1491.5n,1, 1499.5n,1, 1500n,0, 1510.5n,0, 1511n,1, 1516n,1, 1516.5n,0, 1531n,0, 1531.5n,1, 1539.5n,1, 1540n,0, 1550.5n,0, 1551n,1, 1556n,1, 1556.5n,0, 1571n,0, 1571.5n,1, 1579.5n,1, 1580n,0, 1590.5n,0, 1591n,1, 1596n,1, 1596.5n,0, 1611n,0, 1611.5n,1, 1619.5n,1, 1620n,0, 1630.5n,0, 1631n,1, 1636n,1, 1636.5n,0, 1651n,0, 1651.5n,1, 1659.5n,1, 1660n,0, 1670.5n,0, 1671n,1, 1676n,1, 1676.5n,0, 1691n,0, 1691.5n,1, 1699.5n,1, 1700n,0, 1710.5n,0, 1711n,1, 1716n,1, 1716.5n,0, 1731n,0, 1731.5n,1, 1739.5n,1, 1740n,0, 1750.5n,0, 1751n,1, 1756n,1, 1756.5n,0, 1771n,0, 1771.5n,1, 1779.5n,1, 1780n,0, 1790.5n,0, 1791n,1, 1796n,1, 1796.5n,0, 1811n,0, 1811.5n,1, 1819.5n,1, 1820n,0, 1830.5n,0, 1831n,1, 1836n,1, 1836.5n,0, 1851n,0, 1851.5n,1, 1859.5n,1, 1860n,0, 1870.5n,0, 1871n,1, 1876n,1, 1876.5n,0, 1891n,0, 1891.5n,1, 1899.5n,1, 1900n,0, 1910.5n,0, 1911n,1, 1916n,1, 1916.5n,0, 1931n,0, 1931.5n,1, 1939.5n,1, 1940n,0, 1950.5n,0, 1951n,1, 1956n,1, 1956.5n,0, 1971n,0, 1971.5n,1, 1979.5n,1, 1980n,0, 1990.5n,0, 1991n,1, 1996n,1, 1996.5n,0, 2011n,0, 2011.5n,1, 2019.5n,1, 2020n,0, 2030.5n,0, 2031n,1, 2036n,1, 2036.5n,0, 2051n,0, 2051.5n,1, 2059.5n,1, 2060n,0, 2070.5n,0, 2071n,1, 2076n,1, 2076.5n,0, 2091n,0, 2091.5n,1, 2099.5n,1, 2100n,0, 2110.5n,0, 2111n,1, 2116n,1, 2116.5n,0, 2131n,0, 2131.5n,1, 2139.5n,1, 2140n,0, 2150.5n,0, 2151n,1, 2156n,1, 2156.5n,0, 2171n,0, 2171.5n,1, 2179.5n,1, 2180n,0, 2190.5n,0, 2191n,1, 2196n,1, 2196.5n,0, 2211n,0, 2211.5n,1, 2219.5n,1, 2220n,0, 2230.5n,0, 2231n,1, 2236n,1, 2236.5n,0, 2251n,0, 2251.5n,1, 2259.5n,1, 2260n,0, 2270.5n,0, 2271n,1, 2276n,1, 2276.5n,0, 2291n,0, 2291.5n,1, 2299.5n,1, 2300n,0, 2310.5n,0, 2311n,1, 2316n,1, 2316.5n,0, 2331n,0, 2331.5n,1, 2339.5n,1, 2340n,0, 2350.5n,0, 2351n,1, 2356n,1, 2356.5n,0, 2371n,0, 2371.5n,1, 2379.5n,1, 2380n,0, 2390.5n,0, 2391n,1, 2396n,1, 2396.5n,0, 2411n,0, 2411.5n,1, 2419.5n,1, 2420n,0, 2430.5n,0, 2431n,1, 2436n,1, 2436.5n,0, 2451n,0, 2451.5n,1, 2459.5n,1, 2460n,0, 2470.5n,0, 2471n,1, 2476n,1, 2476.5n,0, 2491n,0, 2491.5n,1, 2499.5n,1, 2500n,0, 2510.5n,0, 2511n,1, 2516n,1, 2516.5n,0, 2531n,0, 2531.5n,1, 2539.5n,1, 2540n,0, 2550.5n,0, 2551n,1, 2556n,1, 2556.5n,0, 2571n,0, 2571.5n,1, 2579.5n,1, 2580n,0, 2590.5n,0, 2591n,1, 2596n,1, 2596.5n,0, 2611n,0, 2611.5n,1, 2619.5n,1, 2620n,0, 2630.5n,0, 2631n,1, 2636n,1, 2636.5n,0, 2651n,0, 2651.5n,1, 2659.5n,1, 2660n,0, 2670.5n,0, 2671n,1, 2676n,1, 2676.5n,0, 2800n,0)
bpace_cos pace_cos 0 v = 0.1*cos(2.51327412e+09*time)*pwl(time, 0n,0, 11n,0, 11.5n,1, 19.5n,1, 20n,0, 30.5n,0, 31n,1, 36n,1, 36.5n,0, 51n,0, 51.5n,1, 59.5n,1, 60n,0, 70.5n,0, 71n,1, 76n,1, 76.5n,0, 91n,0, 91.5n,1, 99.5n,1, 100n,0, 110.5n,0, 111n,1, 116n,1, 116.5n,0, 131n,0, 131.5n,1, 139.5n,1, 140n,0, 150.5n,0, 151n,1, 156n,1, 156.5n,0, 171n,0, 171.5n,1, 179.5n,1, 180n,0, 190.5n,0, 191n,1, 196n,1, 196.5n,0, 211n,0, 211.5n,1, 219.5n,1, 220n,0, 230.5n,0, 231n,1, 236n,1, 236.5n,0, 251n,0, 251.5n,1, 259.5n,1, 260n,0, 270.5n,0, 271n,1, 276n,1, 276.5n,0, 291n,0, 291.5n,1, 299.5n,1, 300n,0, 310.5n,0, 311n,1, 316n,1, 316.5n,0, 331n,0, 331.5n,1, 339.5n,1, 340n,0, 350.5n,0, 351n,1, 356n,1, 356.5n,0, 371n,0, 371.5n,1, 379.5n,1, 380n,0, 390.5n,0, 391n,1, 396n,1, 396.5n,0, 411n,0, 411.5n,1, 419.5n,1, 420n,0, 430.5n,0, 431n,1, 436n,1, 436.5n,0, 451n,0, 451.5n,1, 459.5n,1, 460n,0, 470.5n,0, 471n,1, 476n,1, 476.5n,0, 491n,0, 491.5n,1, 499.5n,1, 500n,0, 510.5n,0, 511n,1, 516n,1, 516.5n,0, 531n,0, 531.5n,1, 539.5n,1, 540n,0, 550.5n,0, 551n,1, 556n,1, 556.5n,0, 571n,0, 571.5n,1, 579.5n,1, 580n,0, 590.5n,0, 591n,1, 596n,1, 596.5n,0, 611n,0, 611.5n,1, 619.5n,1, 620n,0, 630.5n,0, 631n,1, 636n,1, 636.5n,0, 651n,0, 651.5n,1, 659.5n,1, 660n,0, 670.5n,0, 671n,1, 676n,1, 676.5n,0, 691n,0, 691.5n,1, 699.5n,1, 700n,0, 710.5n,0, 711n,1, 716n,1, 716.5n,0, 731n,0, 731.5n,1, 739.5n,1, 740n,0, 750.5n,0, 751n,1, 756n,1, 756.5n,0, 771n,0, 771.5n,1, 779.5n,1, 780n,0, 790.5n,0, 791n,1, 796n,1, 796.5n,0, 811n,0, 811.5n,1, 819.5n,1, 820n,0, 830.5n,0, 831n,1, 836n,1, 836.5n,0, 851n,0, 851.5n,1, 859.5n,1, 860n,0, 870.5n,0, 871n,1, 876n,1, 876.5n,0, 891n,0, 891.5n,1, 899.5n,1, 900n,0, 910.5n,0, 911n,1, 916n,1, 916.5n,0, 931n,0, 931.5n,1, 939.5n,1, 940n,0, 950.5n,0, 951n,1, 956n,1, 956.5n,0, 971n,0, 971.5n,1, 979.5n,1, 980n,0, 990.5n,0, 991n,1, 996n,1, 996.5n,0, 1011n,0, 1011.5n,1, 1019.5n,1, 1020n,0, 1030.5n,0, 1031n,1, 1036n,1, 1036.5n,0, 1051n,0, 1051.5n,1, 1059.5n,1, 1060n,0, 1070.5n,0, 1071n,1, 1076n,1, 1076.5n,0, 1091n,0, 1091.5n,1, 1099.5n,1, 1100n,0, 1110.5n,0, 1111n,1, 1116n,1, 1116.5n,0, 1131n,0, 1131.5n,1, 1139.5n,1, 1140n,0, 1150.5n,0, 1151n,1, 1156n,1, 1156.5n,0, 1171n,0, 1171.5n,1, 1179.5n,1, 1180n,0, 1190.5n,0, 1191n,1, 1196n,1, 1196.5n,0, 1211n,0, 1211.5n,1, 1219.5n,1, 1220n,0, 1230.5n,0, 1231n,1, 1236n,1, 1236.5n,0, 1251n,0, 1251.5n,1, 1259.5n,1, 1260n,0, 1270.5n,0, 1271n,1, 1276n,1, 1276.5n,0, 1411n,0, 1411.5n,1, 1419.5n,1, 1420n,0, 1430.5n,0, 1431n,1, 1436n,1, 1436.5n,0, 1451n,0, 1451.5n,1, 1459.5n,1, 1460n,0, 1470.5n,0, 1471n,1, 1476n,1, 1476.5n,0, 1491n,0, 1491.5n,1, 1499.5n,1, 1500n,0, 1510.5n,0, 1511n,1, 1516n,1, 1516.5n,0, 1531n,0, 1531.5n,1, 1539.5n,1, 1540n,0, 1550.5n,0, 1551n,1, 1556n,1, 1556.5n,0, 1571n,0, 1571.5n,1, 1579.5n,1, 1580n,0, 1590.5n,0, 1591n,1, 1596n,1, 1596.5n,0, 1611n,0, 1611.5n,1, 1619.5n,1, 1620n,0, 1630.5n,0, 1631n,1, 1636n,1, 1636.5n,0, 1651n,0, 1651.5n,1, 1659.5n,1, 1660n,0, 1670.5n,0, 1671n,1, 1676n,1, 1676.5n,0, 1691n,0, 1691.5n,1, 1699.5n,1, 1700n,0, 1710.5n,0, 1711n,1, 1716n,1, 1716.5n,0, 1731n,0, 1731.5n,1, 1739.5n,1, 1740n,0, 1750.5n,0, 1751n,1, 1756n,1, 1756.5n,0, 1771n,0, 1771.5n,1, 1779.5n,1, 1780n,0, 1790.5n,0, 1791n,1, 1796n,1, 1796.5n,0, 1811n,0, 1811.5n,1, 1819.5n,1, 1820n,0, 1830.5n,0, 1831n,1, 1836n,1, 1836.5n,0, 1851n,0, 1851.5n,1, 1859.5n,1, 1860n,0, 1870.5n,0, 1871n,1, 1876n,1, 1876.5n,0, 1891n,0, 1891.5n,1, 1899.5n,1, 1900n,0, 1910.5n,0, 1911n,1, 1916n,1, 1916.5n,0, 1931n,0, 1931.5n,1, 1939.5n,1, 1940n,0, 1950.5n,0, 1951n,1, 1956n,1, 1956.5n,0, 1971n,0, 1971.5n,1, 1979.5n,1, 1980n,0, 1990.5n,0, 1991n,1, 1996n,1, 1996.5n,0, 2011n,0, 2011.5n,1, 2019.5n,1, 2020n,0, 2030.5n,0, 2031n,1, 2036n,1, 2036.5n,0, 2051n,0, 2051.5n,1, 2059.5n,1, 2060n,0, 2070.5n,0, 2071n,1, 2076n,1, 2076.5n,0, 2091n,0, 2091.5n,1, 2099.5n,1, 2100n,0, 2110.5n,0, 2111n,1, 2116n,1, 2116.5n,0, 2131n,0, 2131.5n,1, 2139.5n,1, 2140n,0, 2150.5n,0, 2151n,1, 2156n,1, 2156.5n,0, 2171n,0, 2171.5n,1, 2179.5n,1, 2180n,0, 2190.5n,0, 2191n,1, 2196n,1, 2196.5n,0, 2211n,0, 2211.5n,1, 2219.5n,1, 2220n,0, 2230.5n,0, 2231n,1, 2236n,1, 2236.5n,0, 2251n,0, 2251.5n,1, 2259.5n,1, 2260n,0, 2270.5n,0, 2271n,1, 2276n,1, 2276.5n,0, 2291n,0, 2291.5n,1, 2299.5n,1, 2300n,0, 2310.5n,0, 2311n,1, 2316n,1, 2316.5n,0, 2331n,0, 2331.5n,1, 2339.5n,1, 2340n,0, 2350.5n,0, 2351n,1, 2356n,1, 2356.5n,0, 2371n,0, 2371.5n,1, 2379.5n,1, 2380n,0, 2390.5n,0, 2391n,1, 2396n,1, 2396.5n,0, 2411n,0, 2411.5n,1, 2419.5n,1, 2420n,0, 2430.5n,0, 2431n,1, 2436n,1, 2436.5n,0, 2451n,0, 2451.5n,1, 2459.5n,1, 2460n,0, 2470.5n,0, 2471n,1, 2476n,1, 2476.5n,0, 2491n,0, 2491.5n,1, 2499.5n,1, 2500n,0, 2510.5n,0, 2511n,1, 2516n,1, 2516.5n,0, 2531n,0, 2531.5n,1, 2539.5n,1, 2540n,0, 2550.5n,0, 2551n,1, 2556n,1, 2556.5n,0, 2571n,0, 2571.5n,1, 2579.5n,1, 2580n,0, 2590.5n,0, 2591n,1, 2596n,1, 2596.5n,0, 2611n,0, 2611.5n,1, 2619.5n,1, 2620n,0, 2630.5n,0, 2631n,1, 2636n,1, 2636.5n,0, 2651n,0, 2651.5n,1, 2659.5n,1, 2660n,0, 2670.5n,0, 2671n,1, 2676n,1, 2676.5n,0, 2800n,0)
* 1 pF at 0.1 V draws far more than abstol, so the relative tolerance sets the step
cpace_sin pace_sin 0 1p
cpace_cos pace_cos 0 1p
