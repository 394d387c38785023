* sense_path: part (a) of the sense-margin bench (benches/sense.py): the bit-line differential at the
* sense amplifier's inputs (DL - DLB, nominal devices) when SE crosses VDD/2 in a read.
*
* This file is the circuit and control only: benches/sense.py writes the top deck, which takes
* $SIGNOFF_HEADER (models, .temp, .param vdd) and $SIGNOFF_NETLIST (colslice: schematic, or the drawn
* slice's extraction) before it. The array is the project's full 16 x 16 array with its estimated
* wire loads, read through all four slices at once, so the word line carries its real 16 cells.
*
* STAND-IN TIMING: the core's timing block does not exist yet, so the controls are ideal PWL sources
* that follow the cycle of the interface (t = 0 at the core clock rise): PRE falls at 0.1 ns; CSEN (Y1)
* rises at 0.7 ns; the word line at 0.8 ns; SE rises 0.5 ns after CSEN (1.2 ns), its tt target, at
* every point. 100 ps edges. The lead will point this deck at the real core's WLEN/SE timing (rowdec,
* timing) once they exist; at the slow points the real chain will be later, so this is conservative.
*
* Data (by .ic): row 3 holds 1, 0, 1, 0 in column 1 of slices 0..3 (both read polarities at once),
* a checkerboard elsewhere; the bit lines start precharged. The figure is the smaller |DL - DLB| of
* the four slices at SE's VDD/2 crossing, in mV.
.include ../spice/array.spice

VHALF vhalf 0 {vdd/2}
VDD vdd 0 {vdd}
VSS vss 0 0
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss array
* unselected word lines held low (as the powered row decoder does)
VWL0 wl0 0 0
VWL1 wl1 0 0
VWL2 wl2 0 0
VWL4 wl4 0 0
VWL5 wl5 0 0
VWL6 wl6 0 0
VWL7 wl7 0 0
VWL8 wl8 0 0
VWL9 wl9 0 0
VWL10 wl10 0 0
VWL11 wl11 0 0
VWL12 wl12 0 0
VWL13 wl13 0 0
VWL14 wl14 0 0
VWL15 wl15 0 0
* stand-in controls (see the header)
VWL3 wl3 0 PWL(0 0 0.8n 0 0.9n {vdd})
VPRE pre 0 PWL(0 {vdd} 0.1n {vdd} 0.2n 0)
VY1 y1 0 PWL(0 0 0.7n 0 0.8n {vdd})
VSE se 0 PWL(0 0 1.2n 0 1.3n {vdd})
VY0 y0 0 0
VY2 y2 0 0
VY3 y3 0 0
VPARK parkw 0 0
VWDEN wden 0 0
VDIN din 0 0
* the four slices; each SAO drives an output latch's input (estimated 3 fF)
xs0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 y0 y1 y2 y3 pre parkw se wden din sao0 vdd vss colslice
xs1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 y0 y1 y2 y3 pre parkw se wden din sao1 vdd vss colslice
xs2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 y0 y1 y2 y3 pre parkw se wden din sao2 vdd vss colslice
xs3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 y0 y1 y2 y3 pre parkw se wden din sao3 vdd vss colslice
CSAO0 sao0 0 3f
CSAO1 sao1 0 3f
CSAO2 sao2 0 3f
CSAO3 sao3 0 3f
