# Design failures met on the way

Each: symptom, cause, fix, and the run that showed it (bench, corner; run folders are under
build/signoff/, not committed).

## Decoders (rowdec, coldec)

- **Decoder leakage over its budget.** Symptom: the first sizing leaked about 256 nA at ff_hot
  (decode bench's `i_leak_na`). Cause: 16 word-line driver PMOS of 2 um at minimum L, all off in
  power-down, at about 4.3 nA/um. Fix: the word-line inverters take their PMOS source from their
  predecoded group line (high only in the selected group while WLEN is high), and the other PMOS
  that are off in power-down have L = 0.18 um. Run: decode, ff_hot: 256 -> 119 -> 88 nA. Cost:
  WLEN to word line at tt went from 200 to 260 ps.
- **A decode bench that passed while blind.** Symptom: `onehot_errors = 0` with undefined
  thresholds. Cause: `linearize` starts a new plot, so the threshold vectors were gone and every
  comparison failed silently. Fix: the thresholds are recomputed inside the resampled plot. Run:
  decoders broken by hand in a scratch copy (an address bit ignored in rowdec, in coldec; WLEN not
  gating a group) now give 64, 64 and 21 errors.
- **Run voided by a window past the end.** Symptom: "upper limit 25670 should be 25600" in decode.
  Cause: the last gap window ran past the transient's end. Fix: the transient runs to 257 ns.

## Controller (ctrl)

- **Unknown outputs in the RTL test.** Symptom: A_Q stayed X. Cause: RST_N started at 0 at time 0,
  which is no negedge, so the gated flops never reset in the event simulator. Fix: the test starts
  RST_N high and asserts it at 2 ns (the netlist's flops reset on the level in ngspice anyway).
- **Model outputs unknown after a reset held low from time zero (runs Z1, Z2).** Symptom: with
  RST_N declared low at time zero and released, the timed model's DOUT read `xxxx` at every CLK
  rise until the first read, and with CLK stopped until after the release RDY was unknown at the
  first rise and rose one edge early in Verilator. The model bench, now run with RST_N asserted at
  2 ns, low from time zero, and low from time zero with CLK stopped, gave 211 failures in Icarus
  and 212 in Verilator (Z1). Cause: the output latches cleared on an `@(RST_N)` event and the
  controller's flops on `negedge RST_N`, and a level held from time zero is no event. The earlier
  note above mended the RTL test's stimulus instead of the model. Fix: the latches take RST_N's
  level at time zero, and under simulation the flops' reset net starts high and follows RST_N
  from time zero on (the synthesised netlist is unchanged, compared line by line). Z2: 0 and 0
  failures over the three resets, tb_ctrl 1289 passed at RTL and gate level.
- **Kit cell models in Icarus.** Symptom: Icarus refuses the kit's cell Verilog (an `ifnone` with an
  edge-sensitive path), and without the `specify` blocks the `delayed_*` nets float, so every output
  is X. Fix: scripts/cells4icarus.py writes a run-time copy without the blocks, each `delayed_X`
  driven from its pin X (build/, not committed).
- **The routed controller's clock tree runs in power-down.** Symptom: with the routed netlist and
  its wire capacitance in the macro, pd_clk at ff_hot is 24.41 uA (controller 23.69, core 0.72)
  against 6.35 uA with the synthesised netlist and a bound of 10 uA; the read at tt is 2.650 ns
  against 2.336, and 3.376 against 2.966 ns at tt 85 C 1.08 V, with the WLEN lead at 371 ps least
  (R1). Cause: the clock tree that CTS builds from the CLK pin (a root buffer, two leaf buffers,
  two chains of latency-balancing delay buffers ahead of the clock gates and of the two state
  flops' branch, and two dummy loads) switches at 50 MHz whatever the gates do, where the
  synthesised netlist had the gates on the pin; CKO, its gate's enable tied high, ran too. Tried:
  CTS without latency insertion or dummy loads (P1): the delay buffers went, pd_clk 12.06 uA, and
  CKO rose 10 ps before the bus flops' clock (flow hold slack -0.022 ns), since the bus gate's
  eleven flops sat two buffers down its own tree; `-balance_levels` as well, with CKO's gate
  enabled by not PARK (P2), left CKO early (hold slack -0.028 ns).
  Fix: one gate, open while RDY is high, clocks the access flops (now enable flops) and CKO's own
  gate, so CKO's gate is a leaf of the access flops' tree and carries their insertion delay, and
  CKO stops while parked and waking; CTS builds its tree on that gate's output only, so CLK reaches
  just the two state flops and the gate (P3 with a tree on CLK: 8.56 uA; P4 without: 4.13 uA,
  controller 3.43, hold slack 0.124 ns). The macro's benches take the routed netlist (`make
  ctrl`). The core's first precharge after a wake now starts at PARK's fall, not at the CLK fall,
  and the timed model follows (its unpark from PARK, its timing deck timed from CKO). Runs P1 to
  P4 (the flow alone) and K1.
- **The routed controller's write over its limit.** Symptom: with that controller the write at
  ss_cold 85 C 1.08 V took 3.095 ns against 3.0 (2.62 on the synthesised netlist, C5), and the
  WLEN lead had grown to 430 ps least at tt and 489 at ss_cold (254 and 282 in C5). Cause: CKO now
  comes through the READY gate, two tree buffers and its own gate, while the A_Q flops' clock edge
  comes from buffer leaves rather than from a gate with eleven flops on it, so CKO moved later
  against A_Q by about 200 ps. Fix: chain A loses two of its four pairs (spice/timing.spice). With
  three the write was 2.956 ns (ss_cold) and the lead 320 ps least (ff_hot) (K2); with two, 2.815 ns at
  ss_cold 85 C 1.08 V, the lead 260 ps least (ff_hot -40 C 1.32 V) and the read 3.854 ns worst
  (ss_cold 85 C 1.08 V), against 3.68 in C5 (K3).
- **The timed model's benches after the wake moved.** Symptom: with the wake at PARK's fall, the
  model bench at tt gave a parked current of 10.6 uA a slice and an idle current equal to the
  parked one. Cause: the slice deck's parked window (10 to 30 ns) took in the first
  precharge, which now starts at 21 ns, and the model's read bench took its idle current at E1,
  where CKO no longer runs. Fix: the window ends at E0 (10 to 20 ns: 2.5 nA a slice), and the idle
  current is taken in an idle READY cycle after the wake read (45.2 uA). Run: model bench at tt
  on the circuits of commit 7e45acf before its commit (K3).
- **The controller's share of the average current (design review R10).** Symptom: in the avg bench
  at tt the routed controller drew 36.62 uA (Q1), against 28.6 uA for the synthesised netlist.
  Cause: the flow had put a buf_1 on every input, which repeated the bus at 50 MHz (1.79 uA), and
  the clock tree drew 7.01 uA with its wire and thirteen clock pins. The rest is the twelve access
  flops, all clocked at every access (16.51 uA), their enable muxes (2.19 uA), the output buffers
  with the core's inputs (3.82 uA) and the two clock gates (2.89 uA), all from the avg deck run by
  hand with each group of cells on a supply of its own (Q2). Fix: the flow buffers no input (P7):
  35.09 uA (Q14). The hold buffers do not switch in the bench, and the enable muxes keep A_Q,
  DIN_Q and WE_Q still through idle cycles (design review M1), so both stay.
- **A lighter clock tree that slowed the write.** Symptom: with the tree of buf_1 (P5) the write at
  ss_cold 85 C 1.08 V took 2.954 ns against 2.815 (Q9, Q12) and the read 3.999 ns against 3.854
  (Q8, C9). Cause: CKO is a leaf of the tree, so two buf_1 stages put it about 140 ps later at
  ss_cold, for 0.9 uA less in the avg bench at tt (Q3, Q4). Fix: the tree stays buf_2.
- **Clock leaves in the RTL under CTS.** Symptom: two buf_1 written into rtl/ctrl.sv under the
  READY gate (one for the A_Q flops and CKO's gate, one for the other access flops), meant to
  drop the tree's root buffer, gave five clock buffers where there had been three (P6). Cause: CTS
  took the two buffers as the sinks of gclk and still built its root and two leaf buffers above
  them. Fix: none. The tree stays the one CTS builds.

## Benches and simulator

- **Transients that never end.** Symptom: a 40 ns block run took 12 s, and a controller run had not
  ended after 15 minutes. Cause: ngspice caps the internal step at the `.tran` print step (5 ps).
  Fix: print steps of 50 ps or more; the step control still refines at every edge.
- **Whole-macro runs stopped at random.** Symptom: about one whole-macro run in ten stopped with
  "Timestep too small", blamed on a controller node of the PARK or A_Q path (xdut.xctl.n_u_ob_prk_A_0,
  n_01, n_a_q1), a fraction of a nanosecond after the operating point or after the wake edge, with
  the circuit quiet: read and write benches at several of the 20 points, func at tt (70.8 ns),
  energy at tt (60.72 ns). Tried: gear and trapezoidal integration, damped trapezoidal (xmu 0.4,
  0.25), reltol 1e-4, itl4 100 and 40, abstol 1e-9 and 1e-15, vntol 1e-4 and 1e-9, gmin 1e-10 and
  1e-15, rshunt 1e12 and 1e13, cshunt 1e-18 to 1e-16, the kit cells without their junction areas or
  with one finger: a failing deck failed at the same instant under each, while the controller
  alone, one core alone, or a core without its array or slices ran. Cause: most likely the
  conditioning of the matrix. The PSP model's noise node carries a conductance 1/mig with mig
  clipped at 1e-40, so its entries span tens of decades, and the solver's default pivoting
  (pivrel 1e-3) loses the solution in a large circuit. Fix: full partial pivoting, pivrel = 1
  (0.1 still failed), with gear at reltol 1e-4 and KLU: the five failing decks (energy tt; write
  ff_hot 85 C 1.32 V, fs_hot 85 C 1.08 V, ss_cold -40 C 1.08 V; read sf_cold -40 C 1.08 V) ran to
  their ends. Gear's step control needs no forced step: the read at tt -40 C 1.32 V gave 1.52993,
  1.52994, 1.52991 and 1.52976 ns with print steps of 50, 100, 200 and 400 ps (about 320, 220, 179
  and 174 s).
- **Two write runs still stopped after full pivoting.** Symptom: in V1 (the clean-clone `.ci/run`
  on commit d3f0e05), write at ss_cold -40 C 1.32 V and at tt 85 C 1.32 V stopped with "timestep too
  small" at 40.6 and 40.5 ns (node xdut.xctl.n_02), just after the wake edge at 40 ns. Cause, likely:
  the failures left after full pivoting all fell in the half cycle after PARK falls, when PARKW had
  let the bit and data lines go and PRE had not yet taken them: 32 bit lines and 8 data lines
  floating at VSS on devices that are all off, nearly singular rows. Fix: the park pair is held from
  PARK's rise to the first CLKI fall after PARK falls (timing: a NOR latch set by PARK, reset by CLKI
  low; PARKW = latch and not WLD), so the lines go straight from park to precharge, which is also
  the better circuit. Both decks then ran to their ends in scratch runs (1.157 and 1.085 ns), and
  in V2 write at ss_cold -40 C 1.32 V gave 1.157 ns. It costs a NOR input on the core clock: the
  delays at ss_cold grew by about 35 ps (write at -40 C 1.08 V: 1.866 ns in V1, 1.901 in V2).
- **Stops left open.** Symptom: on the circuits of run V2, three runs still stopped with "timestep
  too small" at node xdut.xctl.n_02 (the controller's inverted PD, the PARK flop's input): read at
  ff_hot -40 C 1.32 V (30.3 ns) and write at ff_hot -40 C 1.32 V (30.3 ns), both just after RST_N's
  release at 30 ns, and write at tt -40 C 1.08 V (8.1 ns, during reset, the circuit quiet); and the
  sense bench's core-only read at ss_cold -40 C 1.32 V, at its initial timepoint (node
  xcore.xtim.xck1.p1), so not only the controller's cells were involved. The cause was found
  later (next entry).
- **The stops were metastable bit cells.** Symptom: the stops of the entry above (write at tt -40 C
  1.08 V at 8.1 ns; read and write at ff_hot -40 C 1.32 V at 30.3 ns; sense's core read at ss_cold
  -40 C 1.32 V at its first timepoint). In the write run at tt -40 C 1.08 V, just before the stop,
  ngspice warned "singular matrix: check node xdut.xcore.xarr.xr0.xc8.qb", a cell that no .ic set.
  Cause: the benches set only the cells that they read or write; the operating point leaves every
  other cell, and the output latches of the sense bench (RST_N held high there), at the metastable
  point of its cross-coupled pair, with Q and QB near VDD/2. Each such cell tips later, at a time
  set by numerical noise, and the blamed node (xdut.xctl.n_02 and the others) was only where the
  error estimate was largest. Fix: every cell of the array starts on a rail by .ic in every
  whole-macro bench (a fixed random power-up pattern from benches/stimulus.py, the bench's own words
  on top; func's written words start as the complement of their first write, so every write flips
  every cell it writes), and the sense and pd benches pulse RST_N low at the start. Run: the same
  write deck with the whole array set by .ic ran to its end (1.526 ns) where it had stopped at 8.1 ns.
- **Full pivoting broke the operating point.** Symptom: once every pin was driven through a kit buffer
  (design review R4), the operating point failed at -40 C ("Transient op failed", singular matrix at
  xdut.aq4 and at PSP noise nodes #NOI): write at tt -40 C 1.08 V and 1.32 V, func at ss_cold.
  Cause: pivrel = 1 (full partial pivoting, the fix of the entry "Whole-macro runs stopped at
  random") chose pivots on the PSP noise nodes, whose conductance spans tens of decades. Fix:
  pivrel back to its default; with every bistable on a rail it is no longer needed. Run: the failing
  write deck without pivrel reached its operating point and its end (1.569 ns); func at ss_cold reached
  its operating point. Holding the cells by .nodeset instead of .ic left about half of them at the
  metastable point (0.509 V on both nodes at 1.08 V), so .ic stays.
- **A coarse step moved the delays under trapezoidal integration.** Symptom: read bench at tt gave
  t_read_ns = 2.12 with a 200 ps step and 2.00 with 50 ps (reltol 1e-3). Cause: the step control
  let the steps grow too long on the slow edges of the bit line and the sense amplifier. Fix: gear
  at reltol 1e-4 (above), whose delays do not move with the print step.

## Column slice (colslice)

- **Read 0 stuck high.** Symptom: SAO stayed high for a read 0; the mirror node sat at 0.24 V at tt
  (scratch sense-amplifier deck). Cause: the first sizes (inputs 2/0.4, mirror 1/0.4, tail 0.6/0.4)
  asked about 150 uA of the tail, far beyond what the mirror could carry (this kit's PMOS gives
  about a quarter of the NMOS current a square), so the inputs sat in triode. Fix: resized.
- **No headroom in the mirror stage.** Symptom: stage gain of 0.33 to 1.3 at balance and a -50 to
  -85 mV systematic offset. Cause: with the inputs at VDD and |Vtp| above Vtn, the inputs stay in
  saturation only at a higher overdrive than the mirror; the restoring stage's replica ratio did not
  match. Fix: inputs at W/L 2 against a mirror at W/L 20, and the restoring stage's sink stack
  tuned (4 devices: -54 mV, 6: +15 mV, 5: -15 mV).
- **Sense amplifier too slow.** Symptom: at ss_cold a read-0 SAO was still at VDD 0.6 ns after SE.
  Cause: a 0.3/1.0 tail gave about 30 uA. Fix: tail 0.6/0.5 (about 100 uA); SE to SAO 366 ps at
  ss_cold.
- **A measure that hid a node.** Symptom: the SAO fall measure failed "out of interval" in the sense
  bench. Cause: a measure named `sao1` shadowed the node `v(sao1)` in later measures. Fix: renamed.
- **Sense bench's own level check too tight.** Symptom: at ss 85 C 1.08 V, SAO was 0.120 V 0.5 ns
  after SE against a 10 % check. Fix: the sense bench checks SAO's polarity where the latch
  closes and prints its level (`sao_read0_pct`); the read bench times SAO into the latch.

## Column slice layout (layout/colslice.py)

Runs: `signoff run signoff/colslice.toml` (with `--only drc,lvs` while drawing) and
`signoff sim signoff/colslice.toml slice_sense` on the extracted slice.

- **LVS refused the schematic.** Symptom: "the schematic holds ideal elements, which can't be
  drawn: CDL, CDLB". Cause: the 5 fF estimated data-line loads in spice/colslice.spice. Fix: the
  two lines go; the extraction carries the drawn wire (DL 13.4 fF, DLB 12.8 fF). Run: lvs.
- **Via1 without its Metal1 endcap.** Symptom: 314 V1.c1 errors. Cause: stubs that rise from a
  gate contact stopped 0.145 um short of their via instead of passing it. Fix: every stub ends
  0.145 um beyond the via centre on its far side. Run: drc.
- **Off-grid Metal2.** Symptom: 32 metal2_drw_Offgrid errors. Cause: wire ends taken from PCell pad
  centres (such as 0.4025 um). Fix: every drawn coordinate is snapped to the 5 nm grid. Run: drc.
- **Two vias where the rows meet.** Symptom: V1.a and V1.b errors, then M1.b at a shared via.
  Cause: the kit's PMOS and NMOS PCells put their pads 60 nm apart, so the stubs of one net from
  the transmission-gate PMOS and NMOS landed side by side with a via each. Fix: vias of a net on a
  level closer than 0.39 um share one Via1, with a Metal1 bridge across the stubs. Run: drc.
- **Tap implant over a neighbour.** Symptom: pSD.d, 0.16 um from a tap's pSD to the next NMOS's
  N+ Activ. Fix: pSD 0.05 um around the tap's Activ (kit minimum 0.03). Run: drc.
- **Stubs of two nets on one track.** Symptom: the script stopped: "stubs of VDD and BLB2 meet".
  Cause: the order of the levels in a channel came from a Python set, so it changed from run to
  run, and a lower stub of one net could cross an upper stub of another (an LVS short, which DRC
  does not see). Fix: a net lies above every net whose lower stub stands within 0.39 um of its
  upper stub; the script refuses two stubs of different nets that meet. Run: script.
- **Bit lines kicked apart by their neighbours.** Symptom: before the word line rose, BL0 stood at
  1.2305 V and BLB0 at 1.1901 V (tt, extracted), a 40 mV start against a read 0, and BLB0 and DLB
  then sagged 120 mV while BL1 and DL fell. Cause: the first track order (BL, XL, Y, YB, supply or
  control, BLB) put BL beside XL, which rises as PRE falls, BLB beside YB, which falls as Y0 rises,
  and column j's BLB beside column j+1's BL: extraction gave 2.7 fF BLB0-YB0, 3.0 fF BL0-XL0 and up
  to 4.7 fF BL1-BLB0. A second order (supply, BL, XL, Y, YB, BLB) left BL and BLB side by side
  (4.0 fF), and DLB still sagged. Fix: tracks XL, BL, supply or control, BLB, Y, YB, with the
  supply and control trunks run the full height: the pair starts 9 mV apart the other way, DLB
  stays at VDD, and the differential at SE rose from 379 to 477 mV (SE to SAO 0.562 to 0.537 ns).
  Run: slice_sense, tt.
- **Unset cells at their metastable point.** Symptom: in slice_sense, cells without an .ic sat at
  Q 0.547 V, QB 0.525 V. Fix: every cell's state is set by .ic inside the column subcircuit.
  Run: slice_sense, tt.

## Bit cell and array layout (layout/bitcell.py, layout/cell_array.py)

- **The first drawn cell failed five rules.** Symptom: NW.e, Act.d, NW.b, LU.b and M2.a in the
  kit's deck (run L1). Cause: the N-well tie was a 0.30 um square (area under 0.122 um2) whose
  well ended at the cell edge, 0.20 um from it and leaving a notch between the PCells' wells; the
  half rails of 0.19 um were under Metal2's 0.20 um width; and the cell had no substrate tie, which
  LU.b needs of the cell alone. Fix: the N-well tie runs to the VDD edge and the well 0.24 um past
  it; rails of 0.20 um centred on the cell edges; a substrate tie centred on the VSS edge at the
  VSS pad, whole in each cell and lying on the mirrored row's copy, with the word lines moved out
  to make room for its Metal1 (row pitch 2.31 to 2.43 um). Its pSD then failed pSD.k (0.25 um2,
  run L2) and was enlarged.
- **Vias on the shared VDD edge too close.** Symptom: V1.b and V2.b at every VDD edge of the
  tiled array, and M3.d on the band's short Metal3 stubs (run L3). Cause: the N-well tie's via
  stack sat 0.16 um inside each cell, so a mirrored pair stood 0.13 um apart; the slice's VSS stub
  in the band was 0.53 um long. Fix: the via lies on the edge and is shared; the band's rails
  moved so that each stub is 0.675 um long.
- **A VDD strap between the bit lines.** Symptom: the extracted cell's bit line was 1.02 fF a cell,
  0.58 fF of it to VDD (run L4), and with straps only over the slices' column 0 those columns'
  bit lines were 16.5 fF against 10.3 fF (run L5). Cause: a Metal3 VDD strap on the middle track,
  0.21 um from BL and from BLB. Fix: no Metal3 on the middle tracks; the cells' VDD rails meet one
  strap at the array's right edge and the band, since they carry only leakage and write current.
  Every column's bit line is now 10.2 to 10.5 fF (run A2).
- **The array script hid a standard module.** Symptom: `make layout` failed in the bit cell's
  script with the array script's error. Cause: a script named array.py in layout/, the scripts'
  own folder on Python's path, stood in for the standard library's array module that the kit's
  PCell library imports. Fix: the script is layout/cell_array.py.

## Row decoder layout (layout/rowdec.py)

Runs: `signoff run signoff/rowdec.toml --only drc,lvs` while drawing (D1 to D11), `signoff sim
signoff/rowdec.toml rowdec_wl` on the extracted decoder and with `--schematic` (B1 to B7), and the
whole configuration (S1 to S6).

- **Gate contacts against the next pad.** Symptom: 96 M1.b errors, 0.14 um between a gate
  contact's Metal1 landing and the landing on the neighbour's first pad. Cause: the contact sat
  0.30 um beyond its device's Activ. Fix: 0.36 um, with 0.75 um kept beside a device for it. Run: D1.
- **A notch beside a gate stub.** Symptom: the same count of M1.b errors, 0.13 um between the
  contact's landing and the stub's landing on its level. Cause: a stub narrower than the landings
  at its ends leaves a notch between them. Fix: stubs as wide as their landings. Run: D2.
- **Tap columns at the well's end.** Symptom: NW.e, the N-well tap 0.20 um from the well's end.
  Fix: tap columns stop 0.30 um short of the decoder's edges. Run: D1.
- **Tap contact and pin at the top edge.** Symptom: Cnt.c, Cnt.g2 and Pin.e after the pitch became
  2.43 um. Cause: the last tap contact was placed by count and came too close to its column's end,
  and the word lines' pins were 0.20 um tall on a 0.16 um Metal1 word line. Fix: the contacts stop
  0.50 um short, and each pin is as tall as its word line. Run: D4.
- **The drawn decoder 25 % slower than its schematic.** Symptom: WLEN to word line 15 at 0.296 ns
  against 0.239 ns at tt, 0.466 against 0.364 ns at ss_cold (B1, B2); the first reordering made it
  0.555 ns at ss_cold (B3). Cause: the nodes between stages run across the whole width on Metal2 and
  couple to their neighbours: PHB 8 fF, WLB 4.8 fF and PH 22 fF of wire, and in B3 the PH and WLB
  levels lay side by side while one rises and the other falls (2.3 fF a row). A capacitance added to
  the schematic at ss_cold costs about 7 ps/fF on PHB and WLB and 2.4 ps/fF on PH. Fix: each gate's
  inverter sits at the N-well's edge, the N-well tap at the far side; quiet levels lie between
  nets that move in opposite directions; WLEN and the PH lines take the trunks at the well's edge,
  0.9 um apart; the high predecoder strips are 4.0 um tall with levels 0.6 um apart. 0.487, 0.478,
  0.455 and 0.453 ns at ss_cold (B4 to B7). With the drawn array's 13.6 fF of word-line wire in
  place of 9.6 fF it read 0.466 ns (S5); each inverter's NMOS and PMOS then took one gate contact
  on the well's edge in place of one each side of it, 1.4 um closer together: 0.450 ns (B9, S6),
  against 0.378 ns for the schematic (B8).
- **The rules bench took minutes.** Symptom: layout/rules.py ran over nine minutes in S1. Cause:
  the 0.31 um gate stubs and landings are wider than Metal1's 0.3 um wide-line threshold, so the
  script ran its 10 um space search over the whole of Metal1. Fix: stubs and landings 0.30 um
  (Metal1's least area, 0.09 um2); the script takes under a second and finds no wide line. Run: S2.
- **Two sign-off commands at once in one worktree.** Symptom: of two `signoff sim` runs started
  together (B3), one left no run folder and printed nothing. Fix: runs in one worktree go one
  after another.

## Power-down leakage and write margin (design review R1, R5)

- **Power-down current within 1 % of its limit.** Symptom: pd 0.945 uA at ff_hot on the circuits
  of this round (0.927 in V2), and 0.99 uA with the kit's mismatch sections. Cause, from
  benches/pd_split.sp (each block on its own supply): the 256 cells drew 516 nA, 2.02 nA a cell:
  the off pull-down (0.45 um at 1.9 nA/um), the access device on the high side into the parked
  bit line (L 0.15, 2.7 nA/um), the off pull-up and the junctions. Fix: the cell resized (pull-down
  0.36/0.13, access 0.18/0.13, pull-up 0.15/0.34: 1.34 nA a cell) and the output latch's pin-driver
  PMOS and Q inverter at L 0.18 (14.9 -> 7.4 nA a latch). Run: pd_split, ff_hot: 945 -> 740 nA.
- **A source-biased array that the pd bench could not see settle.** Tried in a scratch core: the
  cells' sources on a shared rail with a 40 um NMOS footer (off in park) and a 1 um diode to VSS,
  the cells' NMOS bulk left at VSS. The rail rose to 69 mV by 400 ns and to 159 mV only after
  about 2 us (256 cells' low nodes charged by leakage), and the array drew 244 nA in the pd
  bench's 200 to 400 ns window against 266 nA once settled (362 nA without the footer). Not
  adopted: the locked row's bench would read a current below the settled one, and the footer puts
  the selected row's read current (about 1 mA at ff_hot) through a switch in every access.
- **A DC write-margin sweep that tipped its own cells.** Symptom: the first wmargin deck (one DC
  sweep of BLB over 200 cells) gave a lowest flip level of 345, 340 and 372 mV for the same draw at
  sf_cold with different steps and iteration limits, and at 1 mV steps 195 of the 200 cells
  flipped at one step. Cause: at a step where a cell's state vanishes, Newton's iterations (and at
  the default itl2 the gmin and source stepping that ngspice falls back to) move every node of the
  matrix, and cells near their own flip level tip with it. Fix: the sweep is a slow transient ramp
  (0.54 mV/ns) from cells set by .ic; the same draw gives 255 mV, with the mean and spread
  (325 mV, 23 mV) that a spread of 200 independent cells should have. Run: scratch decks,
  sf_cold, seed 1, cell of this round before the pull-down's last step (0.40 um).
- **A count that stopped the ramp.** Symptom: one of the four first wmargin runs (sf_cold, sample
  2) stopped with "timestep too small" at 1.47 us, blamed on node xc0.q. Cause: each cell's share
  of the unwritten count was a hard step of QB - Q, so at a cell's crossing Newton's iterations
  flipped the count between 0 and 1 and never met the tolerance. Fix: the share is
  0.5 + 0.5 tanh((QB - Q) / 20 mV), still 0.5 where the nodes cross. Run: wmargin, sf_cold, both
  samples (258.3 and 269.0 mV; sample 1 gave 258.3 mV with the hard step too).

## Read path: output latch and restoring stage (design review R2, R7, R8)

- **The setup figure alone missed R7.** Symptom: on the first-cut timing at tt -40 C 1.32 V the
  new read bench gave `t_setup_capt_ps` 150.6 (passing 100 ps) while `dout_close_pct` was 32.1 %.
  Cause: the latch needs about 170 to 210 ps from SAO to DOUT, so SAO settling before CAPT falls
  is not enough. Fix: the `dout_close` row (DOUT within 10 % of its rail when CAPT closes) stands
  beside `latch_setup`. Run: read, scratch deck of the first-cut timing.
- **Chain C too short, first on the schematic, then on the drawn slice.** Symptom: with two pairs
  the latch opened before a read-0 SAO fell and DOUT followed it; with four pairs it still opened
  6.9 ps early at ff 85 C 1.08 V on the schematic. On the extracted slice, with six pairs fitted
  to the schematic, a read 0 at tt was lost outright (SAO fell 2.05 ns after the CLK rise, CAPT
  closed at 2.02 ns) because the drawn wiring (DL 13 fF, MIR, OUT and N1 about 11 fF each) slows
  SE to SAO from about 0.3 to 0.6 ns. Cause: the sense amplifier does not track the delay stages;
  it is slowest against them at ff 85 C 1.08 V and on the drawn slice. Fix: seven pairs in chain
  C, three in chain D (latch open time). Run: read at ff_hot and ss_cold processes, 8 points,
  extracted slice (S6): latch_setup 277.7 ps least, dout_close 0.23 % at most.
- **N1 undershoot, which no holder could stop.** Symptom: N1 at -0.40 to -0.45 V on every process
  when SE fell, and the sink's inner nodes NS1 to NS4 at -0.59 V. Cause: while SE falls (135 ps),
  the channels of the five series sink devices couple N1 and NS1 to NS4 to SE, and the stack's
  path to VSS is far too slow to follow; SEB, which drives the holder XSRST, only rises once SE is
  below about 0.5 V. XSRST at 1.0 and 2.0 um, and with a 2.0 um XSEIP, left N1 at -412, -409 and
  -324 mV. Fix: only the bottom sink device switches with SE; the upper four sit at VDD, as SE does
  while sensing, so the replica bias is unchanged. Run: read, 20 points, schematic (E3): N1 -25 to
  -41 mV; extracted (S6): -38 mV. Cost: a read-0 SAO falls 16 to 41 ps later.
- **capt_hold under its bound after the R2 change.** Symptom: SE fell 145.8 ps after CAPT at
  ff -40 C 1.32 V (bound 150). Cause: SE lost sixteen gate loads and its fall grew faster. Fix:
  chain E at three pairs (204.5 ps there on the schematic, 241.6 ps extracted).
- **A control-block variable that swallowed a node name.** In an ngspice `.control` block,
  `$b.dl` is read as a variable named `b.dl`; the node lists of benches/read.sp are written out in
  full.
- **Bit lines above VDD on the drawn slice.** Symptom: rail_excursion 204.5 mV at ss -40 C
  1.32 V and 206.2 mV at sf -40 C 1.32 V (bound 200, run C1). Cause: BL3 and BLB3 rise together to
  1.52 V, 1.1 ns after the CLK rise, as XL3 rises beside BL3 and the column select Y3 beside BLB3 in
  the drawn tracks while the loads are already off (extracted coupling 2.65 fF and 2.17 fF); on the
  schematic the same read gave 75 mV. Fix: the bit-line trunks close up on the column's middle
  track (a line that does not move in a read) and XL and Y move away from them, so their space
  grows from 0.26 to 0.36 um (layout/colslice.py, SHIFT). Run: read at sf -40 C 1.32 V and tt -40 C
  1.32 V, extracted (E4): 159.5 and 155.4 mV (notes/attempts/rail_excursion.md, attempt 2).
- **A control-block index read as a variable's.** Symptom: with per-bit expected values
  `e$k[$b]`, the read bench printed dout_close_pct and sao_low_pct as vectors and a setup of
  -264 ps. Cause: ngspice took `$k[$b]` as an element of the variable k. Fix: the vector is copied
  first (`let enow = e$k`) and indexed as `enow[$b]`. Run: read, tt, five points (E5).

## Main bank: write path, bit-line swing and latch timing (design review R9, R10, R11)

Runs NW0 to NW6, NR1 to NR8 and NA1 to NA5 are `signoff sim` runs of the write, read and avg benches on
the circuits of commit 4ea8bd8 and the steps before it (run folders not kept); NS1 is the avg deck of
NA1 with each block on its own supply (benches/sram_core_split.spice), run by hand.

- **The write bench timed the wrong node.** Symptom: at ss 85 C 1.08 V the figure was Q's fall at
  2.815 ns, while QB, which completes the flip, crossed mid-rail at 2.922 ns (NW0, waveforms of the
  same deck). Cause: the bench took the first node to move on a write 0. Fix: the figure is the
  later of Q and QB in both polarities (benches/write.sp).
- **The write waited for the word line's enable.** Symptom: WDEN at 1.78 ns, the data line at
  mid-rail 0.60 ns later, QB at 2.922 ns (NW0). Cause: WDEN was WLEN and WE_Q, two stages after
  WLEN, and the slice's data line needs about 0.6 ns from WDEN at ss 85 C 1.08 V. Fix: WDEN from its
  own copy of chain A's first pair, ACC and WE_Q, so the data line is at its rail when the word line
  opens: 2.593 ns (NW2). Tried first on chain A's own first pair: its NAND3 load made WLEN 145 ps later
  (NW1). Its lead over WE_Q and DIN_Q has a row (wden_lead_write, 202 ps least at ff -40 C 1.32 V, NW5).
- **A word line ended at the latch's close saved nothing.** Symptom: with the word line ended at T3
  the core drew 100.1 uA at tt against 97.2 (NA1). Cause: a cell takes its bit line to mid-rail
  0.3 ns after the word line rises and to VSS within about 1 ns at tt, long before T3 (NS1: slices
  57.0, timing 29.6, row decoder 6.6, column decoder 5.1, latches 1.6 uA). Fix: a read's word line
  ends from chain B, one pair before T1, through a stop latch cleared by a2's fall; chains B to E
  start from a copy of WLEN that is never ended early (WLT), and run in reads only. Ended from SE
  (NA2) or T1 (NA3), the stop path let the word line fall 0.5 ns after SE: 99.7 and 95.0 uA; from
  chain B's second pair with a faster stop gate, 92.3 uA (NA4), and 93.5 uA with chain C at nine
  pairs and the copy of chain A (NA5; 130.3 uA with the controller, against the review's 110).
- **Stop-latch and copy loads on chain A.** Symptom: WLEN 100 ps later at tt (NR2) and the write at
  ss 85 C 1.08 V at 2.630 and 2.641 ns (NW3, NW4). Cause: the latch's clear and WLT hung on chain A's
  second pair, then on WDEN's first. Fix: their own copy of chain A (2.626 ns, NW5).
- **The latch opened before SAO at 85 C.** Symptom: t_open_capt_ps -34.7 ps at sf 85 C 1.08 V
  (design review R11); with eight pairs in chain C and the word line ended at SE, -26.9 ps there
  (NR6). Cause: the sense amplifier slows more than the delay stages when hot, and more again once
  its bit lines stop moving at SE. Fix: nine pairs in chain C (87.7 ps there, NR7; 51.9 ps least at
  ff 85 C 1.32 V, NR8), and rows on the opening margin and on DOUT's glitch.
- **The read-energy ratio lost its reference.** Symptom: energy.ratio 0.967 at tt against 0.209
  in C9 (NE1: 2.53 pJ a read against 2.61 pJ with every column's loads on). Cause: the reference
  core of benches/energy.sp takes the same timing block, so its word line also ends at SE and its
  loads no longer fight a cell for the whole CLK-high half. Not fixed: the reference needs a word
  line held to the CLK fall (the stretch row read_energy gates nothing).
- **DOUT's glitch is a weak guard on the opening.** Check: the read bench at tt on scratch copies
  with chain C cut. At six pairs CAPT opened 114 ps before SAO settled and dout_glitch_pct was only
  1.04 % (0.37 % on the product); at three pairs (fault chain_c_short) the read 0 was lost, 102 %,
  and the run void (NG2, NG1). The figure measures DOUT's distance from its rail in a read of the
  value it holds, as it says, but only capt_open catches an opening that is early by less than
  about 100 ps.

## Write driver on the drawn cell's bit lines (design review R9, P4)

Runs WD0 to WD6 are `signoff sim` runs of the write bench (WD0 on commit 2f91fe4 at ss_cold, WD1 to
WD5 on the resized driver at ss_cold, sf_cold, fs_hot, tt and ff_hot, WD6 at ss_cold with the
output inverter too), WB2 to WB5 the same four corners on 2f91fe4. WQ1 to WQ3 are the read bench on
2f91fe4 at ss_cold, sf_cold and ff_hot, WR1 to WR3 the same on the resized driver, and WR4 to WR6 at
ff_hot, sf_cold and ss_cold with the output inverter too. WP1 is the write deck of WD0 at ss 85 C 1.08 V with the driver's nodes saved, WX1 to WX5
that deck with device widths changed in the extracted slice, and WS1 to WS3 the read deck of WR at
sf 85 C 1.08 V and ff 85 C 1.32 V with each read's opening margin printed (run folders not kept).

- **The write passed its bound on the drawn cell.** Symptom: write_flip 2.743 ns at ss 85 C 1.08 V
  against 2.7 (WD0; 2.639 ns before the drawn cell, C12). Cause: each bit line now carries about
  13 fF, and the data line still stood at 1.03 V when the word line rose. WDEN to WDB took 190 ps
  through the 0.15u inverse, WDB to GNL 300 ps through two 0.6u series PMOS, and GNL to DL 190 ps,
  so the bit line reached mid-rail 420 ps after the word line (WP1). Fix: the inverse 0.6u, the NOR
  stacks 1.2u and the pull-downs 2.0u. The data line is at 20 mV when the word line rises, and the
  write takes 2.508 ns there (WD1). Tried in WX1 to WX5: the inverse alone 2.679 ns, with the stacks
  2.568, with pull-downs of 1.5u 2.520. The slice grew from 60.72 to 62.32 um.
- **The taller slice slowed SAO's fall.** Symptom: capt_open 14.8 ps at ff 85 C 1.32 V against
  36.4 ps before (WR3, WQ3), and 44.4 against 89.5 ps at sf 85 C 1.08 V (WR2, WQ2). Cause: the
  output inverter (0.6u PMOS, 0.3u NMOS) tripped only once N1 passed about 0.9 V, where N1 rises
  slowly, so the 0.4 fF that the longer N1 and SAO wires added cost 45 ps (WS1). Fix: its NMOS
  0.6u, which trips lower: 134 ps at sf 85 C 1.08 V in WS2, and least margins of 69.8, 109.2 and
  149.7 ps at ff_hot, sf_cold and ss_cold (WR4 to WR6). N1 stays under 15 mV in a read 1, so the
  lower trip point does not glitch SAO.

## Bench economy and CI's time (design review R6)

- **CI's time.** Symptom: the first complete `.ci/run` took 5,448 s (review R6) and a later one
  4,680 s, against 3,600. Cause: the five function runs take 45 to 60 minutes each, and signoff
  hands out runs in the order of the rows, so the whole-macro benches of the later rows (avg,
  energy, pd_clk) start only when the 20-point benches have drained, and the four address and
  half-select runs came last. Fix: the address and half-select gates moved to `make gates`
  (recorded in notes/gates.txt); the short benches start from a reset that ends at the first CLK
  rise instead of one cycle later; avg runs 8 measured cycles instead of 32, energy reads four
  preset words instead of writing and reading eight, pd_clk settles six cycles and measures five;
  reltol 2e-4 (figures within 0.5 %, table in signoff/tomestore.toml). Run: the `.ci/run` of the
  README (C1).
- **The sense bench's read window ended too soon.** Symptom: in C1 the sense bench at ss 85 C
  1.08 V exited with "meas tran tcl when v(xcore.capt) ... fall=1 failed!". Cause: its core-only
  read ran to 5.5 ns, and with chains C to E longer and the slice drawn, CAPT falls later than
  that at the slowest point. Fix: the read runs to 8 ns. Run: sense at the ss process, 4 points
  (S7): 21.5 to 28.5 sigma, 23.2 at ss 85 C 1.08 V.
- **CI's time, second round.** Symptom: C1 took 4,532 s with the five function runs at 55 to 59
  minutes each. Cause: every whole-macro bench costs about 0.15 s of CPU a time point, spent in the
  compact models of about 2,700 devices, and the 20-point benches alone took about 270 core-minutes
  beside the function runs. Fix: the read bench makes two reads whose bits see all four histories
  (1 after 0, 0 after 1, 1 after 1, 0 after 0) instead of four reads, 110 ns instead of 150
  (t_read at tt -40 C 1.32 V 1.8181 against 1.8134 ns, the same drawn slice); the write bench
  writes 0101 over 1010 once, so both polarities come from one write, 90 ns instead of 130
  (t_write at tt -40 C 1.32 V 1.2792 against 1.2775 ns); the sense bench's offset sweep takes 4 mV
  steps instead of 1 mV, with each trip interpolated (sigma from the same sweeps of run S10 taken at
  every fourth point: 10.604 against 10.613, 11.040 against 11.035, 11.323 against 11.316, 11.925
  against 11.931 mV at the four tt points). Runs: read and write at tt (E5), sense at tt (S10).
- **CI's time, third round.** Symptom: after the second round the 20-point read and write benches
  still filled the three cores left beside the function runs. Cause: each simulates the whole
  array, though a read or write bench touches rows 0 and 15 alone. Fix: the read, write and model
  benches run the macro on a critical-path array (benches/array_cp.spice, written by
  benches/stimulus.py): rows 0 and 15 whole, and in rows 1 to 14 each cell's two access devices,
  their inner terminals on the rails of the cell's power-up value, so every bit line keeps its
  leakage, junction and wire load. The stimulus generator refuses a bench word outside the whole
  rows. Whole against critical-path array at tt (5 points, same machine load): read 2.966161
  against 2.966161 ns at 85 C 1.08 V, read_access_typ 2.336196 both, capture hold 282.94 both,
  latch setup 339.285 against 339.287 ps, DOUT at the latch's closing 0.2444 % both, bit-line
  excursion 160.1707 against 160.1709 mV, in 406 against 222 s of wall time; write 2.055825 ns
  both (least 1.2793 against 1.2791 ns), in 226 against 150 s; the model bench's read error 0.464 %
  both, model_read's transistor read 2.23861 and 2.336 ns both. Runs: CP1.
  The complete `.ci/run` then took 3,891 s against 4,532 s in C1, still over the hour: the
  function runs end 53 minutes in and the planted faults add 9 minutes after every row (run C2,
  notes/attempts/ci_time.md).

- **CI's time, fourth round.** Symptom: C2 to C4 took 3,891 to 4,177 s, the five function runs
  50 to 57 minutes each. Cause: 91 % of a whole-macro run is the compact models' load, once a
  Newton iteration, and gear integration at reltol 2e-4 rejects about a fifth of its time points
  on the truncation error (T2). Fix: the function deck alone takes trapezoidal integration at the
  same reltol, a quarter fewer iterations in its first 250 ns at tt (T2); its read delays come
  0.5 % slower than gear's at tt (T1), and its wake-up times moved by 0.02 to 0.05 ns. Run: C5,
  2,772 s, the function runs 29.7 to 31.0 minutes (notes/attempts/ci_time.md).

- **Sense margin lower after the slice's leakage and track changes.** Symptom: sense_margin's least
  figure fell from 21.5 sigma in C1 to 19.1 in C2, at ss -40 C 1.08 V. Cause: the bit-line
  differential at SE fell from 218.6 to 195.8 mV there while the offset sigma stayed at 10.15 and
  10.25 mV; the drop came with commit d7c421f, which moved the bit-line tracks beside the middle
  track and the slice's loads to L 0.18 (the two were not run apart). Fix: none; the row's bound is
  5 sigma. Runs: sense at ss_cold on commits 24582fb and d7c421f (S11).

- **Looser integration for the function run stopped it.** Symptom: with reltol 1e-3 the function run
  at tt stopped at 1.524 us with "Timestep too small" at the CLK pin driver's inner node, and with
  reltol 5e-4 and steps up to 2 ns it stopped the same way at sf_cold at 1.104 us, on a CLK rise.
  Tried again with reltol 5e-4 alone, it stopped at sf_cold at 624.3 ns (node xdrv_clk.net1, the CLK
  pin buffer's inner node) after 823 s (P3), and reltol 2e-4 with trtol 14 and steps up to 2 ns
  stopped there at 79.94 ns, on a CLK rise, after 93 s (P4). At tt, reltol 5e-4 alone ran to the end
  with 192 bits and a wake of 42.417 against 42.397 ns, in 2,469 against 3,377 s of CPU. Cause: not
  found; the step collapses on or a few nanoseconds after a CLK rise once the tolerance is loose.
  Fix: none kept; every whole-macro bench stays at reltol 2e-4 and its own time step. The pd and
  pd_split benches alone take steps up to 2 ns in their settled window (0.72035 against 0.71983 uA
  at ff_hot, 117 against 142 s of CPU; pd_current's only corner). Runs: the function deck of commit
  d7c421f at tt and at four corners, run by hand and by `signoff sim` (P1), the pd deck at ff_hot
  (P2), and the function deck of commit 1fef865 at sf_cold (P3, P4).
- **The replica bank's function run queued behind the main bank's rows.** Symptom: with the replica
  bank's rows in signoff/tomestore.toml, its function run would have started only once every run of
  the locked rows had been handed out, about 40 minutes in, and ended near 80 minutes. Cause: signoff
  hands out runs in the order of the rows, and the locked file's rows come first. Fix: the replica
  bank's rows in signoff/tomestore_rb.toml, which `make test` runs beside the main bank's; CI then
  took 4,319 s (C12), every function run slowed to 49.6 to 53.9 minutes by eleven runs sharing eight
  cores (notes/attempts/ci_time.md, attempt 5).

## Replica bank (architecture 9, design review P1 to P3)

Runs RB* are `signoff sim` runs of this section's benches on the replica bank's circuits; RBX are
scratch block decks of the replica column, its trip latch and tm_sense under an ideal WLEN, with a
one-cell copy of the column standing in for a real read (not committed).

- **The trip latch added its own delay to every read's differential.** Symptom: at tt the replica
  bank read in 2.724 ns against the main bank's 2.448 ns at the same point, with 548 to 611 mV on
  the data lines at SE (RB3, RB5). Cause: RBL's crossing to TRIP took 221 ps through a balanced
  trip inverter on RBL's slow ramp, an AOI with a 0.84u stack and a NOR3 of three series PMOS, and
  TRIP to SE another 208 ps through tm_sense's NAND3 and 4x buffer into 55 fF; a read's data line
  falls about 1.3 mV a picosecond at tt, so that path alone put about 550 mV on the data lines
  (RBX1). Fix: the trip stage's PMOS is four times its NMOS (threshold above VDD/2), the AOI's stack
  is doubled, and the latch's clear (PRE or PARK) is formed off the read's path, so TRIP rises
  through two series PMOS of 3.36u: RBL to TRIP 154 ps in RBX2, and in RB4 the read took 2.658 ns
  with 455 to 513 mV at SE. tm_sense's 208 ps stays, since it is shared with the main bank.
- **The replica's differential is set mostly by gate delay.** Symptom: with k = 4 the data lines
  had moved only 39 to 64 mV when RBL crossed the trip threshold, against 320 to 483 mV at SE over
  the 20 points (RBX3); with k = 2, 133 to 216 mV against 438 to 682 mV. Cause: RBL's crossing to
  SE (trip latch, NAND3, 4x buffer) takes 230 to 550 ps, and the differential grows with the cell
  current all that time. Fix: none inside this part, since the SE gate and its buffer are tm_sense's.
  The differential at SE then tracks the corners about as chain B does (k = 4: 1.51 to 1 from the
  lowest to the highest point, RBX3), and k is chosen on read time and margin (README).
- **signoff refused timing_rb as a listed cell.** Symptom: "the schematic of timing_rb has no
  .subckt tm_front" (first attempt of RB1). Cause: a listed cell's file must hold every subcircuit it
  uses, and tm_front and tm_sense are timing.spice's. Fix: timing_rb is not listed; sram_core_rb
  includes it beside timing.spice, as the decks include array.spice.
- **A generated measure that read a variable name.** Symptom: every differential-at-SE measure of
  read_rb failed with "b.dl: no such variable" (RB1, RB2). Cause: in `$b.dl` ngspice reads b.dl as
  the variable's name. Fix: benches/stimulus.py writes the four slices' lines out.
- **The sense_rb bench's read crashed ngspice.** Symptom: ngspice ended with signal 11 and an empty
  log (RBS1). Cause: the replica core's copy of sense_path.sp was written to the run folder as
  sense_path_rb.sp, the name that sense.part_a gives its own deck, so the deck included itself.
  Fix: the copy is sense_path_rb.inc.
- **The sense_rb bench took 4.9 minutes a point.** Symptom: RBS2 at tt took 293 s, of it about 210 s
  in the spread deck (60 copies, 8 ns). Fix: 40 copies and a window that ends 1.6 ns after RWL
  rises (SE rises 0.48 to 0.81 ns after it): about 2.8 minutes a point in RBS20, of which sense.py's
  own read and offset decks take about 1.7, so the bench stays above the 1.5 minutes aimed at.

## The macro on its drawn bit cell and row decoder (issue 12)

Runs: `signoff sim signoff/tomestore.toml BENCH --corner ss_cold -j 4` on the extracted slice,
bit cell and (R4, S4 onward) row decoder, against C12's figures on the schematic cell and decoder
with the estimated array loads.

- **write_flip over its limit on the drawn cell.** Symptom: the later of Q and QB crossed at
  2.743 ns at ss 85 C 1.08 V, over the row's 2.7 ns (run W3; 2.639 ns in C12). Cause: each bit
  line is 13.1 fF in the extraction (row cp_lines) against about 9 fF before, the access device's
  bit-line junction is three times the schematic's estimate, and Q crossed 1.03 ns after the word
  line rose. Fix: see the write-path entry below.
- **Sense margin and the latch's opening shrink with the drawn decoder.** Symptom: at ss -40 C
  1.08 V the differential at SE fell from 86.2 to 65.8 mV, the margin from 8.40 to 6.42 sigma
  (S4), and CAPT opened 16.5 ps after SAO settled against 48.5 ps least in C12 (R4); read access
  rose from 4.04 to 4.08 ns at ss 85 C 1.08 V. At sf -40 C 1.08 V the margin stayed 8.40 sigma
  and the opening 30.7 ps (RS5). Cause: the drawn decoder's WLEN to word line 15 is 0.450 ns at
  ss_cold against 0.378 ns for its schematic (signoff/rowdec.toml, runs S6 and B8), and the
  heavier bit lines move more slowly, while chain B's SE is unchanged.
- **A cell that the critical-path array could not copy.** Symptom: benches/stimulus.py stopped,
  since spice/array.spice no longer holds CWL and CBL. Cause: the line loads now live in the
  drawn cell's extraction. Fix: the critical-path array keeps, for each cell of rows 1 to 14,
  the extracted devices and capacitors that touch its lines (bitcell_lines), and the row cp_lines
  holds its BL0, BLB0 and WL7 capacitance to the whole array's: 13.065, 13.204 and 18.231 fF in
  both (run CPL1, tt).
- **RWL ahead of the drawn word line.** Symptom: row rwl_lag_rb at -29.7 to -52.9 ps at ss_cold
  (run RWL1): the replica word line rose before word line 15. Cause: the replica's driver path
  (rowdec_replica) is still a schematic with RWL's wire at the old 9.6 fF estimate, while the drawn
  decoder's row 15 carries its extracted wire (PHB3 4.7 fF, PH3 20.6 fF, WLB15 4.2 fF, WL15 2.9
  fF in the decoder) and a drawn row's word line 12.7 fF in the cells. Fix: rowdec_replica takes
  those loads as estimates (PHR one row pitch more, 22.0 fF; RWL 15.6 fF): 42.4 to 89.5 ps over
  the 20 points (RWL2, RWL3). The planted fault rwl_from_wlen still fails the row, -145 to -232
  ps at tt (RWLF1).
- **The sense margin after the write driver and the drawn decoder.** At ss -40 C 1.08 V the
  differential at SE is 64.5 mV and the margin 6.70 sigma (RS6, against 8.40 sigma in C12), read
  access 3.81 ns there, and CAPT opens 96.0 ps after SAO settles (46.6 ps at ff 85 C 1.32 V, R6F).
  Chain B was kept at three pairs: the margin holds its 5 sigma with a third to spare, and a
  fourth pair would cost about 0.1 ns of read access and a longer word line in every read.
- **WLEN ahead of the drawn low predecoder (run C13).** Symptom: row decode found one wrong sample
  of 2,580 at ss_cold, and the timed model read 8 bits wrong at ss_cold, sf_cold and fs_hot, so
  model_read had no figure. Cause: in the drawn decoder A_Q to PL0 took 0.55 ns at tt against 0.19
  ns for the schematic (model_rowdec.sp's t_aq_decode): the complement inverters (0.3/0.6) drive 16
  fF of extracted wire on A2B to A5B, and the PL inverters (0.6/1.2) 28 fF on each PL line, where
  the schematic had assumed about 3 fF. The model's decode lead fell to 7.7 ps at tt and -4.3 ps at
  ss_cold. Fix: complements 0.6/1.2 and PL inverters 1.2/2.4, in spice/rowdec.spice and
  layout/rowdec.py (the decoder keeps its 18.60 x 74.38 um): t_aq_decode 0.34 to 0.56 ns and the
  lead 145 to 247 ps (MOD7); decode 0 wrong at the five corners (DEC7); rowdec and bank SIGNOFF
  PASS (RD7, BK7).
- **The model's slice deck short of differential (run C13, MOD7).** Symptom: with the decoder
  fixed, the model still read 8 bits wrong at ss_cold and sf_cold: its slice deck gave 33 mV at SE
  against its 60 mV floor. Cause: the drawn word line rises more slowly, and a read's word line
  ends one chain-B pair before SE, so with three pairs it was cut before it reached VDD; the
  transistors' sense bench gave 64.5 mV (6.70 sigma, RS6). Fix: chain B five pairs, the word line
  ending at its fourth: 248.9 mV at SE and 25.9 sigma at ss -40 C 1.08 V, read access 4.36 ns at
  ss 85 C 1.08 V, capt_open 313 ps least at ss_cold (RS9); model_read 0.44 and 0.49 % at ss_cold
  and sf_cold (MOD9).
- **The replica bank's average current over 150 uA (run C13).** Symptom: 153.5 uA at tt against
  141.9 in C12. Cause: the drawn cell's heavier bit lines and the write driver move more charge in
  every access, and the replica bank's SE comes 0.2 to 0.5 ns after the main bank's, so its word
  line is on longer. Fix, after three attempts that missed (notes/attempts/avg_current_rb.md): the
  replica word line in reads only, RD taking a real row's address input in rowdec_replica's NAND3,
  since in a write its predecoder line, RWL, RBL and the dummy data line swung for nothing: 148.47
  uA at tt (run AA4), with read_access_rb 4.749 ns at ss 85 C 1.08 V (RRA), sense_margin_rb 35.7
  sigma least at sf_cold (SRA) and pd_current_rb 0.824 uA at ff_hot (PRA) as before. A write's word line ended after the flip (attempt 3) had cost 3 uA more:
  the bit lines reach VSS within 0.6 ns of the word line at tt, so it saved no swing.
- **CI over its 7,200 s on a slower machine (C16 and the landing's CI).** Symptom: C16 took 7,755 s
  and the landing's own CI was stopped at 7,200 s; the same decks as C15 ran half as long again.
  Cause: the machine. The function deck's first 250 ns at tt took 424 s of one core on this
  machine (TS3) against 211 s when attempt 6 measured it (FX-A), alone or beside three other runs
  alike, so CI's 918 core-minutes could not end in 7,200 s on 8 cores. Fix: trapezoidal integration
  in every bench of the two banks' configurations (it had been the function deck's alone since C5)
  and transient steps allowed up to 2 ns between edges where a deck's print step had capped them
  (0.2 or 0.4 ns), 100 ps in the sense benches' 8 ns read (20 ps before). The read bench at tt took
  149 s against 219 s and read 2.7813 against 2.7600 ns (TS1: gear with the 2 ns cap alone 202 s
  and 2.7628 ns); the sense benches' read 32.5 against 39.5 s with the differential at SE within
  0.02 % (TS2), and the replica spread deck, whose 10 ps print step stays, 115 against 127 s with
  SE's sigma 8.054 against 8.041 ps (50 ps steps there gave 8.61 ps, so they were not taken). The
  function deck's first 250 ns took 403 against 424 s (TS3); reltol 1e-3 there (315 s), which had
  stopped the function run in P1, was not taken. At tt's four points and tt itself the read
  bench's figures moved by at most 1.2 % (read access at -40 C 1.08 V 3.3447 against 3.3039 ns in
  C16) and capt_open by 21 ps (180.3 against 159.0 ps at 85 C 1.32 V), the sense margin by 1.2
  sigma (29.49 against 28.31 at -40 C 1.08 V) (TS4). Runs: TS1 to TS3 by hand on the run folders of
  C16, TS4 by `signoff sim`, then C17.
- **RST_N released at a CLK fall (design review R17).** Symptom (the review's own deck, held out
  of the project): "timestep too small" at ff_hot 450 ps after RST_N rose at a CLK fall, under gear
  integration at reltol 2e-4, the circuit quiet. Bench: benches/mode.sp, the whole macro with RST_N
  low from the start and released on the CLK fall at 50 ns, then a write of 0101 over 1010 into
  word 63 and reads of words 63 and 0 (row mode_release, at least 8 bits right). Under gear it ran
  through at ff_hot with 8 bits right (MR1, 5.6 minutes), so it does not reproduce the review's
  stop; under the configuration's trapezoidal integration it ran through with 8 bits right at the
  five corners (MR2, 4.4 minutes at ff_hot). The cause of the review's stop was not found.
- **The read bench stopped at ss_cold -40 C 1.08 V under trapezoidal integration (run C18).**
  Symptom: "timestep too small" at 39.94 ns, at the CLK pin driver's inner node (xdrv_clk.net1),
  as the CLK source's edge began after a quiet stretch of 2 ns steps; the other 20 read runs and
  every other bench ran through (C17's folders show the same stop). Cause: not found; it is the
  stop that looser integration gave the function run at a CLK rise before (P1 to P4). Fix: the
  read deck alone takes gear integration and its 0.2 ns print step again, as in C15 and C16. Run:
  RF1, `signoff sim` of read at the 20 points and tt.
- **Figures that moved the wrong way under trapezoidal integration (run C18 against C15).** With
  the circuits unchanged, C18 gave: avg_current 139.05 against 138.63 uA, pd_current 0.765 against
  0.758 uA, pd_mismatch 0.811 against 0.802 uA (0.85 bound), pd_clk 4.09 against 4.06 uA,
  model_read's error 0.82 against 0.55 % (sf_cold), avg_current_rb 148.67 against 148.47 uA (150
  bound) and pd_current_rb 0.830 against 0.824 uA; write_time's worst 2.510 against 2.516 ns and
  sense_margin's least 25.5 against 25.2 sigma moved the other way. Cause: the integration method
  alone (the settled currents integrate the same charge with a different truncation error). Fix:
  none; every row holds, and the README's tables keep C15's figures, which name their run.
