# ci_time: attempts

Plan of the specification (section 1) and of the design review (R6): `.ci/run` passes from a clean
clone within 60 minutes on 8 cores, with the whole-macro function sequence one run a corner and
never shortened, each ngspice run on one thread.

## Attempt 1: gates moved out, shorter short benches, reltol 2e-4

- Tried: the address and half-select gates moved to `make gates` (notes/gates.txt); the short
  whole-macro benches start from a reset that ends at the first CLK rise; avg runs 8 measured
  cycles instead of 32, energy reads four preset words, pd_clk settles six cycles and measures
  five; the simulator tolerance reltol 2e-4 instead of 1e-4 (figures within 0.5 %, table in
  signoff/tomestore.toml).
- Figure: 4,532 s (run C1, commit 925a6e0, from a clean clone on 8 cores), from 5,448 s in the
  first complete run.
- Why it missed: the five function runs took 55 to 59 minutes each on the extracted slice, and
  the 20-point read, write and sense benches filled the three other cores until about 70 minutes,
  so the later whole-macro rows started late.

## Attempt 2: fewer simulated nanoseconds in the 20-point benches

- Tried: the read bench makes two reads whose bits see all four histories (110 ns instead of
  150), the write bench writes 0101 over 1010 once (90 ns instead of 130), the sense bench's
  offset sweep takes 4 mV steps with each trip interpolated. Figures side by side in
  notes/failures.md (runs E5, S10).
- Figure: no complete CI run was made on this step alone; the read and write benches simulate
  27 and 31 % fewer nanoseconds, and the sense sweep a quarter of its points (E5, S10). It went
  into attempt 3's run.
- Why it missed: the 20-point benches still simulate the whole array, at about 0.15 s of CPU a
  time point, and fill the three cores beside the function runs.

## Attempt 3: critical-path array for read, write and model; looser integration tried and dropped

- Tried: the read, write and model benches run the macro on a critical-path array (rows 0 and 15
  whole, the other rows' access devices only; figures identical at tt, run CP1). For the function
  run itself, looser integration: reltol 1e-3, reltol 5e-4, and reltol 2e-4 with trtol 14 and
  steps up to 2 ns; each stopped with "timestep too small" at sf_cold or tt on or soon after a CLK
  rise (runs P1, P3, P4, notes/failures.md), so none was kept.
- Figure: 3,891 s (run C2, commit a825c56, from a clean clone on 8 cores), from 4,532 s in C1; the
  function runs took 50.5 to 52.8 minutes each (ss_cold 52.78 minutes of one core, as `.ci/run`
  prints). C3, the `.ci/run` of commit eaa5cdb (the command benches on one shared ngspice
  runner, every figure equal to C2's), took 4,177 s with the function runs at 53.1 to 56.7
  minutes: the same work takes some 7 % longer from one run to the next on this machine. C4, of
  commit 1a7ab3f (the critical-path copies written from the product's netlists, every figure
  equal), took 4,118 s, its ss_cold function run 55.16 minutes.
- Why it missed: the function runs started 33 s after CI began and ended 53.3 minutes in; the
  other rows' 176 core-minutes (the read, write and sense benches at 20 points, snm, the model at
  five corners, avg, energy, pd, pd_clk, decode, flow, the mismatch runs) ended 2.8 minutes after
  them; then the planted faults ran for 8.7 minutes, most of it the model bench of chain_c_short
  at five corners, two at a time by the run folders' times (run C2's build/signoff/tomestore).

## Attempt 4: trapezoidal integration in the function deck (met)

- Tried: the load of the compact models is 91 % of a whole-macro run's time (T2: 231 of 253 s of
  transient in the function deck's first 250 ns at tt, 14,776 Newton iterations, 815 of 3,588 time
  points rejected by the truncation error), so the iterations were counted under other settings of
  the same deck: itl4 40 and 100 and maxord 3 changed nothing; trapezoidal integration at the same
  reltol of 2e-4 took 10,962 iterations and 2,459 points, and at 3e-4, 5e-4 and 1e-3 10,006, 8,780
  and 7,580. The read bench at tt set the accuracy (T1): gear and trapezoidal integration at reltol
  1e-4 read in 2.3071 and 2.3009 ns at 27 C and 2.9500 and 2.9466 ns at 85 C 1.08 V; at 2e-4 gear
  gives 2.3362 and 2.9662 ns and trapezoidal 2.3486 and 3.0103, at 3e-4 trapezoidal 2.3917 and
  3.0724, at 5e-4 2.4337 and 3.2028. The function deck alone took trapezoidal integration at
  reltol 2e-4 (`.option method=trap` in benches/func.sp; the other benches keep gear), since its
  figures are the bits sampled 5 ns after CLK and the wake time, a sum of cycles and one read. The
  operating point, about 40 s of every whole-macro run in dynamic gmin stepping, was tried by source
  stepping (it failed at ss_cold), by fixed gmin steps (failed) and by a transient from zero (its
  floating inner nodes were not at their DC levels), and stays as it was.
