# tomestore

tomestore is a 64-word by 4-bit single-port SRAM hard macro on IHP SG13G2 (sg13_lv devices, one
supply) for the always-on sensor hub of a wearable patch. It is specified to read in 5 ns from
1.08 to 1.32 V and -40 to 85 C, and to keep its contents through power-down on under 1 uA. Its
bit lines are precharged by power-down Y-controlled PMOS loads (PDYCP): a column's loads are on only
while the clock is low, the word line is off and the column is not selected, and a park pair cuts
them and holds the bit lines at VSS in power-down.

The core is hand-written SPICE at transistor level; the power-down and wake sequencer is
SystemVerilog synthesised to the kit's sg13g2 standard cells and simulated as their transistor
netlists. The whole macro is judged at transistor level in ngspice 45.

## Block diagram

```
 CLK RST_N CE WE A[5:0] DIN[3:0] PD                      DOUT[3:0]   RDY
   |                                                          ^       ^
 +-v---------------- ctrl (rtl/ctrl.sv, sg13g2 cells) --------+-------+---+
 | PARKED / WAKE / READY sequencer, enable flops, clock gates while parked |
 +--+--------+---------+----------+---------+------------------------------+
    | A_Q    | ACC WE_Q PARK      | DIN_Q   | CKO, RST_N
 +--v--------v---------v----------v---------v----- sram_core (spice/) -----+
 | timing   CLKI = CKO or PARK; delay chains: WLEN, CSEN, SE, CAPT; PRE     |
 |          after the word line falls; PARKW = PARK and word line off       |
 | rowdec   2-to-4 predecoders, 16 NAND2 + INV word-line drivers            |
 | coldec   A_Q[1:0] and CSEN -> Y[3:0]                                     |
 | array    16 x 16 6T bitcells; bit b of column k on array column 4b + k   |
 | colslice x4: PDYCP load pairs, park pairs, data-line precharge, TG mux,  |
 |          write driver, current-mirror sense amplifier + restoring stage  |
 | dout_latch x4: C2MOS latch on CAPT, reset by RST_N, 20 fF pin driver     |
 +--------------------------------------------------------------------------+
```

One block a file under `spice/` (bitcell, array, rowdec, coldec, colslice, timing, dout_latch,
sram_core, tomestore), each device with the reason for its size beside it.

## Results

RESULTS_TABLE

## Set-up

The machine needs ngspice 45, Yosys (with its ABC), Icarus Verilog, Python 3 with NumPy, the IHP
SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default) and **signoff**, the project's sign-off tool
(on PATH). `.ci/run` installs the Debian packages it needs and checks for the rest.

    make func     # the main job: the whole-macro function bench at the typical corner
    make test     # the tests: the controller's RTL and gate-level tests, then signoff run

`make test` ends with `signoff run signoff/tomestore.toml`. Only its last line `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, with its
reason and best figure, and `.ci/run` prints that list.

Other targets: `make ctrl` (the controller's netlist in build/), `make stimulus` (the benches'
generated PWL and .ic includes, from `benches/stimulus.py`), `make sim BENCH=read CORNER=ss_cold`
(one bench at one corner while designing).

## Layout of the repository

| path | what |
|---|---|
| spice/ | the macro's blocks, one hand-written subcircuit a file |
| rtl/ctrl.sv | the power-down and wake sequencer |
| scripts/ | the controller's synthesis script and its SPICE writer |
| benches/ | the ngspice decks of every row, their post scripts and the stimulus generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ctrl/ | the controller's self-checking Icarus test (RTL and gate level) |
| docs/review.md | the design review's findings, their fixes, and the runs that show them |
| notes/ | design failures met on the way, and recorded attempts at missed limits |
