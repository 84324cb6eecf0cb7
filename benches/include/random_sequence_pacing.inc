* Step pacer of random_sequence, written by benches/make_decks.py; edit that script, not this file.

* A written cell, a read latch or a control flop regenerates after a clock
* edge. A time step near its time constant makes the Newton matrix near
* singular, an iterate runs off to millions of volts and PSP returns NaN.
* ngspice restarts each smaller step from that iterate, so the run ends on
* 'timestep too small'. Two loads on their own nodes, driven only from 1.5 ns
* to 9.5 ns after each access's rising edge and from 1 ns to 6 ns after its
* falling edge, hold the step there at or below about 0.15 ns through their
* truncation error. Nothing of the macro or its drivers connects to them.

* sine and cosine, so that one bounds the step where the other's third derivative is zero
bpace_sin pace_sin 0 v = 0.1*sin(2.51327412e+09*time)*pwl(time, 0n,0, 11n,0, 11.5n,1, 19.5n,1, 20n,0, 30.5n,0, 31n,1, 36n,1, 36.5n,0, 51n,0, 51.5n,1, 59.5n,1, 60n,0, 70.5n,0, 71n,1, 76n,1, 76.5n,0, 91n,0, 91.5n,1, 99.5n,1, 100n,0, 110.5n,0, 111n,1, 116n,1, 116.5n,0, 131n,0, 131.5n,1, 139.5n,1, 140n,0, 150.5n,0, 151n,1, 156n,1, 156.5n,0, 171n,0, 171.5n,1, 179.5n,1, 180n,0, 190.5n,0, 191n,1, 196n,1, 196.5n,0, 211n,0, 211.5n,1, 219.5n,1, 220n,0, 230.5n,0, 231n,1, 236n,1, 236.5n,0, 251n,0, 251.5n,1, 259.5n,1, 260n,0, 270.5n,0, 271n,1, 276n,1, 276.5n,0, 291n,0, 291.5n,1, 299.5n,1, 300n,0, 310.5n,0, 311n,1, 316n,1, 316.5n,0, 331n,0, 331.5n,1, 339.5n,1, 340n,0, 350.5n,0, 351n,1, 356n,1, 356.5n,0, 371n,0, 371.5n,1, 379.5n,1, 380n,0, 390.5n,0, 391n,1, 396n,1, 396.5n,0, 411n,0, 411.5n,1, 419.5n,1, 420n,0, 430.5n,0, 431n,1, 436n,1, 436.5n,0, 451n,0, 451.5n,1, 459.5n,1, 460n,0, 470.5n,0, 471n,1, 476n,1, 476.5n,0, 491n,0, 491.5n,1, 499.5n,1, 500n,0, 510.5n,0, 511n,1, 516n,1, 516.5n,0, 531n,0, 531.5n,1, 539.5n,1, 540n,0, 550.5n,0, 551n,1, 556n,1, 556.5n,0, 571n,0, 571.5n,1, 579.5n,1, 580n,0, 590.5n,0, 591n,1, 596n,1, 596.5n,0, 611n,0, 611.5n,1, 619.5n,1, 620n,0, 630.5n,0, 631n,1, 636n,1, 636.5n,0, 651n,0, 651.5n,1, 659.5n,1, 660n,0, 670.5n,0, 671n,1, 676n,1, 676.5n,0, 691n,0, 691.5n,1, 699.5n,1, 700n,0, 710.5n,0, 711n,1, 716n,1, 716.5n,0, 731n,0, 731.5n,1, 739.5n,1, 740n,0, 750.5n,0, 751n,1, 756n,1, 756.5n,0, 771n,0, 771.5n,1, 779.5n,1, 780n,0, 790.5n,0, 791n,1, 796n,1, 796.5n,0, 811n,0, 811.5n,1, 819.5n,1, 820n,0, 830.5n,0, 831n,1, 836n,1, 836.5n,0, 851n,0, 851.5n,1, 859.5n,1, 860n,0, 870.5n,0, 871n,1, 876n,1, 876.5n,0, 891n,0, 891.5n,1, 899.5n,1, 900n,0, 910.5n,0, 911n,1, 916n,1, 916.5n,0, 931n,0, 931.5n,1, 939.5n,1, 940n,0, 950.5n,0, 951n,1, 956n,1, 956.5n,0, 1070n,0)
bpace_cos pace_cos 0 v = 0.1*cos(2.51327412e+09*time)*pwl(time, 0n,0, 11n,0, 11.5n,1, 19.5n,1, 20n,0, 30.5n,0, 31n,1, 36n,1, 36.5n,0, 51n,0, 51.5n,1, 59.5n,1, 60n,0, 70.5n,0, 71n,1, 76n,1, 76.5n,0, 91n,0, 91.5n,1, 99.5n,1, 100n,0, 110.5n,0, 111n,1, 116n,1, 116.5n,0, 131n,0, 131.5n,1, 139.5n,1, 140n,0, 150.5n,0, 151n,1, 156n,1, 156.5n,0, 171n,0, 171.5n,1, 179.5n,1, 180n,0, 190.5n,0, 191n,1, 196n,1, 196.5n,0, 211n,0, 211.5n,1, 219.5n,1, 220n,0, 230.5n,0, 231n,1, 236n,1, 236.5n,0, 251n,0, 251.5n,1, 259.5n,1, 260n,0, 270.5n,0, 271n,1, 276n,1, 276.5n,0, 291n,0, 291.5n,1, 299.5n,1, 300n,0, 310.5n,0, 311n,1, 316n,1, 316.5n,0, 331n,0, 331.5n,1, 339.5n,1, 340n,0, 350.5n,0, 351n,1, 356n,1, 356.5n,0, 371n,0, 371.5n,1, 379.5n,1, 380n,0, 390.5n,0, 391n,1, 396n,1, 396.5n,0, 411n,0, 411.5n,1, 419.5n,1, 420n,0, 430.5n,0, 431n,1, 436n,1, 436.5n,0, 451n,0, 451.5n,1, 459.5n,1, 460n,0, 470.5n,0, 471n,1, 476n,1, 476.5n,0, 491n,0, 491.5n,1, 499.5n,1, 500n,0, 510.5n,0, 511n,1, 516n,1, 516.5n,0, 531n,0, 531.5n,1, 539.5n,1, 540n,0, 550.5n,0, 551n,1, 556n,1, 556.5n,0, 571n,0, 571.5n,1, 579.5n,1, 580n,0, 590.5n,0, 591n,1, 596n,1, 596.5n,0, 611n,0, 611.5n,1, 619.5n,1, 620n,0, 630.5n,0, 631n,1, 636n,1, 636.5n,0, 651n,0, 651.5n,1, 659.5n,1, 660n,0, 670.5n,0, 671n,1, 676n,1, 676.5n,0, 691n,0, 691.5n,1, 699.5n,1, 700n,0, 710.5n,0, 711n,1, 716n,1, 716.5n,0, 731n,0, 731.5n,1, 739.5n,1, 740n,0, 750.5n,0, 751n,1, 756n,1, 756.5n,0, 771n,0, 771.5n,1, 779.5n,1, 780n,0, 790.5n,0, 791n,1, 796n,1, 796.5n,0, 811n,0, 811.5n,1, 819.5n,1, 820n,0, 830.5n,0, 831n,1, 836n,1, 836.5n,0, 851n,0, 851.5n,1, 859.5n,1, 860n,0, 870.5n,0, 871n,1, 876n,1, 876.5n,0, 891n,0, 891.5n,1, 899.5n,1, 900n,0, 910.5n,0, 911n,1, 916n,1, 916.5n,0, 931n,0, 931.5n,1, 939.5n,1, 940n,0, 950.5n,0, 951n,1, 956n,1, 956.5n,0, 1070n,0)
* 1 pF at 0.1 V draws far more than abstol, so the relative tolerance sets the step
cpace_sin pace_sin 0 1p
cpace_cos pace_cos 0 1p
