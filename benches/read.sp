* ==================================================================================================
* read.sp: critical read path from the CLK pin
* ==================================================================================================
* Word 63 (0011) and word 3 (0101) are read over DOUT reset low, so the bits see a 1 after a 0,
* a 0 after a 1, a 1 after a 1 and a 0 after a 0. The slower polarity is the figure.
* The macro is tomestore_cp: the array's rows 0 and 15 whole and the others' access devices and
* wire loads (benches/generated/array_cp.spice); notes/failures.md has its figures beside the whole array's.
.include generated/tomestore_cp.spice
.include generated/stim_read.inc
VDD VDD 0 {vdd}
VHALF vhalf 0 {vdd/2}
XDUT CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD DOUT0 DOUT1 DOUT2 DOUT3 RDY VDD 0 tomestore_cp
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f
CRDY RDY 0 20f

* Gear integration and the 0.2 ns print step for this deck alone (the configuration takes
* trapezoidal integration with steps up to 2 ns): under those the read at ss_cold -40 C 1.08 V
* stopped with "timestep too small" at the CLK pin driver's inner node at 39.94 ns, as the CLK
* edge began (run C18); under these it ran through at the 20 points in C15 and C16.
.option method=gear
.save v(clk) v(vhalf) v(tmf) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(xdut.aq2) v(xdut.aq3) v(xdut.aq4) v(xdut.aq5)
+ v(xdut.xcore.wlen) v(xdut.xcore.se) v(xdut.xcore.capt)
+ v(xdut.xcore.sao0) v(xdut.xcore.sao1) v(xdut.xcore.sao2) v(xdut.xcore.sao3)
+ v(xdut.xcore.bl3) v(xdut.xcore.blb3) v(xdut.xcore.xs0.dl) v(xdut.xcore.xs0.dlb)
+ v(xdut.xcore.xs0.n1) v(xdut.xcore.xs0.out) v(xdut.xcore.xs0.mir)
+ v(xdut.xcore.bl7) v(xdut.xcore.blb7) v(xdut.xcore.xs1.dl) v(xdut.xcore.xs1.dlb)
+ v(xdut.xcore.xs1.n1) v(xdut.xcore.xs1.out) v(xdut.xcore.xs1.mir)
+ v(xdut.xcore.bl11) v(xdut.xcore.blb11) v(xdut.xcore.xs2.dl) v(xdut.xcore.xs2.dlb)
+ v(xdut.xcore.xs2.n1) v(xdut.xcore.xs2.out) v(xdut.xcore.xs2.mir)
+ v(xdut.xcore.bl15) v(xdut.xcore.blb15) v(xdut.xcore.xs3.dl) v(xdut.xcore.xs3.dlb)
+ v(xdut.xcore.xs3.n1) v(xdut.xcore.xs3.out) v(xdut.xcore.xs3.mir)
.tran 0.2n {t_stop}
.control
run
let vh = v(vhalf)[0]
let vsup = 2 * vh
let tfrom = v(tmf)[0]
* expected DOUT bits 0 to 3 before each v(clk) rise: reset, word 63, word 3
compose e2 values 0 0 0 0
compose e3 values 1 1 0 0
compose e4 values 1 0 1 0

* read access, the bits that change DOUT (rise 3: bits 0 and 1 up; rise 4: bit 2 up, bit 1 down)
meas tran tr0 trig v(clk) val=vh rise=3 targ v(dout0) val=vh rise=1
meas tran tr1 trig v(clk) val=vh rise=3 targ v(dout1) val=vh rise=1
meas tran tr2 trig v(clk) val=vh rise=4 targ v(dout2) val=vh rise=1
meas tran tf1 trig v(clk) val=vh rise=4 targ v(dout1) val=vh fall=1
let t_read_1_ns = max(max(tr0, tr1), tr2) * 1e9
let t_read_0_ns = tf1 * 1e9
let t_read_ns = max(t_read_1_ns, t_read_0_ns)

* WLEN lead over the last row bit of A_Q that changes (0 to 63 up, 63 to 3 down)
meas tran twl3 trig v(clk) val=vh rise=3 targ v(xdut.xcore.wlen) val=vh rise=1
meas tran twl4 trig v(clk) val=vh rise=4 targ v(xdut.xcore.wlen) val=vh rise=2
meas tran ta2r trig v(clk) val=vh rise=3 targ v(xdut.aq2) val=vh rise=1
meas tran ta3r trig v(clk) val=vh rise=3 targ v(xdut.aq3) val=vh rise=1
meas tran ta4r trig v(clk) val=vh rise=3 targ v(xdut.aq4) val=vh rise=1
meas tran ta5r trig v(clk) val=vh rise=3 targ v(xdut.aq5) val=vh rise=1
meas tran ta2f trig v(clk) val=vh rise=4 targ v(xdut.aq2) val=vh fall=1
meas tran ta3f trig v(clk) val=vh rise=4 targ v(xdut.aq3) val=vh fall=1
meas tran ta4f trig v(clk) val=vh rise=4 targ v(xdut.aq4) val=vh fall=1
meas tran ta5f trig v(clk) val=vh rise=4 targ v(xdut.aq5) val=vh fall=1
let lead3 = twl3 - max(max(ta2r, ta3r), max(ta4r, ta5r))
let lead4 = twl4 - max(max(ta2f, ta3f), max(ta4f, ta5f))
let t_lead_ps = min(lead3, lead4) * 1e12

