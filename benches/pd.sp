* ==================================================================================================
* pd.sp: core power-down current, CKO running
* ==================================================================================================
* Inputs sit where the parked controller holds them. The mean is taken over 200 to 400 ns of a
* transient, after the park pair has pulled the bit lines down.
.include ../spice/sram_core.spice
.include generated/ic_pd.inc
VDD VDD 0 {vdd}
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
XDUT CKO RST_N ACC WE_Q PARK AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 DOUT0 DOUT1 DOUT2 DOUT3 VDD 0 sram_core
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f

.save i(VDD) v(VDD)
.tran 0.5n 400n 0 2n
.control
run
meas tran iavg avg i(VDD) from=200n to=400n
let i_pd_ua = -iavg * 1e6
print i_pd_ua
.endc
.end
