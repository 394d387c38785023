# tomestore

tomestore is a 64-word by 4-bit single-port SRAM hard macro on IHP SG13G2 (sg13_lv devices, one
supply) for the always-on sensor hub of a wearable patch. It is specified to read in 5 ns from
1.08 to 1.32 V and -40 to 85 C. Its transistor-level core keeps its contents through power-down on
under 1 uA, and the controller adds its own current (datasheet, section 4.4). Its bit lines are
precharged by power-down Y-controlled PMOS loads (PDYCP): a column's loads are on only while the
clock is low, the word line is off and the column is not selected, and a park pair cuts them and
holds the bit lines at VSS in power-down.

The core is hand-written SPICE at transistor level; the power-down and wake sequencer is
SystemVerilog placed and routed on the kit's sg13g2 standard cells by the kit's OpenROAD flow and
simulated as the routed netlist (its clock tree and the router's wire capacitance included) of
the cells' transistor netlists. The bit cell, the 16 x 16 array, the row decoder and the column
slice are drawn from the kit's PCells by short scripts (layout/), each DRC-clean and LVS-matched in
its own configuration, and joined by abutment into the drawn bank (layout/bank.py); every bench
simulates the extraction of the drawn cell, decoder and slice. The whole macro is judged at
transistor level in ngspice 45. A second macro, tomestore_rb, times its sense enable from a
replica bit line instead of a delay chain (section Replica bank); the chain-timed macro is the
product's main bank.

## Block diagram

```
 CLK RST_N CE WE A[5:0] DIN[3:0] PD                      DOUT[3:0]   RDY
   |                                                          ^       ^
 +-v---------------- ctrl (rtl/ctrl.sv, sg13g2 cells) --------+-------+---+
 | PARKED / WAKE / READY sequencer, enable flops, clock gates while parked |
 +--+--------+---------+----------+---------+------------------------------+
    | A_Q    | ACC WE_Q PARK      | DIN_Q   | CKO, RST_N
 +--v--------v---------v----------v---------v----- sram_core (spice/) -----+
 | timing   CLKI = CKO or PARK; delay chains: WLEN, WDEN, CSEN, SE, CAPT;   |
 |          a read's word line ends at SE; PRE after the word line falls;   |
 |          PARKW = PARK and word line off                                  |
 | rowdec   2-to-4 predecoders, 16 NAND2 + INV word-line drivers            |
 | coldec   A_Q[1:0] and CSEN -> Y[3:0]                                     |
 | array    16 x 16 6T bitcells; bit b of column k on array column 4b + k   |
 | colslice x4: PDYCP load pairs, park pairs, data-line precharge, TG mux,  |
 |          write driver, current-mirror sense amplifier + restoring stage  |
 | dout_latch x4: C2MOS latch on CAPT, reset by RST_N, 20 fF pin driver     |
 +--------------------------------------------------------------------------+
```

One block a file under `spice/` (bitcell, array, rowdec, coldec, colslice, timing, dout_latch,
sram_core, tomestore, and for the replica bank replica, timing_rb, sram_core_rb and tomestore_rb),
each device with the reason for its size beside it.

## Results

Figures are at transistor level with the bit cell, the row decoder and the column slice extracted
(C only) from their drawn layouts, and with the routed controller's wire capacitance. The timing
block, the column decoder and the output latches are not drawn yet and carry no wire capacitance,
and neither do the wires that join them to the bank or the controller to the core. The runs that
the tables name are listed below.

| run | commit | what was run |
|---|---|---|
| C18 | 057f198 | the complete `.ci/run` from a clean clone on 8 cores with an empty HOME (5,451 s, exit 2; 635 core-minutes): the bit cell, array, row decoder, bank and slice SIGNOFF PASS, the replica bank's CI rows SIGNOFF PASS; the main bank SIGNOFF FAIL on one run, the read bench at ss_cold -40 C 1.08 V, which stopped with "timestep too small" at the CLK pin driver as the CLK edge began (39.94 ns); every other row met but read_energy and avg_budget (pending), mode_release 8 bits at every corner, wake-up 44.21 ns worst, every fault caught. The read deck then went back to gear integration and its 0.2 ns step (run RF1) |
| RF1 | this commit's benches/read.sp | `signoff sim` of the read bench at the 20 points and tt with gear integration and the 0.2 ns step back in benches/read.sp: all 21 runs through, every read row met with C15's and C16's figures to the printed digit (read access 4.3639 ns worst at ss 85 C 1.08 V, 2.760 ns at tt, capt_open 110.25 ps least) |
| C17 | b82450b | the complete `.ci/run` of the commit with trapezoidal integration and 2 ns steps, stopped by hand 85 minutes in with the function runs not ended (notes/attempts/ci_time.md); its folders give read_access_rb at the 20 points (4.744 ns worst) |
| TS1 to TS5 | b7983ed, b82450b | the read bench at tt, the replica bank's sense decks at tt 85 C 1.08 V and the function deck's first 250 ns at tt, each under the options of C16 and of b82450b, by hand on C16's run folders (TS1 to TS3); `signoff sim` of read and sense at tt (TS4); the function deck at tt, ss_cold and sf_cold under b82450b's options, by hand (TS5) (notes/failures.md) |
| MR1, MR2 | b82450b | `signoff sim` of bench mode (RST_N released at a CLK fall) at ff_hot under gear integration (MR1) and at the five corners under the configuration's options (MR2) (notes/failures.md) |
| C16 | b7983ed | the complete `.ci/run` from a clean clone on 8 cores with an empty HOME (7,755 s, exit 2): the bit cell, array, row decoder, bank and slice SIGNOFF PASS, the main bank SIGNOFF OPEN on avg_budget and read_energy only, every fault caught; the replica bank SIGNOFF FAIL, its function run stopped by the 100-minute time-out on a machine on which the same function runs took half as long again as in C15 (notes/attempts/ci_time.md) |
| C15 | 39bb678 | the complete `.ci/run` from a clean clone on 8 cores with an empty HOME (5,240 s, exit 0): the bit cell, array, row decoder, bank and slice SIGNOFF PASS, the replica bank SIGNOFF PASS, the main bank SIGNOFF OPEN on avg_budget only; every main-bank figure equal to C14's |
| C14 | b7e8b5e | the complete `.ci/run` from a clean clone on 8 cores with an empty HOME (4,150 s, exit 0): the bit cell, array, row decoder, bank and slice SIGNOFF PASS, both banks SIGNOFF OPEN on their pending rows only |
| C13 | a3e857b | the complete `.ci/run` from a clean clone on 8 cores with an empty HOME: the seven configurations side by side (4,279 s), the macro on the drawn bit cell, row decoder and slice |
| C12 | 89482ec | the complete `.ci/run` of the round before (4,319 s), on the schematic cell and decoder with estimated array loads |
| B3, A2 | 6441d1a | the drawn bit cell and array: `signoff run signoff/bitcell.toml` and `signoff/array.toml`; L1 to L5 while drawing, J1 the four slices under the array in the kit's deck by hand (notes/failures.md) |
| WD1 to WD6, WR4 to WR6, WS1 to WS3 | 50472c5 | the write driver on the drawn cell's bit lines: write at the 20 points, reads at the corners, the output inverter (notes/failures.md) |
| W3, R4, S4, RS5, RS6, R6F, CPL1, RWL1 to RWL3, RWLF1 | 2f91fe4 to a3e857b | `signoff sim` of write, read, sense, cp_lines and rwl_rb while the macro took the drawn blocks (notes/failures.md) |
| SC1, SC2 | 35b0caf | the sense benches on the critical-path core, against C12's figures at tt (notes/attempts/ci_time.md) |
| FR2 | 8a27238 | `make func-rb-corners`: the replica bank's function run at ss_cold, ff_hot, sf_cold and fs_hot (notes/func_rb.txt), on the circuits of 39bb678 |
| FR1 | 89482ec | `make func-rb-corners` on the circuits of C12 |
| AB0, AW8, AA4, WF1, RWA, RRA, SRA, PRA, AVD | 1ed9a5e, 39bb678 | `signoff sim` while mending the replica bank's average current: avg_rb at tt before (AB0), with a write's word line ended after the flip (AW8, dropped) and with RWL in reads only (AA4); the write bench at the five corners (WF1); rwl_rb at tt, read_rb at ss_cold, sense_rb at sf_cold and pd_rb at ff_hot with RWL in reads only; the main bank's avg deck with probes on SE and the bit lines (AVD, notes/attempts/avg_budget.md) (notes/attempts/avg_current_rb.md, notes/failures.md) |
| Z1, Z2 | cce046a, 9f8ae4d | the controller's bench on the timed model (`bash benches/ctrl_sim.sh`) with RST_N asserted at 2 ns, low from time zero, and low from time zero with CLK stopped, before (Z1: 211 and 212 failures) and after (Z2) the model's latches and the controller's flops took RST_N's level at time zero; with Z2, `signoff sim` of ctrl_sim, of flow and of model at tt (notes/failures.md) |
| AS2 | 39bb678 | `make avg-split`: the average current block by block at tt (the main bank of C14) |
| AS1 | 9f387ed | `make avg-split` on the circuits of 89482ec |
| W4 | 281a2c5 | `make waveforms`: the datasheet's timing diagrams at tt |
| G3 | 8a27238 | `make gates`: the address and half-select gates at tt (notes/gates.txt), on the drawn blocks (the circuits of 39bb678) |
| G2 | c2f6a74 | `make gates` on the circuits of 89482ec |
| X1 | c7bc3d8 | `make crossings` (notes/crossings.md) |
| BK1 to BK5 | 2aada41, cec4a48, a68aac1 | the drawn bank: `signoff run signoff/bank.toml` before its read (BK1, 2aada41), with it (BK4) and with its planted fault (BK5, a68aac1), its read bench at tt (BK2) and at ss_cold and ff_hot (BK3) |
| S6, R1, B8 | a6a0a9f, db3c6dd | the drawn row decoder: `signoff run signoff/rowdec.toml` (S6), its bench on word line 0 (R1) and on the schematic (B8); earlier D, B and S runs are in notes/failures.md |
| N, RB, Q | 4ea8bd8, a35809a, 083e208 and before | `signoff sim` runs while designing the main bank's repairs, the replica bank and the controller's flow; P5 to P7 are the flow's runs (notes/failures.md) |

Runs of earlier rounds (C1 to C11, T1, T2, CP1, R1, P1 to P4, K1 to K3, S11, F1, W0 to W3) are
described in doc/design_review.rst and notes/failures.md where they are cited. `signoff/pending`
lists what is not met or not built.

The rows of the specification are listed below.

| row (specification, 2.3) | limit | figure | where | run |
|---|---|---|---|---|
| function_tt, function: bits right | >= 192 | 192 at every corner, no protocol error | every corner | C15 |
| read_access: CLK to DOUT | <= 5.0 ns | 4.36 ns worst (ss, 85 C, 1.08 V); 1.83 ns best | 20 points | C15 |
| read_access_typ (stretch, gating, extracted) | <= 3.5 ns | 2.76 ns | tt | C15 |
| write_time: CLK to cell node | <= 3.0 ns | 2.52 ns worst (ss, 85 C, 1.08 V), the later of Q and QB | 20 points | C15 |
| wake_up: PD low sampled to first correct DOUT | <= 45 ns | 44.21 ns worst (ss_cold); 42.14 best | every corner | C15 |
| read_snm: lowest of 200 samples, 1.08 V, schematic cell | >= 60 mV | 103.6 mV worst (ff_hot) | every corner | C15 |
| sense_margin: differential at SE over offset sigma | >= 5 | 25.2 sigma worst (fs, -40 C, 1.08 V); 39.4 best | 20 points | C15 |
| pd_current: core in power-down, CLK running | <= 1.0 uA | 0.758 uA | ff_hot | C15 |
| avg_current: 50 MHz, read and write alternating, addresses and data changing from access to access (the avg bench's sequence) | <= 150 uA | 138.6 uA | tt | C15 |
| read_energy (stretch, gating): over every column's loads on | <= 0.5 | 0.939, not met, pending (0.209 in C9, before the word line was ended early) | tt | C15 |
| model_read: timed model against transistors, read access error | <= 15 % | 0.55 % worst (tt); 0.25 % best | every corner | C15 |
| ctrl_icarus, ctrl_verilator: the controller's bench, failures, three power-up resets | 0 | 0 and 0 | no corner | Z2 |
| flow_setup: worst setup slack, slow Liberty (1.08 V, 125 C), routed | >= 0 ns | 8.48 ns | no corner | C15 |
| flow_hold: worst hold slack, fast Liberty (1.32 V, -40 C), routed | >= 0 ns | 0.119 ns (RDY's flop into the READY clock gate) | no corner | C15 |
| flow_drc: the kit's KLayout decks on the controller's GDS | 0 | 0 | no corner | C15 |

The project's own rows (design review) are listed below.

| row | bound | figure | where | run |
|---|---|---|---|---|
| decode: one-hot word lines and column selects, wrong samples of 2,580 | 0 | 0 at every corner | every corner | C15 |
| mode_release: RST_N released at a CLK fall, then a write and two reads (design review R17) | >= 8 bits | 8 at every corner | every corner | C18 |
| address_lo, address_hi, halfsel_lo, halfsel_hi (outside CI) | 0 bits wrong | 0 bits wrong of 128, 140, 96 and 96 (reset mid-write included) | tt | G3 |
| capt_hold: SE falls after the latch closes | >= 150 ps | 242.7 ps least | 20 points | C15 |
| sao_low: restored read-0 output at latch close | <= 10 % VDD | 0.11 % at most | 20 points | C15 |
| wlen_lead_read, wlen_lead_write: WLEN after the last A_Q | >= 150 ps | 284.2 and 284.7 ps least (ff, -40 C, 1.32 V) | 20 points | C15 |
| latch_setup: SAO settled before the latch closes | >= 100 ps | 406.4 ps least | 20 points | C15 |
| capt_open: the latch opens after SAO settles | >= 0 ps | 110.3 ps least (ff, 85 C, 1.32 V) | 20 points | C15 |
| dout_glitch: DOUT in a read of the value it holds | <= 10 % VDD | 0.40 % at most | 20 points | C15 |
| dout_close: DOUT from its rail when the latch closes | <= 10 % VDD | 0.29 % at most | 20 points | C15 |
| model_latch_setup: the model's read 0 settled on SAO before the latch closes | >= 100 ps | 408.1 ps least (ff_hot) | every corner | C15 |
| rail_excursion: read-path nodes beyond either rail | <= 200 mV | 152.3 mV worst (sf, -40 C, 1.32 V) | 20 points | C15 |
| write_flip: write on the later of Q and QB | <= 2.7 ns | 2.52 ns worst (ss, 85 C, 1.08 V); 1.04 ns best | 20 points | C15 |
| wden_lead_write: WDEN after WE_Q and the changing DIN_Q | >= 150 ps | 200.7 ps least (ff, -40 C, 1.32 V) | 20 points | C15 |
| write_margin: lowest flip level of 200 cells, 1.08 V | >= 220 mV | 250.3 mV | sf_cold, ss_cold | C15 |
| pd_mismatch: pd with the kit's mismatch sections, three draws | <= 0.85 uA | 0.802 uA | ff_hot | C15 |
| pd_clk: core and controller in power-down, CLK running | <= 10 uA | 4.06 uA | ff_hot | C15 |
| avg_budget: average current within the review's budget | <= 110 uA | 138.6 uA, not met (pending after three attempts, notes/attempts/avg_budget.md) | tt | C15 |
| cp_lines: critical-path array's BL0, BLB0 and WL7 capacitance against the whole array's | <= 2 % | 0.0003 % at most | every corner | C15 |

The drawn slice (signoff/colslice.toml) is DRC-clean in the kit's KLayout deck and LVS-matched in
netgen, 11.52 x 62.32 um (718 um2) at a 2.88 um bit-cell pitch, and its own row (SE to SAO on a
read 0, at most 1.0 ns) is met at tt, ss_cold and ff_hot: 0.51, 0.68 and 0.42 ns (C14). Its picture is
doc/colslice_layout.png. Four slices abutted at the core's 11.52 um pitch (`make colrow`, a test
layout build/layout/colrow.gds, never committed) are clean in the same deck, run by hand: only the
full-width Metal2 levels of VDD, VSS, PRE, PARKW, SE, WDEN and Y0 to Y3, the N-well and the pSD
bands that end within pSD.b of an edge join the neighbour.

Two of the kit's rules are also measured on the slice by the project's own script
(layout/rules.py, `make rules`). Every part of its N+ area outside a well lies within
10.543 um of a contacted substrate tie (LU.b allows 20 um); the farthest part is the sense tail
XST at the right end of the input-pair row, 10.5 um from the row's tap PTP. No line on Metal1 to
Metal5 is wider than the wide-line threshold (0.3 um on Metal1, 0.39 um above) and the slice has
no TopMetal2, so the wide-line space rules apply nowhere and no space figure exists. Both stand as
rows of signoff/colslice.toml (lub_reach and wide_space), and `make test-rules` checks the script
on small drawn cases.

The bit cell (layout/bitcell.py, signoff/bitcell.toml) is drawn from the kit's PCells at the
slice's 2.88 um column pitch and a row pitch of 2.43 um (7.0 um2), DRC-clean and LVS-matched
(runs B3 and A2). Its two halves mirror each other about the column's middle track, and each
storage node is one diffusion shared by the pull-down and the access device. The bit lines run on
Metal3 on the slice's tracks (0.77 and 1.63 um), the word line on Metal1, and VSS and VDD on
Metal2 rails along the cell's edges, which mirrored rows share with their substrate tie, N-well
tie and supply pads. Every cell holds a substrate tie, so LU.b is met in the cell alone. The cell's
figures are listed below (run B3); the extracted and the schematic cell give the same figures,
since both are DC.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| read current, BL at VDD, Q = 0 (at least 18.5 uA) | 56.7 uA | 31.0 uA | 82.1 uA |
| read noise margin, nominal devices | 217.8 mV | 255.8 mV | 155.9 mV |

The array (layout/cell_array.py, signoff/array.toml) tiles the cell 16 x 16 with odd rows
mirrored, over a rail band of 1.44 um that meets the four slices' top edge: 47.2 x 40.6 um with
the band, the word lines' ends and the right-hand VDD strap. It is LVS-matched against
spice/array.spice, which now holds the cells only, and its farthest N+ lies 2.97 um from a
substrate tie. The slices bring VDD up on column 0's middle track and VSS on column 1's. The array
leaves the middle tracks empty and straps VSS on every column edge, so in the band the slices' VDD
trunks end on the upper Metal2 rail, their VSS trunks on the lower one, and the array's VSS straps
cross the VDD rail to the lower one. Its VDD rails meet one strap at the right-hand edge. Four
slices under the array are clean in the same deck, run by hand. Each bit line of the array
extracts to 10.2 to 10.5 fF of wire (0.64 fF a cell, 0.24 fF of it to its pair) and each word line
to 12.5 to 13.6 fF (0.79 fF a cell), against the estimates of 6.4 and 9.6 fF that the macro's
benches carried. Every bench of both banks now takes the drawn cell's extraction (C14).

The row decoder (signoff/rowdec.toml) is drawn from the kit's PCells at the bit cell's 2.43 um
row pitch and is DRC-clean in the kit's KLayout deck and LVS-matched in netgen against
spice/rowdec.spice, 18.60 x 74.38 um (1,384 um2). Its word-line drivers stand one a row, rows
mirrored as the array's are (row 0 has VSS at its lower edge), from y = 35.50 um, so that row r
spans 35.50 + 2.43 r to 37.93 + 2.43 r. Each word line ends at the right edge on Metal1, 0.285 to
0.445 um from its row's VSS edge, where the cell's word line arrives. Below the rows lie the
address complements, the low predecoders and the high predecoders, in strips of 3.2 um (4.0 um
for the high ones), and the predecoded lines PL0 to PL3 and PH0 to PH3 run up on Metal3. Every
device keeps the schematic's size, folded into fingers of at most 1.66 um in a row strip, and each
inverter's NMOS and PMOS share one gate contact on the N-well's edge. VSS and VDD run the full
height on two tie columns that every row shares. The pins are listed below; x is from the
decoder's left edge, and all but the word lines lie on its bottom edge.

| pin | layer | x (um) |
|---|---|---|
| AQ2, AQ3, AQ4, AQ5 | Metal3 | 0.60, 2.40, 4.20, 6.00 |
| WLEN | Metal3 | 7.80 |
| VSS (substrate tie column) | Metal1 | 0.20 |
| VDD (N-well tie column) | Metal1 | 16.81 |
| WL0 to WL15 | Metal1, right edge | 18.60 |

Its own row is WLEN's rise to word line 15's, the farthest from the predecoders, with every word
line carrying 32 access gates and 13.6 fF of wire, the most that the drawn array's word lines
extract to (benches/rowdec_wl.sp); word line 0 rises 15 ps sooner at ss_cold (R1). The bound,
0.50 ns, was set from the sense margin when chain B had three pairs (0.746 ns at ss_cold): the
schematic's word line left the bit lines 86.2 mV at SE there (8.40 sigma, C12), and 5 sigma allowed
a word line about 0.15 ns later. Chain B now has five pairs (248.9 mV and 25.2 sigma least, C14). The figures of runs S6 (extracted) and B8 (schematic) are listed below.

| corner | extracted | schematic |
|---|---|---|
| tt | 0.287 ns | 0.248 ns |
| ss_cold | 0.450 ns | 0.378 ns |
| ff_hot | 0.213 ns | 0.187 ns |

The drawn decoder is 14 to 19 % slower than its schematic, because the nodes between its stages
cross the strips on Metal2 (notes/failures.md). Its N+ area lies within 7.49 um of a substrate tie,
no Metal1 line is wider than 0.30 um, and the planted fault tests/faults/rowdec_wl_source.patch
(the word-line inverters sourced from VDD) is caught by LVS. Its picture is doc/rowdec_layout.png.

The bank (layout/bank.py, signoff/bank.toml) places the drawn array, the row decoder on its left and
the four slices under it, each under four of its columns, so that every line joins by abutment. It is
65.82 x 102.89 um (6,772 um2), DRC-clean in the kit's KLayout deck and LVS-matched in netgen
against spice/bank.spice, which joins the blocks as spice/sram_core.spice does. The array's
origin lies at (19.32, 62.32) um and the decoder's at (0, 28.26) um, so that the decoder's row 0
starts where the array's does, 1.44 um above the slices' top edge. The seams are listed below.

| seam | how it joins |
|---|---|
| decoder to array, word lines | Metal1, at the decoder's right edge and the array's left edge (x = 18.60 um), row for row |
| slices to array, bit lines | Metal3 on the tracks at 0.77 and 1.63 um of each column, at the band's lower edge |
| slices to array, supplies | each slice's VDD trunk (Metal3, column 0's middle track) ends on the band's upper Metal2 rail, its VSS trunk (column 1's) on the lower one |
| slice to slice | the full-width Metal2 levels (VDD, VSS, PRE, PARKW, SE, WDEN, Y0 to Y3), the N-well and the pSD bands |
| decoder VDD | the band's VDD rail, carried 1.9 um left on Metal2 onto the end of the decoder's highest VDD level, which lands on its N-well tie column |
| decoder VSS | the array's top VSS rail, carried left on Metal2 over the decoder's top edge to its substrate tie column, lengthened 0.22 um to hold the via |

