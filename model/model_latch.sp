* ==================================================================================================
* model_latch.sp: output latch and pin driver, CAPT to DOUT
* ==================================================================================================
* One block deck of the model bench (benches/model.py). The four output latches on CAPT from the
* timing block's 4x buffer, each driving the 20 fF pin load. SAO settles 0.5 ns before CAPT rises,
* as in a read, so the figures are the latch's own: CAPT's rise to DOUT at VDD/2. Cycles as in
* model_ctrl.sp: a read 1 at rise 2 (DOUT from its reset 0), a read 0 at rise 3, then idle cycles.

.param per=20n t0=20n edge=125p
* CAPT's rise and fall after the CLK rise at the pin (model.py sets them from the decks before)
.param t_capt=2.08n t_close=2.48n

VDDO  vddo  0 {vdd}
VPIN  vpin  0 {vdd}
VHALF vhalf 0 {vdd/2}

VRST rst_s 0 PWL(0 0 5n 0 {5n + edge} {vdd})
XBRST rst_n rst_s vpin 0 sg13g2_buf_1
* the restored sense output: high at rest, low in the read 0 from 0.5 ns before CAPT to CAPT's fall
VSAO sao_s 0 PWL(0 {vdd} {t0 + 3*per + t_capt - 0.5n} {vdd} {t0 + 3*per + t_capt - 0.5n + edge} 0
+   {t0 + 3*per + t_close + 0.2n} 0 {t0 + 3*per + t_close + 0.2n + edge} {vdd})
XBSAO sao sao_s vpin 0 sg13g2_buf_1
* CAPT pulses in the reads at rises 2 and 3 (the source is the 4x buffer's inverse)
VCAPT captb_s 0 PWL(0 {vdd}
+   {t0 + 2*per + t_capt} {vdd} {t0 + 2*per + t_capt + edge} 0
+   {t0 + 2*per + t_close} 0 {t0 + 2*per + t_close + edge} {vdd}
+   {t0 + 3*per + t_capt} {vdd} {t0 + 3*per + t_capt + edge} 0
+   {t0 + 3*per + t_close} 0 {t0 + 3*per + t_close + edge} {vdd})
XBCAPT captb captb_s vpin 0 sg13g2_buf_1
XTB    captb capt vpin 0 tm_inv4

XL0 sao capt rst_n dout0 vddo 0 dout_latch
XL1 sao capt rst_n dout1 vddo 0 dout_latch
XL2 sao capt rst_n dout2 vddo 0 dout_latch
XL3 sao capt rst_n dout3 vddo 0 dout_latch
CD0 dout0 0 20f
CD1 dout1 0 20f
CD2 dout2 0 20f
CD3 dout3 0 20f

.save v(vhalf) v(capt) v(sao) v(dout0) i(vddo)
.tran 0.2n {t0 + 5*per + 1n}
.control
run
let vh = v(vhalf)[0]
meas tran tr trig v(capt) val=vh rise=1 targ v(dout0) val=vh rise=1
meas tran tf trig v(capt) val=vh rise=2 targ v(dout0) val=vh fall=1
let t_capt_dout_rise_ns = tr * 1e9
let t_capt_dout_fall_ns = tf * 1e9

* ---- charge of a latch: the mean of the two reads, and an idle cycle, also taken as parked ----------
meas tran q2 integ i(vddo) from=60n  to=80n
meas tran q3 integ i(vddo) from=80n  to=100n
meas tran q4 integ i(vddo) from=100n to=120n
meas tran i4 avg   i(vddo) from=100n to=120n
let q_latch_read_fc = -(q2 + q3) / 2 / 4 * 1e15
let q_latch_idle_fc = -q4 / 4 * 1e15
let i_latch_pd_ua   = -i4 / 4 * 1e6
print t_capt_dout_rise_ns t_capt_dout_fall_ns q_latch_read_fc q_latch_idle_fc i_latch_pd_ua
.endc
