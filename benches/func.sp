* ==================================================================================================
* func.sp: function sequence on the whole macro
* ==================================================================================================
* The post script benches/func_check.py judges func.txt against benches/stimulus.py.
.include ../spice/tomestore.spice
.include generated/stim_func.inc
VDD VDD 0 {vdd}
XDUT CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD DOUT0 DOUT1 DOUT2 DOUT3 RDY VDD 0 tomestore
* pin loads (specification 2.2): 20 fF on each output
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f
CRDY RDY 0 20f

* Trapezoidal integration comes from the configuration's options (this deck alone had it from run
* C5 to C16). Steps up to 2 ns between edges, where the stimulus's 0.4 ns print step would cap them
* (about 13 % of the time points, run TS3); the figures are the bits sampled 5 ns after CLK and
* the wake time.
.save v(CLK) v(RST_N) v(PD) v(RDY) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(VDD)
.tran 0.4n {t_stop} 0 2n
.control
run
set wr_singlescale
set wr_vecnames
wrdata func.txt v(CLK) v(RDY) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(VDD)
.endc
.end
