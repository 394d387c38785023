* ==================================================================================================
* rowdec_wl.sp: WLEN to the farthest word line, drawn decoder
* ==================================================================================================

* ---- word-line load ------------------------------------------------------------------------------
* A row's 32 access gates as the bit cell draws them (0.18/0.13), half with the channel at VSS (the
* side that holds 0) and half at VDD, and the word line's wire as the drawn array extracts it, 12.5
* to 13.6 fF (0.79 fF a cell, bit cell branch at 6441d1a): the heaviest.
.subckt wl_load WL VDD VSS
CW   WL VSS 13.6f
XG0A  VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG0B  VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG1A  VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG1B  VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG2A  VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG2B  VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG3A  VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG3B  VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG4A  VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG4B  VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG5A  VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG5B  VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG6A  VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG6B  VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG7A  VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG7B  VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG8A  VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG8B  VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG9A  VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG9B  VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG10A VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG10B VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG11A VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG11B VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG12A VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG12B VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG13A VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG13B VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG14A VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG14B VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG15A VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG15B VDD WL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
.ends wl_load

* ---- supplies ------------------------------------------------------------------------------------
VDD   vdd   0 {vdd}
VPIN  vpin  0 {vdd}
VHALF vhalf 0 {vdd/2}

* ---- inputs: ideal edges through kit buffers -----------------------------------------------------
* Row 15, the top row, farthest from the predecoders: A_Q[5:2] = 1111 from 0.2 ns, WLEN from
* 1.0 ns to 2.0 ns through a 4x buffer, as the timing block drives it.
VAQ   aq_s   0 PWL(0 0 0.2n 0 0.3n {vdd})
VWLEN wlen_s 0 PWL(0 0 1.0n 0 1.05n {vdd} 2.0n {vdd} 2.05n 0)
XBA2  aq2  aq_s   vpin 0 sg13g2_buf_1
XBA3  aq3  aq_s   vpin 0 sg13g2_buf_1
XBA4  aq4  aq_s   vpin 0 sg13g2_buf_1
XBA5  aq5  aq_s   vpin 0 sg13g2_buf_1
XBWL  wlen wlen_s vpin 0 sg13g2_buf_4

* ---- decoder and loads ---------------------------------------------------------------------------
XDUT aq2 aq3 aq4 aq5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 rowdec
XL0  wl0  vdd 0 wl_load
XL1  wl1  vdd 0 wl_load
XL2  wl2  vdd 0 wl_load
XL3  wl3  vdd 0 wl_load
XL4  wl4  vdd 0 wl_load
XL5  wl5  vdd 0 wl_load
XL6  wl6  vdd 0 wl_load
XL7  wl7  vdd 0 wl_load
XL8  wl8  vdd 0 wl_load
XL9  wl9  vdd 0 wl_load
XL10 wl10 vdd 0 wl_load
XL11 wl11 vdd 0 wl_load
XL12 wl12 vdd 0 wl_load
XL13 wl13 vdd 0 wl_load
XL14 wl14 vdd 0 wl_load
XL15 wl15 vdd 0 wl_load

.save v(wlen) v(wl14) v(wl15) v(vhalf)
.tran 5p 3n
.control
run
let vh = v(vhalf)[0]
meas tran t_en     when v(wlen)=vh rise=1
meas tran t_wl     when v(wl15)=vh rise=1
meas tran t_en_off when v(wlen)=vh fall=1
meas tran t_wl_off when v(wl15)=vh fall=1
meas tran wl14_max max v(wl14) from=0.5n to=3n
let t_wl_ns = (t_wl - t_en) * 1e9
let t_wl_fall_ns = (t_wl_off - t_en_off) * 1e9
let wl_other_pct = wl14_max / vh * 50
echo "t_wl_ns = $&t_wl_ns"
echo "t_wl_fall_ns = $&t_wl_fall_ns"
echo "wl_other_pct = $&wl_other_pct"
.endc
.end
