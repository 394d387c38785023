* bitcell: 6T SRAM cell, sg13_lv, logic design rules.
* Q sits on the BL side, QB on the BLB side; a stored 1 is Q high (written by BL high, BLB low).
* Sizes (architecture, bitcell; design review B1, R1) are set by the leakage that power-down counts:
* 256 cells were 516 of the 945 nA at ff_hot with the first sizes (pull-down 0.45/0.13, access
* 0.18/0.15, pull-up 0.15/0.18; benches/pd_split.sp). This kit's sg13_lv NMOS leaks more at longer L
* (ff, 85 C, 1.32 V: 1.9, 2.7, 4.3 nA/um at L 0.13, 0.15, 0.18) and more per um below 0.18 um of
* width; its PMOS leaks less at longer L (4.3, 1.3, 0.5 nA/um at L 0.13, 0.18, 0.34). A cell
* parked with its bit lines at VSS leaks through its off pull-down and off pull-up, and through the
* access device on its high side into the bit line.
*  - pull-down 0.36/0.13: beta = (0.36/0.13)/(0.18/0.13) = 2.0; the read static noise margin's
*    200-sample minimum at 1.08 V is 103.6 mV at its worst corner (ff_hot; 144.9 mV at beta 2.9)
*  - access 0.18/0.13: minimum L leaks least (0.34 against 0.48 nA at L 0.15) and is the stronger
*    device, so writes gain and beta falls; 0.18 um wide, not the 0.15 minimum, which leaks more
*  - pull-up 0.15/0.34: minimum width, long L, the weakest device of the cell: its channel leaks
*    0.07 against 0.19 nA at L 0.18, and writes gain
* Leakage at ff_hot, bit lines parked: 1.34 nA a cell against 2.02 nA with the first sizes.
* Junction areas: the storage node is one diffusion shared by the pull-down and access drains, the
* ground and supply contacts are shared with the mirrored neighbour cell; the values below split an
* estimated logic-rule cell (0.34 um contacted diffusion a side) that way, in m^2 and m.
.subckt bitcell BL BLB WL VDD VSS
* pull-ups: minimum width, L 0.34 for leakage and writability; shared VDD contact with the
* neighbour (half of 0.15 x 0.34)
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.34u ad=0.051p pd=1.0u  as=0.026p ps=0.49u
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.34u ad=0.051p pd=1.0u  as=0.026p ps=0.49u
* pull-downs: beta 2.0 against the access device; storage-node diffusion shared with it
XPD1 Q  QB VSS VSS sg13_lv_nmos w=0.36u l=0.13u ad=0.088p pd=1.22u as=0.062p ps=0.70u
XPD2 QB Q  VSS VSS sg13_lv_nmos w=0.36u l=0.13u ad=0.088p pd=1.22u as=0.062p ps=0.70u
* access devices: minimum L for leakage; bit-line contact shared with the neighbour cell
XPG1 BL  WL Q  VSS sg13_lv_nmos w=0.18u l=0.13u ad=0.031p pd=0.52u as=0.036p ps=0.38u
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.18u l=0.13u ad=0.031p pd=0.52u as=0.036p ps=0.38u
.ends bitcell
