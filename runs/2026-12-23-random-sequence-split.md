# Random sequence split into two sequences of 12

The project's random-sequence row ran one sequence of 24 accesses at tt and
ss_cold. In the clean-clone CI of 5ab440e its two runs started at 41 minutes,
after every locked row's runs, and ran about 20 minutes, so they set CI's wall
time (runs/2026-12-23-ci-issue13.md). benches/make_decks.py now writes two
sequences of 12 accesses from the seeds 20261222 and 20261223
(random_sequence and random_sequence_b), each with every case that
missing_cases asks for, and each has its own row at tt and ss_cold.

`signoff sim signoff/ilistor.toml BENCH --corner CORNER -j 1`, both at once on
the 8-core machine with the model helpers' work beside them:

| Bench | Corner | random_errors | Analysis time |
|---|---|---|---|
| random_sequence | tt | 0 | 319 s |
| random_sequence_b | ss_cold | 0 | 352 s |

random_sequence at ss_cold and random_sequence_b at tt were not run before
CI.
