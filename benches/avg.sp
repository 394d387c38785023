* ==================================================================================================
* avg.sp: average supply current, reads and writes alternating
* ==================================================================================================
* Controller and core on separate supplies, so the controller's share prints apart.
.include ../spice/tomestore.spice
.include generated/stim_avg.inc
VDDC VDDC 0 {vdd}
VDDK VDDK 0 {vdd}
XCTL CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3
+ WE_Q ACC PARK CKO RDY VDDC 0 ctrl
XDUT CKO RST_N ACC WE_Q PARK AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 DOUT0 DOUT1 DOUT2 DOUT3 VDDK 0
+ sram_core
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f
CRDY RDY 0 20f

.save i(VDDC) i(VDDK) v(CLK) v(tmf) v(tmt) v(nmeas)
* steps up to 2 ns between edges (a tenth of the clock period)
.tran 0.4n {t_stop} 0 2n
.control
run
let tf = v(tmf)[0]
let tt = v(tmt)[0]
meas tran ictl avg i(VDDC) from=$&tf to=$&tt
meas tran icore avg i(VDDK) from=$&tf to=$&tt
let i_ctrl_ua = -ictl * 1e6
let i_core_ua = -icore * 1e6
let i_avg_ua = i_ctrl_ua + i_core_ua
print i_avg_ua i_core_ua i_ctrl_ua
.endc
.end
