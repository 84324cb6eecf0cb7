# The pattern's edges under HOLD (macro_pattern)

During HOLD the pins of macro_pattern now present a write of the complement of
word 0, so that a clock edge leaking through the hold gate corrupts a word that
the reads and the end state check. held_runs counts the rises of the pulse
generator's RUN between HOLD's rise and fall. Every run below used the control
block with the assist latch and the column pairs of this working tree, ngspice
45 on one thread, on the shared 8-core machine, at tt and 0.75 V.

The pattern decks name the extracted slice's cell nets (xc0_q), which the
schematic slice does not have, so build/hc/write_schematic_pattern.py (outside
the project) wrote each deck below from benches/make_decks.py with the
schematic names (xc0.q) into a folder of its own, and a copy of
build/schematic.toml pointed macro_pattern at it. spice/ilistor.sp was copied
beside the decks at the start of the runs.

| Run | Deck | Command | Figures | CPU (s) |
|---|---|---|---|---|
| short | 4 writes, 3 edges under HOLD, 4 reads (`make_decks.py --short`) | `signoff sim build/hc/short.toml macro_pattern --corner tt --at vdd=0.75 -j 1` | start, read and cell errors 0, held_runs = 0, 0.466 pJ | 267 |
| leak | the short deck with HOLD left low after 5 ns | `signoff sim build/hc/leak.toml macro_pattern ...` | read_errors = 8, cell_errors = 8 (word 0 complemented), held_runs = 3 | 321 |
| full | 32 writes, 3 edges under HOLD, 32 reads | `signoff sim build/hc/full.toml macro_pattern --corner tt --at vdd=0.75 -j 1` | start, read and cell errors 0, errors = 0, held_runs = 0, 0.506 pJ | 1,948 |

The leak run shows that both the read-back and held_runs see an edge that is
not gated. The energy is that of the schematic slice, below the 0.703 pJ of
the extracted one.

Not run: the extracted slice, the other corners, and 0.65 V.
