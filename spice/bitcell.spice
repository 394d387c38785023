* ==================================================================================================
* bitcell.spice: 6T bit cell, sized for power-down leakage
* ==================================================================================================
* Q on the BL side; a stored 1 is Q high.
* Junction areas split an estimated logic-rule cell (0.34 um of contacted diffusion a side): the
* storage node is one diffusion of pull-down and access drains, ground, supply and bit-line
* contacts are shared with the mirrored neighbour (m^2 and m).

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
