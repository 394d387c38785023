* address_hi: addressing, second half, and reset mid-write, on the whole macro at tt (design review O3; a gate of the
* project's own). The array is set by .ic (benches/ic_address.inc) so that any two addresses one or
* two bits apart hold different words; every word of 32 to 63 is read; then RST_N falls 1 ns into a write of row 9,
* column 1, and after the wake the other three words of row 9 are read back (design review M2) (benches/stimulus.py, address_hi). The address and
* half-select checks are four benches run side by side, so that none is the longest run of CI.
* benches/check_reads.py prints bits_right and bits_wrong.
.include ../spice/tomestore.spice
.include stim_address_hi.inc
.include ic_address.inc

VDD VDD 0 {vdd}
XDUT CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD DOUT0 DOUT1 DOUT2 DOUT3 RDY VDD 0 tomestore
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f
CRDY RDY 0 20f

.save v(CLK) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(VDD)
.tran 0.4n {t_stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata address_hi.txt v(CLK) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(VDD)
.endc
.end
