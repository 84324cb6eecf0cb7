Design notes
============

Each entry is a failure met while the design was built, with its cause and
the fix that was made.

Read SNM below the limit at sf_cold
-----------------------------------

With I1's pull-down at 0.60 um against a 0.30 um gate, the read SNM at
sf_cold and 0 C averaged 53 mV with a sigma of 16 mV over 30 samples, so mean
minus 4 sigma was negative. The slow NMOS and fast PMOS of that corner let the
gate's PMOS lift Q further against I1's pull-down while the bitline is high.
The pull-down was widened, and the gate with it (see the next note), keeping
the gate-to-pull-down ratio near 0.3. The read SNM at sf_cold and 0 C is now
103 mV with a spread of 0.108 (snm_read, 30 samples, run noted in the
results table).

Write of 1 too slow at ss_cold
------------------------------

After the pull-down was widened to 1.00 um, writing 1 over 0 at ss_cold and
0 C took 5.7 ns from the word line to the flip, beyond a 6 ns word-line
window once the flip has to complete. The write of 1 is limited by how fast
the gate's current charges VGND, which carries the 15 neighbours' Q nodes
(about 75 fF in all). Scaling the gate (0.40 um) and the pull-down (1.35 um)
together keeps the read ratio and raises the write current, which brought the
flip to 5.1 ns. The remaining shortfall is taken by the write window: the word
line stays open longer on a write than on a read.
