* ==================================================================================================
* wmargin.sp: write margin of 200 mismatched cells
* ==================================================================================================
* A slow ramp, not a DC sweep: in one DC sweep of 200 bistable cells the first flips pulled
* Newton's iterations far enough to tip most of the others at the same step.
.include ../spice/bitcell.spice
.include generated/wmargin_cells.inc
.param t_hold=100n t_ramp=2u
VDD vdd 0 {vdd}
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 PWL(0 {vdd} {t_hold} {vdd} {t_hold + t_ramp} 0)
* count times 2 BLB, for the spread of the flip levels
BSQ sq 0 V = 2 * v(blb) * v(unwritten)

.tran 1n {t_hold + t_ramp}
.control
run
let ncells = 200
let vdv = v(vdd)[0]
* cells still holding Q low when the ramp starts
meas tran held find v(unwritten) at=90n
if held < ncells - 0.5
  echo "wmargin: only $&held of 200 cells held Q low at the read condition"
else
meas tran wlo find v(blb) when v(unwritten)=0.5 fall=last
meas tran whi find v(blb) when v(unwritten)=199.5 fall=1
* mean and spread of the flip levels: a cell is still unwritten at BLB = v exactly when its flip
* level is below v, so the count's integral over v from 0 to VDD is the sum of (VDD - flip level),
* and its integral weighted by 2v the sum of (VDD^2 - flip level^2); BLB falls at VDD / t_ramp
meas tran c1 integ v(unwritten) from=100n to=2.1u
meas tran c2 integ v(sq) from=100n to=2.1u
let rate = vdv / 2u
let m1 = vdv - c1 * rate / ncells
let m2 = vdv^2 - c2 * rate / ncells
let wm_min_mv = 1000 * wlo
let wm_max_mv = 1000 * whi
let wm_mean_mv = 1000 * m1
let wm_sigma_mv = 1000 * sqrt(m2 - m1^2)
print wm_min_mv wm_mean_mv wm_sigma_mv wm_max_mv
end
.endc
.end
