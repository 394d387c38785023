* bitcell: 6T SRAM cell, sg13_lv, logic design rules.
* Q sits on the BL side, QB on the BLB side; a stored 1 is Q high (written by BL high, BLB low).
* Sizes (architecture, bitcell; design review B1), and the leakage that power-down counts (256 cells
* of the 1 uA at ff_hot). This kit's sg13_lv NMOS leaks more at longer L (ff, 85 C, 1.32 V: 1.9, 2.7,
* 4.3 nA/um at L 0.13, 0.15, 0.18) and its PMOS less (4.2, 2.2, 1.3 nA/um):
*  - pull-down 0.45/0.13 against access 0.18/0.15: beta = (0.45/0.13)/(0.18/0.15) = 2.9, inside the
*    2.5 to 3 of the plan, so the read static noise margin holds its 200-sample minimum at fs_hot.
*  - access L 0.15, above the 0.13 minimum to cut its threshold mismatch (Pelgrom: 1/sqrt(WL)), but
*    not the 0.18 of the plan: at 0.20/0.18 the access device leaked 0.86 nA, at 0.18/0.15 0.48 nA.
*  - pull-up 0.15/0.18: minimum width, L above minimum to cut its leakage (0.64 -> 0.19 nA); weak
*    against the access device, so writes win.
* Junction areas: the storage node is one diffusion shared by the pull-down and access drains, the
* ground and supply contacts are shared with the mirrored neighbour cell; the values below split an
* estimated logic-rule cell (0.34 um contacted diffusion a side) that way, in m^2 and m.
.subckt bitcell BL BLB WL VDD VSS
* pull-ups: minimum width, L 0.18 for leakage; shared VDD contact with the neighbour (half of
* 0.15 x 0.34)
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.18u ad=0.051p pd=1.0u  as=0.026p ps=0.49u
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.18u ad=0.051p pd=1.0u  as=0.026p ps=0.49u
* pull-downs: beta 2.9 against the access device; storage-node diffusion shared with it
XPD1 Q  QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.110p pd=1.4u  as=0.077p ps=0.79u
XPD2 QB Q  VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.110p pd=1.4u  as=0.077p ps=0.79u
* access devices: L above minimum for matching; bit-line contact shared with the neighbour cell
XPG1 BL  WL Q  VSS sg13_lv_nmos w=0.18u l=0.15u ad=0.031p pd=0.52u as=0.036p ps=0.38u
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.18u l=0.15u ad=0.031p pd=0.52u as=0.036p ps=0.38u
.ends bitcell
