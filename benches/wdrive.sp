* ==================================================================================================
* wdrive.sp: write driver's low bit-line level
* ==================================================================================================
* The cell's Q is held at VDD by an ideal source, so its access device draws the largest
* current a write can meet.
VDD vdd 0 {vdd}
VWD wden 0 {vdd}
VY0 y0 0 {vdd}
XS bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 y0 0 0 0 0 0 0 wden 0 sao vdd 0 colslice
XC bl0 blb0 vdd vdd 0 bitcell
VQ xc.q 0 {vdd}

.control
op
let bl_low_mv = 1000 * v(bl0)
let dl_low_mv = 1000 * v(xs.dl)
let i_access_ua = -1e6 * i(VQ)
print bl_low_mv dl_low_mv i_access_ua
.endc
.end
