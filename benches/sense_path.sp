* sense_path: part (a) of the sense-margin bench (benches/sense.py): the bit-line differential at the
* sense amplifiers' inputs (DL - DLB, nominal devices) when SE crosses VDD/2 in a read.
*
* This file is the circuit and its drive only: benches/sense.py writes the top deck, which takes
* $SIGNOFF_HEADER (models, .temp, .param vdd) and $SIGNOFF_NETLIST (colslice: schematic, or the drawn
* slice's extraction) before it, so that colslice is the netlist's (ngspice keeps the first
* definition of a subcircuit). The core is the whole transistor-level sram_core: its own timing block
* makes WLEN, CSEN, SE from CKO, its decoders drive word line 3 and column select 1, and the full
* array with its estimated wire loads is read through all four slices at once.
* The controller's outputs are ideal here: A_Q holds word 13 (row 3, column 1), ACC is high, WE_Q and
* PARK are low, and CKO rises at 2 ns with a 100 ps edge (the read bench times the whole path from
* the CLK pin, controller included).
* Data (by .ic, written by sense.py): row 3 holds 1, 0, 1, 0 in column 1 of slices 0..3 (both read
* polarities at once), a checkerboard elsewhere.
.include ../spice/sram_core.spice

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
* A_Q = 13 = 001101: row 3, column select 1
VA0 aq0 0 {vdd}
VA1 aq1 0 0
VA2 aq2 0 {vdd}
VA3 aq3 0 {vdd}
VA4 aq4 0 0
VA5 aq5 0 0
VD0 dq0 0 0
VD1 dq1 0 0
VD2 dq2 0 0
VD3 dq3 0 0
xcore cko rst_n acc we_q park aq0 aq1 aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3 dout0 dout1 dout2 dout3 vdd 0
+ sram_core
CD0 dout0 0 20f
CD1 dout1 0 20f
CD2 dout2 0 20f
CD3 dout3 0 20f