- Figure: 2,772 s (run C5, commit a2af942, from a clean clone on 8 cores, both configurations
  SIGNOFF PASS). The five function runs took 29.7 to 31.0 minutes (ss_cold 30.98, as `.ci/run`
  prints), against 51.8 to 55.2 in C4; every row was judged 2,301 s in and the planted faults took
  454 s after them. Every figure equals C4's but the wake-up times: 41.8204, 42.1301, 42.9208,
  43.5750 and 42.4119 ns at ff_hot, fs_hot, sf_cold, ss_cold and tt, against 41.8046, 42.1033,
  42.8822, 43.5261 and 42.3966 ns; 192 bits and no protocol error at every corner. C7, the
  `.ci/run` of commit 68780f8 on the same decks, took 3,407 s, its function runs 37.3 to 38.6
  minutes (ss_cold 38.61), a quarter longer than in C5 for the same decks and figures (from C2 to
  C3 the same work took 7 % longer), which leaves CI about 3 minutes inside the hour on such a run.
  C9, of commit 7e45acf (the routed controller in every whole-macro bench), took 3,131 s, its
  function runs 35.9 to 37.3 minutes (ss_cold 37.33).
- Met: the item left signoff/pending.

## Analysis (before attempt 4)

The function run at tt takes 26,480 time points, about 290 a cycle: about 245 in the 3 ns after each
CLK edge, where the word line, bit lines, sense amplifier and latches move, and about 24 at the 0.4
ns step that its stimulus allows between edges. At about 0.12 to 0.15 s of CPU a point, spent in the
compact models of about 2,700 devices, one function run costs 50 to 60 minutes of one core (C1, C2),
and a cap of the step at 2 ns between edges could save at most 6.5 % of its points. The
specification keeps the function sequence whole and one run a corner, and the project runs each
ngspice process on one thread; the looser tolerances that would cut the points stop the run near a
CLK rise. So CI's critical path is one function run (52.8 minutes in C2) plus CI's set-up, the other
rows' tail and the planted faults, which run after every row. The other rows take 176 core-minutes,
more than the 159 that three cores give beside the function runs; and the faults' model bench takes
about 3 minutes a corner, so the faults alone add at least 3 minutes. With the function sequence
kept whole at reltol 2e-4 on one thread a run, CI would take about 57 minutes at best, with no
margin in the hour against the machine's load; C2's 64.9 minutes were the best figure. Attempt 4 cut
the iterations of the function run itself, which this analysis had taken as fixed at its tolerance.

## Attempt 5: the replica bank in a configuration of its own, beside the main bank's

- Tried: the replica bank's rows (its function run at tt, read and sense at the 20 points, pd, avg,
  the replica word line and its planted fault) in signoff/tomestore_rb.toml, which `make test` runs
  side by side with the main bank's and the slice's (8, 3 and 1 cores), since in one configuration
  its function run would have queued behind every row of the main bank and started about 40 minutes
  in.
- Figure: 4,319 s (run C12, commit 89482ec, from a clean clone on 8 cores, empty HOME): the replica
  bank's rows judged 4,187 s in, the main bank's 3,728 s in and its planted faults 496 s after
  them; the function runs took 49.6 minutes (ss_cold) and 53.9 minutes (the replica bank at tt) of
  one core each, against 37.3 in C9, since eleven runs shared the eight cores for most of the hour.
- Why it missed: the replica bank adds about 145 core-minutes (func_rb 38.6, read_rb 2.0 and
  sense_rb 2.8 minutes a point at 20 points, avg_rb 6.4, pd_rb 1.7), about a third more work than
  C9's, and the machine is the same.
- Next: the replica bank's read and sense at the 20 points in one command bench (one core read
  gives the read rows and the differential at SE), and the amplifier's offset sweep drawn once for
  both banks' sense margins in one bench; each saves about 20 core-minutes.

## Attempt 6: less work beside the function runs; looser charge tolerance tried and dropped

- Tried: the sense benches' nominal read (part a of both banks' sense margins) on the critical-path
  core, as the read bench already is, reading row 15 instead of row 3: 25 s a point instead of 57 s
  (SC2), with the differential at SE within 0.5 % of the whole core's at tt (SC1: 141.05 against
  140.93 mV at -40 C 1.08 V, 244.68 against 245.53 mV at 85 C 1.32 V). For the function run,
  chgtol 1e-13 in place of the default 1e-14 (the truncation error of small nodes is set by
  chgtol, not reltol): the first 250 ns at tt took 149 s against 211 s (FX-A, FX-B), but the read
  bench at tt read 2.765 against 2.576 ns (R1, R0), 7.3 % slow, so it was dropped; trtol 10 saved
  10 % (FX-C) and was not taken either.
- Figure: 4,279 s (run C13, commit a3e857b, from a clean clone on 8 cores, empty HOME), with seven
  configurations side by side (the bit cell, array, row decoder and bank added, about 6 minutes of
  one core in all); the six function runs took 51.0 to 59.9 minutes each (the replica bank's the
  longest), and the main bank's rows were judged 3,662 s in.
