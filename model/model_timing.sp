* ==================================================================================================
* model_timing.sp: timing block, CKO to every control line, charge per mode
* ==================================================================================================
* One block deck of the model bench (benches/model.py). The timing block from CKO, ACC, WE_Q and
* PARK, each through a kit buffer as the controller's outputs are, timed from CKO. Its loads are the
* blocks that it drives: the row decoder on WLEN, the column decoder on CSEN (on a supply of its own,
* measured too) with the four slices on its column selects, the four slices on PRE, PARKW, SE and
* WDEN, and the four output latches on CAPT. Cycles as in model/model_ctrl.sp: E0 at rise 0 (PARK
* falls; CKO stays low), a read at rise 2 (CKO's first rise), a write at rise 3, an idle cycle at
* rise 4, PD sampled high at rise 5. The parked current is taken before E0, with PARK high and CKO
* low. A_Q holds word 15 (row 3, column 3), DIN_Q 0000.

.param per=20n t0=20n edge=125p
* ACC, WE_Q and PARK at the controller's pins less CKO there, from the same CLK rise (model.py sets
* them from model_ctrl.sp)
.param t_acc=0.10n t_aq=0.26n t_park=-0.06n

VDDT  vddt  0 {vdd}
VDDD  vddd  0 {vdd}
VDDL  vddl  0 {vdd}
VPIN  vpin  0 {vdd}
VHALF vhalf 0 {vdd/2}

* ---- CKO: rises 2 to 5, the ones that the controller's clock gate passes ---------------------------
* Every source below is centred on its time: its VDD/2 point is t0 + k*per (+ the offset).
VCKO cko_s 0 PWL(0 0
+   {t0 + 2*per - edge/2} 0 {t0 + 2*per + edge/2} {vdd} {t0 + 2*per + per/2 - edge/2} {vdd} {t0 + 2*per + per/2 + edge/2} 0
+   {t0 + 3*per - edge/2} 0 {t0 + 3*per + edge/2} {vdd} {t0 + 3*per + per/2 - edge/2} {vdd} {t0 + 3*per + per/2 + edge/2} 0
+   {t0 + 4*per - edge/2} 0 {t0 + 4*per + edge/2} {vdd} {t0 + 4*per + per/2 - edge/2} {vdd} {t0 + 4*per + per/2 + edge/2} 0
+   {t0 + 5*per - edge/2} 0 {t0 + 5*per + edge/2} {vdd} {t0 + 5*per + per/2 - edge/2} {vdd} {t0 + 5*per + per/2 + edge/2} 0)
XBCKO cko cko_s vpin 0 sg13g2_buf_2

* ---- ACC, WE_Q, PARK through the controller's output buffers (sg13g2_buf_2) ------------------------
VACC  acc_s  0 PWL(0 0 {t0 + 2*per + t_acc - edge/2} 0 {t0 + 2*per + t_acc + edge/2} {vdd}
+                  {t0 + 4*per + t_acc - edge/2} {vdd} {t0 + 4*per + t_acc + edge/2} 0)
VWE   we_s   0 PWL(0 0 {t0 + 3*per + t_aq - edge/2} 0 {t0 + 3*per + t_aq + edge/2} {vdd})
VPARK park_s 0 PWL(0 {vdd} {t0 + t_park - edge/2} {vdd} {t0 + t_park + edge/2} 0)
XBACC acc  acc_s  vpin 0 sg13g2_buf_2
XBWE  we_q we_s   vpin 0 sg13g2_buf_2
XBPK  park park_s vpin 0 sg13g2_buf_2

XTIM cko acc we_q park pre parkw wlen csen se wden capt vddt 0 timing

* ---- loads ----------------------------------------------------------------------------------------
* row decoder on word 15's row (A_Q[5:2] = 0011), column decoder on column 3
VAQ1 aqhi 0 {vdd}
XROW aqhi aqhi 0 0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddl 0 rowdec
XCOL aqhi aqhi csen y0 y1 y2 y3 vddd 0 coldec
* four slices; each bit line carries about the capacitance of a column (wire and 16 cells)
XS0 b00 b01 b02 b03 c00 c01 c02 c03 y0 y1 y2 y3 pre parkw se wden 0 sao0 vddl 0 colslice
XS1 b10 b11 b12 b13 c10 c11 c12 c13 y0 y1 y2 y3 pre parkw se wden 0 sao1 vddl 0 colslice
XS2 b20 b21 b22 b23 c20 c21 c22 c23 y0 y1 y2 y3 pre parkw se wden 0 sao2 vddl 0 colslice
XS3 b30 b31 b32 b33 c30 c31 c32 c33 y0 y1 y2 y3 pre parkw se wden 0 sao3 vddl 0 colslice
CB00 b00 0 20f
CB01 b01 0 20f
CB02 b02 0 20f
CB03 b03 0 20f
CC00 c00 0 20f
CC01 c01 0 20f
CC02 c02 0 20f
CC03 c03 0 20f
CB10 b10 0 20f
CB11 b11 0 20f
CB12 b12 0 20f
CB13 b13 0 20f
CC10 c10 0 20f
CC11 c11 0 20f
CC12 c12 0 20f
CC13 c13 0 20f
CB20 b20 0 20f
CB21 b21 0 20f
CB22 b22 0 20f
CB23 b23 0 20f
CC20 c20 0 20f
CC21 c21 0 20f
CC22 c22 0 20f
CC23 c23 0 20f
CB30 b30 0 20f
CB31 b31 0 20f
CB32 b32 0 20f
CB33 b33 0 20f
CC30 c30 0 20f
CC31 c31 0 20f
CC32 c32 0 20f
CC33 c33 0 20f
* the slices' outputs see the latches' input gates; the latches take a fixed SAO here, so that no
* sense amplifier with equal inputs sits at its trip point on a latch input
CO0 sao0 0 3f
CO1 sao1 0 3f
CO2 sao2 0 3f
CO3 sao3 0 3f
VRST rst_s 0 PWL(0 0 5n 0 {5n + edge} {vdd})
XBRST rst_n rst_s vpin 0 sg13g2_buf_1
XBSAO saoin vpin vpin 0 sg13g2_buf_1
XL0 saoin capt rst_n dout0 vddl 0 dout_latch
XL1 saoin capt rst_n dout1 vddl 0 dout_latch
XL2 saoin capt rst_n dout2 vddl 0 dout_latch
XL3 saoin capt rst_n dout3 vddl 0 dout_latch
CD0 dout0 0 20f
CD1 dout1 0 20f
CD2 dout2 0 20f
CD3 dout3 0 20f

