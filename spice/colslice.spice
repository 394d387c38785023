* ==================================================================================================
* colslice.spice: one bit's column slice with PDYCP loads and sense amplifier
* ==================================================================================================
* Drawn (layout/colslice.py): the benches simulate its extraction, so no wire load is estimated here.

.subckt colslice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 Y0 Y1 Y2 Y3 PRE PARKW SE WDEN DIN SAO VDD VSS

* ---- columns -------------------------------------------------------------------------------------
* Per column j: local Y inverse (TG PMOS gate and load gating), load gate XL_j = NAND(PRE, not Y_j)
* (active low: loads on only in precharge and only while the column switch is off), the PDYCP load
* pair and equaliser, the park pair, and the transmission gates to DL/DLB.
* column 0
* Y inverse: drives two 0.5u TG PMOS gates and one NAND input, about 2 fF: minimum-ish inverter
XYI0P YB0 Y0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XYI0N YB0 Y0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* XL0 = NAND(PRE, YB0): drives three small load gates; series NMOS doubled for a balanced fall
XXL0PA XL0 PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XXL0PB XL0 YB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XXL0NA XL0 PRE XL0M VSS sg13_lv_nmos w=0.3u l=0.13u
XXL0NB XL0M YB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* PDYCP loads: 0.3u recharge a written-low bit line (about 12 fF) to VDD in about 1 ns at ss_cold,
* far inside the 9 ns precharge half cycle; kept small for bit-line capacitance and leakage. L 0.18:
* parked, each holds VDD across it against a grounded bit line, and this kit's PMOS leaks less long
XLD0 BL0 XL0 VDD VDD sg13_lv_pmos w=0.3u l=0.18u
XLDB0 BLB0 XL0 VDD VDD sg13_lv_pmos w=0.3u l=0.18u
* equaliser: removes the residual read differential before the next word line
XEQ0 BL0 XL0 BLB0 VDD sg13_lv_pmos w=0.3u l=0.13u
* park pair: holds the lines at VSS against leakage only; minimum width for least bit-line load
XPK0 BL0 PARKW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPKB0 BLB0 PARKW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* TG mux: the NMOS passes the write's low side, the PMOS carries the read signal near VDD (where the
* NMOS is nearly off); 0.5u each keeps the series resistance below a quarter of the cell's access
* device in a write
XTN0 BL0 Y0 DL VSS sg13_lv_nmos w=0.5u l=0.13u
XTP0 BL0 YB0 DL VDD sg13_lv_pmos w=0.5u l=0.13u
XTNB0 BLB0 Y0 DLB VSS sg13_lv_nmos w=0.5u l=0.13u
XTPB0 BLB0 YB0 DLB VDD sg13_lv_pmos w=0.5u l=0.13u

* column 1 (sizes and reasons as column 0)
XYI1P YB1 Y1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XYI1N YB1 Y1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XXL1PA XL1 PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XXL1PB XL1 YB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XXL1NA XL1 PRE XL1M VSS sg13_lv_nmos w=0.3u l=0.13u
XXL1NB XL1M YB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLD1 BL1 XL1 VDD VDD sg13_lv_pmos w=0.3u l=0.18u
XLDB1 BLB1 XL1 VDD VDD sg13_lv_pmos w=0.3u l=0.18u
XEQ1 BL1 XL1 BLB1 VDD sg13_lv_pmos w=0.3u l=0.13u
XPK1 BL1 PARKW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPKB1 BLB1 PARKW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XTN1 BL1 Y1 DL VSS sg13_lv_nmos w=0.5u l=0.13u
XTP1 BL1 YB1 DL VDD sg13_lv_pmos w=0.5u l=0.13u
XTNB1 BLB1 Y1 DLB VSS sg13_lv_nmos w=0.5u l=0.13u
XTPB1 BLB1 YB1 DLB VDD sg13_lv_pmos w=0.5u l=0.13u

* column 2 (sizes and reasons as column 0)
XYI2P YB2 Y2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XYI2N YB2 Y2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XXL2PA XL2 PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XXL2PB XL2 YB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XXL2NA XL2 PRE XL2M VSS sg13_lv_nmos w=0.3u l=0.13u
XXL2NB XL2M YB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLD2 BL2 XL2 VDD VDD sg13_lv_pmos w=0.3u l=0.18u
XLDB2 BLB2 XL2 VDD VDD sg13_lv_pmos w=0.3u l=0.18u
XEQ2 BL2 XL2 BLB2 VDD sg13_lv_pmos w=0.3u l=0.13u
XPK2 BL2 PARKW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPKB2 BLB2 PARKW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XTN2 BL2 Y2 DL VSS sg13_lv_nmos w=0.5u l=0.13u
XTP2 BL2 YB2 DL VDD sg13_lv_pmos w=0.5u l=0.13u
XTNB2 BLB2 Y2 DLB VSS sg13_lv_nmos w=0.5u l=0.13u
XTPB2 BLB2 YB2 DLB VDD sg13_lv_pmos w=0.5u l=0.13u

