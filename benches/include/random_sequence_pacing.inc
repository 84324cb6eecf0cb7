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
bpace_sin pace_sin 0 v = 0.1*sin(2.51327412e+09*time)*pwl(time, 0n,0, 11n,0, 11.5n,1, 19.5n,1, 20n,0, 30.5n,0, 31n,1, 36n,1, 36.5n,0, 51n,0, 51.5n,1, 59.5n,1, 60n,0, 70.5n,0, 71n,1, 76n,1, 76.5n,0, 91n,0, 91.5n,1, 99.5n,1, 100n,0, 110.5n,0, 111n,1, 116n,1, 116.5n,0, 131n,0, 131.5n,1, 139.5n,1, 140n,0, 150.5n,0, 151n,1, 156n,1, 156.5n,0, 171n,0, 171.5n,1, 179.5n,1, 180n,0, 190.5n,0, 191n,1, 196n,1, 196.5n,0, 211n,0, 211.5n,1, 219.5n,1, 220n,0, 230.5n,0, 231n,1, 236n,1, 236.5n,0, 251n,0, 251.5n,1, 259.5n,1, 260n,0, 270.5n,0, 271n,1, 276n,1, 276.5n,0, 291n,0, 291.5n,1, 299.5n,1, 300n,0, 310.5n,0, 311n,1, 316n,1, 316.5n,0, 331n,0, 331.5n,1, 339.5n,1, 340n,0, 350.5n,0, 351n,1, 356n,1, 356.5n,0, 371n,0, 371.5n,1, 379.5n,1, 380n,0, 390.5n,0, 391n,1, 396n,1, 396.5n,0, 411n,0, 411.5n,1, 419.5n,1, 420n,0, 430.5n,0, 431n,1, 436n,1, 436.5n,0, 451n,0, 451.5n,1, 459.5n,1, 460n,0, 470.5n,0, 471n,1, 476n,1, 476.5n,0, 590n,0)
bpace_cos pace_cos 0 v = 0.1*cos(2.51327412e+09*time)*pwl(time, 0n,0, 11n,0, 11.5n,1, 19.5n,1, 20n,0, 30.5n,0, 31n,1, 36n,1, 36.5n,0, 51n,0, 51.5n,1, 59.5n,1, 60n,0, 70.5n,0, 71n,1, 76n,1, 76.5n,0, 91n,0, 91.5n,1, 99.5n,1, 100n,0, 110.5n,0, 111n,1, 116n,1, 116.5n,0, 131n,0, 131.5n,1, 139.5n,1, 140n,0, 150.5n,0, 151n,1, 156n,1, 156.5n,0, 171n,0, 171.5n,1, 179.5n,1, 180n,0, 190.5n,0, 191n,1, 196n,1, 196.5n,0, 211n,0, 211.5n,1, 219.5n,1, 220n,0, 230.5n,0, 231n,1, 236n,1, 236.5n,0, 251n,0, 251.5n,1, 259.5n,1, 260n,0, 270.5n,0, 271n,1, 276n,1, 276.5n,0, 291n,0, 291.5n,1, 299.5n,1, 300n,0, 310.5n,0, 311n,1, 316n,1, 316.5n,0, 331n,0, 331.5n,1, 339.5n,1, 340n,0, 350.5n,0, 351n,1, 356n,1, 356.5n,0, 371n,0, 371.5n,1, 379.5n,1, 380n,0, 390.5n,0, 391n,1, 396n,1, 396.5n,0, 411n,0, 411.5n,1, 419.5n,1, 420n,0, 430.5n,0, 431n,1, 436n,1, 436.5n,0, 451n,0, 451.5n,1, 459.5n,1, 460n,0, 470.5n,0, 471n,1, 476n,1, 476.5n,0, 590n,0)
* 1 pF at 0.1 V draws far more than abstol, so the relative tolerance sets the step
cpace_sin pace_sin 0 1p
cpace_cos pace_cos 0 1p
