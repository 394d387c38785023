* ==================================================================================================
* coldec.spice: 2-to-4 column select gated by CSEN
* ==================================================================================================
* Each Y drives four slices' transmission gates and local inverters, about 30 fF with wire, so its
* output stage matches the word-line driver. PMOS that are off in power-down take L 0.18.

.subckt coldec AQ0 AQ1 CSEN Y0 Y1 Y2 Y3 VDD VSS
* --- address complements: 0.3/0.6 (PMOS L 0.18: off while the address is 0), each drives two
* NAND3 inputs (about 3 fF) ---
XP0 A0B AQ0 VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XN0 A0B AQ0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 A1B AQ1 VDD VDD sg13_lv_pmos w=0.6u l=0.18u
XN1 A1B AQ1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- Y0: AQ1=0, AQ0=0 ----------------------------------------------------------------------------
* NAND3: three 0.9u NMOS in series (a 0.3u inverter's pull-down), CSEN on top;
* PMOS 0.6u each, raising YB at CSEN fall (the column-select turn-off edge)
XPC0 YB0 CSEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPB0 YB0 A1B  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPA0 YB0 A0B  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNC0 YB0 CSEN NC0 VSS sg13_lv_nmos w=0.9u l=0.13u
XNB0 NC0 A1B  NB0 VSS sg13_lv_nmos w=0.9u l=0.13u
XNA0 NB0 A0B  VSS VSS sg13_lv_nmos w=0.9u l=0.13u
* output inverter: PMOS 2.6u at L 0.18 raises Y (about 30 fF); L 0.18 because all four are off in
* power-down (1.3 nA/um at ff_hot against 4.3 at 0.13u); NMOS 1.2u pulls Y low at CSEN fall
XPY0 Y0 YB0 VDD VDD sg13_lv_pmos w=2.6u l=0.18u
XNY0 Y0 YB0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* ---- Y1: AQ1=0, AQ0=1 (same sizes as Y0) ---------------------------------------------------------
XPC1 YB1 CSEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPB1 YB1 A1B  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPA1 YB1 AQ0  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNC1 YB1 CSEN NC1 VSS sg13_lv_nmos w=0.9u l=0.13u
XNB1 NC1 A1B  NB1 VSS sg13_lv_nmos w=0.9u l=0.13u
XNA1 NB1 AQ0  VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XPY1 Y1 YB1 VDD VDD sg13_lv_pmos w=2.6u l=0.18u
XNY1 Y1 YB1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* ---- Y2: AQ1=1, AQ0=0 (same sizes as Y0) ---------------------------------------------------------
XPC2 YB2 CSEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPB2 YB2 AQ1  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPA2 YB2 A0B  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNC2 YB2 CSEN NC2 VSS sg13_lv_nmos w=0.9u l=0.13u
XNB2 NC2 AQ1  NB2 VSS sg13_lv_nmos w=0.9u l=0.13u
XNA2 NB2 A0B  VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XPY2 Y2 YB2 VDD VDD sg13_lv_pmos w=2.6u l=0.18u
XNY2 Y2 YB2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* ---- Y3: AQ1=1, AQ0=1 (same sizes as Y0) ---------------------------------------------------------
XPC3 YB3 CSEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPB3 YB3 AQ1  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPA3 YB3 AQ0  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNC3 YB3 CSEN NC3 VSS sg13_lv_nmos w=0.9u l=0.13u
XNB3 NC3 AQ1  NB3 VSS sg13_lv_nmos w=0.9u l=0.13u
XNA3 NB3 AQ0  VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XPY3 Y3 YB3 VDD VDD sg13_lv_pmos w=2.6u l=0.18u
XNY3 Y3 YB3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends coldec
