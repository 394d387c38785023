* ==================================================================================================
* tomestore_cp.spice: the macro on the critical-path array
* ==================================================================================================
* Its lines equal spice/tomestore.spice's but for the core, sram_core_cp (benches/sram_core_cp.spice).
.include ../build/ctrl.spice
.include sram_core_cp.spice

.subckt tomestore_cp CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD DOUT0 DOUT1 DOUT2 DOUT3 RDY VDD VSS
XCTL CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 WE_Q ACC PARK CKO RDY VDD VSS ctrl
XCORE CKO RST_N ACC WE_Q PARK AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS sram_core_cp
.ends tomestore_cp
