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

Every figure is at transistor level on the schematic (no block is drawn yet; the array, bit lines,
word lines and data lines carry estimated wire capacitance). Runs: **V1** is the verification run
of `.ci/run` on commit d3f0e05, stopped after 41 minutes when its length became clear (the read and
write benches had run); **F0** is an earlier `signoff run` on commit 85ac1e7 (the same circuits
but for the park hold below), stopped once its snm and sense benches had run; **V2** are
`signoff sim` runs of the benches on the circuits of commit 1be97d6, which holds the park pair
until the first precharge after wake (the address benches as split into four in 4f10702). The
snm and sense figures of F0 are from before the park hold, which touches only the park pair's
release at wake and adds a gate load on the core clock. `signoff/pending` lists what is not met or not built.

| row (specification, 2.3) | limit | figure | where | run |
|---|---|---|---|---|
| function_tt, function: bits right | >= 192 | 192 at every corner, no protocol error | every corner | V2 |
| read_access: CLK to DOUT | <= 5.0 ns | 2.90 ns worst (ss_cold, 85 C, 1.08 V) at the 19 points measured; ff_hot -40 C 1.32 V stopped (pending) | 20 points | V2 |
| read_access_typ (stretch, extracted) | <= 3.5 ns | 1.85 ns on the schematic (tt); not extracted yet | tt | V2 |
| write_time: CLK to cell node | <= 3.0 ns | 1.96 ns worst (ss_cold, 85 C, 1.08 V) at the 18 points measured; tt -40 C 1.08 V and ff_hot -40 C 1.32 V stopped (pending) | 20 points | V2 |
| wake_up: PD low sampled to first correct DOUT | <= 45 ns | 42.75 ns worst (ss_cold); 41.44 best (ff_hot) | every corner | V2 |
| read_snm: lowest of 200 samples, 1.08 V | >= 60 mV | 144.9 mV (ff_hot); 146.6 (fs_hot); 184.6 (tt); 218.1 (ss_cold); 218.5 (sf_cold) | every corner | F0 |
| sense_margin: differential at SE over offset sigma | >= 5 | 28.8 sigma worst (fs_hot, -40 C, 1.08 V) at the 19 points measured; ss_cold -40 C 1.32 V failed its nominal read (pending) | 20 points | V2 |
| pd_current: core in power-down, CLK running | <= 1.0 uA | 0.927 uA (checkerboard held, CKO running at 50 MHz) | ff_hot | V2 |
| avg_current: 50 MHz, read and write alternating | <= 150 uA | 83.6 uA: core 55.8, controller 27.8 | tt | V2 |
| read_energy (stretch): over every column's loads on | <= 0.5 | not run yet in a complete run | tt | |
| model_read, ctrl_icarus, ctrl_verilator, flow_setup, flow_hold, flow_drc | | not built yet (pending) | | |

The project's own gates (design review):

| gate | bound | figure | where | run |
|---|---|---|---|---|
| decode: one-hot word lines and column selects, wrong samples of 2,580 | 0 | 0 at every corner | every corner | V2 |
| address_lo: words 0 to 31 read, bits wrong of 128 | 0 | 0 | tt | V2 |
| address_hi: words 32 to 63 read, then reset mid-write and the row's other words, bits wrong of 140 | 0 | 0 | tt | V2 |
| halfsel_lo, halfsel_hi: the row's three other words after each write, bits wrong of 96 each | 0 | 0 and 0 | tt | V2 |
| capt_hold: SE falls after the latch closes | >= 150 ps | 185 ps least, at the 19 read points measured | 20 points | V2 |
| sao_low: restored read-0 output at latch close | <= 10 % VDD | 0.20 % at most, at the 19 read points measured | 20 points | V2 |
| wlen_lead_read, wlen_lead_write: WLEN after the last A_Q | >= 150 ps | 222 ps least, both (fs_hot, -40 C, 1.32 V), at the points measured | 20 points | V2 |
| pd_clk: core and controller in power-down, CLK running | <= 10 uA | 6.51 uA: core 0.94, controller 5.57 | ff_hot | V2 |

## Set-up

The machine needs ngspice 45, Yosys (with its ABC), Icarus Verilog, Python 3 with NumPy, the IHP
SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default) and **signoff**, the project's sign-off tool
(on PATH). `.ci/run` installs the Debian packages it needs and checks for the rest.

    make func     # the main job: the whole-macro function bench at the typical corner
    make test     # the tests: the controller's RTL and gate-level tests, then signoff run

`make test` ends with `signoff run signoff/tomestore.toml`. Only its last line `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, with its
reason and best figure, and `.ci/run` prints that list.

CI's time: no complete run of `.ci/run` was made on the final commit. The five function runs take
55 to 59 minutes each side by side (V2, ten runs sharing 8 cores), and the whole run is estimated
at 80 to 95 minutes on 8 cores, inside the 120-minute limit but over the 60 minutes planned
(pending: ci_time); `.ci/run` prints its time.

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
