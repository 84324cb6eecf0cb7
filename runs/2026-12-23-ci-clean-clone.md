# Clean-clone CI run, commit b331a4c

`bash .ci/run` in a fresh clone of commit b331a4c with an empty HOME
(`HOME=/tmp/ci_home`), under `/usr/bin/time -v`, on the 8-core machine of
this session, started at 02:30. For most of the run a helper ran three more
ngspice simulations at the same time (load 9 to 11), so the wall and analysis
times are higher than on an idle machine.

Verdicts: `make test` 37 passed; `make layout` drew the slice;
signoff/ilistor.toml gave SIGNOFF OPEN (spec open, goals 9 of 9, faults 1 of
1; every failing item is on signoff/pending); signoff/slice.toml gave SIGNOFF
PASS (pex, lvs, drc, spec 3 of 3, fault_layout caught). Exit status 0.

Time: 1 h 04 min wall; 15,936 s user and 89 s system CPU (267 CPU-minutes,
from `/usr/bin/time` and the shell's `times`), against the 150 CPU-minute
budget, which is missed (signoff/pending, ci_budget).

Analysis time of each bench's runs, which ngspice measures as elapsed time and
which under this load overstates CPU (`python3 scripts/run_cpu.py
build/signoff/ilistor` and `build/signoff/slice` in the clone):

| Bench | Runs | Analysis seconds | Longest run (s) | Runs without a time |
|---|---|---|---|---|
| fault_half_select: half_select | 5 | 120 | 28 | 0 |
| bitline_current | 300 | 389 | 2 | 0 |
| half_select | 5 | 116 | 35 | 0 |
| macro_pattern | 6 | 10541 | 2631 | 0 |
| pair_write | 150 | 6227 | 69 | 0 |
| power_up | 5 | 124 | 27 | 0 |
| random_sequence | 2 | 1156 | 592 | 0 |
| read_access | 5 | 1488 | 338 | 0 |
| snm_hold | 300 | 27 | 0 | 0 |
| snm_read | 300 | 35 | 0 | 0 |
| standby | 1 | 164 | 164 | 0 |
| total | | 20387 (339.8 min) | | 0 |

| Bench | Runs | Analysis seconds | Longest run (s) | Runs without a time |
|---|---|---|---|---|
| slice_write | 5 | 22 | 5 | 0 |
| total | | 22 (0.4 min) | | 0 |

The longest single run was the whole-macro pattern at ff_hot and 1.32 V
(2631 s to its stop), and every pattern run at 0.75 V was above 20 minutes
under this load.

Figures from the run logs: macro_pattern 0 errors at tt (energy 0.7006 pJ),
fs_hot (0.7166 pJ) and tt at 0.65 V (0.5273 pJ, the stretch row); stopped on
'timestep too small' at ss_cold (577.854 ns), sf_cold (54.4359 ns) and ff_hot
at 1.32 V (2492.2 ns), the same points as in earlier runs; read_access
11.479 ns at ss_cold; standby 1.2856 uA; every pair_write row and goal met,
with the figures of runs/2026-12-23-pair-write-mismatch.md (neighbour flip
margin goal 71.35 mV, write time goal 5.39 ns).
