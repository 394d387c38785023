# The project's review table

The design review of the plan (one round, before any circuit) found the faults below; each names
the run that must show it fixed. This table gives, for each, what the circuit does about it, the
run, and the figure that run gave. The runs are named as in the README: V1, the verification run
of `.ci/run` on commit d3f0e05 (stopped after 41 minutes, when its read and write benches had run);
F0, an earlier `signoff run` on commit 85ac1e7 (same circuits but the park hold; stopped once its
snm and sense benches had run); V2, `signoff sim` runs on commit 1be97d6. Reports and run folders
are under build/signoff/ and are not committed.

| id | finding | fix in the circuit | run | figure |
|---|---|---|---|---|
| O1/M3 | SE fell with CAPT; a read-0 SAO floated up before the latch closed | timing: CAPT = RD and T2 and not T3, SE = RD and T1 and not T4, T4 = T3 through its own chain, so SE falls from CAPT's closing edge; colslice pulls the mirror and output nodes high while SE is low; dout_latch's input is C2MOS with no keeper while transparent | read bench, `t_hold_capt_ps`, 20 points (project row capt_hold, at least 150 ps); func bench reads 0 after 1 and 1 after 0 | V2: 185 ps least, 382 ps most, at the 19 read points measured (ff_hot -40 C 1.32 V stopped numerically: pending) |
| O2 | a single mirror stage left a read-0 near VDD/2 | colslice: a restoring stage (half-mirror PMOS against a five-device sink stack, then an inverter) between the mirror and SAO; the latch opens on CAPT after it | read bench, `sao_low_pct` (restored output of a read 0 when the latch closes), 20 points (project row sao_low, at most 10 %); the sense bench's offsets are taken at SAO, restoring stage included | V2: 0.20 % of VDD at most, at the 19 read points measured; F0: sense offsets taken at SAO |
| O3 | the function sequence scores 192 with a broken decoder or half-select upsets | two gates of the project's own | decode bench, `onehot_errors`, every corner (project row decode, 0); address bench, `bits_wrong`, tt (project row address, 0) | V2: decode 0 wrong samples of 2,580 at every corner; address_lo 0 of 128, address_hi 0 of 140, halfsel_lo 0 of 96, halfsel_hi 0 of 96 bits wrong, tt |
| O4 | the WLEN chain started at the CLK pin, behind the controller's clock tree | timing's chain A starts at CKO, which the controller makes with the same kind of clock gate as its flops' clocks | read and write benches, `t_lead_ps`, 20 points each (project rows wlen_lead_read, wlen_lead_write, at least 150 ps); on the routed netlist once the flow exists (pending: ctrl_flow) | V2: reads 222 ps least (19 of 20 points), writes 222 ps least (18 of 20 points), both at fs_hot -40 C 1.32 V; the points that stopped numerically are pending |
| M1 | the controller's flops took the 50 MHz clock in power-down | ctrl: every flop but the PD and state flops sits behind a clock gate enabled by RDY or by an accepted access; A, DIN, WE reach the flops through an AND with RDY | pd bench runs CKO at 50 MHz into the core; pd_clk bench (project row pd_clk, ff_hot, at most 10 uA): core and controller at transistor level, CLK running | V2: pd_clk 6.51 uA at ff_hot (core 0.94, controller 5.57; the controller alone, parked with CLK running, was 4.5 uA at tt in its first run); pd 0.927 uA |
| M2 | RST_N mid-access parked the bit lines under a live word line | timing: PARKW = PARK and not WLD, WLD = WLEN delayed past the word line's fall; reset clears ACC at once | address bench: RST_N falls 1 ns into a write of row 9; the other three words of row 9 read back | V2: address_hi: after RST_N fell 1 ns into the write of row 9, column 1, the other three words of row 9 read back right (part of its 0 bits wrong of 140) |
| M4 | a reset synchroniser delayed RDY by two edges | ctrl: RST_N resets the state flops directly (no synchroniser); dout_latch resets from RST_N | func bench: RDY checked at every edge after reset and after power-down; a wrong edge voids the run (protocol_errors) | V2: 0 protocol errors at every corner (RDY at E0+1 after reset and after power-down, the two accesses presented while RDY was low refused, DOUT held) |
| M5 | a NAND2(CLK, not PARK) core clock made runts and held the core in precharge through power-down | timing: CLKI = CKO or PARK (NOR then inverter); PRE = NOR(CLKI, WLD) is low while parked; every precharge device is gated by PRE | pd bench (CKO running at the core pin, ff_hot); func bench's wake read | V2: pd 0.927 uA at ff_hot with CKO running at 50 MHz into the core; func wake read right at every corner, wake 41.4 to 42.8 ns (V2) |
| B1 | beta 2 with a minimum access device: no SNM margin at fs_hot | bitcell: pull-down 0.45/0.13, access 0.18/0.15 (beta 2.9), access L above minimum | snm bench, 200 fixed-seed samples at every corner, 1.08 V | F0: lowest of 200 samples 144.9 mV (ff_hot), 146.6 (fs_hot), 184.6 (tt), 218.1 (ss_cold), 218.5 (sf_cold) at 1.08 V; limit 60, target 75 |
| B2 | the whole-macro transients could push CI past its limit | the wake figure comes from the func run; each corner its own job; the sense bench draws its offset sigma from 100 slices in one DC sweep a point; saved nodes only, no forced step | func bench prints `sim_minutes`; .ci/run prints its time | V2: func sim_minutes 55 to 59 a corner (tt 56.4, ss_cold 58.1), with ten runs sharing 8 cores: the 30-minute target at ss_cold is not met (pending: ci_time) |
| B3 | the controller's share of the average current was underestimated | ctrl: enable flops behind clock gates | avg bench prints `i_ctrl_ua` apart from `i_core_ua` | V2: 83.6 uA at tt, of which the controller 27.8 uA and the core 55.8 uA (limit 150) |
