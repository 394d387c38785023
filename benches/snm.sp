* ==================================================================================================
* snm.sp: read static noise margin of the bit cell
* ==================================================================================================
* Seevinck's rotated axes, solved by the circuit: for each offset c of the line QB = Q + c the
* cell is solved with Q forced (pass A) and with QB forced (pass B); d(c) = Q_A - Q_B is the
* square's side. A series resistor (1 mOhm or 1 TOhm) switches the forcing source, so both
* passes use the same mismatch draw of the six devices.
* The row stays on the schematic cell: the arrays take the drawn cell's extraction, so this deck
* runs a copy of spice/bitcell.spice under another name (benches/cell_snm.sp runs the drawn cell).
.include generated/bitcell_schematic.spice

VDD vdd 0 {vdd}
VHALF vhalf 0 {vdd/2}
* read condition: word line and both bit lines at VDD
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
XC bl blb wl vdd 0 bitcell_schematic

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
