* read: read access on the critical path, from the CLK pin to DOUT valid (specification 2.3,
* read_access), through the controller's cells, the core's timing, the row decoder, the word line of
* row 15, a full column of array loads (16 cells and the estimated wire), the column slice, the sense
* amplifier and its restoring stage, the output latch and the DOUT driver into 20 fF.
* Words 63 (row 15, column 3) and 3 (row 0, column 3) are preset by .ic to 1111 and 0000 and read in
* turn (benches/stimulus.py, read_path) at CLK rises 2 (a 1 after a 0: DOUT is reset low) and 3 (a 0
* after a 1), every bit, and the slower is the figure t_read_ns. Also printed (design review O1, O2,
* O4): t_lead_ps, WLEN's rise after the last A_Q bit settles; t_hold_capt_ps, SE's fall after the
* latch closes; sao_low_pct, the restored sense output of a read 0 when the latch closes.
.include ../spice/tomestore.spice
.include stim_read.inc

VDD VDD 0 {vdd}
VHALF vhalf 0 {vdd/2}
XDUT CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD DOUT0 DOUT1 DOUT2 DOUT3 RDY VDD 0 tomestore
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f
CRDY RDY 0 20f

.save v(clk) v(vhalf) v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.aq2) v(xdut.aq3) v(xdut.aq4) v(xdut.aq5)
+ v(xdut.xcore.wlen) v(xdut.xcore.se) v(xdut.xcore.capt)
+ v(xdut.xcore.sao0) v(xdut.xcore.sao1) v(xdut.xcore.sao2) v(xdut.xcore.sao3)
.tran 0.2n {t_stop}
.control
run
let vh = v(vhalf)[0]
* read access, every bit, both polarities (rise 3 = CLK rise 2, rise 4 = CLK rise 3)
meas tran tr0 trig v(clk) val=vh rise=3 targ v(dout0) val=vh rise=1
meas tran tr1 trig v(clk) val=vh rise=3 targ v(dout1) val=vh rise=1
meas tran tr2 trig v(clk) val=vh rise=3 targ v(dout2) val=vh rise=1
meas tran tr3 trig v(clk) val=vh rise=3 targ v(dout3) val=vh rise=1
meas tran tf0 trig v(clk) val=vh rise=4 targ v(dout0) val=vh fall=1
meas tran tf1 trig v(clk) val=vh rise=4 targ v(dout1) val=vh fall=1
meas tran tf2 trig v(clk) val=vh rise=4 targ v(dout2) val=vh fall=1
meas tran tf3 trig v(clk) val=vh rise=4 targ v(dout3) val=vh fall=1
let t_read_1_ns = max(max(tr0, tr1), max(tr2, tr3)) * 1e9
let t_read_0_ns = max(max(tf0, tf1), max(tf2, tf3)) * 1e9
let t_read_ns = max(t_read_1_ns, t_read_0_ns)
* WLEN lead over the last A_Q bit (A_Q[5:2] all change: 0 -> 63 at CLK rise 2, 63 -> 3 at 3;
* WLEN rises only at accesses: rises 1 and 2)
meas tran twl3 trig v(clk) val=vh rise=3 targ v(xdut.xcore.wlen) val=vh rise=1
meas tran twl4 trig v(clk) val=vh rise=4 targ v(xdut.xcore.wlen) val=vh rise=2
meas tran ta2r trig v(clk) val=vh rise=3 targ v(xdut.aq2) val=vh rise=1
meas tran ta3r trig v(clk) val=vh rise=3 targ v(xdut.aq3) val=vh rise=1
meas tran ta4r trig v(clk) val=vh rise=3 targ v(xdut.aq4) val=vh rise=1
meas tran ta5r trig v(clk) val=vh rise=3 targ v(xdut.aq5) val=vh rise=1
meas tran ta2f trig v(clk) val=vh rise=4 targ v(xdut.aq2) val=vh fall=1
meas tran ta3f trig v(clk) val=vh rise=4 targ v(xdut.aq3) val=vh fall=1
meas tran ta4f trig v(clk) val=vh rise=4 targ v(xdut.aq4) val=vh fall=1
meas tran ta5f trig v(clk) val=vh rise=4 targ v(xdut.aq5) val=vh fall=1
let lead3 = twl3 - max(max(ta2r, ta3r), max(ta4r, ta5r))
let lead4 = twl4 - max(max(ta2f, ta3f), max(ta4f, ta5f))
let t_lead_ps = min(lead3, lead4) * 1e12
* SE falls after the latch closes (design review O1), in both reads
meas tran tcf3 trig v(clk) val=vh rise=3 targ v(xdut.xcore.capt) val=vh fall=1
meas tran tsf3 trig v(clk) val=vh rise=3 targ v(xdut.xcore.se) val=vh fall=1
meas tran tcf4 trig v(clk) val=vh rise=4 targ v(xdut.xcore.capt) val=vh fall=2
meas tran tsf4 trig v(clk) val=vh rise=4 targ v(xdut.xcore.se) val=vh fall=2
let t_hold_capt_ps = min(tsf3 - tcf3, tsf4 - tcf4) * 1e12
* restored sense output of the read 0 (CLK rise 3) when the latch closes (design review O2): its
* distance from VSS, the worst of the four bits, in % of VDD
meas tran tcl4 when v(xdut.xcore.capt)=vh fall=2
meas tran saol0 find v(xdut.xcore.sao0) at=tcl4
meas tran saol1 find v(xdut.xcore.sao1) at=tcl4
meas tran saol2 find v(xdut.xcore.sao2) at=tcl4
meas tran saol3 find v(xdut.xcore.sao3) at=tcl4
let sao_low_pct = max(max(abs(saol0), abs(saol1)), max(abs(saol2), abs(saol3))) / vh * 50
print t_read_ns t_read_1_ns t_read_0_ns t_lead_ps t_hold_capt_ps sao_low_pct
.endc
.end