* column 3 (sizes and reasons as column 0)
XYI3P YB3 Y3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XYI3N YB3 Y3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XXL3PA XL3 PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XXL3PB XL3 YB3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XXL3NA XL3 PRE XL3M VSS sg13_lv_nmos w=0.3u l=0.13u
XXL3NB XL3M YB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLD3 BL3 XL3 VDD VDD sg13_lv_pmos w=0.3u l=0.18u
XLDB3 BLB3 XL3 VDD VDD sg13_lv_pmos w=0.3u l=0.18u
XEQ3 BL3 XL3 BLB3 VDD sg13_lv_pmos w=0.3u l=0.13u
XPK3 BL3 PARKW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPKB3 BLB3 PARKW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XTN3 BL3 Y3 DL VSS sg13_lv_nmos w=0.5u l=0.13u
XTP3 BL3 YB3 DL VDD sg13_lv_pmos w=0.5u l=0.13u
XTNB3 BLB3 Y3 DLB VSS sg13_lv_nmos w=0.5u l=0.13u
XTPB3 BLB3 YB3 DLB VDD sg13_lv_pmos w=0.5u l=0.13u

* ---- data lines ----------------------------------------------------------------------------------
* Data lines: precharged and equalised with PRE (so a write's full swing never reaches the next read),
* and parked by PARKW.
* PRE inverse for the PMOS precharge gates: drives three gates, about 2 fF
XPIP PREB PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPIN PREB PRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* DL precharge: 0.5u lifts a data line written to VSS (about 12 fF with the driver's drains) in well
* under 1 ns at ss_cold
XDPL DL PREB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XDPLB DLB PREB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XDEQ DL PREB DLB VDD sg13_lv_pmos w=0.3u l=0.13u
* DL park: leakage holders only, minimum width
XDPK DL PARKW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XDPKB DLB PARKW VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* ---- write driver --------------------------------------------------------------------------------
* Write driver: with WDEN high, DL = DIN and DLB = not DIN at full rails; with WDEN low, all four
* drivers off. Gate logic: PMOS gates GP = NAND(WDEN, data), NMOS gates GN = NOR(not WDEN, data).
* WDEN inverse: its fall opens both NOR stacks (two 1.2u PMOS gates and the trunk), so the NMOS is
* 0.6u; at 0.15u it took 190 ps at ss 85 C 1.08 V (run WP1)
XWIP WDB WDEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWIN WDB WDEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* DIN inverse: drives two small gates and a NOR stack
XDIP DINB DIN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDIN DINB DIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* GPL = NAND(WDEN, DIN): low pulls DL high (writing a 1)
XGPLPA GPL WDEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XGPLPB GPL DIN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XGPLNA GPL WDEN GPLM VSS sg13_lv_nmos w=0.3u l=0.13u
XGPLNB GPLM DIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* GPLB = NAND(WDEN, DINB): low pulls DLB high (writing a 0)
XGPBPA GPLB WDEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XGPBPB GPLB DINB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XGPBNA GPLB WDEN GPBM VSS sg13_lv_nmos w=0.3u l=0.13u
XGPBNB GPBM DINB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* GNL = NOR(WDB, DIN): high pulls DL low (writing a 0). Its rise into the 2.0u pull-down's gate sets
* when the data line falls, so the series PMOS are 1.2u: at 0.6u the data line still stood at 1.03 V
* when the word line rose at ss 85 C 1.08 V (run WP1)
XGNLPA GNLM WDB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XGNLPB GNL DIN GNLM VDD sg13_lv_pmos w=1.2u l=0.13u
XGNLNA GNL WDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XGNLNB GNL DIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* GNLB = NOR(WDB, DINB): high pulls DLB low (writing a 1)
XGNBPA GNBM WDB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XGNBPB GNLB DINB GNBM VDD sg13_lv_pmos w=1.2u l=0.13u
XGNBNA GNLB WDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XGNBNB GNLB DINB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* drivers: the cell flips from its low side, so the NMOS pull-downs are strong. 2.0u, in series with
* the 0.5u TG NMOS, takes the drawn cell's 13 fF bit line to mid-rail about 200 ps after the word
* line at ss 85 C 1.08 V; 1.0u took 40 ps longer (runs WX2, WX4). The PMOS pull-ups only hold the
* high side near VDD (0.6u)
XWNL DL GNL VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XWNLB DLB GNLB VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XWPL DL GPL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWPLB DLB GPLB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* ---- sense amplifier -----------------------------------------------------------------------------
* Sense amplifier: current mirror with NMOS input pair on DL/DLB (common mode at VDD), PMOS mirror
* load (diode on the DL side, so OUT rises for DL above DLB), tail enabled by SE.
* Headroom sets the sizes: with the gates at VDD the tail sits at VDD - Vgs_n and MIR at VDD - Vsg_p,
* and the kit's |Vtp| is above Vtn, so the input pair stays out of deep triode only if it runs at a
* higher overdrive than the mirror: inputs at W/L 2 against a wide mirror (W/L 20). With the opposite
* ratio (first cut: inputs 2/0.4, mirror 1/0.4) the inputs sat in triode and the stage's gain was
* below 0.1. Speed sets the current: a read-0 OUT must fall about 0.45 V before the restoring stage
* trips, so the tail carries about 100 uA at tt for SE to SAO in about 0.4 ns at ss_cold.
* Offset (kit Avt 3.9 mV um n, 2.2 mV um p), target 12 mV sigma (architecture 6):
*  - input pair 1.0/0.5 (0.5 um2): 5.5 mV a device, 7.8 mV for the pair
*  - mirror 6.0/0.3 (1.8 um2): 1.6 mV a device, 2.3 mV for the pair, times gm_p/gm_n (about 3)
*  - the restoring stage's spread over the first stage's gain (about 0.8 at VDD common mode)
* measured 11.7 mV sigma, -15 mV mean at tt in a 100-draw scratch run. Pair and mirror devices are
* separate instances: each draws its own mismatch.
XSI1 MIR DL TAIL VSS sg13_lv_nmos w=1.0u l=0.5u
XSI2 OUT DLB TAIL VSS sg13_lv_nmos w=1.0u l=0.5u
XSM1 MIR MIR VDD VDD sg13_lv_pmos w=6.0u l=0.30u
XSM2 OUT MIR VDD VDD sg13_lv_pmos w=6.0u l=0.30u
* tail: about 100 uA at tt while SE is high (about 1 ns a read); L 0.5 for a steadier current with
* its gate at VDD
XST TAIL SE VSS VSS sg13_lv_nmos w=0.6u l=0.5u
* MIR and OUT pulled to VDD while SE is low (design review O1): no floating node, no tail current
XSPM MIR SE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSPO OUT SE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* Restoring stage (design review O2): a replica-biased common-source stage. Its PMOS is half a mirror
* device (same L) and its sink is five tail devices in series (about a fifth of the tail current:
* four gave a -50 mV systematic offset, six +15 mV, five -15 mV), so its trip point tracks the
* mirror's balanced output over corners and supply. A read-0 OUT (near the tail) turns it hard on:
* N1 to VDD; a read-1 OUT near VDD leaves it off: N1 to VSS through the sink.
* Only the sink's bottom device switches with SE; the upper four sit at VDD, as SE does while sensing,
* so the replica bias is unchanged. With all five on SE, their channel charge pulled N1 to -0.42 V
* when SE fell (design review R2), faster than any holder on SEB could act.
XSR2P N1 OUT VDD VDD sg13_lv_pmos w=3.0u l=0.30u
XSR2N0 N1 VDD NS1 VSS sg13_lv_nmos w=0.6u l=0.5u
XSR2N1 NS1 VDD NS2 VSS sg13_lv_nmos w=0.6u l=0.5u
XSR2N2 NS2 VDD NS3 VSS sg13_lv_nmos w=0.6u l=0.5u
XSR2N3 NS3 VDD NS4 VSS sg13_lv_nmos w=0.6u l=0.5u
XSR2N4 NS4 SE VSS VSS sg13_lv_nmos w=0.6u l=0.5u
* SE inverse holds N1 low while SE is low (so SAO rests high); minimum devices
XSEIP SEB SE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSEIN SEB SE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSRST N1 SEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* output inverter: full-swing SAO = not N1 into the output latch's clocked input (a few fF). N1
* nears VDD slowly, so the NMOS is as wide as the PMOS to trip well below VDD. At 0.3u SAO fell once
* N1 passed about 0.9 V at sf 85 C 1.08 V, and 0.4 fF more on N1 and SAO from the taller slice cost
* 45 ps of the latch's opening margin; at 0.6u the margin is 134 ps there (runs WS1, WS2)
XSOP SAO N1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSON SAO N1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends colslice
