* ==================================================================================================
* timing_rb.spice: timing block of the replica bank, SE from RBL
* ==================================================================================================
* The front and the sense timing are the main bank's own (spice/timing.spice); only chain B is
* replaced, by a trip stage on RBL and the trip latch TRIP, which stands where T1 stands there.

* ---- gates ---------------------------------------------------------------------------------------
* AOI21: Y = not (A and B or C). The A-B stack sets the trip latch, so it is twice tm_nand2's NMOS;
* C only holds, so its NMOS is a 1x inverter's
.subckt tm_aoi21 A B C Y VDD VSS
XPA p1 A VDD VDD sg13_lv_pmos w=1.68u l=0.13u
XPB p1 B VDD VDD sg13_lv_pmos w=1.68u l=0.13u
XPC Y C p1 VDD sg13_lv_pmos w=1.68u l=0.13u
XNA Y A n1 VSS sg13_lv_nmos w=1.68u l=0.13u
XNB n1 B VSS VSS sg13_lv_nmos w=1.68u l=0.13u
XNC Y C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends tm_aoi21

* ---- trip stage and trip latch -------------------------------------------------------------------
* TRIP is set once RD is high and RBL is below the trip stage's threshold, and cleared by PRE, so SE
* ends with T4 and never follows RBL back up (design review P2). PARK clears it too, so the latch
* holds a rail from the operating point on. Every stage from RBL to TRIP is sized for its rising or
* falling edge alone: RBL's fall to TRIP's rise is added to every read's bit-line differential.
.subckt tm_trip RBL RD PRE PARK TRIP VDD VSS
* trip stage: PMOS four times the NMOS puts the threshold above VDD/2 and lifts rbll fast; 1.6 fF
* of gate on RBL
XTP rbll RBL VDD VDD sg13_lv_pmos w=1.68u l=0.13u
XTN rbll RBL VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* clear = PRE or PARK, off the read's path: 1x gates
XR1 PRE PARK clrb VDD VSS tm_nor2
XR2 clrb clr VDD VSS tm_inv
* NOR latch: tripb = not (RD and RBL low or TRIP), TRIP = not (clr or tripb)
XSET RD rbll TRIP tripb VDD VSS tm_aoi21
* TRIP's rise through two series PMOS: each twice tm_nor2's, for about a 1x inverter's drive into
* chain C, the SE gate and the latch's own hold input
XLPA lp clr VDD VDD sg13_lv_pmos w=3.36u l=0.13u
XLPB TRIP tripb lp VDD sg13_lv_pmos w=3.36u l=0.13u
XLNA TRIP clr VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XLNB TRIP tripb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends tm_trip

* ---- timing block (replica bank) -----------------------------------------------------------------
.subckt timing_rb CKO ACC WE_Q PARK RBL PRE PARKW WLEN CSEN SE WDEN CAPT RD VDD VSS
* The trip ends a read's word line, RWL with it, as chain B's fourth pair does in the main bank: the
* bit lines and RBL stop near the differential that SE meets, and TRIP holds until the precharge.
* WLT, chain B's start there, has no load here
XFR CKO ACC WE_Q PARK trip PRE PARKW WLEN wlt CSEN WDEN RD VDD VSS tm_front
XTR RBL RD PRE PARK trip VDD VSS tm_trip
XSE RD trip SE CAPT VDD VSS tm_sense
.ends timing_rb
