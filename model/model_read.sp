* ==================================================================================================
* model_read.sp: whole-macro read for the model's agreement, two reads
* ==================================================================================================
* The transistor read of the model bench (benches/model.py): the read bench's critical path
* (benches/read.sp) cut to the two reads that change DOUT. Word 63 (row 15, column 3) holds 1111 and
* word 3 (row 0, column 3) holds 0000; they are read at CLK rises 2 (a 1 after DOUT's reset 0) and 3
* (a 0 after a 1) (benches/stimulus.py, model_read). The deck writes the pins' and the stages'
* waveforms; model.py takes the read access of each polarity and the stages' times from them.
* The macro is the read bench's, tomestore_cp (benches/generated/array_cp.spice).
.include ../benches/generated/tomestore_cp.spice
.include ../benches/generated/stim_model_read.inc
VDD   VDD   0 {vdd}
VHALF vhalf 0 {vdd/2}
XDUT CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD DOUT0 DOUT1 DOUT2 DOUT3 RDY VDD 0 tomestore_cp
CD0  DOUT0 0 20f
CD1  DOUT1 0 20f
CD2  DOUT2 0 20f
CD3  DOUT3 0 20f
CRDY RDY   0 20f

.save v(clk) v(vhalf) v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.cko) v(xdut.xcore.wlen)
+ v(xdut.xcore.se) v(xdut.xcore.capt) v(xdut.xcore.sao0)
* steps up to 2 ns between edges (a tenth of the clock period)
.tran 0.2n {t_stop} 0 2n
.control
run
* crossings are found by benches/model.py, which can then tell a read that never came (a lost
* read 0) from a simulation that failed
set wr_singlescale
set wr_vecnames
wrdata model_read.txt v(clk) v(vhalf) v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.cko)
+ v(xdut.xcore.wlen) v(xdut.xcore.se) v(xdut.xcore.capt) v(xdut.xcore.sao0)
.endc
