* ==================================================================================================
* loads_on.spice: static loads on every bit line, energy reference
* ==================================================================================================
* Gates tied to VSS, so every bit line is held up in every phase. A bench part, never a mode of
* the product.
.subckt loads_on_col BL BLB VDD VSS
* same sizes as colslice's XLD, XLDB and XEQ (0.3/0.13)
XLD BL VSS VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XLDB BLB VSS VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XEQ BL VSS BLB VDD sg13_lv_pmos w=0.3u l=0.13u
.ends loads_on_col

.subckt loads_on BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS
X0 BL0 BLB0 VDD VSS loads_on_col
X1 BL1 BLB1 VDD VSS loads_on_col
X2 BL2 BLB2 VDD VSS loads_on_col
X3 BL3 BLB3 VDD VSS loads_on_col
X4 BL4 BLB4 VDD VSS loads_on_col
X5 BL5 BLB5 VDD VSS loads_on_col
X6 BL6 BLB6 VDD VSS loads_on_col
X7 BL7 BLB7 VDD VSS loads_on_col
X8 BL8 BLB8 VDD VSS loads_on_col
X9 BL9 BLB9 VDD VSS loads_on_col
X10 BL10 BLB10 VDD VSS loads_on_col
X11 BL11 BLB11 VDD VSS loads_on_col
X12 BL12 BLB12 VDD VSS loads_on_col
X13 BL13 BLB13 VDD VSS loads_on_col
X14 BL14 BLB14 VDD VSS loads_on_col
X15 BL15 BLB15 VDD VSS loads_on_col
.ends loads_on
