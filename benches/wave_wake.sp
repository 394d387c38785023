* ==================================================================================================
* wave_wake.sp: power-down and wake for the wake diagram
* ==================================================================================================
.include ../spice/tomestore.spice
.include generated/stim_wave_wake.inc
VDD VDD 0 {vdd}
VHALF vhalf 0 {vdd/2}
XDUT CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD DOUT0 DOUT1 DOUT2 DOUT3 RDY VDD 0 tomestore
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f
CRDY RDY 0 20f

* Reset, word 0 written with 0101 at CLK rise 2 and word 1 with 1010 at rise 3, word 1 read at
* rise 4, PD high at rises 5 to 8, PD low sampled at rise 9 (E0), RDY at rise 10, word 0 read at
* rise 11 (benches/stimulus.py, wake). Every bit of DOUT changes on that read.
.save v(clk) v(vhalf) v(vdd) v(rst_n) v(ce) v(we) v(pd) v(rdy) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5)
+ v(din0) v(din1) v(din2) v(din3) v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.park)
* steps up to 2 ns between edges (a tenth of the clock period)
.tran 0.2n {t_stop} 0 2n
.control
run
let vh = v(vhalf)[0]

* E0 (v(clk) rise 10) to the last DOUT bit crossing mid-rail on the read of word 0
meas tran tk0 trig v(clk) val=vh rise=10 targ v(dout0) val=vh rise=1
meas tran tk1 trig v(clk) val=vh rise=10 targ v(dout1) val=vh fall=1
meas tran tk2 trig v(clk) val=vh rise=10 targ v(dout2) val=vh rise=1
meas tran tk3 trig v(clk) val=vh rise=10 targ v(dout3) val=vh fall=1
let t_wake_ns = max(max(tk0, tk1), max(tk2, tk3)) * 1e9
print t_wake_ns

set wr_singlescale
set wr_vecnames
wrdata wave_wake.txt v(clk) v(vdd) v(rst_n) v(ce) v(we) v(pd) v(rdy) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5)
+ v(din0) v(din1) v(din2) v(din3) v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.park)
.endc
.end
