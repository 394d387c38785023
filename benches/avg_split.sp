* ==================================================================================================
* avg_split.sp: average supply current block by block
* ==================================================================================================
* The avg bench's stimulus on benches/sram_core_split.spice, with each block and the controller on
* a supply of its own. It prints figures only, and `make avg-split` runs it at tt.
.include ../spice/tomestore.spice
.include sram_core_split.spice
.include generated/stim_avg.inc
* ---- supplies -----------------------------------------------------------------------------------
VDDC   VDDC   0 {vdd}
VDDTIM VDDTIM 0 {vdd}
VDDROW VDDROW 0 {vdd}
VDDCOL VDDCOL 0 {vdd}
VDDARR VDDARR 0 {vdd}
VDDS0  VDDS0  0 {vdd}
VDDS1  VDDS1  0 {vdd}
VDDS2  VDDS2  0 {vdd}
VDDS3  VDDS3  0 {vdd}
VDDL0  VDDL0  0 {vdd}
VDDL1  VDDL1  0 {vdd}
VDDL2  VDDL2  0 {vdd}
VDDL3  VDDL3  0 {vdd}

* ---- controller and core ------------------------------------------------------------------------
XCTL CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3
+ WE_Q ACC PARK CKO RDY VDDC 0 ctrl
XDUT CKO RST_N ACC WE_Q PARK AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 DOUT0 DOUT1 DOUT2 DOUT3
+ VDDTIM VDDROW VDDCOL VDDARR VDDS0 VDDS1 VDDS2 VDDS3 VDDL0 VDDL1 VDDL2 VDDL3 0 sram_core_split
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f
CRDY RDY 0 20f

.save i(VDDC) i(VDDTIM) i(VDDROW) i(VDDCOL) i(VDDARR) i(VDDS0) i(VDDS1) i(VDDS2) i(VDDS3)
+ i(VDDL0) i(VDDL1) i(VDDL2) i(VDDL3) v(tmf) v(tmt)
* steps up to 2 ns between edges (a tenth of the clock period)
.tran 0.4n {t_stop} 0 2n
.control
run
let tf = v(tmf)[0]
let tt = v(tmt)[0]
meas tran ictl avg i(VDDC) from=$&tf to=$&tt
meas tran itim avg i(VDDTIM) from=$&tf to=$&tt
meas tran irow avg i(VDDROW) from=$&tf to=$&tt
meas tran icol avg i(VDDCOL) from=$&tf to=$&tt
meas tran iarr avg i(VDDARR) from=$&tf to=$&tt
meas tran is0 avg i(VDDS0) from=$&tf to=$&tt
meas tran is1 avg i(VDDS1) from=$&tf to=$&tt
meas tran is2 avg i(VDDS2) from=$&tf to=$&tt
meas tran is3 avg i(VDDS3) from=$&tf to=$&tt
meas tran il0 avg i(VDDL0) from=$&tf to=$&tt
meas tran il1 avg i(VDDL1) from=$&tf to=$&tt
meas tran il2 avg i(VDDL2) from=$&tf to=$&tt
meas tran il3 avg i(VDDL3) from=$&tf to=$&tt

let i_ctrl_ua = -ictl * 1e6
let i_timing_ua = -itim * 1e6
let i_rowdec_ua = -irow * 1e6
let i_coldec_ua = -icol * 1e6
let i_array_ua = -iarr * 1e6
let i_slice0_ua = -is0 * 1e6
let i_slice1_ua = -is1 * 1e6
let i_slice2_ua = -is2 * 1e6
let i_slice3_ua = -is3 * 1e6
let i_latch0_ua = -il0 * 1e6
let i_latch1_ua = -il1 * 1e6
let i_latch2_ua = -il2 * 1e6
let i_latch3_ua = -il3 * 1e6
let i_slices_ua = i_slice0_ua + i_slice1_ua + i_slice2_ua + i_slice3_ua
let i_latches_ua = i_latch0_ua + i_latch1_ua + i_latch2_ua + i_latch3_ua
let i_core_ua = i_timing_ua + i_rowdec_ua + i_coldec_ua + i_array_ua + i_slices_ua + i_latches_ua
let i_avg_ua = i_ctrl_ua + i_core_ua
print i_ctrl_ua i_timing_ua i_rowdec_ua i_coldec_ua i_array_ua
print i_slice0_ua i_slice1_ua i_slice2_ua i_slice3_ua
print i_latch0_ua i_latch1_ua i_latch2_ua i_latch3_ua
print i_slices_ua i_latches_ua i_core_ua i_avg_ua
.endc
.end
