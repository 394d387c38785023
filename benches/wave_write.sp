* ==================================================================================================
* wave_write.sp: writes at the pins for the write diagram
* ==================================================================================================
.include ../spice/tomestore.spice
.include generated/stim_wave_write.inc
VDD VDD 0 {vdd}
VHALF vhalf 0 {vdd/2}
XDUT CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD DOUT0 DOUT1 DOUT2 DOUT3 RDY VDD 0 tomestore
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f
CRDY RDY 0 20f

* Word 63 starts at 0000; CLK rise 2 writes 1111, rise 3 reads word 3, rise 4 writes 0000
* (benches/stimulus.py, write_path). Q is bit 0 of word 63 (row 15, array column 3).
.save v(clk) v(vhalf) v(vdd) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5)
+ v(din0) v(din1) v(din2) v(din3)
+ v(xdut.xcore.xarr.xr15.xc3.q) v(xdut.xcore.xarr.xr15.xc3.qb) v(xdut.xcore.wl15)
* steps up to 2 ns between edges (a tenth of the clock period)
.tran 0.2n {t_stop} 0 2n
.control
run
let vh = v(vhalf)[0]

* bit 0 of word 63, both polarities
meas tran tw1 trig v(clk) val=vh rise=3 targ v(xdut.xcore.xarr.xr15.xc3.q) val=vh rise=1
meas tran tw0 trig v(clk) val=vh rise=5 targ v(xdut.xcore.xarr.xr15.xc3.q) val=vh fall=1
let t_write_1_ns = tw1 * 1e9
let t_write_0_ns = tw0 * 1e9
print t_write_1_ns t_write_0_ns

set wr_singlescale
set wr_vecnames
wrdata wave_write.txt v(clk) v(vdd) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5)
+ v(din0) v(din1) v(din2) v(din3)
+ v(xdut.xcore.xarr.xr15.xc3.q) v(xdut.xcore.xarr.xr15.xc3.qb) v(xdut.xcore.wl15)
.endc
.end
