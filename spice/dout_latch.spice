* ==================================================================================================
* dout_latch.spice: output latch and pin driver for one bit
* ==================================================================================================
* The clocked input is on while CAPT is high and the clocked hold loop only while CAPT is low, so
* nothing fights the input. RST_N low sets DOUT low at once and keeps it there.

.subckt dl_inv A Y VDD VSS
* small inverter: local CAPT complement
XP Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends dl_inv

* hold-loop inverter Q = not X: PMOS L 0.18, off while DOUT rests low (after reset and in
* power-down); it drives only the hold NAND's two 0.3u gates
.subckt dl_inv_hold A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.60u l=0.18u
XN Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends dl_inv_hold

.subckt dout_latch SAO CAPT RST_N DOUT VDD VSS
XCI CAPT captb VDD VSS dl_inv
* C2MOS input: p stack (SAO, CAPTB) and n stack (CAPT, RST_N, SAO); 2x widths for the series stacks
XIP1 ip1 SAO VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XIP2 X captb ip1 VDD sg13_lv_pmos w=1.20u l=0.13u
XIN1 X CAPT in1 VSS sg13_lv_nmos w=0.90u l=0.13u
XIN2 in1 RST_N in2 VSS sg13_lv_nmos w=0.90u l=0.13u
XIN3 in2 SAO VSS VSS sg13_lv_nmos w=0.90u l=0.13u
* hold: clocked NAND(Q, RST_N), on while CAPT is low; minimum-ish, it only has to keep X
XFP1 fp Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XFP2 fp RST_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XFP3 X CAPT fp VDD sg13_lv_pmos w=0.30u l=0.13u
XFN1 X captb fn1 VSS sg13_lv_nmos w=0.30u l=0.13u
XFN2 fn1 Q fn2 VSS sg13_lv_nmos w=0.30u l=0.13u
XFN3 fn2 RST_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* reset: pulls X high while RST_N is low (wins over nothing: the input's pull-down is cut)
XRP X RST_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* Q = not X, for the hold loop
XQ X Q VDD VSS dl_inv_hold
* pin driver: 20 fF at about 60 ps, X sees about 8 fF. The PMOS is off while DOUT rests low, so it
* takes L 0.18 at 1.35x width: the drive of 2.4/0.13 at a third of its leakage (1.3 against 4.3 nA/um
* at ff_hot)
XOP DOUT X VDD VDD sg13_lv_pmos w=3.20u l=0.18u
XON DOUT X VSS VSS sg13_lv_nmos w=1.20u l=0.13u
.ends dout_latch