The slices never meet the decoder, whose right edge lies 0.71 um from slice 0. The array keeps its
middle tracks empty, so the slices' VDD and VSS trunks meet only their own rails in the band
(design review P5). LVS shows that VDD and VSS stay apart. Every substrate tie is VSS in the
extraction, though, so LVS would not see the decoder's VSS column left open, and the script traces
both supplies on Metal1 to Metal3 before it writes the GDS: the decoder's columns, the band's rails
and the slices' levels must form exactly two nets. The decoder's AQ2 to AQ5 and WLEN run down on
Metal3 from its bottom edge to the bank's, where their pins are; the slices' control levels, VDD
and VSS are pinned on Metal2 at slice 3's right edge, and DQ0 to DQ3 and SAO0 to SAO3 on Metal3 at
the slices' bottom edge. Its farthest N+ lies 10.54 um from a substrate tie (in a slice), and no
line is wider than the wide-line threshold. The planted fault tests/faults/bank_dq_order.patch
(the slices' DQ pins labelled in reverse order) is caught by LVS (BK5). Its picture is
doc/bank_layout.png.

The bank's own rows read row 15 through the extracted bank (benches/bank_read.sp): 0 in column 0
of slices 0 and 2 and 1 in slices 1 and 3, every other row holding the opposite, with SE 0.746 ns
after WLEN (chain B at ss_cold). The word line carries the drawn array, not an estimate. The
figures of run BK4 are listed below.

| corner | WLEN to word line 15 (at most 0.50 ns) | SE to SAO, read 0 (at most 1.0 ns) | SAO below VDD, read 1 (at most 10 %) | data-line differential at SE, read 0 and read 1 |
|---|---|---|---|---|
| tt | 0.285 ns | 0.554 ns | 0.60 % | 360.9 and 405.8 mV |
| ss_cold | 0.441 ns | 0.752 ns | 0.55 % | 105.8 and 158.2 mV |
| ff_hot | 0.211 ns | 0.462 ns | 0.62 % | 728.6 and 775.4 mV |

Word line 15 rises within 10 ps of the decoder's own bench (run S6), and the slice's SE-to-SAO
delay is 0.03 ns longer than on its estimated column at ss_cold (C12). The run takes about 3
minutes of one core (BK5), 40 s of it for the read at tt.

## Architecture notes

**Power-down leakage.** Parked, the 256 cells are most of the core's current: with the first cell
they drew 516 of 945 nA at ff_hot (benches/pd_split.sp, each block on its own supply). The cell is
sized for leakage rather than the array source-biased: pull-downs 0.36/0.13 against access devices
of 0.18/0.13 (beta 2.0) and pull-ups of 0.15/0.34 leak 1.34 nA a cell against 2.02, since this
kit's NMOS leaks least at minimum L and its PMOS less at long L, and the read noise margin's
200-sample minimum stays above 100 mV. A footer and diode under the cells' sources cut the settled
array current by about another quarter in a scratch core, but its rail settles over about 2 us
from leakage alone, so the pd bench's 200 to 400 ns window reads below the settled current, and
the footer would carry the selected row's read current in every access; the resized cell costs
nothing in an access, and the bench sees all of it. The off PMOS of the output latch and of the
timing block's 4x buffers take L 0.18 for the same reason.

**Output latch timing.** The latch opens once the restoring stage has settled a read 0 on the drawn
slice (chain C, nine delay pairs after SE) and stays open for three pairs, and SE falls three
pairs after it closes. With seven pairs the latch opened up to 35 ps before SAO settled at 85 C,
where the amplifier slows more than the delay stages (design review R11). Rows hold the opening
after SAO's settling and DOUT's glitch in a read of the value that it already holds.

**Write path.** The write drivers do not wait for the word line. WDEN is one delay pair after the
core clock, gated by ACC and WE_Q, so the data lines reach their rails while the column switch is
still off, and the bit line is pulled down as soon as the word line and the column select rise. The
write is timed on the later of the cell's two nodes, the one that completes the flip (design
review R9). WDEN follows the last of WE_Q and the DIN_Q bits by 150 ps or more, so a read after a
write never sees the drivers pulse.

