tomestore snm: read static noise margin of the bit cell (word line and both bit lines at VDD)
* Row read_snm: snm.snm_mv >= 60 mV at every corner at 1.08 V, 200 fixed-seed mismatch samples.
* signoff supplies the models (with mismatch per sample), .temp, .param vdd and the cell bitcell.
*
* Method (Seevinck's rotated axes, done by the circuit itself):
*  The largest square in a lobe of the butterfly has its diagonal on a 45-degree line y = x + c
*  (x = Q, y = QB), one corner on each transfer curve. For every offset c the cell is solved twice:
*   pass A: Q is forced to V(QB) - c (ideal VCVS onto the inner node); QB is the cell's own output
*           of inverter PU2/PD2 loaded by access PG2, so Q_A(c) is where curve QB = f(Q) meets the line;
*   pass B: QB is forced to V(Q) + c; Q is the cell's own output of PU1/PD1 loaded by PG1,
*           so Q_B(c) is where curve Q = g(QB) meets the line.
*  Both curves are monotone falling, so each line meets each once. The square's side along x is
*  d(c) = Q_A(c) - Q_B(c): positive in the lobe with Q low (c > 0), negative in the other.
*  SNM = min( max over c>0 of d, max over c<0 of -d ). The forcing source is switched in and out by
*  a series resistor (1 mOhm on, 1 TOhm off), so both passes use the same instance and so the same
*  mismatch draw of the cell's six devices; the source reaches the subcircuit's inner node by its
*  flattened name xc.q / xc.qb.
.include ../spice/bitcell.spice

VDD vdd 0 {vdd}
VHALF vhalf 0 {vdd/2}
* read condition: word line and both bit lines at VDD
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
XC bl blb wl vdd 0 bitcell

* diagonal offset c, swept from -VDD to +VDD
VC c 0 0
* pass A: Q = V(QB) - c
EA fa 0 xc.qb c 1
RA fa xc.q 1e12
* pass B: QB = V(Q) + c
EB fb c xc.q 0 1
RB fb xc.qb 1e12

.control
set num_threads=1
op
let vh = v(vhalf)
let vd = 2*vh
* kept as a string variable: vectors stay behind in the op plot once the sweeps start
set vds = "$&vd"
* pass A: force Q
alter RA = 1e-3
alter RB = 1e12
dc VC $vds -$vds -1m
* pass B: force QB
alter RA = 1e12
alter RB = 1e-3
dc VC $vds -$vds -1m
let d = dc1.v(xc.q) - dc2.v(xc.q)
let cc = dc1.v(c)
let n = length(cc)
let lobe1 = 0
let lobe0 = 0
let i = 0
while i < n
  if cc[i] > 0
    if d[i] > lobe1
      let lobe1 = d[i]
    end
  else
    if -d[i] > lobe0
      let lobe0 = -d[i]
    end
  end
  let i = i + 1
end
let snm = lobe0
if lobe1 < lobe0
  let snm = lobe1
end
let snm_mv = 1000*snm
let lobe_q0_mv = 1000*lobe1
let lobe_q1_mv = 1000*lobe0
print snm_mv
print lobe_q0_mv
print lobe_q1_mv
.endc
.end
