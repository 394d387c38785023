* ==================================================================================================
* bank.spice: array, row decoder and four column slices
* ==================================================================================================
* Nets as in sram_core; layout/bank.py draws this bank by abutment.
.include array.spice
.include rowdec.spice
.include colslice.spice

.subckt bank AQ2 AQ3 AQ4 AQ5 WLEN Y0 Y1 Y2 Y3 PRE PARKW SE WDEN DQ0 DQ1 DQ2 DQ3 SAO0 SAO1 SAO2 SAO3 VDD VSS
XROW AQ2 AQ3 AQ4 AQ5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS rowdec
XARR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array

* ---- column slices, bit b over array columns 4b to 4b + 3 ---------------------------------------
XS0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 Y0 Y1 Y2 Y3 PRE PARKW SE WDEN DQ0 SAO0 VDD VSS colslice
XS1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 Y0 Y1 Y2 Y3 PRE PARKW SE WDEN DQ1 SAO1 VDD VSS colslice
XS2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 Y0 Y1 Y2 Y3 PRE PARKW SE WDEN DQ2 SAO2 VDD VSS colslice
XS3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 Y0 Y1 Y2 Y3 PRE PARKW SE WDEN DQ3 SAO3 VDD VSS colslice
.ends bank