- Why it missed: the work beside the function runs shrank by about 20 core-minutes, but the
  drawn blocks' extraction adds capacitors to every whole-macro run (about 5,400 in the arrays),
  and the function runs, which set the critical path, still share the cores with eleven others for
  most of the hour.

C14, of commit b7e8b5e (the drawn decoder's fix and chain B at five pairs on top of C13), took 4,150
s from a clean clone, exit 0: the function runs 48.4 to 56.9 minutes each, the main bank's rows
judged 3,530 s in and its faults 511 s after, the replica bank's rows 4,045 s in.

C15, of commit 39bb678 (the replica word line in reads only; the main bank's decks as in C14), took
5,240 s from a clean clone, exit 0: the function runs 59.3 to 63.1 minutes each in the main bank and
70.2 in the replica bank, the main bank's rows judged 4,452 s in and its faults 684 s after, the
replica bank's rows 5,087 s in. The same main-bank work as C14's took about a quarter longer. The
run folders' times show the replica bank's critical path: with three cores, its function run took
one for 70 minutes while read_rb and sense_rb at the 20 points (about 3.7 and 4.4 minutes a point)
held the other two until 77 minutes in, and avg_rb, last in the configuration's order, ran from 76
to 85 minutes. Not an attempt: nothing was changed for it. Next: avg_rb and pd_rb ahead of the
20-point benches in signoff/tomestore_rb.toml, a fourth core for the replica bank, and the
replica bank's read and sense in one command bench (attempt 5's next step).

C16, of commit b7983ed (the main bank's and the replica bank's decks as in C15), took 7,755 s from a
clean clone and failed: the five main-bank function runs took 89.8 to 93.4 minutes each against
59.3 to 63.1 in C15, and the replica bank's function run was stopped by signoff's 100-minute
time-out, so function_rb had no value. The run used 918 core-minutes (time's user figure), which
alone take 115 minutes on 8 cores. The main bank's rows were judged 6,694 s in and its faults 910 s
after; read_rb and sense_rb at the 20 points held the replica bank's two other cores until 113
minutes in, and avg_rb ran from 111 to 122 minutes. Not an attempt: the function benches' time-out
was raised to 150 minutes, and nothing else was changed for it. On a machine of this speed CI must
lose about a fifth of its work, so attempt 5's next step (the replica bank's read and sense in one
command bench) comes first.

## Attempt 7: trapezoidal integration and 2 ns steps everywhere; the replica bank's 20-point rows out of CI

- Tried: on this machine the function deck's first 250 ns at tt took 424 s of one core against
  211 s when attempt 6 measured it (TS3), so C16's 918 core-minutes could not end in 7,200 s on 8
  cores. Both banks' configurations took trapezoidal integration at reltol 2e-4 and every transient
  deck steps up to 2 ns between edges (commit b82450b; TS1 to TS5 in notes/failures.md); the read
  bench at tt then took 149 s against 219 s, a function run 53 to 54 minutes of one core alone
  (TS5). C17, the `.ci/run` of b82450b, was stopped by hand 85 minutes in: the main bank's function
  runs had used 58 to 60 minutes of one core each and had not ended (six of them, the replica
  bank's with them, shared eight cores with the 20-point benches at about 0.7 of a core each),
  read, write, snm, sense and pd had ended, avg, energy and the model bench (two corners of five)
  were running, and mode, decode, flow, wmargin and the planted faults had not started; the replica
  bank's read_rb had ended and sense_rb had ended at 8 of its 20 points. Judged from its folders,
  C17 would have ended near 120 minutes. Commit 057f198 then moved the replica bank's read and
  sense rows at the 20 points (about 150 core-minutes) out of CI into `make replica`, the replica
  bank's whole configuration (signoff/pending, replica_points_ci), and gave the replica bank's CI
  rows two cores. A function deck at reltol 5e-4 (about a quarter less work in P-runs under gear,
  where it had stopped at sf_cold) was written and dropped before any run, since a stop in CI would
  cost the landing and there was no time to run its five corners first.
- Figure: 5,451 s (run C18, commit 057f198, from a clean clone on 8 cores, empty HOME; 635
  core-minutes), exit 2: every configuration signed off or open on its pending rows but the main
  bank, whose read bench at ss_cold -40 C 1.08 V stopped with "timestep too small" at the CLK pin
  driver's inner node at 39.94 ns, as the CLK edge began; C17's folders show the same stop there.
  The read deck went back to gear integration and its 0.2 ns print step, which ran through at the
  20 points in C15 and C16 (run RF1), at about 25 core-minutes more.
- Why it missed: inside 7,200 s, but over the plan's 90 minutes (design review Q3), on one failing
  run, and with the replica bank's 20-point rows outside CI; the function runs alone are 403
  core-minutes in C18, 66 to 78 minutes of one core each beside the other runs.

