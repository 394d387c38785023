* cells: nested subcircuits with known transistor counts
.subckt inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends inv

.subckt nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.3u
+ l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNA Y A N1 VSS sg13_lv_nmos w=0.3u l=0.13u
XNB N1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends nand2

.subckt top A B Y VDD VSS
XI1 A X1 VDD VSS inv
XI2 X1 X2 VDD VSS inv
XI3 X2 X3 VDD VSS inv
XG1 X3 B X4 VDD VSS nand2
XG2 X4 B Y VDD VSS nand2
XK Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
CW Y VSS 1f
.ends top
