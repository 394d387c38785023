* ==================================================================================================
* model_slice.sp: column slice on its array columns, read, write, wake
* ==================================================================================================
* One block deck of the model bench (benches/model.py). One column slice (the drawn one, extracted,
* where the netlist has it) on four columns of 16 cells and their bit-line wire, with word line 0
* from the row decoder (the rest of the row on it too) and column select 0 from the column decoder.
* Every other control line comes from the timing block's 4x buffer, each edge at the time that
* model_ctrl.sp, model_timing.sp and model_rowdec.sp measured (model.py sets the parameters).
* Cycles: parked from the start (the parked current is taken there), E0 at rise 0 (PARK falls: the
* park pair lets go and the first precharge runs until rise 2), a read 0 at rise 2, a write 1 at rise 3
* and a write 0 at rise 4 into the same cell, and an idle cycle at rise 5. The other three slices
* load the shared control lines.
.include ../spice/bitcell.spice

.param per=20n t0=20n edge=125p
* edges after the CLK rise at the pin
.param t_aq=0.51n t_wlen=0.85n t_se=1.44n t_se_off=1.41n t_wden=1.00n t_pre_off=0.51n
.param t_wake_parkw=0.52n t_wake_pre=0.51n
* the word line's end after the CLK rise, in the read and in the writes
.param t_wlen_off_rd=1.60n t_wlen_off_wr=2.70n
* edges after the CLK fall at the pin
.param t_wden_fall=1.06n t_pre=1.44n

VDDS  vdds  0 {vdd}
VDDA  vdda  0 {vdd}
VPIN  vpin  0 {vdd}
VHALF vhalf 0 {vdd/2}

* ---- array: four columns; cell 0 of each on word line 0 ---------------------------------------------
* Cell 0 of column 0 holds 0 (the cell that is read and written), cells 0 of the other columns are
* half-selected; every other cell holds 1, so its access device leaks into BLB, the line that must
* stay high in a read 0.
.subckt model_column BL BLB WL VDD VSS q0=0
XB0  BL BLB WL  VDD VSS bitcell
XB1  BL BLB VSS VDD VSS bitcell
XB2  BL BLB VSS VDD VSS bitcell
XB3  BL BLB VSS VDD VSS bitcell
XB4  BL BLB VSS VDD VSS bitcell
XB5  BL BLB VSS VDD VSS bitcell
XB6  BL BLB VSS VDD VSS bitcell
XB7  BL BLB VSS VDD VSS bitcell
XB8  BL BLB VSS VDD VSS bitcell
XB9  BL BLB VSS VDD VSS bitcell
XB10 BL BLB VSS VDD VSS bitcell
XB11 BL BLB VSS VDD VSS bitcell
XB12 BL BLB VSS VDD VSS bitcell
XB13 BL BLB VSS VDD VSS bitcell
XB14 BL BLB VSS VDD VSS bitcell
XB15 BL BLB VSS VDD VSS bitcell
* Metal2 over 16 cells, 0.4 fF a cell (spice/array.spice)
CW  BL  VSS 6.4f
CWB BLB VSS 6.4f
.ic v(xb0.q)={q0*vdd}  v(xb0.qb)={(1-q0)*vdd}
.ic v(xb1.q)={vdd}     v(xb1.qb)=0      v(xb2.q)={vdd}   v(xb2.qb)=0    v(xb3.q)={vdd}   v(xb3.qb)=0
.ic v(xb4.q)={vdd}     v(xb4.qb)=0      v(xb5.q)={vdd}   v(xb5.qb)=0    v(xb6.q)={vdd}   v(xb6.qb)=0
.ic v(xb7.q)={vdd}     v(xb7.qb)=0      v(xb8.q)={vdd}   v(xb8.qb)=0    v(xb9.q)={vdd}   v(xb9.qb)=0
.ic v(xb10.q)={vdd}    v(xb10.qb)=0     v(xb11.q)={vdd}  v(xb11.qb)=0   v(xb12.q)={vdd}  v(xb12.qb)=0
.ic v(xb13.q)={vdd}    v(xb13.qb)=0     v(xb14.q)={vdd}  v(xb14.qb)=0   v(xb15.q)={vdd}  v(xb15.qb)=0
.ends model_column

