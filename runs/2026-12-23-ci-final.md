# Clean-clone CI runs, commits b3527f2 and 510d1fb

`bash .ci/run` in a fresh clone of commit b3527f2 with an empty HOME
(`HOME=/tmp/ci_home`), on the 8-core machine of this session, started at
07:13 and finished at 08:10. No other simulation ran on the machine during
the run. The later commits change only runs/, README.md and signoff/pending's
reasons, none of which CI runs.

Verdicts: `make test` 40 passed; `make layout` drew the slice;
signoff/ilistor.toml gave SIGNOFF OPEN (spec 31 of 38, goals 9 of 9, faults
1 of 1; every failing item is on signoff/pending); signoff/slice.toml gave
SIGNOFF PASS (pex, lvs, drc, spec 3 of 3, fault_layout caught). Exit status
0.

Time: 57 min wall; 16,703 s user and 88 s system CPU (280 CPU-minutes, from
the shell's `times` at the end of .ci/run), against the 150 CPU-minute
budget, which is missed (signoff/pending, ci_budget). The earlier run of
commit b331a4c took 267 CPU-minutes because three of its six pattern runs
stopped early on 'timestep too small'. Every pattern run now finishes.

Analysis time of each bench's runs as ngspice measures it
(`python3 scripts/run_cpu.py build/signoff/ilistor` and
`build/signoff/slice` in the clone):

| Bench | Runs | Analysis seconds | Longest run (s) | Runs without a time |
|---|---|---|---|---|
| fault_half_select: half_select | 5 | 97 | 23 | 0 |
| bitline_current | 300 | 352 | 2 | 0 |
| half_select | 5 | 111 | 29 | 0 |
| macro_pattern | 6 | 10693 | 1992 | 0 |
| pair_write | 150 | 2390 | 34 | 0 |
| power_up | 5 | 116 | 27 | 0 |
| random_sequence | 2 | 1326 | 697 | 0 |
| read_access | 5 | 705 | 156 | 0 |
| snm_hold | 300 | 24 | 0 | 0 |
| snm_read | 300 | 36 | 0 | 0 |
| standby | 1 | 48 | 48 | 0 |
| total | | 15898 (265.0 min) | | 0 |

| Bench | Runs | Analysis seconds | Longest run (s) | Runs without a time |
|---|---|---|---|---|
| slice_write | 5 | 12 | 3 | 0 |
| total | | 12 (0.2 min) | | 0 |

Against the run of b331a4c, pair_write fell from 6,227 to 2,390 s, read_access
from 1,488 to 705 s and standby from 164 to 48 s, part of which is the lighter
load of this run. macro_pattern holds two thirds of the total. Each of its six
runs is over 20 minutes:

| Pattern run | errors | energy_pj | Analysis time |
|---|---|---|---|
| tt, 0.75 V | 0 | 0.70297 | 1724 s |
| ss_cold, 0.75 V | 0 | 0.70291 | 1871 s |
| sf_cold, 0.75 V | 0 | 0.69936 | 1679 s |
| fs_hot, 0.75 V | 0 | 0.71978 | 1770 s |
| ff_hot, 1.32 V | 0 | 2.54378 | 1992 s |
| tt, 0.65 V | 0 | 0.52756 | 1657 s |

Figures of the run (report.json): read access 11.4788 ns (ss_cold); standby
1.2856 uA; energy 0.70297 pJ an access at tt; write time mean plus 4 sigma
5.3915 ns; neighbour flip margin mean minus 4 sigma 71.32 mV; read slack
mean minus 4 sigma 0.323 ns; write slack mean minus 4 sigma 2.178 ns; LAT
width 3.213 ns and peak 101.0% at their least; read ratio goal 264.7; read
SNM goal 165.8 mV; hold SNM goal 188.1 mV; neighbour margin goal 468.4 mV.
Every function, start-state, power-up, half-select and random-sequence row
gave 0, and write_disturb, pair_write_errors and pair_read_errors were 0 in
every sample.

Worst corner of each mismatch row, as the spec check printed it:

| Row | Figure | Corner |
|---|---|---|
| write time | 4.4228 ns mean, 0.2422 ns sigma | ss_cold |
| neighbour flip margin | 110.31 mV mean, 0.0884 spread | fs_hot |
| read slack | 1.4516 ns mean, 0.1944 spread | sf_cold |
| LAT width and peak | 3.2132 ns, 101.04% | ff_hot, sample 11 |
| read ratio | 439.42 mean; 0.0994 spread | ff_hot 85 C; fs_hot 0 C |
| read SNM | 199.06 mV mean; 0.0418 spread | fs_hot 85 C; fs_hot 0 C |
| hold SNM | 210.08 mV mean; 0.0262 spread | ff_hot 85 C; fs_hot 85 C |

## Second run, commit 510d1fb

`bash .ci/run` was repeated in a fresh clone of commit 510d1fb (empty HOME
`HOME=/tmp/ci_home2`), which differs from b3527f2 in records, the README,
the design review, the reasons in signoff/pending and two comment lines of
the generated decks. It
started at 08:15 and finished at 09:05, with no other simulation on the
machine. The later commits change only runs/ and README.md.

Verdicts and figures are the same as above to the last printed digit:
`make test` 40 passed; SIGNOFF OPEN for signoff/ilistor.toml (spec 31 of 38,
goals 9 of 9, faults 1 of 1); SIGNOFF PASS for signoff/slice.toml; exit
status 0. Time: 50 min wall; 15,622 s user and 96 s system CPU
(262 CPU-minutes), against the 150 CPU-minute budget, which is missed.

| Bench | Runs | Analysis seconds | Longest run (s) | Runs without a time |
|---|---|---|---|---|
| fault_half_select: half_select | 5 | 104 | 26 | 0 |
| bitline_current | 300 | 391 | 3 | 0 |
| half_select | 5 | 95 | 26 | 0 |
| macro_pattern | 6 | 10059 | 1854 | 0 |
| pair_write | 150 | 2025 | 33 | 0 |
| power_up | 5 | 117 | 28 | 0 |
| random_sequence | 2 | 1294 | 673 | 0 |
| read_access | 5 | 637 | 139 | 0 |
| snm_hold | 300 | 29 | 0 | 0 |
| snm_read | 300 | 40 | 0 | 0 |
| standby | 1 | 50 | 50 | 0 |
| total | | 14841 (247.3 min) | | 0 |

The six pattern runs took 1,552 s (sf_cold) to 1,854 s (ff_hot at 1.32 V) of
analysis each, every one over 20 minutes. The two runs differ by 7% in CPU
on the same commands and results, which is this machine's scatter.

## README command on a fresh clone, commit 69d100e

`python3 -m pip install -r requirements.txt && make pattern` in a fresh clone
of commit 69d100e (`HOME=/tmp/mp2_home`), started at 09:09 while a CI run
shared the machine: exit 0, a line "pattern: N min, transient running" each
minute, the slice drawn first, 0 errors and 0.702967 pJ at tt (1732 s of
analysis). Before that commit the same command failed on a fresh clone,
because build/gds/slice.gds was drawn only by `make layout`.