**Word line.** A read's word line ends about as SE rises: a stop latch, set from chain B's second
pair and cleared when chain A falls, holds WLEN off, and the column switch then leaves the data
lines holding the differential for the amplifier. Chains B to E start from a copy of WLEN that is
never ended early and rises in reads only. A write keeps its word line to the CLK fall. Ended at
the output latch's close, the word line saved nothing, since a cell takes its bit line to VSS within
about 1 ns at tt (notes/attempts/avg_budget.md).

**Bench conditions.** Every input of every bench is driven by a kit buffer (sg13g2_buf_1) from an
ideal source, on a supply of its own that no current figure counts. Every cell of the array starts
on a rail by .ic (a fixed random power-up pattern of benches/stimulus.py, with each bench's own
words on top), and the latches start reset: a bistable left to the operating point sits at its
metastable point and stopped the transient when it tipped.

**Critical-path array.** The read, write and model benches access rows 0 and 15 alone, so they run
the macro on benches/generated/tomestore_cp.spice (written by benches/stimulus.py from spice/tomestore.spice
and spice/sram_core.spice, instance for instance), whose array keeps those two rows whole and, in
the other 14, each cell's two access devices with the cell's nodes tied to the rails of its power-up
value, beside every word-line and bit-line wire load. The bit lines see the same leakage and
capacitance as in the whole array. At tt the read bench gave the same figures to four digits on both
arrays (read 2.9662 ns at 85 C 1.08 V, latch setup 339.29 ps, bit-line excursion 160.17 mV), as did
the write bench (2.0558 ns) and the model bench (read error 0.464 %), in about half to two thirds of
the time (runs CP1, notes/failures.md). The function, current, energy and decode benches keep the
whole array.

