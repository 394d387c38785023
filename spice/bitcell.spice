* bitcell: 6T SRAM cell, sg13_lv, logic design rules.
* Q sits on the BL side, QB on the BLB side; a stored 1 is Q high (written by BL high, BLB low).
* Sizes (architecture, bitcell; design review B1):
*  - pull-down 0.45/0.13 against access 0.20/0.18: beta = (0.45/0.13)/(0.20/0.18) = 3.1, above the
*    2.5 floor, so the read static noise margin holds its 200-sample minimum at fs_hot, 1.08 V.
*  - access L 0.18 (above the 0.13 minimum) to cut its threshold mismatch (Pelgrom: 1/sqrt(WL)).
*  - pull-up at minimum width 0.15/0.13: weak against the access device, so writes win.
* Junction areas: the storage node is one diffusion shared by the pull-down and access drains, the
* ground and supply contacts are shared with the mirrored neighbour cell; the values below split an
* estimated logic-rule cell (0.34 um contacted diffusion a side) that way, in m^2 and m.
.subckt bitcell BL BLB WL VDD VSS
* pull-ups: minimum width, shared VDD contact with the neighbour (half of 0.15 x 0.34)
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p pd=1.0u  as=0.026p ps=0.49u
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p pd=1.0u  as=0.026p ps=0.49u
* pull-downs: beta 3.1 against the access device; storage-node diffusion shared with it
XPD1 Q  QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.110p pd=1.4u  as=0.077p ps=0.79u
XPD2 QB Q  VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.110p pd=1.4u  as=0.077p ps=0.79u
* access devices: long channel for matching; bit-line contact shared with the neighbour cell
XPG1 BL  WL Q  VSS sg13_lv_nmos w=0.20u l=0.18u ad=0.034p pd=0.54u as=0.040p ps=0.40u
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.18u ad=0.034p pd=0.54u as=0.040p ps=0.40u
.ends bitcell
