* ==================================================================================================
* model_ctrl.sp: controller netlist, clock to outputs and charge per mode
* ==================================================================================================
* One block deck of the model bench (benches/model.py), which includes it after the corner's header
* and the bench's cells. The controller's standard-cell netlist at its pins, driven as the whole-macro
* benches drive it, with the gates that it drives in the core as its loads, on a supply of their own.
.include ../build/ctrl.spice
.include ../benches/generated/stim_model_modes.inc
VDDC  vddc  0 {vdd}
VDDL  vddl  0 {vdd}
VHALF vhalf 0 {vdd/2}

XCTL CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3
+ WE_Q ACC PARK CKO RDY vddc 0 ctrl

* ---- loads: the core's gates on each output ---------------------------------------------------------
* the timing block's input gates (spice/timing.spice: XCK1, XH2, XSL1, XWN, XWD1, XRD1, XWE); its
* delay chains would only add run time here
XLCK CKO PARK clkib vddl 0 tm_nor2
XLPK PARK latchset latchb vddl 0 tm_nor2
XLST stopclr PARK stopset stopq vddl 0 tm_nor3
XLAC chaina ACC stopset wlenb vddl 0 tm_nand3
XLWD chaina ACC WE_Q wdenb vddl 0 tm_nand3
XLRD ACC web rdb vddl 0 tm_nand2
XLWE WE_Q web vddl 0 tm_inv
VLA  chaina   0 0
VLH  latchset 0 0
VLS  stopclr  0 0
VLT  stopset  0 0
VLW  wlen     0 0
VLC  csen     0 0
XROW AQ2 AQ3 AQ4 AQ5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddl 0 rowdec
XCOL AQ0 AQ1 csen y0 y1 y2 y3 vddl 0 coldec
* DIN_Q: one slice's write-driver gates each, about 2 fF
CDQ0 DQ0 0 2f
CDQ1 DQ1 0 2f
CDQ2 DQ2 0 2f
CDQ3 DQ3 0 2f
CRDY RDY 0 20f

.save v(clk) v(vhalf) v(cko) v(acc) v(park) v(rdy) v(aq0) v(aq1) v(aq2) v(aq3) v(aq4) v(aq5) i(vddc)
* steps up to 2 ns between edges (a tenth of the clock period)
.tran 0.2n {t_stop} 0 2n
.control
run
let vh = v(vhalf)[0]

* ---- clock to outputs: read at rise 2 (every A_Q bit rises), write at rise 3 (every bit falls) -----
* (v(clk)'s rise k + 1 is CLK rise k; CKO's first rise is the read's, at the first edge in READY)
meas tran tcko  trig v(clk) val=vh rise=3 targ v(cko) val=vh rise=1
meas tran tckf  trig v(clk) val=vh fall=3 targ v(cko) val=vh fall=1
meas tran tacc  trig v(clk) val=vh rise=3 targ v(acc) val=vh rise=1
meas tran tpark trig v(clk) val=vh rise=6 targ v(park) val=vh rise=1
meas tran trdy  trig v(clk) val=vh rise=2 targ v(rdy)  val=vh rise=1
meas tran tar0  trig v(clk) val=vh rise=3 targ v(aq0) val=vh rise=1
meas tran tar1  trig v(clk) val=vh rise=3 targ v(aq1) val=vh rise=1
meas tran tar2  trig v(clk) val=vh rise=3 targ v(aq2) val=vh rise=1
meas tran tar3  trig v(clk) val=vh rise=3 targ v(aq3) val=vh rise=1
meas tran tar4  trig v(clk) val=vh rise=3 targ v(aq4) val=vh rise=1
meas tran tar5  trig v(clk) val=vh rise=3 targ v(aq5) val=vh rise=1
meas tran taf0  trig v(clk) val=vh rise=4 targ v(aq0) val=vh fall=1
meas tran taf1  trig v(clk) val=vh rise=4 targ v(aq1) val=vh fall=1
meas tran taf2  trig v(clk) val=vh rise=4 targ v(aq2) val=vh fall=1
meas tran taf3  trig v(clk) val=vh rise=4 targ v(aq3) val=vh fall=1
meas tran taf4  trig v(clk) val=vh rise=4 targ v(aq4) val=vh fall=1
meas tran taf5  trig v(clk) val=vh rise=4 targ v(aq5) val=vh fall=1
let t_clk_cko_ns = tcko * 1e9
let t_clk_cko_fall_ns = tckf * 1e9
let t_clk_acc_ns = tacc * 1e9
let t_clk_park_ns = tpark * 1e9
let t_clk_rdy_ns = trdy * 1e9
let t_aq_rise = max(max(max(tar0, tar1), max(tar2, tar3)), max(tar4, tar5))
let t_aq_fall = max(max(max(taf0, taf1), max(taf2, taf3)), max(taf4, taf5))
let t_clk_aq_ns = max(t_aq_rise, t_aq_fall) * 1e9

* ---- charge of each mode's cycle, CLK rise to CLK rise; parked current from rise 6 to 7 -----------
meas tran tk2 when v(clk)=vh rise=3
meas tran tk3 when v(clk)=vh rise=4
meas tran tk4 when v(clk)=vh rise=5
meas tran tk5 when v(clk)=vh rise=6
meas tran tk6 when v(clk)=vh rise=7
meas tran tk7 when v(clk)=vh rise=8
meas tran qrd integ i(vddc) from=$&tk2 to=$&tk3
meas tran qwr integ i(vddc) from=$&tk3 to=$&tk4
meas tran qid integ i(vddc) from=$&tk4 to=$&tk5
meas tran ipd avg   i(vddc) from=$&tk6 to=$&tk7
let q_ctrl_read_fc  = -qrd * 1e15
let q_ctrl_write_fc = -qwr * 1e15
let q_ctrl_idle_fc  = -qid * 1e15
let i_ctrl_pd_ua    = -ipd * 1e6
print t_clk_cko_ns t_clk_cko_fall_ns t_clk_aq_ns t_clk_acc_ns t_clk_park_ns t_clk_rdy_ns
print q_ctrl_read_fc q_ctrl_write_fc q_ctrl_idle_fc i_ctrl_pd_ua
.endc