**Timed model.** model/tomestore.sv is the controller's RTL with a behavioural core whose read,
write and wake are sums of stages, each a figure of a block deck (model/model_*.sp) run at the
same corner by the model bench: CLK to the core clock, chain A to WLEN, chain B to SE, chain C to
CAPT and the latch and pin driver on the read's critical path, with the row decoder, the slice's
sense amplifier and its cells beside them. A read 0 takes the later of CAPT and the restored SAO.
The core reads unknown data when a read 0 would not reach DOUT before the latch closes, when the
bit lines were not precharged at the CLK rise, or when the low predecode settles after the gated
one rises. Supply current per mode is the sum of each block's charge in one cycle of that mode, at
50 MHz. The model bench sets every stage at each corner before it times the model. The model's
defaults are that bench's figures at tt on the circuit of run C9, before the bit cell and the row
decoder were drawn, and with them the model reads sooner than the macro at tt. In run C12, on the
schematic cell and decoder, the model bench gave the following at tt. The model read in 2.493 ns
(a 1 after a 0) and 2.574 ns (a 0 after a 1) against 2.503 and 2.570 ns on transistors, woke in
42.57 ns (43.79 at ss_cold and 41.92 at ff_hot, against 43.94 and 41.99 in the function runs), and
drew 145.0 uA in alternating reads and writes against the avg bench's 128.8 uA, since its cycles
change every address and data bit. Parked at ff_hot it drew 4.07 uA, controller included, against
4.04 uA in the pd_clk bench. The model bench takes 3.1 to 3.6 minutes a corner on one core, about
a third of it the macro's read (C2).

