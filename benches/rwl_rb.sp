* ==================================================================================================
* rwl_rb.sp: replica word line against the farthest real word line
* ==================================================================================================
.include ../spice/array.spice
.include ../spice/rowdec.spice
.include ../spice/replica.spice

VDD vdd 0 {vdd}
VHALF vhalf 0 {vdd/2}
* inputs: ideal sources into kit buffers on their own supply; A_Q = row 15, WLEN as the timing
* block's 4x buffer drives it
VPIN vpin 0 {vdd}
VWLEN wlen_s 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)
XBWLEN wlen wlen_s vpin 0 sg13g2_buf_4
XBA aq aq_s vpin 0 sg13g2_buf_1
VA aq_s 0 {vdd}

XRD aq aq aq aq wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec
XRWL wlen vdd rwl vdd 0 rowdec_replica
XREP rwl rbl pre parkw vdd 0 replica
VPRE pre 0 0
VPARKW parkw 0 0

* row 15's cells on WL15, their bit lines held at VDD as precharged lines are; checkerboard contents
XROW vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wl15 vdd 0 sram_row
.ic v(xrow.xc0.q)=0 v(xrow.xc1.q)={vdd} v(xrow.xc2.q)=0 v(xrow.xc3.q)={vdd}
.ic v(xrow.xc4.q)=0 v(xrow.xc5.q)={vdd} v(xrow.xc6.q)=0 v(xrow.xc7.q)={vdd}
.ic v(xrow.xc8.q)=0 v(xrow.xc9.q)={vdd} v(xrow.xc10.q)=0 v(xrow.xc11.q)={vdd}
.ic v(xrow.xc12.q)=0 v(xrow.xc13.q)={vdd} v(xrow.xc14.q)=0 v(xrow.xc15.q)={vdd}
.ic v(xrow.xc0.qb)={vdd} v(xrow.xc1.qb)=0 v(xrow.xc2.qb)={vdd} v(xrow.xc3.qb)=0
.ic v(xrow.xc4.qb)={vdd} v(xrow.xc5.qb)=0 v(xrow.xc6.qb)={vdd} v(xrow.xc7.qb)=0
.ic v(xrow.xc8.qb)={vdd} v(xrow.xc9.qb)=0 v(xrow.xc10.qb)={vdd} v(xrow.xc11.qb)=0
.ic v(xrow.xc12.qb)={vdd} v(xrow.xc13.qb)=0 v(xrow.xc14.qb)={vdd} v(xrow.xc15.qb)=0

.save v(wlen) v(wl15) v(rwl) v(vhalf)
.tran 20p 4n
.control
run
let vh = v(vhalf)[0]
let v90 = 1.8 * vh
meas tran twl when v(wl15)=vh rise=1
meas tran trwl when v(rwl)=vh rise=1
meas tran twl90 when v(wl15)=v90 rise=1
meas tran trwl90 when v(rwl)=v90 rise=1
meas tran twlen when v(wlen)=vh rise=1
* RWL's rise after the farthest word line's, at half and at 90 % of VDD: the lesser
let t_rwl_lag_ps = min(trwl - twl, trwl90 - twl90) * 1e12
let t_wlen_rwl_ps = (trwl - twlen) * 1e12
print t_rwl_lag_ps t_wlen_rwl_ps
.endc
.end
