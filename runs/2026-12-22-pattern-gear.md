# macro_pattern under Gear integration

`signoff sim signoff/ilistor.toml macro_pattern --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.75 -j 5`
on commit b8fb782 (the pattern deck with `.option method=gear`, the extracted
slice), 0.75 V at every corner, nominal.

| Corner | Result |
|---|---|
| sf_cold | stopped on 'timestep too small' at 54 ns, 244 errors counted |
| ss_cold | stopped on 'timestep too small' at 578 ns, 136 errors counted |
| tt | 0 errors, 0.701 pJ an access |
| ff_hot (at 0.75 V) | 0 errors, 0.751 pJ |
| fs_hot | 0 errors, 0.717 pJ |

Under trapezoidal integration the clean-clone run of
runs/2026-12-22-ci-clean-clone.md stopped at every corner, at tt at 574 ns,
4.5 ns after the write edge of word 14. The cause is not found.