**Controller layout.** The controller goes through the OpenROAD flow scripts on the kit's
platform (flow/), timed at the kit's slow and fast Liberty with 5 % derates, inputs 10 ns before
the CLK rise and 50 fF on each output but RDY (20 fF). It is routed without a violation on a
51.43 x 51.43 um die (2,645 um2), with 1,207 um2 of cells and a supply grid of Metal1 rails and
TopMetal1 straps. The flow puts no buffer on the inputs, which only repeated the bus (design
review R10, P7).
CLK reaches only the two state flops and one clock gate, open while RDY is high; the clock tree is
built on that gate's output alone, with the access flops (enable flops) and CKO's own gate as its
leaves, so CKO carries the A_Q flops' insertion delay and nothing but those three cells switches
while parked. Every whole-macro bench takes this routed netlist with the router's wire capacitance
(`make ctrl`, build/ctrl.spice). A tree from the CLK pin, as the stock flow first built it, drew
24.41 uA in pd_clk at ff_hot (R1). One on the gate's output alone draws 4.13 uA (C9,
notes/failures.md), and 4.02 uA without the input buffers (Q15). The flow bench repeats the read
at tt on its own routed netlist: WLEN leads A_Q by 392.1 ps and the read takes 2.456 ns (Q20).
The flow reports the controller's library leakage as 41.7 nW at the fast Liberty (32 nA at
1.32 V and -40 C) and 73.9 nW at the slow one (68 nA at 1.08 V and 125 C). The kit's density
rules are not run on the block, since they hold over a whole die.

