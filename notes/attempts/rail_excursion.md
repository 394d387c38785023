# rail_excursion: attempts

Row of the design review (R2): no node of the read path more than 200 mV beyond either rail, at the
read rows' 20 points.

## Attempt 1: the sink's upper devices on VDD, drawn slice as it stands

- Tried: the restoring stage's sink switches only its bottom device with SE, the upper four sit
  at VDD (spice/colslice.spice), and the drawn slice's column tracks in the order XL, BL, a
  supply or control, BLB, Y, YB (layout/colslice.py), so that the bit-line pair takes the rise of
  XL and of Y as a common kick.
- Figure: 206.2 mV at sf -40 C 1.32 V, missed at 4 of the 20 points (run C1, extracted slice); on
  the schematic slice the same read gave 75.1 mV at most over the 20 points (run E3 of the
  read-path work).
- Why it missed: N1 now stays within 41 mV of VSS; the excursion is BL3 and BLB3 rising together to
  1.52 V at 1.32 V, 1.1 ns after the CLK rise, as Y3 rises on the track beside BLB3 while the
  column's loads are already off, so nothing holds the floating pair at VDD. The kick is common to
  the pair and does not disturb the read (latch_setup and dout_close hold with margin).
- Next: a track order or a grounded shield that keeps Y off the bit lines while leaving the pair's
  kicks equal, or the selected column's loads released a little later than the column switch
  closes.

## Attempt 2: bit lines closed up on the middle track, XL and Y moved off them

- Tried: in layout/colslice.py each column's BL and BLB trunks move 50 nm towards the middle track
  (a supply or a control that does not move in a read), and XL and Y move 50 nm away from them, to
  the least Metal3 space on their other side, so the space from XL to BL and from Y to BLB grows
  from 0.26 to 0.36 um. DRC and LVS still pass.
- Figure: 159.5 mV at sf -40 C 1.32 V and 155.4 mV at tt -40 C 1.32 V (were 206.2 and 200.8 mV in
  C1), extracted slice, old read bench (four reads), scratch run E4.
- The row is now met at the two worst points of C1; the complete CI run gives all 20 points.
- Complete run: 164.8 mV worst at sf -40 C 1.32 V, met at all 20 points (run C2, the `.ci/run` of
  commit a825c56 from a clean clone).
