=====================================
tomestore: 64 x 4 SRAM, IHP SG13G2
=====================================

1. Description
==============

tomestore is a 64-word by 4-bit single-port synchronous SRAM hard macro for IHP SG13G2. It runs from
one supply of 1.08 to 1.32 V over -40 to 85 C with a 50 MHz clock. It is designed to read in at most
5 ns, and its transistor-level core keeps its contents through power-down on less than 1 uA. The
controller adds its own current in power-down (section 4.4). Section 4 gives the figures.
Every device of the core is an sg13_lv MOS transistor. The power-down and wake sequencer is built
from the kit's sg13g2 standard cells.

The 256 bits sit in one bank of 16 rows by 16 columns of 6T cells sized to logic design rules.
A[5:2] selects the row and A[1:0] the column within each bit's group of four, so the four bits of a
word are four columns apart. The bit lines are precharged by power-down Y-controlled PMOS loads
(PDYCP). A column's loads conduct only while the clock is low, the word line is off and the column
is not selected, so no column draws current through its cells during an access. In power-down a park
pair in every column cuts the loads and holds both bit lines at VSS. Each output bit has its own
current-mirror sense amplifier and output latch.

The design contains no feedback amplifier and no self-biased block. The sense amplifier's tail is
switched by SE and its current mirror is open loop, so no stability or start-up figure applies.

The block diagram below shows the controller and the transistor-level core.

::

    CLK RST_N CE WE A[5:0] DIN[3:0] PD                      DOUT[3:0]   RDY
      |                                                          ^       ^
    +-v---------------- ctrl (sg13g2 standard cells) -----------+-------+---+
    | PARKED / WAKE / READY sequencer, enable flops, clock gates while parked |
    +--+--------+---------+----------+---------+------------------------------+
       | A_Q    | ACC WE_Q PARK      | DIN_Q   | CKO, RST_N
    +--v--------v---------v----------v---------v-------- sram_core -----------+
    | timing   CLKI = CKO or PARK; delay chains: WLEN, CSEN, SE, CAPT; PRE     |
    |          after the word line falls; PARKW = PARK and word line off       |
    | rowdec   2-to-4 predecoders, 16 NAND2 + INV word-line drivers            |
    | coldec   A_Q[1:0] and CSEN -> Y[3:0]                                     |
    | array    16 x 16 6T bitcells; bit b of column k on array column 4b + k   |
    | colslice x4: PDYCP load pairs, park pairs, data-line precharge, TG mux,  |
    |          write driver, current-mirror sense amplifier + restoring stage  |
    | dout_latch x4: C2MOS latch on CAPT, reset by RST_N, 20 fF pin driver     |
    +--------------------------------------------------------------------------+

2. Pins
=======

The macro's pins are listed in the table below. Every input is sampled at the rising edge of CLK,
except the assertion of RST_N, which acts at once.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Clock, 50 MHz. An access starts at a rising edge.
   * - RST_N
     - input
     - Reset, active low. Its assertion parks the macro, cancels any access and sets DOUT low at
       once. Its release is sampled like any other input.
   * - CE
     - input
     - Chip enable. An access is made at a rising edge that samples CE high and PD low while RDY
       is high.
   * - WE
     - input
     - Write enable. High selects a write, low a read.
   * - A[5:0]
     - input
     - Word address. A[5:2] is the row and A[1:0] the column within each bit's group.
   * - DIN[3:0]
     - input
     - Write data.
   * - PD
     - input
     - Power-down request, active high. The contents are kept while it is high.
   * - DOUT[3:0]
     - output
     - Read data. It holds the last word read through writes, idle cycles and power-down, and is
       low after reset.
   * - RDY
     - output
     - Ready. Accesses are accepted only while it is high.
   * - VDD
     - supply
     - 1.08 to 1.32 V.
   * - VSS
     - ground
     - 0 V.

3. Operation
============

3.1 Read
--------