* the other twelve cells of row 0 (bit lines held at VDD) and the word line's wire
.subckt model_rest WL VDD VSS
XC0  VDD VDD WL VDD VSS bitcell
XC1  VDD VDD WL VDD VSS bitcell
XC2  VDD VDD WL VDD VSS bitcell
XC3  VDD VDD WL VDD VSS bitcell
XC4  VDD VDD WL VDD VSS bitcell
XC5  VDD VDD WL VDD VSS bitcell
XC6  VDD VDD WL VDD VSS bitcell
XC7  VDD VDD WL VDD VSS bitcell
XC8  VDD VDD WL VDD VSS bitcell
XC9  VDD VDD WL VDD VSS bitcell
XC10 VDD VDD WL VDD VSS bitcell
XC11 VDD VDD WL VDD VSS bitcell
CWL  WL  VSS 9.6f
.ic v(xc0.q)=0   v(xc0.qb)={vdd}   v(xc1.q)={vdd}   v(xc1.qb)=0   v(xc2.q)=0    v(xc2.qb)={vdd}
.ic v(xc3.q)={vdd}  v(xc3.qb)=0    v(xc4.q)=0   v(xc4.qb)={vdd}   v(xc5.q)={vdd}   v(xc5.qb)=0
.ic v(xc6.q)=0   v(xc6.qb)={vdd}   v(xc7.q)={vdd}   v(xc7.qb)=0   v(xc8.q)=0    v(xc8.qb)={vdd}
.ic v(xc9.q)={vdd}  v(xc9.qb)=0    v(xc10.q)=0  v(xc10.qb)={vdd}  v(xc11.q)={vdd}  v(xc11.qb)=0
.ends model_rest

XC0 bl0 blb0 wl0 vdda 0 model_column q0=0
XC1 bl1 blb1 wl0 vdda 0 model_column q0=1
XC2 bl2 blb2 wl0 vdda 0 model_column q0=0
XC3 bl3 blb3 wl0 vdda 0 model_column q0=1
XREST wl0 vpin 0 model_rest
* parked from the start: bit lines at VSS
.ic v(bl0)=0 v(blb0)=0 v(bl1)=0 v(blb1)=0 v(bl2)=0 v(blb2)=0 v(bl3)=0 v(blb3)=0

* ---- word line and column select: WLEN and CSEN buffers, decoders at word 0 --------------------------
* accesses at rises 2, 3 and 4; the sources are the inverse of the 4x buffers' outputs
VWL wlenb_s 0 PWL(0 {vdd}
+   {t0 + 2*per + t_wlen} {vdd} {t0 + 2*per + t_wlen + edge} 0
+   {t0 + 2*per + t_wlen_off_rd} 0 {t0 + 2*per + t_wlen_off_rd + edge} {vdd}
+   {t0 + 3*per + t_wlen} {vdd} {t0 + 3*per + t_wlen + edge} 0
+   {t0 + 3*per + t_wlen_off_wr} 0 {t0 + 3*per + t_wlen_off_wr + edge} {vdd}
+   {t0 + 4*per + t_wlen} {vdd} {t0 + 4*per + t_wlen + edge} 0
+   {t0 + 4*per + t_wlen_off_wr} 0 {t0 + 4*per + t_wlen_off_wr + edge} {vdd})
XBWL wlenb wlenb_s vpin 0 sg13g2_buf_1
XWB  wlenb wlen vpin 0 tm_inv4
XCB  wlenb csen vpin 0 tm_inv4
XROW 0 0 0 0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vpin 0 rowdec
XCOL 0 0 csen y0 y1 y2 y3 vpin 0 coldec

* ---- sense enable: the read at rise 2 --------------------------------------------------------------
VSE seb_s 0 PWL(0 {vdd} {t0 + 2*per + t_se} {vdd} {t0 + 2*per + t_se + edge} 0
+   {t0 + 2*per + t_se + t_se_off} 0 {t0 + 2*per + t_se + t_se_off + edge} {vdd})
XBSE seb seb_s vpin 0 sg13g2_buf_1
XSB  seb se vpin 0 tm_inv4

