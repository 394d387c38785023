* ==================================================================================================
* pd_split.sp: power-down current block by block
* ==================================================================================================
* Each block of benches/sram_core_split.spice has its own supply, at the pd bench's conditions.
.include ../spice/sram_core.spice
.include sram_core_split.spice
.include generated/ic_pd.inc
* block supplies
VDDTIM VDDTIM 0 {vdd}
VDDROW VDDROW 0 {vdd}
VDDCOL VDDCOL 0 {vdd}
VDDARR VDDARR 0 {vdd}
VDDS0 VDDS0 0 {vdd}
VDDS1 VDDS1 0 {vdd}
VDDS2 VDDS2 0 {vdd}
VDDS3 VDDS3 0 {vdd}
VDDL0 VDDL0 0 {vdd}
VDDL1 VDDL1 0 {vdd}
VDDL2 VDDL2 0 {vdd}
VDDL3 VDDL3 0 {vdd}
* CKO and RST_N from ideal sources through kit buffers on their own supply; RST_N is low for the
* first 2 ns, so the output latches start reset rather than at their metastable point
VPIN vpin 0 {vdd}
VCKO CKO_S 0 PULSE(0 {vdd} 10n 125p 125p 9.875n 20n)
VRST RST_S 0 PWL(0 0 2n 0 2.125n {vdd})
XBCKO CKO CKO_S vpin 0 sg13g2_buf_1
XBRST RST_N RST_S vpin 0 sg13g2_buf_1
VACC ACC 0 0
VWE WE_Q 0 0
VPARK PARK 0 {vdd}
* held address and data (the last access's values: word 0, data 0101)
VA0 AQ0 0 0
VA1 AQ1 0 0
VA2 AQ2 0 0
VA3 AQ3 0 0
VA4 AQ4 0 0
VA5 AQ5 0 0
VD0 DQ0 0 {vdd}
VD1 DQ1 0 0
VD2 DQ2 0 {vdd}
VD3 DQ3 0 0
XDUT CKO RST_N ACC WE_Q PARK AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 DOUT0 DOUT1 DOUT2 DOUT3
+ VDDTIM VDDROW VDDCOL VDDARR VDDS0 VDDS1 VDDS2 VDDS3 VDDL0 VDDL1 VDDL2 VDDL3 0 sram_core_split
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f

.save i(VDDTIM) i(VDDROW) i(VDDCOL) i(VDDARR) i(VDDS0) i(VDDS1) i(VDDS2) i(VDDS3)
+ i(VDDL0) i(VDDL1) i(VDDL2) i(VDDL3)
.tran 0.5n 400n 0 2n
.control
run
meas tran itim avg i(VDDTIM) from=200n to=400n
meas tran irow avg i(VDDROW) from=200n to=400n
meas tran icol avg i(VDDCOL) from=200n to=400n
meas tran iarr avg i(VDDARR) from=200n to=400n
meas tran is0 avg i(VDDS0) from=200n to=400n
meas tran is1 avg i(VDDS1) from=200n to=400n
meas tran is2 avg i(VDDS2) from=200n to=400n
meas tran is3 avg i(VDDS3) from=200n to=400n
meas tran il0 avg i(VDDL0) from=200n to=400n
meas tran il1 avg i(VDDL1) from=200n to=400n
meas tran il2 avg i(VDDL2) from=200n to=400n
meas tran il3 avg i(VDDL3) from=200n to=400n
let i_timing_na = -itim * 1e9
let i_rowdec_na = -irow * 1e9
let i_coldec_na = -icol * 1e9
let i_array_na = -iarr * 1e9
let i_slice0_na = -is0 * 1e9
let i_slice1_na = -is1 * 1e9
let i_slice2_na = -is2 * 1e9
let i_slice3_na = -is3 * 1e9
let i_latch0_na = -il0 * 1e9
let i_latch1_na = -il1 * 1e9
let i_latch2_na = -il2 * 1e9
let i_latch3_na = -il3 * 1e9
let i_slices_na = i_slice0_na + i_slice1_na + i_slice2_na + i_slice3_na
let i_latches_na = i_latch0_na + i_latch1_na + i_latch2_na + i_latch3_na
let i_total_ua = (i_timing_na + i_rowdec_na + i_coldec_na + i_array_na + i_slices_na + i_latches_na) / 1000
print i_timing_na i_rowdec_na i_coldec_na i_array_na
print i_slice0_na i_slice1_na i_slice2_na i_slice3_na
print i_latch0_na i_latch1_na i_latch2_na i_latch3_na
print i_total_ua
.endc
.end