A read is made at a rising edge of CLK that samples CE high and WE low. The bit lines are precharged
while CLK is low. At the rising edge the word line and the column select rise, and the sense
amplifier is enabled from a delay chain. The word line and the column select fall as the amplifier
is enabled, and the data lines hold the differential that it senses. The output latch then takes
the sensed bit and drives DOUT, which holds until the next read. Figure 1 shows four reads at the typical corner (run @@WAVES@@). The
first and third reads change every bit of DOUT, and the arrows give their access times in that run.

.. figure:: timing_read.png

   Figure 1. Reads of words 63, 59, 3 and 7. BL3, BLB3 and SE are inside the macro.

3.2 Write
---------

A write is made at a rising edge of CLK that samples CE and WE high. The write drivers take the data
lines to DIN before the word line rises, and the word line stays on until the falling edge of CLK.
DIN is written into the addressed word, and DOUT keeps its last read value. Figure 2 shows two writes at the typical corner
(run @@WAVES@@). The arrows give the time from the rising edge to the cell node crossing mid-rail.

.. figure:: timing_write.png

   Figure 2. Writes of 1111 and 0000 into word 63. WL15 and the cell nodes are inside the macro.

3.3 Power-down and wake
-----------------------

A rising edge of CLK that samples PD high parks the macro, and RDY falls at that edge. The
controller then cuts every bit-line load, holds the bit lines at VSS, keeps the word lines low and
stops the clock of the core and of its own access flops. CLK may keep running.

The rising edge that samples PD low is called E0. RDY rises at the next rising edge (E1), and the
first access is accepted at the edge after it (E2), 40 ns after E0 at 50 MHz. Accesses presented
while RDY is low are ignored, and so is one presented at the edge that samples PD high. Figure 3
shows a power-down of four cycles and the first read after it at the typical corner (run @@WAVES@@).
The arrow gives the time from E0 to the new word on DOUT.

.. figure:: timing_wake.png

   Figure 3. Words 0 and 1 written, word 1 read, four cycles of power-down, then word 0 read
   at E2. PARK is the controller's output to the core.

3.4 Reset
---------

RST_N low parks the macro at once, clears any access in progress and sets DOUT low. Its release is
sampled like any input, so the first rising edge after the release is E0 and the macro wakes as it
does after power-down. After the release DOUT and RDY are always at a valid logic level.

3.5 Input timing
----------------

The figures of this datasheet were taken with every input changing 10 ns before the rising edge of
CLK that samples it and held until 10 ns after it. Each input was driven through a kit buffer
(sg13g2_buf_1) with 100 ps edges. The recovery and removal times of RST_N are therefore 10 ns.
Shorter setup, hold, recovery and removal times were not characterised. Each output was loaded with
20 fF.

4. Electrical characteristics
=============================

4.1 Corners
-----------

The transistor-level figures are simulated in ngspice 45 at the corners below, with the kit's models,
every cell started on a rail by ``.ic`` and the latches and flops by RST_N low from the start. An
integrator simulating the macro's transistor netlist should use the options ``klu method=trap
reltol=2e-4 cshunt=1e-18`` (trapezoidal integration, the KLU solver, a relative tolerance of 2e-4
and 1e-18 F from every node to ground), with which the macro runs through a release of RST_N at a
falling edge of CLK, followed by a write and two reads, at the five corners (row mode_release, run
C18); runs before C17 took gear integration in every bench but the function bench. The read access,
write and sense margin rows are also run at 1.08 and 1.32 V and at -40 and 85 C on each corner's
process, and a corner's figure is then the worst of those four points. The read noise margin is
taken at 1.08 V as the lowest of 200 fixed-seed mismatch samples.

@@conditions@@

4.2 Specification
-----------------