**Average current.** The avg bench alternates four writes and four reads at 50 MHz, each to a
different word, with the written data changing at every write. A sequence that changes every
address bit at every access and flips every cell that it writes draws more than this one and
exceeds the specification's 150 uA. Bench avg_split (`make avg-split`) runs the avg bench's
stimulus with the controller and each block of the core on a supply of its own, and prints each
one's mean current over the same cycles. At tt it gave the figures below (AS2, on the drawn cell, decoder and slice
with chain B at five pairs, the main bank of C14), whose total is the avg bench's 138.6 uA; AS1, on
the circuits of C12, gave 128.8 uA. The review's budget of 110 uA (design review R10) is not met
after three recorded attempts (notes/attempts/avg_budget.md): ending a read's word line saved
little, since a cell takes its bit line to VSS within about 1 ns, and the rest is the four sense
tails, the timing block's chains and buffers, and the controller's clocked flops.

| block | AS1 (uA) | AS2 (uA) |
|---|---|---|
| controller | 35.24 | 36.30 |
| timing | 28.00 | 28.89 |
| row decoder | 6.56 | 9.79 |
| column decoder | 4.70 | 4.92 |
| array | 0.13 | 0.17 |
| column slices, four | 52.58 | 56.99 |
| output latches, four | 1.58 | 1.58 |
| total | 128.79 | 138.63 |

The controller's own cells, each group on a supply of its own in the avg deck run by hand, draw
as follows.

| cells | with input buffers (Q2) | now (Q22) |
|---|---|---|
| 12 access flops (enable flops) | 16.51 | 16.59 |
| clock tree: 3 buf_2, their wire and 13 clock pins | 7.01 | 7.00 |
| 11 enable muxes | 2.19 | 2.21 |
| 14 output buffers, with the core's inputs | 3.82 | 3.85 |
| READY gate and CKO's gate, with CKO's load | 2.89 | 2.99 |
| 2 state flops | 1.64 | 1.65 |
| 14 input buffers | 1.79 | none |
| repair and hold buffers, other logic | 0.77 | 0.81 |
| total | 36.62 | 35.09 |

The twelve access flops take about half of it, since every access clocks all of them and a flop's
own clock inverters draw about 0.8 uA at 50 MHz (the two state flops, whose data never change, draw
1.6 uA between them). They stay enable flops, with their muxes, so that A_Q, DIN_Q and WE_Q keep
still through idle cycles (M1), and CKO's gate stays a leaf of their tree (O4). A tree of buf_1
drew 0.9 uA less, but it made the write at ss_cold 140 ps slower (Q9, Q12, notes/failures.md).

## Replica bank

tomestore_rb (spice/tomestore_rb.spice, spice/sram_core_rb.spice) is the specification's later
work, a second macro whose sense enable comes from a replica bit line. It holds the same controller,
array, decoders, slices and latches as tomestore, and only the source of SE changes. The
chain-timed macro stays the product's main bank. Its rows stand in a configuration of their own,
signoff/tomestore_rb.toml, run by `make replica`; `make test` runs its base rows
(signoff/tomestore_rb_ci.toml: the function sequence at tt, power-down, average current, the replica
word line and its planted fault) beside the main bank's, and its read and sense rows at the 20
points run outside CI (signoff/pending, replica_points_ci).