.save v(park) v(cko) v(vhalf) v(wlen) v(csen) v(y3) v(se) v(capt) v(wden) v(pre) v(parkw)
+ i(vddt) i(vddd)
.tran 0.2n {t0 + 5*per + 2n}
.control
run
let vh = v(vhalf)[0]

* ---- read at rise 2 (CKO's first rise), write at rise 3 -------------------------------------------
meas tran tcw   trig v(cko)  val=vh rise=1 targ v(wlen) val=vh rise=1
meas tran tws   trig v(wlen) val=vh rise=1 targ v(se)   val=vh rise=1
meas tran twy   trig v(wlen) val=vh rise=1 targ v(y3)   val=vh rise=1
meas tran tsc   trig v(se)   val=vh rise=1 targ v(capt) val=vh rise=1
meas tran tscl  trig v(se)   val=vh rise=1 targ v(capt) val=vh fall=1
meas tran tsf   trig v(se)   val=vh rise=1 targ v(se)   val=vh fall=1
meas tran tcp   trig v(cko)  val=vh rise=1 targ v(pre)  val=vh fall=1
meas tran twd   trig v(wlen) val=vh rise=2 targ v(wden) val=vh rise=1
* ---- word line's end: at SE in the read, when the latch would close in the write -------------------
meas tran twr   trig v(cko)  val=vh rise=1 targ v(wlen) val=vh fall=1
meas tran tww   trig v(cko)  val=vh rise=2 targ v(wlen) val=vh fall=2
meas tran tfy   trig v(cko)  val=vh rise=1 targ v(y3)   val=vh fall=1
* ---- CKO fall of the read and of the write --------------------------------------------------------
meas tran tfp   trig v(cko)  val=vh fall=1 targ v(pre)  val=vh rise=2
meas tran tfd   trig v(cko)  val=vh fall=2 targ v(wden) val=vh fall=1
* ---- wake: PARK's fall at E0 lets the park pair go and starts the first precharge -----------------
meas tran tfk   trig v(park) val=vh fall=1 targ v(parkw) val=vh fall=1
meas tran tfpw  trig v(park) val=vh fall=1 targ v(pre)   val=vh rise=1
let t_cko_wlen_ns    = tcw * 1e9
let t_wlen_se_ns     = tws * 1e9
let t_wlen_y_ns      = twy * 1e9
let t_wlen_wden_ns   = twd * 1e9
let t_se_capt_ns     = tsc * 1e9
let t_se_close_ns    = tscl * 1e9
let t_se_off_ns      = tsf * 1e9
let t_cko_pre_off_ns = tcp * 1e9
let t_wlen_off_read_ns  = twr * 1e9
let t_wlen_off_write_ns = tww * 1e9
let t_y_off_ns       = tfy * 1e9
let t_fall_wden_ns   = tfd * 1e9
let t_fall_pre_ns    = tfp * 1e9
let t_wake_parkw_ns  = tfk * 1e9
let t_wake_pre_ns    = tfpw * 1e9

* ---- charge of each mode's cycle (timing block, column decoder) -------------------------------------
meas tran tk2 when v(cko)=vh rise=1
meas tran tk3 when v(cko)=vh rise=2
meas tran tk4 when v(cko)=vh rise=3
meas tran tk5 when v(cko)=vh rise=4
meas tran qtr integ i(vddt) from=$&tk2 to=$&tk3
meas tran qtw integ i(vddt) from=$&tk3 to=$&tk4
meas tran qti integ i(vddt) from=$&tk4 to=$&tk5
meas tran itp avg   i(vddt) from=5n to=20n
meas tran qdr integ i(vddd) from=$&tk2 to=$&tk3
meas tran qdw integ i(vddd) from=$&tk3 to=$&tk4
meas tran qdi integ i(vddd) from=$&tk4 to=$&tk5
meas tran idp avg   i(vddd) from=5n to=20n
let q_timing_read_fc  = -qtr * 1e15
let q_timing_write_fc = -qtw * 1e15
let q_timing_idle_fc  = -qti * 1e15
let i_timing_pd_ua    = -itp * 1e6
let q_coldec_read_fc  = -qdr * 1e15
let q_coldec_write_fc = -qdw * 1e15
let q_coldec_idle_fc  = -qdi * 1e15
let i_coldec_pd_ua    = -idp * 1e6
print t_cko_wlen_ns t_wlen_se_ns t_wlen_y_ns t_wlen_wden_ns t_se_capt_ns t_se_close_ns t_se_off_ns
print t_cko_pre_off_ns t_wlen_off_read_ns t_wlen_off_write_ns t_y_off_ns t_fall_wden_ns t_fall_pre_ns
print t_wake_parkw_ns t_wake_pre_ns
print q_timing_read_fc q_timing_write_fc q_timing_idle_fc i_timing_pd_ua
print q_coldec_read_fc q_coldec_write_fc q_coldec_idle_fc i_coldec_pd_ua
.endc
