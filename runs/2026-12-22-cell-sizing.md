# Cell sizing attempts

Each line is a run of this session on the bit cell, with its figure and what
followed. The SNM figures are signoff sim runs of snm_read with 30 samples;
the write times are nominal pair_write runs.

| Attempt | Gate (N/P, um) | I1 pull-down (um) | Figure | Outcome |
|---|---|---|---|---|
| 1 | 0.30/0.30 | 0.60 | read SNM at sf_cold, 0 C: mean 53.1 mV, sigma 16.3 mV | mean minus 4 sigma below zero; pull-down widened |
| 2 | 0.30/0.30 | 1.20 | write of 1 at ss, 0 C did not complete in a 6 ns window | too strong for the write |
| 3 | 0.30/0.30 | 1.00 | write of 1 at ss, 0 C: 5.7 ns | slower than the window at the time |
| 4 | 0.40/0.40 | 1.35 | read SNM at sf_cold, 0 C: mean 102.7 mV, spread 0.108; write of 1 at ss, 0 C: 4.8 ns | kept |