* latch timing, every read and bit
* SAO settles when it last enters 10 % of VDD from its final rail between CLK and SE's fall; the
* saved time points stand in for the crossing, since the step there is a few ps.
let t_hold_capt_ps = 1e6
let t_setup_capt_ps = 1e6
let t_open_capt_ps = 1e6
let dout_close_pct = 0
let dout_glitch_pct = 0
let sao_low_pct = 0
foreach k 3 4
  let n = $k - 2
  let p = $k - 1
  let eprev = e$&p
  let enow = e$k
  meas tran tck$k when v(clk)=vh rise=$k
  meas tran tco$k when v(xdut.xcore.capt)=vh rise=$&n
  meas tran tcf$k when v(xdut.xcore.capt)=vh fall=$&n
  meas tran tsf$k when v(xdut.xcore.se)=vh fall=$&n
  let tclose = tcf$k
  let t_hold_capt_ps = min(t_hold_capt_ps, (tsf$k - tcf$k) * 1e12)
  let inread = (time ge tck$k) * (time le tsf$k)
  let incycle = (time ge tck$k) * (time le tck$k + 20e-9)
  foreach b 0 1 2 3
    let rail = enow[$b] * vsup
    let away = abs(v(xdut.xcore.sao$b) - rail) gt (0.1 * vsup)
    let settled = max(vecmax(away * inread * time), tck$k)
    let t_setup_capt_ps = min(t_setup_capt_ps, (tcf$k - settled) * 1e12)
    let t_open_capt_ps = min(t_open_capt_ps, (tco$k - settled) * 1e12)
    meas tran dc$k$b find v(dout$b) at=$&tclose
    let dout_close_pct = max(dout_close_pct, abs(dc$k$b - rail) / vsup * 100)
    if enow[$b] eq eprev[$b]
      let dout_glitch_pct = max(dout_glitch_pct, vecmax(abs(v(dout$b) - rail) * incycle) / vsup * 100)
    end
    if enow[$b] eq 0
      meas tran sc$k$b find v(xdut.xcore.sao$b) at=$&tclose
      let sao_low_pct = max(sao_low_pct, abs(sc$k$b) / vsup * 100)
    end
  end
end

* rail excursion of the read slices' analog nodes, from the first read on
let inrun = time ge tfrom
let v_min = vsup
let v_max = 0
let n1_min = vsup
foreach node bl3 blb3 xs0.dl xs0.dlb xs0.n1 xs0.out xs0.mir bl7 blb7 xs1.dl xs1.dlb xs1.n1 xs1.out xs1.mir
  let v_min = min(v_min, vecmin(v(xdut.xcore.$node) * inrun + vsup * (1 - inrun)))
  let v_max = max(v_max, vecmax(v(xdut.xcore.$node) * inrun))
end
foreach node bl11 blb11 xs2.dl xs2.dlb xs2.n1 xs2.out xs2.mir bl15 blb15 xs3.dl xs3.dlb xs3.n1 xs3.out xs3.mir
  let v_min = min(v_min, vecmin(v(xdut.xcore.$node) * inrun + vsup * (1 - inrun)))
  let v_max = max(v_max, vecmax(v(xdut.xcore.$node) * inrun))
end
foreach node xs0.n1 xs1.n1 xs2.n1 xs3.n1
  let n1_min = min(n1_min, vecmin(v(xdut.xcore.$node) * inrun + vsup * (1 - inrun)))
end
let v_min_mv = v_min * 1e3
let v_max_mv = v_max * 1e3
let n1_min_mv = n1_min * 1e3
let rail_excursion_mv = max(0, max(-v_min, v_max - vsup)) * 1e3
print t_read_ns t_read_1_ns t_read_0_ns t_lead_ps t_hold_capt_ps t_setup_capt_ps t_open_capt_ps
print dout_close_pct dout_glitch_pct sao_low_pct v_min_mv v_max_mv n1_min_mv rail_excursion_mv
.endc
.end
