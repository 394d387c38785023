# Crossings of the supply and temperature ranges

Each block's shortest bench was run once at the crossings that the specification's ranges allow:
slow and cold (ss, -40 C) and fast and hot at low supply (ff, 85 C, 1.08 V). Most crossings are
already held by rows that CI runs, and the rest were run by `make crossings` (run X1, on commit
c7bc3d8 with the drawn slice, logs in build/crossings/, not committed). No block stopped working
and no bound was missed, so no new row was added. X1 predates this round's later changes to the
bit cell, the output latch and the slice's sink (commit 925a6e0) and was not run again on them; the
rows that CI runs at the crossings were (run C1 of the README).

The table below lists each block, the bench that holds it and where each crossing is run.

| block | bench | slow and cold | fast and hot, 1.08 V |
|---|---|---|---|
| bitcell | snm (200 samples) | row read_snm at ss_cold, 1.08 V (CI) | row read_snm at ff_hot process, 1.08 V (CI) |
| rowdec, coldec | decode | row decode at ss_cold, 1.08 V (CI); ss, 1.32 V, -40 C: 0 errors of 2,580, word line 224 ps after WLEN (X1) | ff, 1.08 V, 85 C: 0 errors of 2,580, word line 266 ps after WLEN, 68.4 nA leakage (X1) |
| colslice (drawn) | slice_sense | signoff/colslice.toml at ss_cold, 1.08 V (CI); ss, 1.32 V, -40 C: 0.474 ns (X1) | ff, 1.08 V, 85 C: 0.586 ns against 1.0 ns (X1) |
| colslice, timing, dout_latch | read, write, sense | rows read_access, write_time, sense_margin at ss, -40 C, 1.08 and 1.32 V (CI) | the same rows at ff, 85 C, 1.08 V (CI) |

The circuit has no passive device of the kit (no resistor or MIM capacitor), so no crossing of
passives against transistors applies.
