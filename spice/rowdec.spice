* ==================================================================================================
* rowdec.spice: 4-to-16 row decoder and word-line drivers
* ==================================================================================================
* Powered in power-down, so every word line is held low. WLEN enters the high predecoder on the
* late input; WLEN to WL is four stages, about 0.25 ns at tt. Each word line carries 32 access
* gates and about 8 fF of wire, about 30 fF. PMOS that are off in power-down take L 0.18 at 1.3x
* width (4.3 against 1.3 nA/um at ff_hot), and the word-line inverters take their PMOS source from
* their group's PH line, so no word-line PMOS sees the supply in power-down.

* ---- gates ---------------------------------------------------------------------------------------
.subckt rowdec_inv A Y VDD VSS wn=0.3u wp=0.6u lp=0.18u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={lp}
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends rowdec_inv

* NAND2: A is the late input (top of the stack, next to Y)
.subckt rowdec_nand2 A B Y VDD VSS wn=0.6u wp=0.4u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A N1 VSS sg13_lv_nmos w={wn} l=0.13u
XMNB N1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends rowdec_nand2

* NAND3: A is the late input (top of the stack, next to Y)
.subckt rowdec_nand3 A B C Y VDD VSS wn=0.9u wp=0.4u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A N1 VSS sg13_lv_nmos w={wn} l=0.13u
XMNB N1 B N2 VSS sg13_lv_nmos w={wn} l=0.13u
XMNC N2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends rowdec_nand3

* word-line inverter whose PMOS source is the group's PH line (not VDD): PH is high only in the
* selected group during WLEN, so in power-down and in the 12 unselected rows the WL PMOS has no
* supply and leaks nothing; the PH inverter's PMOS is the only PMOS between VDD and a word line.
.subckt rowdec_wldrv A Y PS VDD VSS wn=1.2u wp=2.4u
XMP Y A PS VDD sg13_lv_pmos w={wp} l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends rowdec_wldrv

.subckt rowdec AQ2 AQ3 AQ4 AQ5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* --- address complements: 0.6/1.2 (PMOS L 0.18, off while the address is 0), each drives two
* predecoder inputs and 16 fF of the drawn decoder's wire; at 0.3/0.6 the drawn low predecoder took
* 0.55 ns at tt from A_Q, and WLEN caught the old row at ss_cold (run C13) ---
XI2 AQ2 A2B VDD VSS rowdec_inv wn=0.6u wp=1.2u lp=0.18u
XI3 AQ3 A3B VDD VSS rowdec_inv wn=0.6u wp=1.2u lp=0.18u
XI4 AQ4 A4B VDD VSS rowdec_inv wn=0.6u wp=1.2u lp=0.18u
XI5 AQ5 A5B VDD VSS rowdec_inv wn=0.6u wp=1.2u lp=0.18u

* ---- low predecoder, AQ3:AQ2: off the critical path (settled before WLEN), modest sizes ----------
* NAND2 0.6/0.4 drives the inverter; the inverter 1.2/2.4 (PMOS L 0.18, three of four off in
* power-down) drives four WL-NAND2 B inputs (4 x 2.1u of gate) and the 28 fF of a drawn PL line
XPLN0 A2B A3B PLB0 VDD VSS rowdec_nand2 wn=0.6u wp=0.4u
XPLN1 AQ2 A3B PLB1 VDD VSS rowdec_nand2 wn=0.6u wp=0.4u
XPLN2 A2B AQ3 PLB2 VDD VSS rowdec_nand2 wn=0.6u wp=0.4u
XPLN3 AQ2 AQ3 PLB3 VDD VSS rowdec_nand2 wn=0.6u wp=0.4u
XPLI0 PLB0 PL0 VDD VSS rowdec_inv wn=1.2u wp=2.4u lp=0.18u
XPLI1 PLB1 PL1 VDD VSS rowdec_inv wn=1.2u wp=2.4u lp=0.18u
XPLI2 PLB2 PL2 VDD VSS rowdec_inv wn=1.2u wp=2.4u lp=0.18u
XPLI3 PLB3 PL3 VDD VSS rowdec_inv wn=1.2u wp=2.4u lp=0.18u