* ---- write-driver enable and data: writes at rises 3 (DIN 1) and 4 (DIN 0) --------------------------
VWD wdenb_s 0 PWL(0 {vdd}
+   {t0 + 3*per + t_wden} {vdd} {t0 + 3*per + t_wden + edge} 0
+   {t0 + 3.5*per + t_wden_fall} 0 {t0 + 3.5*per + t_wden_fall + edge} {vdd}
+   {t0 + 4*per + t_wden} {vdd} {t0 + 4*per + t_wden + edge} 0
+   {t0 + 4.5*per + t_wden_fall} 0 {t0 + 4.5*per + t_wden_fall + edge} {vdd})
XBWD wdenb wdenb_s vpin 0 sg13g2_buf_1
XWDB wdenb wden vpin 0 tm_inv4
VDI din_s 0 PWL(0 0 {t0 + 3*per + t_aq} 0 {t0 + 3*per + t_aq + edge} {vdd}
+   {t0 + 4*per + t_aq} {vdd} {t0 + 4*per + t_aq + edge} 0)
XBDI din din_s vpin 0 sg13g2_buf_2

* ---- precharge: on from E0 (PARK's fall), then after each CLK fall, off at each CLK rise from rise 2 --
VPR preb_s 0 PWL(0 {vdd}
+   {t0 + t_wake_pre} {vdd} {t0 + t_wake_pre + edge} 0
+   {t0 + 2*per + t_pre_off} 0 {t0 + 2*per + t_pre_off + edge} {vdd}
+   {t0 + 2.5*per + t_pre} {vdd} {t0 + 2.5*per + t_pre + edge} 0
+   {t0 + 3*per + t_pre_off} 0 {t0 + 3*per + t_pre_off + edge} {vdd}
+   {t0 + 3.5*per + t_pre} {vdd} {t0 + 3.5*per + t_pre + edge} 0
+   {t0 + 4*per + t_pre_off} 0 {t0 + 4*per + t_pre_off + edge} {vdd}
+   {t0 + 4.5*per + t_pre} {vdd} {t0 + 4.5*per + t_pre + edge} 0
+   {t0 + 5*per + t_pre_off} 0 {t0 + 5*per + t_pre_off + edge} {vdd}
+   {t0 + 5.5*per + t_pre} {vdd} {t0 + 5.5*per + t_pre + edge} 0)
XBPR preb preb_s vpin 0 sg13g2_buf_1
XPB  preb pre vpin 0 tm_inv4
* park pair: held from the start to PARK's fall at E0
VPK parkwb_s 0 PWL(0 0 {t0 + t_wake_parkw} 0 {t0 + t_wake_parkw + edge} {vdd})
XBPK parkwb parkwb_s vpin 0 sg13g2_buf_1
XKB  parkwb parkw vpin 0 tm_inv4

XDUT bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 y0 y1 y2 y3 pre parkw se wden din sao vdds 0 colslice
* the output latch's clocked input
CSAO sao 0 3f
* the other three slices, as loads on the shared control lines; their bit lines carry about the
* capacitance of a column (wire and 16 cells)
XL1 lb10 lb11 lb12 lb13 lc10 lc11 lc12 lc13 y0 y1 y2 y3 pre parkw se wden 0 lo1 vpin 0 colslice
XL2 lb20 lb21 lb22 lb23 lc20 lc21 lc22 lc23 y0 y1 y2 y3 pre parkw se wden 0 lo2 vpin 0 colslice
XL3 lb30 lb31 lb32 lb33 lc30 lc31 lc32 lc33 y0 y1 y2 y3 pre parkw se wden 0 lo3 vpin 0 colslice
CB10 lb10 0 20f
CB11 lb11 0 20f
CB12 lb12 0 20f
CB13 lb13 0 20f
CC10 lc10 0 20f
CC11 lc11 0 20f
CC12 lc12 0 20f
CC13 lc13 0 20f
CO1 lo1 0 3f
CB20 lb20 0 20f
CB21 lb21 0 20f
CB22 lb22 0 20f
CB23 lb23 0 20f
CC20 lc20 0 20f
CC21 lc21 0 20f
CC22 lc22 0 20f
CC23 lc23 0 20f
CO2 lo2 0 3f
CB30 lb30 0 20f
CB31 lb31 0 20f
CB32 lb32 0 20f
CB33 lb33 0 20f
CC30 lc30 0 20f
CC31 lc31 0 20f
CC32 lc32 0 20f
CC33 lc33 0 20f
CO3 lo3 0 3f

.save v(vhalf) v(pre) v(se) v(wl0) v(wden) v(sao) v(xc0.xb0.q)
+ v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(xdut.dl) v(xdut.dlb) i(vdds) i(vdda)
.tran 0.2n {t0 + 6*per + 1n}
.control
run
let vh = v(vhalf)[0]
let vsup = 2 * vh
let v90 = 0.9 * vsup
let v10 = 0.1 * vsup

* ---- wake: the first precharge after park, PRE's rise to the last line at 90 % of VDD ---------------
meas tran tpr when v(pre)=vh rise=1
meas tran tb0 when v(bl0)=v90 rise=1
meas tran tc0 when v(blb0)=v90 rise=1
meas tran tb1 when v(bl1)=v90 rise=1
meas tran tc1 when v(blb1)=v90 rise=1
meas tran tb2 when v(bl2)=v90 rise=1
meas tran tc2 when v(blb2)=v90 rise=1
meas tran tb3 when v(bl3)=v90 rise=1
meas tran tc3 when v(blb3)=v90 rise=1
meas tran td  when v(xdut.dl)=v90 rise=1
meas tran tdb when v(xdut.dlb)=v90 rise=1
let tlast = max(max(max(max(tb0, tc0), max(tb1, tc1)), max(max(tb2, tc2), max(tb3, tc3))), max(td, tdb))
let t_precharge_ns = (tlast - tpr) * 1e9

* ---- read 0 at rise 2: differential at SE, SE to SAO -----------------------------------------------
meas tran twl when v(wl0)=vh rise=1
meas tran tse when v(se)=vh rise=1
let ddl = v(xdut.dlb) - v(xdut.dl)
meas tran dvse find ddl at=tse
meas tran tsao when v(sao)=vh fall=1
meas tran tset when v(sao)=v10 fall=1
let t_wl_se_ns = (tse - twl) * 1e9
let dv_se_mv = dvse * 1e3
let t_se_sao_ns = (tsao - tse) * 1e9
let t_se_sao_settle_ns = (tset - tse) * 1e9

* ---- writes at rises 3 and 4: word line to the cell node at VDD/2 -----------------------------------
meas tran tw1 trig v(wl0) val=vh rise=2 targ v(xc0.xb0.q) val=vh rise=1
meas tran tw0 trig v(wl0) val=vh rise=3 targ v(xc0.xb0.q) val=vh fall=1
meas tran twd1 trig v(wl0) val=vh rise=2 targ v(wden) val=vh rise=1
meas tran twd0 trig v(wl0) val=vh rise=3 targ v(wden) val=vh rise=1
let t_wl_write_ns = max(tw1, tw0) * 1e9
let t_wl_wden_ns = max(twd1, twd0) * 1e9

* ---- charge of the slice and its 64 cells: read, the mean of the writes, idle; parked before E0 -----
meas tran qsr integ i(vdds) from=60n  to=80n
meas tran qar integ i(vdda) from=60n  to=80n
meas tran qs1 integ i(vdds) from=80n  to=100n
meas tran qa1 integ i(vdda) from=80n  to=100n
meas tran qs0 integ i(vdds) from=100n to=120n
meas tran qa0 integ i(vdda) from=100n to=120n
meas tran qsi integ i(vdds) from=120n to=140n
meas tran qai integ i(vdda) from=120n to=140n
meas tran isp avg   i(vdds) from=10n  to=20n
meas tran iap avg   i(vdda) from=10n  to=20n
let q_slice_read_fc  = -(qsr + qar) * 1e15
let q_slice_write_fc = -(qs1 + qa1 + qs0 + qa0) / 2 * 1e15
let q_slice_idle_fc  = -(qsi + qai) * 1e15
let i_slice_pd_ua    = -(isp + iap) * 1e6
print t_precharge_ns t_wl_se_ns dv_se_mv t_se_sao_ns t_se_sao_settle_ns t_wl_write_ns t_wl_wden_ns
print q_slice_read_fc q_slice_write_fc q_slice_idle_fc i_slice_pd_ua
.endc