The replica column (spice/replica.spice) stands beside the array at its pitch. Four of its cells
hold 0 on the RBL side with their word line on RWL, and the other twelve hold 1 with their word line
tied low, so RBL has a real bit line's junctions and no leakage path to VSS. RBL carries a drawn
column's bit-line wire and junctions as estimates from the drawn cell's extraction (11.3 fF), the slice's bit-line wire taken from its extraction
(9.6 fF), and a copy of one slice column: the PDYCP loads and equaliser gated by PRE alone, the park
pair, a transmission gate held on, and a dummy data line with the extracted DL's 13.35 fF and every
device the real DL carries. RWL is driven by rowdec_replica (spice/rowdec.spice), a copy of a real
row's path from WLEN placed past row 15, which drives a dummy row's 32 access gates and word-line
wire before the replica's own four cells. Its predecoder NAND3 takes RD where a real row takes an
address bit, so RWL, RBL and the dummy data line move in reads only. The timing block timing_rb (spice/timing_rb.spice) takes
the main bank's tm_front and tm_sense and replaces chain B by a trip stage on RBL and the trip
latch TRIP, set once RD is high and RBL is below the trip threshold and cleared by PRE or PARK.
TRIP stands where T1 stands in the main bank, so SE = RD and TRIP and not T4, and it ends the
read's word line and RWL as chain B's fourth pair does there.

The replica tracks the cells only in part. RBL reaches the trip threshold while a read's data line
has moved 39 to 64 mV (k = 4, block decks RBX1 to RBX3), but the path from there to SE (the trip
latch, then tm_sense's NAND3 and 4x buffer into about 55 fF) takes 230 to 550 ps, during which the
data line keeps falling, so most of the differential at SE comes from gate delay. Eight sigma
(about 90 mV) is met with room at each k tried (2, 4 and 8). k = 4 is kept so that the cells'
discharge is still 43 to 53 % of the time from RWL to TRIP. Over the 20 points k = 2 added 97 to
207 mV and 86 to 235 ps to SE, and at tt k = 8 saved about 50 mV but left the cells under 3 mV of
the differential (RBX3). A tighter replica needs a shorter path from TRIP to SE than tm_sense's.

The replica bank is held to the rows below (signoff/tomestore_rb.toml; the figures are C15's, when
every row ran in CI). Its function sequence runs at tt in CI (192 bits and a wake of 43.07 ns in
C18); at the other four corners it read 192 bits each, waking in 42.28 to 44.61 ns (FR2, ss_cold
the latest).

| row | bound | figure | where | run |
|---|---|---|---|---|
| function_rb: bits right | >= 192 | 192, no protocol error, wake-up 43.08 ns | tt | C15 |
| read_access_rb | <= 5.0 ns | 4.75 ns worst (ss, 85 C, 1.08 V); 2.00 ns best | 20 points | C15 |
| latch_setup_rb | >= 100 ps | 432.1 ps least | 20 points | C15 |
| capt_hold_rb | >= 150 ps | 243.6 ps least | 20 points | C15 |
| dout_close_rb | <= 10 % VDD | 0.29 % at most | 20 points | C15 |
| dout_glitch_rb | <= 10 % VDD | 0.40 % at most | 20 points | C15 |
| sense_margin_rb: the replica's own spread in the sigma | >= 5 | 29.8 sigma worst; 44.8 best | 20 points | C15 |
| rwl_lag_rb: RWL after word line 15 | >= 0 ps | 42.4 ps least | 20 points | C15 |
| pd_current_rb | <= 1.0 uA | 0.824 uA | ff_hot | C15 |
| avg_current_rb | <= 150 uA | 148.5 uA (153.9 in C14, before RWL was kept to reads) | tt | C15 |

The two banks are compared below from the same benches in run C15.

| quantity | chain B | replica |
|---|---|---|
| read access, worst of 20 points | 4.36 ns | 4.75 ns |
| read access, best of 20 points | 1.83 ns | 2.00 ns |
| bit-line differential at SE, lowest of 20 points | 248.9 mV (ss, -40 C, 1.08 V) | 333.4 mV (ss, -40 C, 1.08 V) |
| bit-line differential at SE, highest of 20 points | 437.1 mV (ff, 85 C, 1.32 V) | 569.7 mV (fs, 85 C, 1.32 V) |
| sense margin, worst of 20 points | 25.2 sigma | 29.8 sigma |
| average current, tt | 138.6 uA | 148.5 uA |
| power-down current, ff_hot | 0.758 uA | 0.824 uA |

The figures are those of run C15, on the drawn cell and decoder, with chain B at five pairs (three
in C12, when chain B's differential spread 3.1 to 1 and the replica's 1.6 to 1). The replica now
holds the differential at SE within 1.71 to 1 over the 20 points and chain B within 1.76 to 1, so
on the drawn blocks it tracks the cells about as well as the chain; it fires later, reads 0.17 to
0.39 ns slower and draws more current, since its trip latch switches in every read and its word
line stays on longer. With RWL in reads only its average current is under the 150 uA row (153.9 uA
in C14, notes/attempts/avg_current_rb.md). The replica's own spread (SE's sigma over 40
mismatched copies of the column, trip latch and sense timing, times the data line's slope) adds 4.3
to 9.2 mV to the amplifier's 9.8 to 13.4 mV of offset sigma (C12, sense_rb).

The replica's own risks were measured as follows (RB runs, before the word line was ended at the
trip).

- RBL's precharge: RBL is within 10 % of VDD 3.07 ns after the CLK fall at the latest (ss, 85 C,
  1.08 V), and at the next read's RWL rise it stands 0.3 to 2.6 % above VDD at every point (RB20).