* ---- high predecoder, AQ5:AQ4 and WLEN: on the critical path -------------------------------------
* NAND3: three 1.5u NMOS in series (the pull-down of a 0.5u inverter) with WLEN on top; PMOS 1.2u
* raise PHB at WLEN fall against the 5u/0.18 PMOS gate of the inverter (word-line turn-off edge). The inverter: PMOS 5.0u at L 0.18 (all four
* off in power-down) drives four WL-NAND2 A inputs + 8 fF and is also the supply of the selected
* word line (in series with its 2.4u driver PMOS: about 1.4u of minimum-L PMOS); NMOS 1.6u pulls
* PH down at WLEN fall (PH also carries the four drivers' PMOS source junctions).
XPHN0 WLEN A4B A5B PHB0 VDD VSS rowdec_nand3 wn=1.5u wp=1.2u
XPHN1 WLEN AQ4 A5B PHB1 VDD VSS rowdec_nand3 wn=1.5u wp=1.2u
XPHN2 WLEN A4B AQ5 PHB2 VDD VSS rowdec_nand3 wn=1.5u wp=1.2u
XPHN3 WLEN AQ4 AQ5 PHB3 VDD VSS rowdec_nand3 wn=1.5u wp=1.2u
XPHI0 PHB0 PH0 VDD VSS rowdec_inv wn=1.6u wp=5.0u lp=0.18u
XPHI1 PHB1 PH1 VDD VSS rowdec_inv wn=1.6u wp=5.0u lp=0.18u
XPHI2 PHB2 PH2 VDD VSS rowdec_inv wn=1.6u wp=5.0u lp=0.18u
XPHI3 PHB3 PH3 VDD VSS rowdec_inv wn=1.6u wp=5.0u lp=0.18u

* ---- word-line drivers: NAND2 (PH on top) 1.2/0.9 + PH-sourced inverter 1.2/2.4 per row ----------
* NAND2: two 1.2u NMOS in series pull WLB down against the inverter's 3.6u of gate (effort about 3);
* PMOS 0.9u raise WLB at WLEN fall (turn-off edge, before PRE may rise).
* Inverter: PMOS 2.4u (minimum L: it has no supply in power-down) raises WL (about 30 fF) from PH;
* NMOS 1.2u pulls WL low at the end of the cycle and holds it against the access gates' coupling.
XWN0 PH0 PL0 WLB0 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN1 PH0 PL1 WLB1 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN2 PH0 PL2 WLB2 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN3 PH0 PL3 WLB3 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN4 PH1 PL0 WLB4 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN5 PH1 PL1 WLB5 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN6 PH1 PL2 WLB6 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN7 PH1 PL3 WLB7 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN8 PH2 PL0 WLB8 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN9 PH2 PL1 WLB9 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN10 PH2 PL2 WLB10 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN11 PH2 PL3 WLB11 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN12 PH3 PL0 WLB12 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN13 PH3 PL1 WLB13 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN14 PH3 PL2 WLB14 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWN15 PH3 PL3 WLB15 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWI0 WLB0 WL0 PH0 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI1 WLB1 WL1 PH0 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI2 WLB2 WL2 PH0 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI3 WLB3 WL3 PH0 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI4 WLB4 WL4 PH1 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI5 WLB5 WL5 PH1 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI6 WLB6 WL6 PH1 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI7 WLB7 WL7 PH1 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI8 WLB8 WL8 PH2 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI9 WLB9 WL9 PH2 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI10 WLB10 WL10 PH2 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI11 WLB11 WL11 PH2 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI12 WLB12 WL12 PH3 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI13 WLB13 WL13 PH3 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI14 WLB14 WL14 PH3 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XWI15 WLB15 WL15 PH3 VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
.ends rowdec

* ---- replica word-line driver --------------------------------------------------------------------
* RWL for the replica bank, placed past row 15, the farthest row: the same path from WLEN as a real
* row (high-predecoder NAND3 and inverter, NAND2, PH-sourced inverter) with the address inputs tied
* on, so RWL rises no earlier than the latest real word line. Each stage carries a real stage's load.
* RD stands where a real row's address bit does, settled before WLEN: RWL rises in reads only, as
* nothing in a write needs RBL.
.subckt rowdec_replica WLEN RD RWL VDD VSS
XPHN WLEN RD VDD PHBR VDD VSS rowdec_nand3 wn=1.5u wp=1.2u
XPHI PHBR PHR VDD VSS rowdec_inv wn=1.6u wp=5.0u lp=0.18u
XWN PHR VDD RWLB VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XWI RWLB RWL PHR VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
* PHR's other three rows, as a real PH line carries them: NAND2 A inputs and driver sources
XDN1 PHR VSS DWB1 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XDN2 PHR VSS DWB2 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XDN3 PHR VSS DWB3 VDD VSS rowdec_nand2 wn=1.2u wp=0.9u
XDI1 DWB1 DWL1 PHR VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XDI2 DWB2 DWL2 PHR VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
XDI3 DWB3 DWL3 PHR VDD VSS rowdec_wldrv wn=1.2u wp=2.4u
* Not drawn yet: each node takes the wire of row 15's path in the drawn decoder's extraction (all
* its capacitance, couplings lumped to VSS), and PHR one row pitch more of PH3's line
CPHBR PHBR VSS 4.7f
CPHR  PHR  VSS 22.0f
CRWLB RWLB VSS 4.2f
* RWL runs along a dummy row to the replica column: 16 cells' access gates and a drawn row's
* word-line wire (16 x 0.79 fF in the drawn cell's extraction, and 2.9 fF in the decoder's). The
* side of a cell that reads a 0 is taken with its channel at VSS and the side at 1 with its channel
* at VDD, so no dummy gate conducts; the first is a little heavier than a real access device in
* saturation, which only makes RWL later.
CRWL RWL VSS 15.6f
XG0A  VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG0B  VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG1A  VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG1B  VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG2A  VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG2B  VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG3A  VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG3B  VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG4A  VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG4B  VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG5A  VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG5B  VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG6A  VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG6B  VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG7A  VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG7B  VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG8A  VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG8B  VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG9A  VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG9B  VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG10A VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG10B VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG11A VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG11B VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG12A VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG12B VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG13A VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG13B VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG14A VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG14B VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
XG15A VSS RWL VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XG15B VDD RWL VDD VSS sg13_lv_nmos w=0.18u l=0.13u
.ends rowdec_replica
