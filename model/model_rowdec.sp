* ==================================================================================================
* model_rowdec.sp: row decoder, WLEN to word line, charge per mode
* ==================================================================================================
* One block deck of the model bench (benches/model.py). The row decoder with WLEN from the timing
* block's 4x buffer and A_Q from the controller's output buffers; the two word lines that it raises
* carry a row of 16 cells and the row's wire (spice/array.spice). Cycles as in model_ctrl.sp: a read
* of word 63 (row 15) at rise 2, a write of word 0 (row 0) at rise 3, idle cycles after.
.include ../spice/array.spice

.param per=20n t0=20n edge=125p
* CLK rise to A_Q, to WLEN, and to WLEN's fall in the read and in the write (model.py sets them from
* the decks before)
.param t_aq=0.51n t_wlen=0.85n t_wlen_off_rd=1.60n t_wlen_off_wr=2.70n

VDDR  vddr  0 {vdd}
VDDA  vdda  0 {vdd}
VPIN  vpin  0 {vdd}
VHALF vhalf 0 {vdd/2}

* one row of cells on a word line, a checkerboard held from the start
.subckt model_row WL VDD VSS
XR VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+  VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD WL VDD VSS sram_row
.ic v(xr.xc0.q)=0      v(xr.xc0.qb)={vdd}  v(xr.xc1.q)={vdd}  v(xr.xc1.qb)=0
.ic v(xr.xc2.q)=0      v(xr.xc2.qb)={vdd}  v(xr.xc3.q)={vdd}  v(xr.xc3.qb)=0
.ic v(xr.xc4.q)=0      v(xr.xc4.qb)={vdd}  v(xr.xc5.q)={vdd}  v(xr.xc5.qb)=0
.ic v(xr.xc6.q)=0      v(xr.xc6.qb)={vdd}  v(xr.xc7.q)={vdd}  v(xr.xc7.qb)=0
.ic v(xr.xc8.q)=0      v(xr.xc8.qb)={vdd}  v(xr.xc9.q)={vdd}  v(xr.xc9.qb)=0
.ic v(xr.xc10.q)=0     v(xr.xc10.qb)={vdd} v(xr.xc11.q)={vdd} v(xr.xc11.qb)=0
.ic v(xr.xc12.q)=0     v(xr.xc12.qb)={vdd} v(xr.xc13.q)={vdd} v(xr.xc13.qb)=0
.ic v(xr.xc14.q)=0     v(xr.xc14.qb)={vdd} v(xr.xc15.q)={vdd} v(xr.xc15.qb)=0
.ends model_row

* ---- A_Q: 0 to 63 at rise 2, back to 0 at rise 3 ----------------------------------------------------
VAQ aq_s 0 PWL(0 0 {t0 + 2*per + t_aq} 0 {t0 + 2*per + t_aq + edge} {vdd}
+              {t0 + 3*per + t_aq} {vdd} {t0 + 3*per + t_aq + edge} 0)
XBA2 aq2 aq_s vpin 0 sg13g2_buf_2
XBA3 aq3 aq_s vpin 0 sg13g2_buf_2
XBA4 aq4 aq_s vpin 0 sg13g2_buf_2
XBA5 aq5 aq_s vpin 0 sg13g2_buf_2

* ---- WLEN: high from t_wlen after rises 2 and 3 to its end in the read and in the write -------------
* the timing block's WLEN buffer (an inverter) from a kit buffer, so its source is WLEN's inverse
VWL wlenb_s 0 PWL(0 {vdd}
+   {t0 + 2*per + t_wlen} {vdd} {t0 + 2*per + t_wlen + edge} 0
+   {t0 + 2*per + t_wlen_off_rd} 0 {t0 + 2*per + t_wlen_off_rd + edge} {vdd}
+   {t0 + 3*per + t_wlen} {vdd} {t0 + 3*per + t_wlen + edge} 0
+   {t0 + 3*per + t_wlen_off_wr} 0 {t0 + 3*per + t_wlen_off_wr + edge} {vdd})
XBWL wlenb wlenb_s vpin 0 sg13g2_buf_1
XWB  wlenb wlen vpin 0 tm_inv4

XROW aq2 aq3 aq4 aq5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddr 0 rowdec
XW0  wl0  vdda 0 model_row
XW15 wl15 vdda 0 model_row

.save v(wlen) v(wl0) v(wl15) v(aq2) v(xrow.pl0) v(xrow.pl3) v(xrow.ph0) v(xrow.ph3) v(vhalf) i(vddr)
.tran 0.2n {t0 + 5*per + 1n}
.control
run
let vh = v(vhalf)[0]
meas tran tw15  trig v(wlen) val=vh rise=1 targ v(wl15) val=vh rise=1
meas tran tw0   trig v(wlen) val=vh rise=2 targ v(wl0)  val=vh rise=1
meas tran tf15  trig v(wlen) val=vh fall=1 targ v(wl15) val=vh fall=1
meas tran tf0   trig v(wlen) val=vh fall=2 targ v(wl0)  val=vh fall=1
* the low predecoder (not gated by WLEN) settles; the gated high one rises after WLEN
meas tran tpl3  trig v(aq2)  val=vh rise=1 targ v(xrow.pl3) val=vh rise=1
meas tran tpl0  trig v(aq2)  val=vh fall=1 targ v(xrow.pl0) val=vh rise=1
meas tran tph3  trig v(wlen) val=vh rise=1 targ v(xrow.ph3) val=vh rise=1
meas tran tph0  trig v(wlen) val=vh rise=2 targ v(xrow.ph0) val=vh rise=1
let t_wlen_wl_ns      = max(tw15, tw0) * 1e9
let t_wlen_wl_fall_ns = max(tf15, tf0) * 1e9
let t_aq_decode_ns    = max(tpl3, tpl0) * 1e9
let t_wlen_ph_ns      = min(tph3, tph0) * 1e9

* ---- charge: the mean of the two access cycles, and an idle cycle, also taken as parked ------------
* (the decoder has no park input: parked, it holds as in an idle cycle); rises 2 to 5 at 60 to 120 ns
meas tran qa2 integ i(vddr) from=60n  to=80n
meas tran qa3 integ i(vddr) from=80n  to=100n
meas tran qi4 integ i(vddr) from=100n to=120n
meas tran ip4 avg   i(vddr) from=100n to=120n
let q_rowdec_access_fc = -(qa2 + qa3) / 2 * 1e15
let q_rowdec_idle_fc   = -qi4 * 1e15
let i_rowdec_pd_ua     = -ip4 * 1e6
print t_wlen_wl_ns t_wlen_wl_fall_ns t_aq_decode_ns t_wlen_ph_ns
print q_rowdec_access_fc q_rowdec_idle_fc i_rowdec_pd_ua
.endc
