* ==================================================================================================
* write.sp: write time from the CLK pin, both polarities
* ==================================================================================================
* Word 63 is preset to 1010 and written with 0101 once, so each bit's Q and QB both cross.
* The macro is tomestore_cp: the array's rows 0 and 15 whole and the others' access devices and
* wire loads (benches/generated/array_cp.spice); notes/failures.md has its figures beside the whole array's.
.include generated/tomestore_cp.spice
.include generated/stim_write.inc
VDD VDD 0 {vdd}
VHALF vhalf 0 {vdd/2}
XDUT CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD DOUT0 DOUT1 DOUT2 DOUT3 RDY VDD 0 tomestore_cp
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f
CRDY RDY 0 20f

.save v(clk) v(vhalf) v(xdut.aq0) v(xdut.aq1) v(xdut.aq2) v(xdut.aq3) v(xdut.aq4) v(xdut.aq5) v(xdut.xcore.wlen)
+ v(xdut.we_q) v(xdut.dq0) v(xdut.dq2) v(xdut.xcore.wden)
+ v(xdut.xcore.xarr.xr15.xc3.q) v(xdut.xcore.xarr.xr15.xc7.q) v(xdut.xcore.xarr.xr15.xc11.q)
+ v(xdut.xcore.xarr.xr15.xc15.q) v(xdut.xcore.xarr.xr15.xc3.qb) v(xdut.xcore.xarr.xr15.xc7.qb)
+ v(xdut.xcore.xarr.xr15.xc11.qb) v(xdut.xcore.xarr.xr15.xc15.qb)
* steps up to 2 ns between edges (a tenth of the clock period)
.tran 0.2n {t_stop} 0 2n
.control
run
let vh = v(vhalf)[0]

* write time: the later of Q and QB, since the node that completes the flip is the figure
* rise 3 = CLK rise 2: Q of bits 0 and 2 rises, of bits 1 and 3 falls
meas tran tw1a trig v(clk) val=vh rise=3 targ v(xdut.xcore.xarr.xr15.xc3.q) val=vh rise=1
meas tran tw1c trig v(clk) val=vh rise=3 targ v(xdut.xcore.xarr.xr15.xc11.q) val=vh rise=1
meas tran tw0b trig v(clk) val=vh rise=3 targ v(xdut.xcore.xarr.xr15.xc7.q) val=vh fall=1
meas tran tw0d trig v(clk) val=vh rise=3 targ v(xdut.xcore.xarr.xr15.xc15.q) val=vh fall=1
meas tran tb1a trig v(clk) val=vh rise=3 targ v(xdut.xcore.xarr.xr15.xc3.qb) val=vh fall=1
meas tran tb1c trig v(clk) val=vh rise=3 targ v(xdut.xcore.xarr.xr15.xc11.qb) val=vh fall=1
meas tran tb0b trig v(clk) val=vh rise=3 targ v(xdut.xcore.xarr.xr15.xc7.qb) val=vh rise=1
meas tran tb0d trig v(clk) val=vh rise=3 targ v(xdut.xcore.xarr.xr15.xc15.qb) val=vh rise=1
let t_write_1_ns = max(max(tw1a, tw1c), max(tb1a, tb1c)) * 1e9
let t_write_0_ns = max(max(tw0b, tw0d), max(tb0b, tb0d)) * 1e9
let t_write_ns = max(t_write_1_ns, t_write_0_ns)
let t_first_ns = min(min(min(tw1a, tw1c), min(tb1a, tb1c)), min(min(tw0b, tw0d), min(tb0b, tb0d))) * 1e9

* WLEN lead over the last A_Q bit at the first write (address 0 -> 63: every A_Q bit rises)
meas tran twl trig v(clk) val=vh rise=3 targ v(xdut.xcore.wlen) val=vh rise=1
meas tran ta0 trig v(clk) val=vh rise=3 targ v(xdut.aq0) val=vh rise=1
meas tran ta1 trig v(clk) val=vh rise=3 targ v(xdut.aq1) val=vh rise=1
meas tran ta2 trig v(clk) val=vh rise=3 targ v(xdut.aq2) val=vh rise=1
meas tran ta3 trig v(clk) val=vh rise=3 targ v(xdut.aq3) val=vh rise=1
meas tran ta4 trig v(clk) val=vh rise=3 targ v(xdut.aq4) val=vh rise=1
meas tran ta5 trig v(clk) val=vh rise=3 targ v(xdut.aq5) val=vh rise=1
let t_lead_ps = (twl - max(max(max(ta0, ta1), max(ta2, ta3)), max(ta4, ta5))) * 1e12

* WDEN lead over WE_Q and the DIN_Q bits that change (0000 -> 0101)
meas tran twd trig v(clk) val=vh rise=3 targ v(xdut.xcore.wden) val=vh rise=1
meas tran twe trig v(clk) val=vh rise=3 targ v(xdut.we_q) val=vh rise=1
meas tran td0 trig v(clk) val=vh rise=3 targ v(xdut.dq0) val=vh rise=1
meas tran td2 trig v(clk) val=vh rise=3 targ v(xdut.dq2) val=vh rise=1
let t_wden_ns = twd * 1e9
let t_wden_lead_ps = (twd - max(twe, max(td0, td2))) * 1e12
print t_write_ns t_write_1_ns t_write_0_ns t_first_ns t_lead_ps t_wden_ns t_wden_lead_ps
.endc
.end
