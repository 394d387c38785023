===========================
tomestore: design review
===========================

1. Scope
========

The plan of the macro was reviewed once before any circuit, and the first landed macro was
reviewed again as netlists and waveforms. The signed-off macro and the plan of the replica bank
were reviewed in a third round. Each finding below is a failing case that was shown, not
suspected. Each row gives the case, its severity, the fix in the circuit or the bench (or the
reason for none), and the run that covers it with the figure that run gave.

Severity is graded as follows. *High* is a wrong read or write, a lost bit or a missed limit of
the specification. *Medium* is a limit met without the margin of the plan, or a check that could
not see a fault. *Low* is a cost in power, area or run time within the limits.

Runs are named as in the README. C1 is the complete ``.ci/run`` of commit 925a6e0 from a clean
clone; S6 and S7 are ``signoff sim`` runs of the read and sense benches on the same circuits; G1 is
``make gates``; F1 is ``signoff sim`` of the bench flow (the routed controller) on commit 81ae388,
and W0 the read bench at tt on commit 24582fb. C2 is the complete ``.ci/run`` of commit a825c56 from
a clean clone, and C3 and C4 those of commits eaa5cdb and 1a7ab3f (every figure equal to C2's, 4,177
and 4,118 s). C5 is that of commit a2af942, whose function deck takes trapezoidal integration (2,772
s; every figure equal to C2's but the wake-up times, 0.02 to 0.05 ns later), and C7 that of commit
68780f8 (3,407 s, the same figures). R1 and K1 to K3 are ``signoff sim`` runs with the routed
controller in the macro, and P1 to P4 runs of the flow alone (README, notes/failures.md); C9 is the complete ``.ci/run``
of commit 7e45acf, which puts the routed controller in every whole-macro bench (3,131 s).
C12 is the complete ``.ci/run`` of commit 89482ec, with the write, word-line and latch
repairs of section 5 and the replica bank of section 6. The N runs are ``signoff sim`` runs of the
main bank's repairs on the way to it, the RB runs those of the replica bank, the Q runs those of
the controller's flow, AS1 is ``make avg-split`` (AS2 the same on the drawn blocks of C14) and FR1 ``make func-rb-corners`` on the same
circuits (FR2 and G3 the same and ``make gates`` on the circuits of C15) (README, notes/failures.md).
C13, C14 and C15 are the complete ``.ci/run`` of commits a3e857b, b7e8b5e and 39bb678, in which
every bench takes the drawn bit cell, row decoder and slice; the W, R, S, CPL and RWL runs are ``signoff sim`` runs on
the way to them (README, notes/failures.md). Z1 and Z2 are runs of the controller's bench on the
timed model before and after its reset repair (README). C16 is the complete ``.ci/run`` of commit
b7983ed, which failed on time (7,755 s); C17, that of commit b82450b, was stopped by hand at 85
minutes; C18 is that of commit 057f198. TS1 to TS5 are runs of the read, sense and function decks
under the simulator options before and after b82450b, and MR1 and MR2 runs of bench mode (README,
notes/failures.md).
Reports and run folders are under ``build/`` and are not committed.

2. Findings on the plan
=======================

The reviewers of the plan worked ordinary operation (O), limits, errors and mode changes (M) and
the budgets (B). The table lists their findings.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - id
     - failing case
     - severity
     - fix
     - run and figure
   * - O1, M3
     - SE fell with CAPT, so a read-0 SAO floated up before the latch closed.
     - high
     - CAPT closes inside SE; SE falls from CAPT's closing edge through chain E (three pairs). MIR
       and OUT are pulled high while SE is low. The latch input is C2MOS with no keeper while
       transparent.
     - Row capt_hold (at least 150 ps, 20 points): 241.6 ps least (C1).
   * - O2
     - A single mirror stage left a read 0 near VDD/2, at the latch's trip point.
     - high
     - A restoring stage (half-mirror PMOS against a five-device sink, then an inverter) between
       the mirror and SAO.
     - Row sao_low (at most 10 % of VDD, 20 points): 0.16 % at most (C1).
   * - O3
     - The function sequence scores 192 with a decoder that ignores an address bit or with
       half-select upsets.
     - high
     - Two gates of the project's own: decode (one-hot word lines and column selects) and the
       address and half-select benches.
     - Row decode (every corner): 0 wrong samples of 2,580 at every corner (C1). address_lo, address_hi, halfsel_lo and
       halfsel_hi run outside CI by ``make gates``: 0 bits wrong of 128, 140, 96 and 96 (G1; the
       same on the drawn blocks, G3).
   * - O4
     - The WLEN chain started at the CLK pin, behind the controller's clock tree, so the word line
       could fire on the old address.
     - high
     - Chain A starts at CKO, made by the same kind of clock gate as the flops' clocks; since RC1,
       CKO's gate is a leaf of the access flops' own tree.
     - Rows wlen_lead_read and wlen_lead_write (at least 150 ps, 20 points): 233.6 and 234.6 ps least (C1).
       On the routed controller, the read bench at tt: 492.4 ps (F1), against 333.4 ps with the
       synthesised netlist (W0). With the routed controller in every bench (RC1, RC2): 265.4 and
       260.1 ps least (C9).
   * - M1
     - In power-down the controller's flops kept taking the 50 MHz clock (about 23 uA).
     - medium
     - Every flop but the PD and state flops sits behind a clock gate enabled by RDY or an
       accepted access; since RC1, behind one gate enabled by RDY, with the bus flops as enable
       flops loaded on an accepted access.
     - Row pd_clk (core and controller, CLK running, at most 10 uA): 6.39 uA (core 0.75, controller 5.64) (C1),
       on the synthesised netlist. On the routed one, 4.13 uA (core 0.70, controller 3.43) (RC1, C9).
   * - M2
     - RST_N falling during an access parked the bit lines under a live word line.
     - high
     - PARKW = park latch and not WLD; reset clears ACC at once.
     - address_hi: RST_N falls 1 ns into a write of row 9, and the row's other three words read
       back right: 0 bits wrong of 128, 140, 96 and 96 (G1).
   * - M4
     - A reset synchroniser delayed RDY by two edges.
     - high
     - RST_N resets the state flops and the output latches directly.
     - Rows function_tt and function: RDY checked at every edge, no protocol error, 192 bits at every corner
       (C1).
   * - M5
     - A NAND2 core clock gate made runt clocks and held the core in precharge in power-down.
     - high
     - CLKI = CKO or PARK; every precharge device is gated by PRE.
     - Row pd_current (at most 1 uA, ff_hot): 0.752 uA (C1); wake read in function.
   * - B1
     - Beta 2 with a minimum access device left no read-SNM margin at fs_hot.
     - medium
     - First round: beta 2.9. This round returned to beta 2.0 (pull-down 0.36/0.13, access
       0.18/0.13) for power-down leakage (R1), and the read SNM was measured again.
     - Row read_snm (200 samples, 1.08 V): 103.6 mV worst (ff_hot) (C1), against 60 mV and the plan's
       75 mV target.
   * - B2
     - The whole-macro transients could push CI past its time limit.
     - medium
     - The wake figure comes from the func run; one run a corner; the sense offsets from one DC
       sweep a point; saved nodes only.
     - See R6.
   * - B3
     - The controller's share of the average current was underestimated.
     - low
     - Enable flops behind clock gates.
     - Row avg_current (at most 150 uA): 127.3 uA, controller 29.1 (C1).

3. Findings on the first landing
================================

The landed macro was read as netlists and waveforms, and the power-down bench was run with the
kit's mismatch sections. The table lists the findings and what this round did about each.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - id
     - failing case
     - severity
     - fix
     - run and figure
   * - R1
     - Power-down current at ff_hot was 0.927 uA nominal and up to 0.996 uA with the kit's
       mismatch sections, under 1 % from the limit.
     - medium
     - A bench with each block on its own supply (benches/pd_split.sp) showed the 256 cells at
       516 of 945 nA. The cell was resized (pull-down 0.36/0.13, access 0.18/0.13, pull-up
       0.15/0.34), and the off PMOS of the output latch, of the timing block's 4x buffers and
       of the slice's PDYCP loads moved to L 0.18. A source-biased array was tried and not
       adopted (notes/failures.md).
     - pd_current: 0.720 uA (C2), budget 0.75 uA. Row pd_mismatch (three draws, at most
       0.85 uA): 0.774 uA (C2).
   * - R2
     - The restoring stage's N1 undershot to -0.395 V when SE fell.
     - medium
     - Only the bottom sink device switches with SE; the upper four sit at VDD. Holders up to
       2 um on SEB left N1 at -0.32 to -0.41 V and were not kept. On the drawn slice XL and Y
       kicked the floating bit lines above VDD (206.2 mV in C1): the bit-line tracks now close up
       on the column's quiet middle track, and XL and Y move off them (0.26 to 0.36 um).
     - Row rail_excursion (at most 200 mV, 20 points): 164.8 mV worst (C2). N1 stays within
       41 mV of VSS (C1).
   * - R3
     - Four points stopped with "timestep too small", so read_access, write_time and sense_margin
       had no figure there.
     - high
     - The cause was the bit cells that no .ic set, which sat at their metastable point and
       tipped later. Every whole-macro bench now sets the whole array by .ic, and the sense and pd
       benches reset the output latches. Full pivoting, the earlier remedy, broke the operating
       point at -40 C and was dropped.
     - Every point of every row gives a figure: read_access 3.68 ns worst, write_time
       2.62 ns worst, sense_margin 19.1 sigma worst, all at their 20 points (C2). In C1 the
       sense point at ss, 85 C, 1.08 V ended its window before CAPT fell; the window was
       lengthened (S7).
   * - R4
     - The benches drove the pins from ideal PWL sources.
     - medium
     - Every input of every bench is driven through a kit buffer (sg13g2_buf_1, sg13g2_buf_4 for
       the decoder enables) from its source, on a supply of its own.
     - The benches' decks and benches/stimulus.py.
   * - R5
     - The write row was nominal only.
     - medium
     - A write-margin bench: 200 cells with their own mismatch on shared lines, the low bit line
       ramped down slowly. Bound 220 mV: twice the level at which the write driver holds a
       written-low bit line at sf_cold (bench wdrive).
     - Row write_margin (sf_cold, ss_cold, two draws of 200 cells): 254.7 mV least (C2).
   * - R6
     - ``.ci/run`` took 5,448 s against 3,600.
     - medium
     - Address and half-select gates moved to ``make gates``; shorter resets and windows in the
       short benches; reltol 2e-4 (figures within 0.5 %). Then two reads in the read bench and
       one write in the write bench that still give every bit history and both polarities, and
       4 mV steps in the sense bench's offset sweep (figures within 0.5 %, notes/failures.md).
       The read, write and model benches then run on a critical-path array, rows 0 and 15 whole
       and the access devices of the others (the same figures to four digits, in half to two
       thirds of the time, runs CP1). Looser tolerances for the function run stopped it near a
       CLK rise and were not kept. The function deck alone then takes trapezoidal integration at
       the same reltol, about a quarter fewer iterations (runs T1, T2).
     - C2 took 3,891 s with the timed model, the controller's bench and flow and four planted
       faults added, each function run 50 to 53 minutes of one core. C5 took 2,772 s, its
       function runs 29.7 to 31.0 minutes; C7, on the same decks, 3,407 s; C9, with the routed
       controller, 3,131 s, its function runs 35.9 to 37.3 minutes.
   * - R7
     - The output latch opened before the restoring stage resolved a read 0, so a 0 after a 0
       glitched DOUT to 39 % of VDD.
     - high
     - Chain C seven pairs and chain D three: the latch opens after SAO settles on the drawn slice.
       A read at tt lost its 0 outright on the drawn slice with the six pairs fitted to the
       schematic.
     - Rows latch_setup (at least 100 ps) and dout_close (at most 10 % of VDD), 20 points:
       275.7 ps least and 0.29 % at most (C2).
   * - R8
     - The read bench could not see R7.
     - medium
     - The read bench reads a 1 after a 0, a 1 after a 1, a 0 after a 1 and a 0 after a 0 (two
       reads whose bits take every history), and prints the setup, DOUT's level when the latch
       closes, and DOUT's largest glitch. A planted fault (chain C cut to three pairs) fails the
       timed model's latch setup.
     - The rows of R7 (C2).

4. Findings on the routed controller
====================================

The macro was run with the controller's routed netlist, its clock tree and the router's wire
capacitance in place of the synthesised netlist. The table lists the findings and their fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - id
     - failing case
     - severity
     - fix
     - run and figure
   * - RC1
     - The clock tree that the stock flow built from the CLK pin (root, leaf and latency-balancing
       delay buffers, dummy loads) switched while parked: pd_clk 24.41 uA at ff_hot against 10.
     - high
     - One clock gate, open while RDY is high, clocks the access flops (enable flops) and CKO's
       gate; the tree is built on its output alone, so CLK reaches two state flops and one gate,
       and CKO stops while parked and waking. The core's first precharge after a wake starts at
       PARK's fall. The fault timing_clki_park moves to the pd bench, which drives CKO.
     - Row pd_clk: 4.13 uA, core 0.70 and controller 3.43 (C9). Before: 24.41 uA (R1); with latency insertion and dummy loads
       off, 12.06 uA (P1); with the new gate and a tree on CLK too, 8.56 uA (P3).
   * - RC2
     - With that controller CKO reached the core about 200 ps later against A_Q, and the write at
       ss_cold 85 C 1.08 V took 3.095 ns against 3.0.
     - high
     - Chain A two pairs shorter (four to two).
     - Rows write_time and wlen_lead_write, 20 points: 2.815 ns worst (ss_cold 85 C 1.08 V) and
       260.1 ps least (C9); read_access 3.854 ns worst. With three pairs 2.956 ns and
       320 ps (K2).

5. Findings on the signed-off macro
===================================

The signed-off macro was read again as netlists and waveforms, with the write, read, avg, pd and
pd_clk benches rerun at their worst points and the average current split by block. The table lists
the findings and their fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - id
     - failing case
     - severity
     - fix
     - run and figure
   * - R9
     - The write bench timed the first node to move on a write 0. At ss 85 C 1.08 V QB, which
       completes the flip, crossed mid-rail 2.922 ns after CLK, 78 ps from the limit, while the
       row printed 2.815 ns. WDEN came 1.78 ns after CLK and the data line reached mid-rail 0.60 ns
       later.
     - medium
     - The bench times the later of Q and QB in both polarities. WDEN no longer waits for WLEN: it
       is one delay pair after the core clock, gated by ACC and WE_Q, on its own copy of chain A's
       first pair, so the data line sits at its rail when the column switch and the word line
       open. A row holds WDEN 150 ps or more behind the last of WE_Q and the DIN_Q bits.
     - Row write_flip (at most 2.7 ns, 20 points): 2.639 ns worst (ss 85 C 1.08 V), 1.069 ns best (C12). Row wden_lead_write
       (at least 150 ps): 197.8 ps least (ff -40 C 1.32 V) (C12).
   * - R10
     - The average current at tt rose from 83.6 to 133.9 uA. The word line stayed on for the whole
       CLK-high half, so one bit line of every column went to VSS in every access, and SE stayed
       on 1.41 ns a read.
     - low
     - A read's word line ends about as SE rises (a stop latch set from chain B's second pair
       and cleared with chain A), and chains B to E start from a copy of WLEN that rises in reads
       only. Ended at the output latch's close it saved nothing, since a cell takes its bit line to
       VSS within about 1 ns at tt. The controller's flow puts no buffer on its inputs. Bench
       avg_split gives the current block by block.
     - Row avg_budget (at most 110 uA, tt): 138.6 uA on the drawn blocks (C15; controller 36.3,
       slices 57.0, timing 28.9 uA in AS2), 128.8 uA in C12 (AS1), not met after three recorded
       attempts and listed in signoff/pending. The stretch row
       read_energy reads 0.966, missed (0.209 in C9) (C12): the reference core with every load on now also
       ends its word line early, so its loads fight a cell for about 1 ns instead of 9 ns.
   * - R11
     - The output latch opened before SAO settled at 8 of the 20 read points (-34.7 ps at sf 85 C
       1.08 V), and no row guarded the opening.
     - medium
     - Chain C nine pairs (from seven). Rows on the opening margin and on DOUT's glitch in a read
       of the value it already holds.
     - Row capt_open (at least 0 ps, 20 points): 48.5 ps least (ff 85 C 1.32 V); -34.7 ps before (C12). Row dout_glitch (at most
       10 % of VDD): 0.40 % at most (C12). read_access 4.037 ns worst (C12).
   * - M6
     - RST_N low from time zero left the model's DOUT and RDY unknown.
     - medium
     - Latches and flops take RST_N's level at time zero. Three power-up resets are benched.
     - Rows ctrl_icarus and ctrl_verilator: 0 and 0 (Z2), 211 and 212 before (Z1).
   * - D1
     - Documents claimed more than the runs show (current pattern, power-down, model defaults, wire
       loads).
     - medium
     - They name the avg bench's pattern, the core alone under 1 uA, the defaults' run (C9) and no
       wire on undrawn blocks.
     - Figures unchanged (C15).
   * - R17
     - A deck releasing RST_N at a CLK fall stopped with "timestep too small" at ff_hot under gear
       integration at reltol 2e-4 (the review's deck, held out of the project).
     - medium
     - Both banks' benches take trapezoidal integration at reltol 2e-4 and steps up to 2 ns
       between edges, and the datasheet states the options; the read deck alone keeps gear and
       its 0.2 ns step, since under the others it stopped at ss_cold -40 C 1.08 V (C18, RF1). Bench mode releases RST_N at a CLK
       fall, then writes and reads. It also ran through under gear at ff_hot (MR1), so it does not
       reproduce the review's stop, whose cause was not found.
     - Row mode_release (at least 8 bits, five corners): 8 bits at each (C18, MR2). The function run at ss_cold
       took 70.5 minutes of one core in C18 (53.8 alone in TS5).
   * - Q3
     - CI took 7,755 s in C16 and failed; the machine ran the same decks half as long again as in
       C15.
     - high
     - Trapezoidal integration and 2 ns steps (above). The replica bank's read and sense rows at
       the 20 points run by ``make replica`` outside CI (signoff/pending, replica_points_ci).
     - C18: 5,451 s (635 core-minutes), failing one read run (above); the read deck then went back
       to gear (RF1). The plan's 90 minutes are not yet shown with every row passing.

6. Findings on the later-work plan
==================================

The plan of the replica bank (a 16-row bank whose sense enable comes from a replica bit line) was
reviewed before it was built. The table lists the findings and what the built bank does about each.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - id
     - failing case
     - severity
     - fix
     - run and figure
   * - P1
     - A replica column with the array's bit line alone (about 9 fF) would trip while a read's data
       line had moved about 41 mV at 1.08 V, 3.5 sigma. A replica word line taken from WLEN would
       rise before the real ones.
     - high
     - The replica column carries the array's and the slice's bit-line wire and a copy of one slice
       column (loads, park pair, a transmission gate held on, a dummy data line with the extracted
       DL's capacitance and its devices). RWL comes from a copy of a real row's path past row 15,
       loaded as a word line, with RD on a real row's address input, so it fires in reads only.
       Four cells on RWL. A planted fault takes RWL from WLEN.
     - Row sense_margin_rb (20 points, the replica's own spread in its sigma): 31.7 sigma worst (fs -40 C 1.08 V), the replica adding 4.3 to 9.2 mV to the amplifier's 9.8 to 13.4 mV of sigma
       (C12). Row rwl_lag_rb (RWL after word line 15): 4.19 ps least (C12). Fault rwl_from_wlen
       caught (C12).
   * - P2
     - SE = RD and RBL low would stay on until the precharge restored RBL (about 100 uA more at
       tt), and ending it with T4 would make a loop.
     - high
     - A trip latch, set by RD and RBL below the trip stage's threshold, cleared by PRE and PARK.
       SE = TRIP and not T4 in the main bank's sense timing. The trip also ends the read's word
       line and RWL.
     - Row avg_current_rb (tt): 148.5 uA with RWL in reads only, against 138.6 for the main bank
       (C15); 153.9 uA in C14 and 141.9 in C12. Latch rows of the replica bank at 20 points:
       latch_setup_rb 404.0 ps, capt_hold_rb 243.0 ps least, dout_close_rb 0.29 % and dout_glitch_rb 0.39 % at most (C12).
   * - P3
     - Five more function runs of about 37 minutes would take CI past 74 minutes on 8 cores.
     - medium
     - The replica bank's function run at tt in CI, in a configuration of its own that runs beside
       the main bank's; the other four corners by ``make func-rb-corners``.
     - function_rb: 192 bits at tt, wake 42.90 ns (C12), 43.08 ns (C15). The other corners: 192 bits
       each, wake 42.17 to 44.39 ns (FR1) and, on the drawn blocks, 42.28 to 44.61 ns (FR2,
       notes/func_rb.txt). CI: 4,319 s, over the 3,600 s planned (ci_time pending, notes/attempts/ci_time.md) (C12).
   * - P4
     - The critical-path array of the read, write and model benches read its wire loads from
       spice/array.spice; once the drawn cell's extraction holds them, the copy would stop or run
       each bit line light, flattering the write.
     - medium
     - Every array takes the drawn cell's extraction. In rows 1 to 14 the critical-path array keeps
       each cell's extracted devices and capacitors that touch its bit lines and word line
       (bitcell_lines, written by benches/stimulus.py from the extraction), with the storage nodes
       on the rails of the power-up contents. Row cp_lines holds its BL0, BLB0 and WL7
       capacitance to the whole array's within 2 %.
     - cp_lines: 13.065, 13.204 and 18.231 fF in both arrays at tt (CPL1). On the drawn cell the
       write first missed write_flip (2.743 ns, W3); with the stronger write driver it reads
       2.517 ns at ss 85 C 1.08 V, the worst of the 20 points (C13).
   * - P5
     - The slice brings VDD and VSS up on Metal3 on the middle track of its columns 0 and 1, so one
       tiled cell with a strap there would short VDD to VSS, and none would leave the rails open.
     - medium
     - The array leaves every middle track empty and takes a rail band along the slices' top
       edge: the slices' VDD trunks end on its upper Metal2 rail and their VSS trunks on its lower
       one; the array's VSS straps run on the column edges. layout/bank.py traces the two supply
       nets through Metal1 to Metal3 and stops if they join or split.
     - The bank (array, row decoder, four slices) DRC-clean and LVS-matched with VDD and VSS as
       separate ports (BK5, and C13).
