* wdrive: the level at which the write driver holds a written-low bit line (design review R5, the
* write_margin row's bound). One column slice writes a 0 into BL0 (DIN low, WDEN and Y0 high); one
* cell on BL0 with its word line on and Q held at VDD by an ideal source, so that its access device
* draws the largest current that a write can meet. bl_low_mv is BL0 there; dl_low_mv is the data
* line, the driver's own share.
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
