* ==================================================================================================
* replica.spice: replica bit line, a seventeenth column at the array's pitch
* ==================================================================================================
* RBL must carry what a read cell discharges in a real column: its bit line and, through the mux,
* its data line. The slice is drawn, so the bit-line and data-line wire in it is estimated here from
* the slice's extraction (signoff's netlists folder of a read run, colslice.spice, every capacitor on
* the net summed, run RB0): BL0 to BL3 9.41 to 9.78 fF, DL 13.35 fF, DLB 12.82 fF.

* ---- replica cells -------------------------------------------------------------------------------
* The devices and junctions of spice/bitcell.spice with the stored value wired in, so no replica
* cell can be flipped by a read or by noise on its word line.

* RBL side holds 0: the pull-down XPD1 is on with its gate at VDD, as in a real cell reading a 0
.subckt replica_cell0 BL BLB WL VDD VSS
XPU1 Q  VDD VDD VDD sg13_lv_pmos w=0.15u l=0.34u ad=0.051p pd=1.0u  as=0.026p ps=0.49u
XPU2 QB Q   VDD VDD sg13_lv_pmos w=0.15u l=0.34u ad=0.051p pd=1.0u  as=0.026p ps=0.49u
XPD1 Q  VDD VSS VSS sg13_lv_nmos w=0.36u l=0.13u ad=0.088p pd=1.22u as=0.062p ps=0.70u
XPD2 QB Q   VSS VSS sg13_lv_nmos w=0.36u l=0.13u ad=0.088p pd=1.22u as=0.062p ps=0.70u
XPG1 BL  WL Q  VSS sg13_lv_nmos w=0.18u l=0.13u ad=0.031p pd=0.52u as=0.036p ps=0.38u
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.18u l=0.13u ad=0.031p pd=0.52u as=0.036p ps=0.38u
.ends replica_cell0

* RBL side holds 1: its access device has no voltage across it, so RBL sees the junction and no
* leakage path to VSS
.subckt replica_cell1 BL BLB WL VDD VSS
XPU1 Q  VSS VDD VDD sg13_lv_pmos w=0.15u l=0.34u ad=0.051p pd=1.0u  as=0.026p ps=0.49u
XPU2 QB Q   VDD VDD sg13_lv_pmos w=0.15u l=0.34u ad=0.051p pd=1.0u  as=0.026p ps=0.49u
XPD1 Q  VSS VSS VSS sg13_lv_nmos w=0.36u l=0.13u ad=0.088p pd=1.22u as=0.062p ps=0.70u
XPD2 QB Q   VSS VSS sg13_lv_nmos w=0.36u l=0.13u ad=0.088p pd=1.22u as=0.062p ps=0.70u
XPG1 BL  WL Q  VSS sg13_lv_nmos w=0.18u l=0.13u ad=0.031p pd=0.52u as=0.036p ps=0.38u
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.18u l=0.13u ad=0.031p pd=0.52u as=0.036p ps=0.38u
.ends replica_cell1

* ---- replica column ------------------------------------------------------------------------------
.subckt replica RWL RBL PRE PARKW VDD VSS
* k = 4 cells on RWL. RBL falls at four cells' current into a real column's load, so it reaches the
* trip stage's threshold (about VDD/2) when a real read has moved its data line by about VDD/8
XC0  RBL RBLB RWL VDD VSS replica_cell0
XC1  RBL RBLB RWL VDD VSS replica_cell0
XC2  RBL RBLB RWL VDD VSS replica_cell0
XC3  RBL RBLB RWL VDD VSS replica_cell0
* the other 12 rows: word line off, RBL side at 1
XC4  RBL RBLB VSS VDD VSS replica_cell1
XC5  RBL RBLB VSS VDD VSS replica_cell1
XC6  RBL RBLB VSS VDD VSS replica_cell1
XC7  RBL RBLB VSS VDD VSS replica_cell1
XC8  RBL RBLB VSS VDD VSS replica_cell1
XC9  RBL RBLB VSS VDD VSS replica_cell1
XC10 RBL RBLB VSS VDD VSS replica_cell1
XC11 RBL RBLB VSS VDD VSS replica_cell1
XC12 RBL RBLB VSS VDD VSS replica_cell1
XC13 RBL RBLB VSS VDD VSS replica_cell1
XC14 RBL RBLB VSS VDD VSS replica_cell1
XC15 RBL RBLB VSS VDD VSS replica_cell1

* bit-line wire in the array: 16 drawn cells' segment (0.64 fF a cell in the drawn cell's
* extraction) and their larger bit-line junction (0.10 against 0.03 pm2 a cell, about 1.1 fF)
CRBLA  RBL  VSS 11.3f
CRBLBA RBLB VSS 11.3f
* bit-line wire in the slice: mean of the extracted BL0 to BL3
CRBLS  RBL  VSS 9.6f
CRBLBS RBLB VSS 9.6f

* ---- slice column copy ---------------------------------------------------------------------------
* As column 0 of spice/colslice.spice, with the column select held on: the load gate is NAND(PRE,
* VDD), so the loads follow PRE alone, and the transmission gate stays closed.
XXLPA XL PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XXLPB XL VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XXLNA XL PRE XLM VSS sg13_lv_nmos w=0.3u l=0.13u
XXLNB XLM VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* PDYCP loads and equaliser: the real column's devices, so RBL has its junctions and its recharge
XLD  RBL  XL VDD VDD sg13_lv_pmos w=0.3u l=0.18u
XLDB RBLB XL VDD VDD sg13_lv_pmos w=0.3u l=0.18u
XEQ  RBL  XL RBLB VDD sg13_lv_pmos w=0.3u l=0.13u
* park pair: RBL goes to VSS in power-down like every bit line
XPK  RBL  PARKW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPKB RBLB PARKW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* transmission gate held on: RBL drives the dummy data line as a selected column drives DL
XTN RBL VDD RDL VSS sg13_lv_nmos w=0.5u l=0.13u
XTP RBL VSS RDL VDD sg13_lv_pmos w=0.5u l=0.13u

* ---- dummy data line -----------------------------------------------------------------------------
* Every device that the real DL carries, in the state it has while a read's bit line falls.
* data-line wire in the slice: the extracted DL
CRDL RDL VSS 13.35f
* the other three columns' gates, off, their bit lines precharged
XTN1 VDD VSS RDL VSS sg13_lv_nmos w=0.5u l=0.13u
XTP1 VDD VDD RDL VDD sg13_lv_pmos w=0.5u l=0.13u
XTN2 VDD VSS RDL VSS sg13_lv_nmos w=0.5u l=0.13u
XTP2 VDD VDD RDL VDD sg13_lv_pmos w=0.5u l=0.13u
XTN3 VDD VSS RDL VSS sg13_lv_nmos w=0.5u l=0.13u
XTP3 VDD VDD RDL VDD sg13_lv_pmos w=0.5u l=0.13u
* precharge, equaliser and park, as the slice's
XPIP PREB PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPIN PREB PRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XDPL RDL PREB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XDEQ RDL PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDPK RDL PARKW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* write driver, off
XWNL RDL VSS VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XWPL RDL VDD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* amplifier input device with its tail off and its drain held at VDD, as before SE rises
XSI1 VDD RDL RTAIL VSS sg13_lv_nmos w=1.0u l=0.5u
XST RTAIL VSS VSS VSS sg13_lv_nmos w=0.6u l=0.5u
.ends replica
