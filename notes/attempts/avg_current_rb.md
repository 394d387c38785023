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

Next: a shorter path from TRIP to SE (the trip latch driving SE's buffer directly), and the write's
word line ended after the flip, which would save current in both banks.
