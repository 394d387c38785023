* ==================================================================================================
* wave_read.sp: reads at the pins for the read diagram
* ==================================================================================================
.include ../spice/tomestore.spice
.include generated/stim_wave_read.inc
VDD VDD 0 {vdd}
VHALF vhalf 0 {vdd/2}
XDUT CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD DOUT0 DOUT1 DOUT2 DOUT3 RDY VDD 0 tomestore
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f
CRDY RDY 0 20f

* Words 63 and 59 hold 1111 and words 3 and 7 hold 0000; they are read at CLK rises 2 to 5
* (benches/stimulus.py, read_path).
.save v(clk) v(vhalf) v(vdd) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5)
+ v(dout0) v(dout1) v(dout2) v(dout3)
+ v(xdut.xcore.bl3) v(xdut.xcore.blb3) v(xdut.xcore.se)
* steps up to 2 ns between edges (a tenth of the clock period)
.tran 0.2n {t_stop} 0 2n
.control
run
let vh = v(vhalf)[0]

* the two reads that change DOUT, slowest bit each
meas tran tr0 trig v(clk) val=vh rise=3 targ v(dout0) val=vh rise=1
meas tran tr1 trig v(clk) val=vh rise=3 targ v(dout1) val=vh rise=1
meas tran tr2 trig v(clk) val=vh rise=3 targ v(dout2) val=vh rise=1
meas tran tr3 trig v(clk) val=vh rise=3 targ v(dout3) val=vh rise=1
meas tran tf0 trig v(clk) val=vh rise=5 targ v(dout0) val=vh fall=1
meas tran tf1 trig v(clk) val=vh rise=5 targ v(dout1) val=vh fall=1
meas tran tf2 trig v(clk) val=vh rise=5 targ v(dout2) val=vh fall=1
meas tran tf3 trig v(clk) val=vh rise=5 targ v(dout3) val=vh fall=1
let t_read_1_ns = max(max(tr0, tr1), max(tr2, tr3)) * 1e9
let t_read_0_ns = max(max(tf0, tf1), max(tf2, tf3)) * 1e9
print t_read_1_ns t_read_0_ns

set wr_singlescale
set wr_vecnames
wrdata wave_read.txt v(clk) v(vdd) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.xcore.bl3) v(xdut.xcore.blb3) v(xdut.xcore.se)
.endc
.end
