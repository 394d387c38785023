* ==================================================================================================
* model_read.sp: whole-macro read for the model's agreement, two reads
* ==================================================================================================
* The transistor read of the model bench (benches/model.py): the read bench's critical path
* (benches/read.sp) cut to the two reads that change DOUT. Word 63 (row 15, column 3) holds 1111 and
* word 3 (row 0, column 3) holds 0000; they are read at CLK rises 2 (a 1 after DOUT's reset 0) and 3
* (a 0 after a 1) (benches/stimulus.py, model_read). Besides the read access of each polarity it
* prints the times at which the stages of the model are passed, for the stage-by-stage comparison.
.include ../spice/tomestore.spice
.include stim_model_read.inc

VDD   VDD   0 {vdd}
VHALF vhalf 0 {vdd/2}
XDUT CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD DOUT0 DOUT1 DOUT2 DOUT3 RDY VDD 0 tomestore
CD0  DOUT0 0 20f
CD1  DOUT1 0 20f
CD2  DOUT2 0 20f
CD3  DOUT3 0 20f
CRDY RDY   0 20f

.save v(clk) v(vhalf) v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.cko) v(xdut.xcore.wlen)
+ v(xdut.xcore.se) v(xdut.xcore.capt) v(xdut.xcore.sao0)
.tran 0.2n {t_stop}
.control
run
let vh = v(vhalf)[0]

* ---- read access, every bit: rise 2 (v(clk)'s third) reads 1s, rise 3 reads 0s ----------------------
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

* ---- the stages of the read 0 at rise 3, from the CLK rise --------------------------------------------
meas tran sck  trig v(clk) val=vh rise=4 targ v(xdut.cko)         val=vh rise=4
meas tran swl  trig v(clk) val=vh rise=4 targ v(xdut.xcore.wlen)  val=vh rise=2
meas tran sse  trig v(clk) val=vh rise=4 targ v(xdut.xcore.se)    val=vh rise=2
meas tran sca  trig v(clk) val=vh rise=4 targ v(xdut.xcore.capt)  val=vh rise=2
meas tran ssa  trig v(clk) val=vh rise=4 targ v(xdut.xcore.sao0)  val=vh fall=1
let stage_cko_ns  = sck * 1e9
let stage_wlen_ns = swl * 1e9
let stage_se_ns   = sse * 1e9
let stage_capt_ns = sca * 1e9
let stage_sao_ns  = ssa * 1e9
print t_read_ns t_read_1_ns t_read_0_ns
print stage_cko_ns stage_wlen_ns stage_se_ns stage_capt_ns stage_sao_ns
.endc
