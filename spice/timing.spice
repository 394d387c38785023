* ==================================================================================================
* timing.spice: core clock, access delay chains and control gates
* ==================================================================================================
* Every tap is an even number of stages, so each edge sees one rise and one fall per pair and the
* taps track the controller's flops and the decoders over process, supply and temperature.

* ---- gates ---------------------------------------------------------------------------------------
* delay stage: minimum NMOS, long PMOS; few stages a tap, both devices at their least leakage
* (ff_hot: NMOS 1.9 nA/um at L 0.13; PMOS 4.2 nA/um at L 0.13, 0.6 at L 0.26)
.subckt tm_dinv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.30u l=0.26u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends tm_dinv

* two delay stages
.subckt tm_d2 A Y VDD VSS
X1 A m VDD VSS tm_dinv
X2 m Y VDD VSS tm_dinv
.ends tm_d2

* inverter, 1x; 2:1 p:n for about equal edges
.subckt tm_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends tm_inv

* output buffer, 4x. Its PMOS is off in power-down (every output but PARKW is low): L 0.18 at 1.3x
* width keeps the drive at under a third of the leakage (block 120 -> 105 nA at ff_hot)
.subckt tm_inv4 A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=4.40u l=0.18u
XN Y A VSS VSS sg13_lv_nmos w=1.68u l=0.13u
.ends tm_inv4

* NAND2, series NMOS doubled
.subckt tm_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XNA Y A n1 VSS sg13_lv_nmos w=0.84u l=0.13u
XNB n1 B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
.ends tm_nand2

* NAND3, series NMOS tripled
.subckt tm_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XNA Y A n1 VSS sg13_lv_nmos w=1.26u l=0.13u
XNB n1 B n2 VSS sg13_lv_nmos w=1.26u l=0.13u
XNC n2 C VSS VSS sg13_lv_nmos w=1.26u l=0.13u
.ends tm_nand3

* NOR2, series PMOS doubled
.subckt tm_nor2 A B Y VDD VSS
XPA p1 A VDD VDD sg13_lv_pmos w=1.68u l=0.13u
XPB Y B p1 VDD sg13_lv_pmos w=1.68u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends tm_nor2

* NOR2 with a fast fall: the stop latch's output, which ends WLEN
.subckt tm_nor2f A B Y VDD VSS
XPA p1 A VDD VDD sg13_lv_pmos w=1.68u l=0.13u
XPB Y B p1 VDD sg13_lv_pmos w=1.68u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=1.26u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends tm_nor2f

* NAND3 of WLEN: C is the stop input, whose PMOS raises WLEN's two 4x inputs (about 25 fF) quickly
.subckt tm_nand3w A B C Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w=2.52u l=0.13u
XNA Y A n1 VSS sg13_lv_nmos w=1.26u l=0.13u
XNB n1 B n2 VSS sg13_lv_nmos w=1.26u l=0.13u
XNC n2 C VSS VSS sg13_lv_nmos w=1.26u l=0.13u
.ends tm_nand3w

* NOR3, minimum; it holds a latch node only
.subckt tm_nor3 A B C Y VDD VSS
XPA p1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XPB p2 B p1 VDD sg13_lv_pmos w=0.84u l=0.13u
XPC Y C p2 VDD sg13_lv_pmos w=0.84u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XNC Y C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends tm_nor3

