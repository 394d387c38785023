* ==================================================================================================
* sense_path.sp: bit-line differential at sense enable, critical-path core
* ==================================================================================================
* benches/sense.py puts $SIGNOFF_HEADER and $SIGNOFF_NETLIST ahead of this file, so colslice is
* the netlist's (ngspice keeps the first definition). The controller's outputs are ideal.
* The core runs on the critical-path array (rows 0 and 15 whole, the access devices and wire loads
* of the others), as the read bench does, so the read is in row 15.
.include generated/sram_core_cp.spice
VHALF vhalf 0 {vdd/2}
VDD vdd 0 {vdd}
* CKO and RST_N from ideal sources through kit buffers on their own supply; RST_N is low for the
* first nanosecond, so the output latches start reset rather than at their metastable point
VPIN vpin 0 {vdd}
VCKO cko_s 0 PULSE(0 {vdd} 1.95n 125p 125p 9.875n 20n)
VRST rst_s 0 PWL(0 0 1n 0 1.125n {vdd})
XBCKO cko cko_s vpin 0 sg13g2_buf_1
XBRST rst_n rst_s vpin 0 sg13g2_buf_1
VACC acc 0 {vdd}
VWE we_q 0 0
VPARK park 0 0
* A_Q = 61 = 111101: row 15, column select 1
VA0 aq0 0 {vdd}
VA1 aq1 0 0
VA2 aq2 0 {vdd}
VA3 aq3 0 {vdd}
VA4 aq4 0 {vdd}
VA5 aq5 0 {vdd}
VD0 dq0 0 0
VD1 dq1 0 0
VD2 dq2 0 0
VD3 dq3 0 0
xcore cko rst_n acc we_q park aq0 aq1 aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3 dout0 dout1 dout2 dout3 vdd 0
+ sram_core_cp
CD0 dout0 0 20f
CD1 dout1 0 20f
CD2 dout2 0 20f
CD3 dout3 0 20f
