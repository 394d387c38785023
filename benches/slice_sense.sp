* ==================================================================================================
* slice_sense.sp: read 0 through column 0, SE to SAO
* ==================================================================================================
.include ../spice/bitcell.spice

* ---- one column of the array: 16 cells and the estimated bit-line wire ---------------------------
.subckt column16 BL BLB WL VDD VSS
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
* cell 0 holds 0; the others hold 1, so their access devices leak into BLB, the line that must
* stay high
.ic v(xb0.q)=0       v(xb0.qb)={vdd}  v(xb1.q)={vdd}  v(xb1.qb)=0   v(xb2.q)={vdd}  v(xb2.qb)=0
.ic v(xb3.q)={vdd}   v(xb3.qb)=0      v(xb4.q)={vdd}  v(xb4.qb)=0   v(xb5.q)={vdd}  v(xb5.qb)=0
.ic v(xb6.q)={vdd}   v(xb6.qb)=0      v(xb7.q)={vdd}  v(xb7.qb)=0   v(xb8.q)={vdd}  v(xb8.qb)=0
.ic v(xb9.q)={vdd}   v(xb9.qb)=0      v(xb10.q)={vdd} v(xb10.qb)=0  v(xb11.q)={vdd} v(xb11.qb)=0
.ic v(xb12.q)={vdd}  v(xb12.qb)=0     v(xb13.q)={vdd} v(xb13.qb)=0  v(xb14.q)={vdd} v(xb14.qb)=0
.ic v(xb15.q)={vdd}  v(xb15.qb)=0
.ends column16

* ---- supplies ------------------------------------------------------------------------------------
VDD  vdd  0 {vdd}
VPIN vpin 0 {vdd}
VHALF vhalf 0 {vdd/2}

* ---- inputs: ideal edges through kit buffers -----------------------------------------------------
* Word line 0 rises in every column, as in the array; only Y0 joins a column to DL/DLB. SE comes
* 400 ps after the word line, while DL - DLB is still a small differential.
VPRE   pre_s   0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
VY0    y0_s    0 PWL(0 0 2n 0 2.05n {vdd})
VWL    wl_s    0 PWL(0 0 2.2n 0 2.25n {vdd})
VSE    se_s    0 PWL(0 0 2.6n 0 2.65n {vdd})
XBPRE  pre  pre_s  vpin 0 sg13g2_buf_1
XBY0   y0   y0_s   vpin 0 sg13g2_buf_1
XBWL   wl   wl_s   vpin 0 sg13g2_buf_1
XBSE   se   se_s   vpin 0 sg13g2_buf_1
* held low: other columns, park, write
XBY1   y1   0 vpin 0 sg13g2_buf_1
XBY2   y2   0 vpin 0 sg13g2_buf_1
XBY3   y3   0 vpin 0 sg13g2_buf_1
XBPK   parkw 0 vpin 0 sg13g2_buf_1
XBWD   wden 0 vpin 0 sg13g2_buf_1
XBDI   din  0 vpin 0 sg13g2_buf_1

* ---- slice and array -----------------------------------------------------------------------------
XDUT bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 y0 y1 y2 y3 pre parkw se wden din sao vdd 0 colslice
XCOL0 bl0 blb0 wl vdd 0 column16
XCOL1 bl1 blb1 wl vdd 0 column16
XCOL2 bl2 blb2 wl vdd 0 column16
XCOL3 bl3 blb3 wl vdd 0 column16
* output latch's clocked input
CSAO sao 0 3f

.tran 10p 4n
.control
run
let vh = v(vhalf)[0]
meas tran t_se  when v(se)=vh rise=1
meas tran t_sao when v(sao)=vh fall=1
meas tran dl_se  find v(xdut.dl)  at=t_se
meas tran dlb_se find v(xdut.dlb) at=t_se
let t_sense_ns = (t_sao - t_se) * 1e9
let dv_se_mv = (dlb_se - dl_se) * 1e3
echo "t_sense_ns = $&t_sense_ns"
echo "dv_se_mv = $&dv_se_mv"
.endc
.end
