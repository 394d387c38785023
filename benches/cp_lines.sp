* ==================================================================================================
* cp_lines.sp: line loads of the critical-path array against the whole array
* ==================================================================================================
* Both arrays on the drawn cell, at the same contents, every word line low and every bit line at
* VDD. One small-signal source at a time drives BL0, BLB0 or WL7 (a row that the critical-path
* array reduces to what its lines see) of each array; C = Im(I) / (2 pi f).
.include generated/array_cp.spice
.include generated/nodeset_cp_lines.inc

VDD vdd 0 {vdd}
VBLA bla0 0 {vdd} AC 0
VBLB blb_a0 0 {vdd} AC 0
VWLA wla7 0 0 AC 0
VBLC blc0 0 {vdd} AC 0
VBLBC blb_c0 0 {vdd} AC 0
VWLC wlc7 0 0 AC 0
XA bla0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd blb_a0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 wla7 0 0 0 0 0 0 0 0 vdd 0 array
XC blc0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd blb_c0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 wlc7 0 0 0 0 0 0 0 0 vdd 0 array_cp

.control
set num_threads=1
alter @vbla[acmag] = 1
alter @vblc[acmag] = 1
ac lin 1 1meg 1meg
alter @vbla[acmag] = 0
alter @vblc[acmag] = 0
alter @vblb[acmag] = 1
alter @vblbc[acmag] = 1
ac lin 1 1meg 1meg
alter @vblb[acmag] = 0
alter @vblbc[acmag] = 0
alter @vwla[acmag] = 1
alter @vwlc[acmag] = 1
ac lin 1 1meg 1meg
* each run is its own plot: ac1 BL0, ac2 BLB0, ac3 WL7
let w = 2 * pi * 1e6
let c_bl_whole_ff = abs(imag(ac1.vbla#branch)) / w * 1e15
let c_bl_cp_ff = abs(imag(ac1.vblc#branch)) / w * 1e15
let c_blb_whole_ff = abs(imag(ac2.vblb#branch)) / w * 1e15
let c_blb_cp_ff = abs(imag(ac2.vblbc#branch)) / w * 1e15
let c_wl_whole_ff = abs(imag(ac3.vwla#branch)) / w * 1e15
let c_wl_cp_ff = abs(imag(ac3.vwlc#branch)) / w * 1e15
let err_bl_pct = abs(c_bl_cp_ff / c_bl_whole_ff - 1) * 100
let err_blb_pct = abs(c_blb_cp_ff / c_blb_whole_ff - 1) * 100
let err_wl_pct = abs(c_wl_cp_ff / c_wl_whole_ff - 1) * 100
let err_pct = max(max(err_bl_pct, err_blb_pct), err_wl_pct)
print c_bl_whole_ff c_bl_cp_ff c_blb_whole_ff c_blb_cp_ff c_wl_whole_ff c_wl_cp_ff
print err_bl_pct err_blb_pct err_wl_pct err_pct
.endc
.end
