* timing: the core's access timing (architecture, sections 3 and 4; design review O1, O4, M2, M5).
*
*  CLKI  = CKO or PARK: the parked core rests in its access phase (PRE off), and PARK moves only
*          while CLK is high (or at a reset that has cleared ACC), so CLKI never makes a runt.
*  WLEN  = CLKI delayed by chain A (lead over the controller's A_Q and the predecode), gated by ACC.
*  CSEN  = WLEN (own buffer: four coldec gates). WDEN = WLEN and WE_Q (writes).
*  Reads (RD = ACC and not WE_Q), from WLEN through chain B, C, D, E, taps T1..T4:
*          SE   = RD and T1 and not T4      (sense amplifier tail on)
*          CAPT = RD and T2 and not T3      (output latch transparent; closes inside SE)
*          T4 is T3 delayed by chain E: SE falls from CAPT's closing edge, 150 ps or more after it.
*          On WLEN's fall T1 falls before T4 and T2 before T3, so neither gate can glitch.
*  WLD   = WLEN delayed by chain F (both edges): the word line is off (below 10% VDD) well before WLD
*          falls. PRE = NOR(CLKI, WLD): precharge once CLK is low and the word line is off; it ends
*          one gate after CLKI rises.
*  PARKW = PKH and not WLD. PKH is a NOR latch set by PARK and reset when CLKI falls, so the park
*          pair holds the bit and data lines at VSS from PARK's rise until the first precharge
*          after PARK falls (PARK falls at the wake edge with CLK high, and CLKI falls with CLK):
*          the lines are never left floating between park and precharge, and PARKW falls a gate
*          before PRE rises, so park and precharge never fight. The park pair never meets a live
*          word line (reset mid-write clears ACC, WLEN falls, and PARKW waits for WLD).
*
* Delay stages are inverters with a minimum NMOS and a long-channel PMOS (0.30/0.26): slower than a
* minimum stage, so few stages make each tap, and both devices at their least leakage in this kit
* (ff, 85 C: NMOS 1.9 nA/um at L 0.13 and more at longer L; PMOS 4.2 nA/um at 0.13, 0.6 at 0.26). Each
* tap is an even number of stages, so every edge sees one rise and one fall a pair and the taps
* move with the flops and the decoders over process, supply and temperature.
* Gates: n 0.42/0.13 and p 0.84/0.13 unless noted (2:1 p:n for about equal edges). The 4x output
* buffers, whose PMOS are off in power-down (every output but PARKW is low), take L = 0.18 at 1.3x
* width: about the same drive at under a third of the leakage (1.3 against 4.2 nA/um), which took
* the block from 120 to 105 nA at ff_hot.

* --- gates of this block -------------------------------------------------------------------------
* delay stage: minimum NMOS, long-channel PMOS (see above); its load is the next stage
.subckt tm_dinv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.30u l=0.26u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends tm_dinv

* two delay stages (non-inverting)
.subckt tm_d2 A Y VDD VSS
X1 A m VDD VSS tm_dinv
X2 m Y VDD VSS tm_dinv
.ends tm_d2

* plain inverter, 1x
.subckt tm_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends tm_inv

* output buffer inverter, 4x: drives the decoders' enable inputs and the slices' control lines
.subckt tm_inv4 A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=4.40u l=0.18u
XN Y A VSS VSS sg13_lv_nmos w=1.68u l=0.13u
.ends tm_inv4

* NAND2, series n doubled to match the 1x inverter's pull-down
.subckt tm_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XNA Y A n1 VSS sg13_lv_nmos w=0.84u l=0.13u
XNB n1 B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
.ends tm_nand2

* NAND3, series n tripled
.subckt tm_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XNA Y A n1 VSS sg13_lv_nmos w=1.26u l=0.13u
XNB n1 B n2 VSS sg13_lv_nmos w=1.26u l=0.13u
XNC n2 C VSS VSS sg13_lv_nmos w=1.26u l=0.13u
.ends tm_nand3

* NOR2, series p doubled
.subckt tm_nor2 A B Y VDD VSS
XPA p1 A VDD VDD sg13_lv_pmos w=1.68u l=0.13u
XPB Y B p1 VDD sg13_lv_pmos w=1.68u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends tm_nor2

* --- the block -------------------------------------------------------------------------------------
.subckt timing CKO ACC WE_Q PARK PRE PARKW WLEN CSEN SE WDEN CAPT VDD VSS
* core clock CLKI = CKO or PARK
XCK1 CKO PARK clkib VDD VSS tm_nor2
XCK2 clkib clki VDD VSS tm_inv
* chain A: the word line's lead over A_Q settling plus predecode (design review O4: the chain starts
* at CKO, a leaf of the controller's clock, so both carry the same insertion delay)
XA1 clki a1 VDD VSS tm_d2
XA2 a1 a2 VDD VSS tm_d2
XA3 a2 a3 VDD VSS tm_d2
XA4 a3 a4 VDD VSS tm_d2
* WLEN = a4 and ACC; NAND then 4x inverter (fans out to rowdec, coldec's CSEN copy and chains B, F)
XWN a4 ACC wlenb VDD VSS tm_nand2
XWB wlenb WLEN VDD VSS tm_inv4
XCB wlenb CSEN VDD VSS tm_inv4
* writes: WDEN = WLEN and WE_Q (4x: four write drivers)
XWD1 wlenb web wden0 VDD VSS tm_nor2
XWE WE_Q web VDD VSS tm_inv
XWD2 wden0 wdenb VDD VSS tm_inv
XWD3 wdenb WDEN VDD VSS tm_inv4
* read qualifier RD = ACC and not WE_Q
XRD1 ACC web rdb VDD VSS tm_nand2
XRD2 rdb rd VDD VSS tm_inv
* chain B: WLEN to T1 (sense enable), sized so the bit lines reach 100 mV at the slowest point
XB1 WLEN b1 VDD VSS tm_d2
XB2 b1 b2 VDD VSS tm_d2
XB3 b2 t1 VDD VSS tm_d2
* chain C: T1 to T2, the latch opens once the restoring stage has settled. On the drawn slice SAO
* settles a read 0 about 0.7 ns after SE at tt (0.3 ns on the schematic), so a latch that opened
* 0.2 ns after SE lost the read 0 and glitched a 0 after a 0; 14 stages, about 0.6 ns at tt
XC1 t1 c1 VDD VSS tm_d2
XC2 c1 c2 VDD VSS tm_d2
XC3 c2 c3 VDD VSS tm_d2
XC4 c3 c4 VDD VSS tm_d2
XC5 c4 c5 VDD VSS tm_d2
XC6 c5 c6 VDD VSS tm_d2
XC7 c6 t2 VDD VSS tm_d2
* chain D: T2 to T3, latch open time. Three pairs: in a read 0, DOUT takes 210 to 270 ps from
* CAPT's rise to within 10 % of VSS, about as long as two pairs held the latch open.
XD1 t2 d1 VDD VSS tm_d2
XD2 d1 d2 VDD VSS tm_d2
XD3 d2 t3 VDD VSS tm_d2
* chain E: T3 to T4, SE stays on 150 ps or more after the latch closes (design review O1). Three
* pairs: with two, SE fell 146 ps after CAPT at ff, -40 C, 1.32 V, once four of each slice's sink
* devices no longer loaded SE and its fall grew faster.
XE1 t3 e1 VDD VSS tm_d2
XE2 e1 e2 VDD VSS tm_d2
XE3 e2 t4 VDD VSS tm_d2
* SE = rd and t1 and not t4 (4x: four sense-amplifier tails)
XSI t4 t4b VDD VSS tm_inv
XSN rd t1 t4b seb VDD VSS tm_nand3
XSB seb SE VDD VSS tm_inv4
* CAPT = rd and t2 and not t3 (4x: four latches)
XTI t3 t3b VDD VSS tm_inv
XTN rd t2 t3b captb VDD VSS tm_nand3
XTB captb CAPT VDD VSS tm_inv4
* chain F: WLD, WLEN delayed both edges, past the word line's fall by 300 ps or more
XF1 WLEN f1 VDD VSS tm_d2
XF2 f1 f2 VDD VSS tm_d2
XF3 f2 wld VDD VSS tm_d2
* PRE = NOR(CLKI, WLD), 4x buffered (four slices' load gates and data-line precharge)
XP1 clki wld pre0 VDD VSS tm_nor2
XP2 pre0 preb VDD VSS tm_inv
XP3 preb PRE VDD VSS tm_inv4
* PKH: NOR latch, set by PARK, reset by clkib (CLKI low); set and reset never meet, since PARK
* high holds CLKI high
XH1 clkib pkhb pkh VDD VSS tm_nor2
XH2 PARK pkh pkhb VDD VSS tm_nor2
* PARKW = PKH and not WLD
XK1 wld wldb VDD VSS tm_inv
XK2 pkh wldb parkwb VDD VSS tm_nand2
XK3 parkwb PARKW VDD VSS tm_inv4
.ends timing