- Leakage: a real column's worst case, the other 15 cells holding the read's opposite value, draws
  15 x 0.43 nA at ff_hot (RBL1), under 0.3 mV on about 30 fF in the 0.48 to 0.81 ns from RWL to SE
  (RBS20), against tens of uA of cell current. The replica's cells at 1 leave RBL no leakage path.
- The trip stage near its threshold: RBL's crossing to TRIP takes 269 ps at ss, -40 C, 1.08 V and
  101 ps at ff, -40 C, 1.32 V (RB20). The latch holds once set, so a slow edge delays SE but cannot
  make it chatter.
- Power-down: the replica column's park pair holds RBL at 0.03 mV in pd_rb (RBP1), and the trip
  latch is cleared by PARK.

The planted fault rwl_from_wlen (tests/faults/rwl_from_wlen.patch) takes RWL from WLEN past the
predecoder stage, and row rwl_lag_rb catches it (-140 to -226 ps at tt, run RBW2; C12).

## Set-up

The machine needs ngspice 45, Yosys (with its ABC), Icarus Verilog, Verilator 5, Magic, Netgen, KLayout with its
Python module, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` (`/opt/orfs/flow` by
default), Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default) and
**signoff**, the project's sign-off tool (on PATH). `.ci/run` installs the Debian packages it
needs and checks for the rest.

    make func     # the main job: the whole-macro function bench at the typical corner
    make test     # the tests: the controller's RTL and gate-level tests, the rules' and the
                  # netlist writer's tests, then signoff run

`make test` ends with `signoff run` on each configuration in signoff/ (colslice.toml, bitcell.toml,
array.toml, rowdec.toml and bank.toml, the drawn blocks and bank, one core each; tomestore.toml, the
macro, on 8; tomestore_rb_ci.toml, the replica bank's base rows, on 2), side by side, so that the
replica bank's function run starts at once instead of waiting behind every row of the main bank.
The replica bank's read and sense rows at the 20 points run with all its other rows by `make
replica` (signoff/tomestore_rb.toml on 8 cores), which records the verdict in notes/replica.txt:
with them CI could not end inside 7,200 s on this machine (signoff/pending, replica_points_ci). Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, with its reason and best figure, and `.ci/run`
prints that list and its own time.

C18 took 5,451 s (635 core-minutes) with trapezoidal integration, 2 ns steps and the replica
bank's 20-point rows outside CI, and failed on one read run (the run table); C16, with gear
integration and every replica row, took 7,755 s and failed on time, and C17 was stopped by hand
near 85 minutes. In C18 the six function runs took 66.3 to 78.1 minutes of one core each (ss_cold
70.47, the replica bank's 78.14) against 53 to 54 alone (TS5). ci_time stands in signoff/pending
(notes/attempts/ci_time.md). C15 took 5,240 s and C9, before the replica bank, 3,131 s.

The design review's address and half-select gates are whole-macro runs of 37 to 45 cycles; they
run outside CI, by `make gates`, so that they do not lengthen CI, and their last result is
recorded in notes/gates.txt with the commit it ran on. Likewise `make func-rb-corners` runs the
replica bank's function sequence at the four corners that CI leaves out, side by side, and records
its result in notes/func_rb.txt.

Other targets: `make replica` (the replica bank's whole configuration, above), `make ctrl` (the controller synthesised, build/ctrl.v, for the gate-level test,
and through OpenROAD and the kit's DRC in build/flow, its routed netlist with the router's wire
capacitance in build/ctrl.spice; `make flow` is the second part alone), `make layout` (the drawn blocks' and the bank's GDS in
build/layout/ and their pictures doc/*_layout.png), `make colrow` (four slices abutted, in
build/layout/colrow.gds), `make avg-split` (the average current block by block at tt, bench avg_split), `make stimulus` (the benches' generated
PWL and .ic includes, from `benches/stimulus.py`), `make crossings` (the block benches at the
crossings of the ranges), `make sim BENCH=read CORNER=ss_cold` (one bench at one corner while
designing), `make model-sim CORNER=ss_cold` (the timed model's bench at one corner), `make
test-ctrl-model` (the controller's bench on the timed model, Icarus and Verilator), `make waveforms` (the datasheet's timing diagrams doc/timing_*.png, from the short decks
benches/wave_*.sp at tt, which no row uses and CI does not run) and `make datasheet RUN=C15 WAVES=W4
SPLIT=AS2=build/avg_split` (doc/datasheet.rst from doc/datasheet.in.rst, the reports of a whole
sign-off run in build/signoff/ and a run of `make avg-split`; `make test` checks its generator on the cases in tests/cases/datasheet/).

## Layout of the repository

| path | what |
|---|---|
| spice/ | the macro's blocks, one hand-written subcircuit a file |
| rtl/ctrl.sv | the power-down and wake sequencer |
| flow/ | the controller's OpenROAD flow: settings, constraints, supply grid, run and report scripts |
| scripts/ | the controller's synthesis script and its SPICE writer (wire capacitance from a SPEF too) |
| benches/ | the ngspice decks of every row, their post scripts, the command benches (sense, model, flow) with their shared ngspice runner (spicerun.py) and the stimulus generator |
| signoff/ | the sign-off configurations (the macro, the replica bank, the drawn blocks and bank), the locked limits and the pending list |
| model/ | the timed SystemVerilog model: the controller's RTL and a behavioural core |
| tests/ctrl/ | the controller's self-checking tests: alone (RTL and gate level) and on the timed model |
| tests/test_rules.py | the rule script's tests; tests/rules_cases.py draws their layouts into tests/cases/ |
| tests/test_netlist.py | the SPICE writer's wire-capacitance tests, on tests/cases/netlist/ |
| layout/ | the drawn blocks' and the bank's scripts, the picture script and the rule measurement |
| doc/ | the datasheet (datasheet.rst, generated by datasheet.py from datasheet.in.rst), its timing diagrams (waveforms.py), the design review (design_review.rst) and the layout pictures |
| notes/ | design failures met on the way, the recorded gates, crossings and replica-bank corners, and the attempts at rows not met (attempts/) |
