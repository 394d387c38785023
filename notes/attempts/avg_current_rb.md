# avg_current_rb: attempts

Row of signoff/tomestore_rb.toml: the replica bank's average supply current at tt, 50 MHz, reads and
writes alternating, at most 150 uA (the specification's avg_current limit, held for the replica
bank as for the main bank). It was met on the schematic cell and decoder (141.9 uA, run C12) and
missed once the arrays took the drawn cell and decoder: 153.5 uA in run C13 (the main bank 136.6).

## Attempt 1: eight replica cells on RWL

- Tried: k = 8 cells on RWL in place of four, with RBL's array wire taken from the drawn cell
  (11.3 fF in place of the 6.4 fF estimate), so that RBL reaches the trip threshold sooner and the
  read's word line, which the trip ends, is on for less time.
- Figure: 153.9 uA at tt (run AR8); read_access_rb 4.62 ns at ss 85 C 1.08 V (RB8).
- Why it missed: the path from RWL to SE is mostly gates (the replica driver, the trip stage and
  latch, tm_sense), so the cells' share of the time is small and halving it moved SE little.

## Attempt 2: six replica cells on RWL

- Tried: k = 6, the same loads.
- Figure: 153.9 uA at tt (run AR6).
- Why it missed: as attempt 1. k = 4 was kept, for the tracking that the README describes.

## Attempt 3: the write's word line ended after the flip

- Tried: a write chain in the timing block's front (WDEN delayed by eight pairs, cut when chain A's
  copy falls) setting the word-line stop latch, so that a write's word line falls about 1 ns after
  it rises in place of at the CLK fall. The cell's flip comes 2.5 to 2.8 pairs after word line 15
  rises at every corner (run WF1: the write bench with a probe on word line 15 at the five
  corners, the probe not committed), so eight pairs left about three times the nominal flip.
- Figure: 156.95 uA at tt (run AW8), against 153.92 uA for the same commit without it (AB0).
- Why it missed: the 16-row bit lines are light and a half-selected column's bit line reaches VSS
  within 0.6 ns of the word line at tt, so a shorter word line moved no less charge; the chain's
  own stages and the stop latch's extra toggle added about 110 fC a write. Dropped.

## Attempt 4: the replica word line in reads only

- Tried: rowdec_replica's predecoder NAND3 takes the timing block's RD on the input that a real
  row's address bit takes (it was tied to VDD), so RWL, the replica's predecoder line PHR and RBL
  with its dummy data line no longer swing in a write, where nothing uses them. RD settles from the
  access flops before WLEN rises, as a real row's address does, so RWL's delay from WLEN is unchanged
  (rwl_lag_rb 47.6 to 76.3 ps at tt, run RWA).
- Figure: 148.47 uA at tt (run AA4): the row is met. The waveforms of AB0 against those of the main
  bank's avg deck (AVD) showed a write cycle of the replica bank taking about 310 fC more from the
  core supply than one of the main bank; AA4 saved 5.45 uA, about 220 fC a write, so the replica
  path's swing in writes was most of it.
