| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole-macro write/read pattern with hold and read-back, typical (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Whole-macro write/read pattern with hold and read-back, every corner (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Read access, clock to latched data, 0.75 V, worst corner (extracted slice) | at most 20 | 11.294 | ns | ss_cold vdd=0.75 | 5.9397 | 11.294 | met on the schematic |
| Write time mean, 0.75 V (schematic, mismatch) | at most 10 |  | ns |  |  |  | not measured |
| Write time sigma, 0.75 V (schematic, mismatch) | at most 2.5 |  | ns |  |  |  | not measured |
| Unaccessed cells flipped by a write: the 15 sharing the written bitline and the half-selected ones on the wordline, 0.75 V (schematic, mismatch) | at most 0 |  |  |  |  |  | not measured |
| Read current over 15-cell leakage, mean, 0.75 V (schematic, mismatch) | at least 20 | 647.7 |  | ff_hot temp=85 vdd=0.75, mean of 30 samples | 647.7 | 1.6828e+06 | met on the schematic |
| Read current over 15-cell leakage, sigma over mean, 0.75 V (schematic, mismatch) | at most 0.25 | 0.10545 |  | fs_hot temp=0 vdd=0.75, sigma/mean of 30 samples | 0.055656 | 0.10545 | met on the schematic |
| Read SNM mean, 0.75 V (schematic, mismatch) | at least 25 | 102.67 | mV | sf_cold temp=0 vdd=0.75, mean of 30 samples | 102.67 | 138.38 | met |
| Read SNM sigma over mean, 0.75 V (schematic, mismatch) | at most 0.25 | 0.10812 |  | sf_cold temp=0 vdd=0.75, sigma/mean of 30 samples | 0.065971 | 0.10812 | met |
| Hold SNM mean, 0.6 V, hold asserted (schematic, mismatch) | at least 40 | 212.83 | mV | fs_hot temp=85 vdd=0.6, mean of 30 samples | 212.83 | 251.48 | met |
| Hold SNM sigma over mean, 0.6 V, hold asserted (schematic, mismatch) | at most 0.25 | 0.027316 |  | fs_hot temp=85 vdd=0.6, sigma/mean of 30 samples | 0.013914 | 0.027316 | met |
| Standby current, 0.6 V, hold asserted, fast corner, 85 C (transistors) | at most 2 | 1.8483 | uA | ff_hot vdd=0.6 | 1.8483 | 1.8483 | met on the schematic |
| Energy per access over the 64-access pattern, 0.75 V, typical, test logic excluded (transistors) | at most 1 | 0.59325 | pJ | tt | 0.59325 | 0.59325 | met on the schematic |
| Model minimum functional supply against a 10 mV transistor sweep, typical, 27 C, no mismatch | at most 30 |  | mV |  |  |  | not measured |
| March C- engine against the behavioural model, full passes (cocotb) | at most 0 |  |  |  |  |  | not measured |
| March C- engine reset test in Icarus, unknown outputs | at most 0 |  |  |  |  |  | not measured |
| March C- engine through the stock flow, routing violations | at most 0 |  |  |  |  |  | not measured |
| March C- engine, worst setup slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| March C- engine, worst hold slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| March C- engine co-simulated with the transistor macro, first two elements, typical | at most 0 |  |  |  |  |  | not measured |
| The 64-access pattern at 0.65 V, typical (transistors) | at most 0 |  |  |  |  |  | not measured (stretch) |
| Model yield of a 2 kb instance at 0.7 V, every corner | at least 99.9 |  | % |  |  |  | not measured (stretch) |
| Least V(QB) - V(Q) of a neighbour holding the old value during the write, mean, 0.75 V (schematic, mismatch) | at least 0 |  | mV |  |  |  | not measured |
| Neighbour margin V(QB) - V(Q), sigma over mean, 0.75 V (schematic, mismatch) | at most 0.25 |  |  |  |  |  | not measured |
| Flip level of a neighbour under its drooped rail less the neighbours' peak Q, mean, 0.75 V (schematic, mismatch) | at least 0 |  | mV |  |  |  | not measured |
| Neighbour flip margin, sigma over mean, 0.75 V (schematic, mismatch) | at most 0.25 |  |  |  |  |  | not measured |
| LAT start less SO crossing on a read of 0, mean, 0.75 V (schematic, mismatch) | at least 0 |  | ns |  |  |  | not measured |
| Read slack, sigma over mean, 0.75 V (schematic, mismatch) | at most 0.25 |  |  |  |  |  | not measured |
| Word-line fall less the completed flip, worse direction and pattern, mean, 0.75 V (schematic, mismatch) | at least 0 |  | ns |  |  |  | not measured |
| Write slack, sigma over mean, 0.75 V (schematic, mismatch) | at most 0.25 |  |  |  |  |  | not measured |
| Written cells that did not take their value, and read-back errors, every sample, 0.75 V (schematic, mismatch) | at most 0 |  |  |  |  |  | not measured |
| Read-back errors of the written cells, every sample, 0.75 V (schematic, mismatch) | at most 0 |  |  |  |  |  | not measured |
