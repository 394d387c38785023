* ==================================================================================================
* bank_read.sp: read of row 15 through the drawn bank
* ==================================================================================================
* Row 15 holds 0, 1, 0, 1 in column 0 of slices 0 to 3, every other row the opposite
* (benches/generated/ic_bank.inc). The cell nodes there are the flat extraction's names.
.include ../spice/bank.spice
.include generated/ic_bank.inc

* ---- supplies ------------------------------------------------------------------------------------
VDD   vdd   0 {vdd}
VPIN  vpin  0 {vdd}
VHALF vhalf 0 {vdd/2}

* ---- inputs: ideal edges through kit buffers -----------------------------------------------------
* A_Q[5:2] = 1111 from 0.2 ns. Precharge ends and Y0 selects at 2.0 ns, WLEN rises at 2.2 ns
* through a 4x buffer as the timing block drives it, and SE follows by three chain-B pairs at ss_cold
* (0.746 ns); the macro now has five, so this is a shorter wait than it takes.
VAQ   aq_s   0 PWL(0 0 0.2n 0 0.25n {vdd})
VPRE  pre_s  0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
VY0   y0_s   0 PWL(0 0 2n 0 2.05n {vdd})
VWLEN wlen_s 0 PWL(0 0 2.2n 0 2.25n {vdd})
VSE   se_s   0 PWL(0 0 2.946n 0 2.996n {vdd})
XBA2  aq2  aq_s   vpin 0 sg13g2_buf_1
XBA3  aq3  aq_s   vpin 0 sg13g2_buf_1
XBA4  aq4  aq_s   vpin 0 sg13g2_buf_1
XBA5  aq5  aq_s   vpin 0 sg13g2_buf_1
XBWL  wlen wlen_s vpin 0 sg13g2_buf_4
XBPRE pre  pre_s  vpin 0 sg13g2_buf_4
XBY0  y0   y0_s   vpin 0 sg13g2_buf_4
XBSE  se   se_s   vpin 0 sg13g2_buf_4

* held low: other columns, park, write
XBY1  y1    0 vpin 0 sg13g2_buf_1
XBY2  y2    0 vpin 0 sg13g2_buf_1
XBY3  y3    0 vpin 0 sg13g2_buf_1
XBPK  parkw 0 vpin 0 sg13g2_buf_1
XBWD  wden  0 vpin 0 sg13g2_buf_1
XBD0  dq0   0 vpin 0 sg13g2_buf_1
XBD1  dq1   0 vpin 0 sg13g2_buf_1
XBD2  dq2   0 vpin 0 sg13g2_buf_1
XBD3  dq3   0 vpin 0 sg13g2_buf_1

* ---- bank ----------------------------------------------------------------------------------------
XDUT aq2 aq3 aq4 aq5 wlen y0 y1 y2 y3 pre parkw se wden dq0 dq1 dq2 dq3 sao0 sao1 sao2 sao3
+ vdd 0 bank
* output latches' clocked inputs
CS0 sao0 0 3f
CS1 sao1 0 3f
CS2 sao2 0 3f
CS3 sao3 0 3f

.save v(wlen) v(se) v(vhalf) v(xdut.wl15) v(sao0) v(sao1) v(sao2) v(sao3)
+ v(xdut.xs0_dl) v(xdut.xs0_dlb) v(xdut.xs1_dl) v(xdut.xs1_dlb)
+ v(xdut.xs2_dl) v(xdut.xs2_dlb) v(xdut.xs3_dl) v(xdut.xs3_dlb)
.tran 10p 4.5n
.control
run
let vh = v(vhalf)[0]
meas tran t_en  when v(wlen)=vh rise=1
meas tran t_wl  when v(xdut.wl15)=vh rise=1
meas tran t_se  when v(se)=vh rise=1
meas tran t_s0  when v(sao0)=vh fall=1
meas tran t_s2  when v(sao2)=vh fall=1
meas tran s1_min min v(sao1) from=2n to=4.5n
meas tran s3_min min v(sao3) from=2n to=4.5n
meas tran dl0  find v(xdut.xs0_dl)  at=t_se
meas tran dlb0 find v(xdut.xs0_dlb) at=t_se
meas tran dl1  find v(xdut.xs1_dl)  at=t_se
meas tran dlb1 find v(xdut.xs1_dlb) at=t_se
let t_wl_ns    = (t_wl - t_en) * 1e9
let t_sense_ns = (max(t_s0, t_s2) - t_se) * 1e9
let t_read_ns  = (max(t_s0, t_s2) - t_en) * 1e9
let sao1_low_pct = (1 - min(s1_min, s3_min) / (2 * vh)) * 100
let dv0_mv = (dlb0 - dl0) * 1e3
let dv1_mv = (dl1 - dlb1) * 1e3
echo "t_wl_ns = $&t_wl_ns"
echo "t_sense_ns = $&t_sense_ns"
echo "t_read_ns = $&t_read_ns"
echo "sao1_low_pct = $&sao1_low_pct"
echo "dv0_mv = $&dv0_mv"
echo "dv1_mv = $&dv1_mv"
.endc
.end