The table below gives every row of the specification with its limit and its figure at each corner.
An empty cell is a corner at which the row does not apply. The tag says what was simulated. It is
*extracted* where the bench holds drawn blocks (the bit cell, the row decoder, the column slice) as
extracted from their layouts (the timing block, the column decoder and the output latches stay
schematic and carry no wire load, nor do the wires that join them to the bank), *schematic* where
the bench holds no drawn block, and *model* for rows of the timed SystemVerilog model. The model's
read error and latch setup are taken with the stage figures that the model bench measures and sets
at each corner. The model's own defaults come from the circuit of run C9, before the bit cell and
the row decoder were drawn, and with them the model reads sooner than the macro at the typical
corner. The controller's slack and DRC rows
come from its routed layout in OpenROAD and the kit's KLayout deck; every whole-macro bench
simulates that routed netlist, with its clock tree and the router's wire capacitance, as the
controller. The average-current row is taken over four writes and four reads in turn, each to a
different word, with the written data changing at every write (the avg bench's sequence). A stretch
row is a goal beyond the specification. Each run is described, with its commit, in the Results
section of the project's readme.

@@specification@@

4.3 Design margins
------------------

The design is also held to the margins in the table below. They cover the decoders, the output
latch, the word line's lead over the address, the excursions of the read path beyond the rails, the
write margin, the power-down current under mismatch and with the controller, and the drawn slice on
its own.

@@design@@

4.4 Power-down current with the controller
------------------------------------------

The power-down row counts the transistor-level core alone. The table below adds the controller's
leakage, summed from the kit's fast library over the cells of its routed netlist. That library is
characterised at -40 C, and at 85 C the controller leaks many times its library figure, so the sum
in the third row is not the macro's current at ff_hot. The last row simulates the routed
controller, with its clock tree and wire capacitance, at transistor level with the core, and
includes the switching of the two state flops and the clock gate that stay clocked in power-down.

@@power_down@@

4.5 Supply current by block
---------------------------

The table below splits the average supply current of alternating reads and writes at the typical
corner by block. Each block of the core and the controller runs on a supply of its own, with the
stimulus of the average-current row (run @@SPLIT@@, bench avg_split at @@SPLIT_AT@@),
in which addresses and data change from access to access. A sequence that changes every address
bit at every access and flips every cell that it writes draws more current and exceeds the
specification's 150 uA.

@@split@@

4.6 Replica bank
----------------

A second core, tomestore_rb, times its sense enable from a replica bit line instead of chain B. It
has the same controller, array, decoders, column slices and output latches. A seventeenth column
beside the array holds four cells that always read 0 on RBL, and its word line RWL is driven by a
copy of a real row's path placed past the farthest row, which fires in reads only. Below the column
a copy of one slice column's read path (loads, park device, a transmission gate held on, a dummy
data line and an amplifier input device) loads RBL as a read cell's bit line and data line are
loaded. RBL falls at four cells' current, and the trip latch that it sets gives SE and ends the
read's word line. The latch is cleared by the precharge, and SE ends with the output latch's window
as in the main bank. SE follows the cells' current only in part, since the gates between the trip
and SE set most of the differential at SE. On the drawn cell and decoder that differential spreads
over the corners about as much as chain B's, and the replica bank reads later. The chain-timed core
is the product's main bank.

The replica bank is held to the rows below. Its function sequence runs at the typical corner in
this sign-off, and at the other four corners by a separate run whose result is recorded with its
commit.

@@replica_rows@@

The table below sets the two banks side by side, from the same benches in the same run.

@@replica@@

5. Area and layout
==================

The area of each part of the macro is given in the table below. The bank (the 16 x 16 array of
drawn cells, the row decoder and the four column slices, joined by abutment) is drawn. The column
decoder, the timing block and the output latches are not drawn yet and are estimated at the drawn
slice's area per transistor (@@PER_DEVICE@@ um2). The controller's area is that of its routed block.

@@area@@

Figure 4 shows the drawn column slice.
@@layout_checks@@

.. figure:: colslice_layout.png

   Figure 4. The column slice, 11.52 um wide, four columns of the array.

Figure 5 shows the drawn bank: the row decoder on the left, the array above the four slices. Every
word line, bit line and rail joins by abutment, and the bank is DRC-clean and LVS-matched against
its subcircuit of those blocks in its own configuration.

.. figure:: bank_layout.png

   Figure 5. The bank, 65.82 x 102.89 um: row decoder, 16 x 16 array and four column slices.

6. Not run
==========

@@not_run@@

The column decoder, the timing block and the output latches are not drawn. No figure includes any
wire capacitance of theirs, nor of the wires that join them to the bank or the controller to the
core. The macro was run at 50 MHz only.
