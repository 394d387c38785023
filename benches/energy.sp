* ==================================================================================================
* energy.sp: read energy against every column's loads left on
* ==================================================================================================
* One controller drives two cores: core A is the product, core B carries
* benches/loads_on.spice (loads and equalisers held on).
.include ../spice/tomestore.spice
.include sram_core_loads_on.spice
.include generated/stim_energy.inc
VDDC VDDC 0 {vdd}
VDDA VDDA 0 {vdd}
VDDB VDDB 0 {vdd}
XCTL CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3
+ WE_Q ACC PARK CKO RDY VDDC 0 ctrl
XA CKO RST_N ACC WE_Q PARK AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 DA0 DA1 DA2 DA3 VDDA 0 sram_core
XB CKO RST_N ACC WE_Q PARK AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 DB0 DB1 DB2 DB3 VDDB 0
+ sram_core_loads_on
CDA0 DA0 0 20f
CDA1 DA1 0 20f
CDA2 DA2 0 20f
CDA3 DA3 0 20f
CDB0 DB0 0 20f
CDB1 DB1 0 20f
CDB2 DB2 0 20f
CDB3 DB3 0 20f
CRDY RDY 0 20f

.save i(VDDA) i(VDDB) v(CLK) v(VDDA) v(tmf) v(tmt) v(nmeas)
* steps up to 2 ns between edges (a tenth of the clock period)
.tran 0.4n {t_stop} 0 2n
.control
run
let tf = v(tmf)[0]
let tt = v(tmt)[0]
let n = v(nmeas)[0]
let vd = v(vdda)[0]
meas tran qa integ i(VDDA) from=$&tf to=$&tt
meas tran qb integ i(VDDB) from=$&tf to=$&tt
let e_read_pj = -qa * vd / n * 1e12
let e_ref_pj = -qb * vd / n * 1e12
let ratio = e_read_pj / e_ref_pj
print ratio e_read_pj e_ref_pj
.endc
.end
