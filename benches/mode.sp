* ==================================================================================================
* mode.sp: RST_N released at a CLK fall, then a write and two reads, on the whole macro
* ==================================================================================================
* Design review R17: a deck that released RST_N at a CLK fall stopped at ff_hot with "timestep too
* small" under the simulator options of the time. The post script benches/check_reads.py judges the
* reads against benches/stimulus.py (sequence mode).
.include ../spice/tomestore.spice
.include generated/stim_mode.inc
VDD VDD 0 {vdd}
XDUT CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD DOUT0 DOUT1 DOUT2 DOUT3 RDY VDD 0 tomestore
* pin loads (specification 2.2): 20 fF on each output
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f
CRDY RDY 0 20f

.save v(CLK) v(RST_N) v(RDY) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(VDD)
* steps up to 2 ns between edges (a tenth of the clock period)
.tran 0.4n {t_stop} 0 2n
.control
run
set wr_singlescale
set wr_vecnames
wrdata mode.txt v(CLK) v(RST_N) v(RDY) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(VDD)
.endc
.end
