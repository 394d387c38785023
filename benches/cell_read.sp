* ==================================================================================================
* cell_read.sp: read current of one bit cell
* ==================================================================================================
.include ../spice/bitcell.spice

VDD vdd 0 {vdd}
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
XC bl blb wl vdd 0 bitcell

* Q held low, the side that discharges BL
.ic v(xc.q)=0 v(xc.qb)={vdd}

.control
set num_threads=1
tran 1p 1n
meas tran ibl find i(vbl) at=1n
let read_ua = -1e6*ibl
print read_ua
.endc
.end