* ---- front: core clock, word-line and write enables, precharge, park ------------------------------
* Shared by both cores' timing blocks; the sense timing below starts from T1 in the main bank and
* from the replica's trip latch in the replica bank.
.subckt tm_front CKO ACC WE_Q PARK WLOFF PRE PARKW WLEN WLT CSEN WDEN RD VDD VSS
* core clock CLKI = CKO or PARK
XCK1 CKO PARK clkib VDD VSS tm_nor2
XCK2 clkib clki VDD VSS tm_inv
* chain A: lead of WLEN over A_Q and predecode. It starts at CKO, whose gate sits on a leaf of the
* controller's access-flop tree, so both carry the same insertion delay (design review O4). Two
* pairs: with the routed controller and four pairs the lead was 430 ps least at tt and the write at
* ss 85 C 1.08 V took 3.09 ns (run K1); with three, 320 ps least at ff_hot and 2.96 ns (K2)
XA1 clki a1 VDD VSS tm_d2
XA2 a1 a2 VDD VSS tm_d2
* word-line stop latch: set by WLOFF (a read's chain B, one pair before T1), cleared by a2 low. A
* word line left on to the CLK fall takes one bit line of every column to VSS; ended about at SE, a
* read's bit lines stop near the differential that the amplifier needs, and the data lines hold it.
* A write keeps its word line to the CLK fall. The latch holds WLEN off until a2 falls, so WLEN
* cannot pulse again between CLKI's fall and a2's. PARK clears it as well, so it never starts at
* its metastable point
XSA at2 a2b VDD VSS tm_dinv
XSL1 a2b PARK stopb stop VDD VSS tm_nor3
XSL2 WLOFF stop stopb VDD VSS tm_nor2f
* WLEN = a2 and ACC and not stop; 4x to rowdec, chain F. CSEN falls with it, and the column switch
* then leaves the data lines holding the differential for the amplifier
XWN a2 ACC stopb wlenb VDD VSS tm_nand3w
XWB wlenb WLEN VDD VSS tm_inv4
XCB wlenb CSEN VDD VSS tm_inv4
* WLT = a2 and RD, never ended early; it starts chain B, whose chains C to E must run to T4, and
* only in reads. It and the latch's clear take a copy of chain A, so chain A carries WLEN's gate
* alone and WDEN's pair the NAND3 alone. On chain A's first pair, WLEN came 60 ps later and the
* write at ss 85 C 1.08 V took 2.63 ns (run NW3); on WDEN's, WDEN came 50 ps later and it took 2.64
* ns (NW4)
XAT1 clki at1 VDD VSS tm_d2
XAT2 at1 at2 VDD VSS tm_d2
XWT at2 RD wltb VDD VSS tm_nand2
XWTB wltb WLT VDD VSS tm_inv
* WDEN = one pair after CLKI and ACC and WE_Q; 4x to four write drivers. The data lines sit behind
* the column switch, so the drivers start a pair ahead of WLEN, once WE_Q and DIN_Q have settled and
* the data-line precharge is off, and the data line is at its rail when the word line opens. Its
* pair copies chain A's first, so the NAND3 does not load chain A
XWA clki wa1 VDD VSS tm_d2
XWD1 wa1 ACC WE_Q wdenb VDD VSS tm_nand3
XWD2 wdenb WDEN VDD VSS tm_inv4
XWE WE_Q web VDD VSS tm_inv
* read qualifier RD = ACC and not WE_Q
XRD1 ACC web rdb VDD VSS tm_nand2
XRD2 rdb RD VDD VSS tm_inv
* chain F: WLD, WLEN delayed on both edges past the word line's fall by 300 ps or more
XF1 WLEN f1 VDD VSS tm_d2
XF2 f1 f2 VDD VSS tm_d2
XF3 f2 wld VDD VSS tm_d2
* PRE = NOR(CLKI, WLD); 4x to four slices' loads and data-line precharge
XP1 clki wld pre0 VDD VSS tm_nor2
XP2 pre0 preb VDD VSS tm_inv
XP3 preb PRE VDD VSS tm_inv4
* PKH latch: set by PARK, reset by CLKI low. Both never meet, since PARK high holds CLKI high. The
* park pair then holds the lines at VSS until the first precharge after PARK falls
XH1 clkib pkhb pkh VDD VSS tm_nor2
XH2 PARK pkh pkhb VDD VSS tm_nor2
* PARKW = PKH and not WLD, so the park pair never meets a live word line
XK1 wld wldb VDD VSS tm_inv
XK2 pkh wldb parkwb VDD VSS tm_nand2
XK3 parkwb PARKW VDD VSS tm_inv4
.ends tm_front

* ---- sense timing: SE and the output latch's window from T1 ---------------------------------------
.subckt tm_sense RD T1 SE CAPT VDD VSS
* chain C: T1 to T2, the latch opens once SAO has settled. The drawn slice settles a read 0 about
* 0.7 ns after SE at tt, and a latch opened 0.2 ns after SE lost it. With seven pairs CAPT opened up
* to 35 ps before SAO settled at 85 C, where the amplifier slows more than the chain; with eight and
* the word line ended at SE, 27 ps before it at sf 85 C 1.08 V (run NR6); nine pairs
XC1 T1 c1 VDD VSS tm_d2
XC2 c1 c2 VDD VSS tm_d2
XC3 c2 c3 VDD VSS tm_d2
XC4 c3 c4 VDD VSS tm_d2
XC5 c4 c5 VDD VSS tm_d2
XC6 c5 c6 VDD VSS tm_d2
XC7 c6 c7 VDD VSS tm_d2
XC8 c7 c8 VDD VSS tm_d2
XC9 c8 t2 VDD VSS tm_d2
* chain D: T2 to T3, latch open time. DOUT of a read 0 takes 210 to 270 ps from CAPT's rise to
* within 10 % of VSS, about two pairs' time; three pairs for margin
XD1 t2 d1 VDD VSS tm_d2
XD2 d1 d2 VDD VSS tm_d2
XD3 d2 t3 VDD VSS tm_d2
* chain E: T3 to T4, SE stays on 150 ps or more after the latch closes (design review O1). With
* two pairs SE fell 146 ps after CAPT at ff -40 C 1.32 V
XE1 t3 e1 VDD VSS tm_d2
XE2 e1 e2 VDD VSS tm_d2
XE3 e2 t4 VDD VSS tm_d2
* SE = RD and T1 and not T4; 4x to four sense-amplifier tails
XSI t4 t4b VDD VSS tm_inv
XSN RD T1 t4b seb VDD VSS tm_nand3
XSB seb SE VDD VSS tm_inv4
* CAPT = RD and T2 and not T3; 4x to four latches
XTI t3 t3b VDD VSS tm_inv
XTN RD t2 t3b captb VDD VSS tm_nand3
XTB captb CAPT VDD VSS tm_inv4
.ends tm_sense

* ---- timing block (main bank) ---------------------------------------------------------------------
.subckt timing CKO ACC WE_Q PARK PRE PARKW WLEN CSEN SE WDEN CAPT VDD VSS
XFR CKO ACC WE_Q PARK wloff PRE PARKW WLEN wlt CSEN WDEN rd VDD VSS tm_front
* chain B: WLT to T1, the data lines' differential at SE at the slowest point. Five pairs: with three,
* the drawn decoder's slower word line (0.45 against 0.38 ns at ss_cold) and the drawn cell's heavier
* bit lines left 64.5 mV at ss -40 C 1.08 V (6.70 sigma, run RS6), and the timed model's slice deck
* 33 mV, under its 60 mV (run C13)
XB1 wlt b1 VDD VSS tm_d2
XB2 b1 b2 VDD VSS tm_d2
XB3 b2 b3 VDD VSS tm_d2
XB4 b3 b4 VDD VSS tm_d2
XB5 b4 t1 VDD VSS tm_d2
XSE rd t1 SE CAPT VDD VSS tm_sense
* WLOFF = B4 and RD: a read's word line ends about at SE's rise. From T1 it fell 0.6 ns after SE
* at tt, with the bit line at 0.2 V (run NA3)
XWO1 b4 rd wloffb VDD VSS tm_nand2
XWO2 wloffb wloff VDD VSS tm_inv
.ends timing
