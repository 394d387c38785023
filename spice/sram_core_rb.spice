* ==================================================================================================
* sram_core_rb.spice: transistor-level core of the replica bank
* ==================================================================================================
* spice/sram_core.spice with the replica timing: SE comes from the replica column's RBL, whose word
* line RWL is driven past the farthest row.
.include array.spice
.include rowdec.spice
.include coldec.spice
.include colslice.spice
.include timing.spice
.include timing_rb.spice
.include replica.spice
.include dout_latch.spice

.subckt sram_core_rb CKO RST_N ACC WE_Q PARK AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS
XTIM CKO ACC WE_Q PARK RBL PRE PARKW WLEN CSEN SE WDEN CAPT RD VDD VSS timing_rb
XROW AQ2 AQ3 AQ4 AQ5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS rowdec
XRWL WLEN RD RWL VDD VSS rowdec_replica
XCOL AQ0 AQ1 CSEN Y0 Y1 Y2 Y3 VDD VSS coldec
XARR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array
XREP RWL RBL PRE PARKW VDD VSS replica
* bit 0: array columns 0..3
XS0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 Y0 Y1 Y2 Y3 PRE PARKW SE WDEN DQ0 SAO0 VDD VSS colslice
XL0 SAO0 CAPT RST_N DOUT0 VDD VSS dout_latch
* bit 1: array columns 4..7
XS1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 Y0 Y1 Y2 Y3 PRE PARKW SE WDEN DQ1 SAO1 VDD VSS colslice
XL1 SAO1 CAPT RST_N DOUT1 VDD VSS dout_latch
* bit 2: array columns 8..11
XS2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 Y0 Y1 Y2 Y3 PRE PARKW SE WDEN DQ2 SAO2 VDD VSS colslice
XL2 SAO2 CAPT RST_N DOUT2 VDD VSS dout_latch
* bit 3: array columns 12..15
XS3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 Y0 Y1 Y2 Y3 PRE PARKW SE WDEN DQ3 SAO3 VDD VSS colslice
XL3 SAO3 CAPT RST_N DOUT3 VDD VSS dout_latch
.ends sram_core_rb
