* ==================================================================================================
* decode.sp: one-hot word lines and column selects, all 64 addresses
* ==================================================================================================
* Each line in each window is one sample: 20 + 64 x 20 x 2 = 2580 samples.
.include ../spice/rowdec.spice
.include ../spice/coldec.spice

* decoders on their own supply (leakage figure); the loads' PMOS gates sit on vdd
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VHALF vhalf 0 {vdd/2}
* inputs: ideal sources into kit buffers on their own supply (source impedance and real edges);
* address bit k toggles every 2^k addresses of 4 ns
VPIN vpin 0 {vdd}
VA0 aq0_s 0 PULSE(0 {vdd} 4n 100p 100p 3.9n 8n)
VA1 aq1_s 0 PULSE(0 {vdd} 8n 100p 100p 7.9n 16n)
VA2 aq2_s 0 PULSE(0 {vdd} 16n 100p 100p 15.9n 32n)
VA3 aq3_s 0 PULSE(0 {vdd} 32n 100p 100p 31.9n 64n)
VA4 aq4_s 0 PULSE(0 {vdd} 64n 100p 100p 63.9n 128n)
VA5 aq5_s 0 PULSE(0 {vdd} 128n 100p 100p 127.9n 256n)
VWLEN wlen_s 0 PULSE(0 {vdd} 0.7n 100p 100p 1.9n 4n)
VCSEN csen_s 0 PULSE(0 {vdd} 0.7n 100p 100p 1.9n 4n)
XBA0 aq0 aq0_s vpin 0 sg13g2_buf_1
XBA1 aq1 aq1_s vpin 0 sg13g2_buf_1
XBA2 aq2 aq2_s vpin 0 sg13g2_buf_1
XBA3 aq3 aq3_s vpin 0 sg13g2_buf_1
XBA4 aq4 aq4_s vpin 0 sg13g2_buf_1
XBA5 aq5 aq5_s vpin 0 sg13g2_buf_1
XBWLEN wlen wlen_s vpin 0 sg13g2_buf_4
XBCSEN csen csen_s vpin 0 sg13g2_buf_4

XRD aq2 aq3 aq4 aq5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddd 0 rowdec
XCD aq0 aq1 csen y0 y1 y2 y3 vddd 0 coldec

* word-line load: 16 cells x 2 access gates 0.18/0.15, plus the 9.6 fF wire of spice/array.spice
.subckt wlload WL VSS
XG VSS WL VSS VSS sg13_lv_nmos w=0.18u l=0.15u m=32
CW WL VSS 9.6f
.ends wlload
* column-select load: four slices, each TG NMOS 0.5u, TG PMOS 1.0u, local inverter 0.3/0.6; 10 fF wire
.subckt yload Y VDD VSS
XGN VSS Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=4
XGP VDD Y VDD VDD sg13_lv_pmos w=1.0u l=0.13u m=4
XIN VSS Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=4
XIP VDD Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u m=4
CW Y VSS 10f
.ends yload
XLW0 wl0 0 wlload
XLW1 wl1 0 wlload
XLW2 wl2 0 wlload
XLW3 wl3 0 wlload
XLW4 wl4 0 wlload
XLW5 wl5 0 wlload
XLW6 wl6 0 wlload
XLW7 wl7 0 wlload
XLW8 wl8 0 wlload
XLW9 wl9 0 wlload
XLW10 wl10 0 wlload
XLW11 wl11 0 wlload
XLW12 wl12 0 wlload
XLW13 wl13 0 wlload
XLW14 wl14 0 wlload
XLW15 wl15 0 wlload
XLY0 y0 vdd 0 yload
XLY1 y1 vdd 0 yload
XLY2 y2 vdd 0 yload
XLY3 y3 vdd 0 yload

.control
set num_threads=1
save v(vhalf) v(wlen) v(csen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(y0) v(y1) v(y2) v(y3) i(vddd)
* static supply current of the decoders with WLEN, CSEN and the address low: the power-down state
* (static CMOS without state, so the operating point is that state)
op
let i_leak_na = -1e9*i(vddd)
print i_leak_na
tran 10p 257n 0 50p
let vh = v(vhalf)[0]
* --- delays, on the simulator's own time points ---
let t_wl = 0
let t_y = 0
let t_wloff = 0
let a = 0
while a < 64
  let r = floor(a/4)
  let k = a - 4*r
  let na = a + 1
  let nk = k + 1
  let nr = r + 1
  meas tran tw trig v(wlen) val=$&vh rise=$&na targ v(wl$&r) val=$&vh rise=$&nk
  meas tran tf trig v(wlen) val=$&vh fall=$&na targ v(wl$&r) val=$&vh fall=$&nk
  meas tran ty trig v(csen) val=$&vh rise=$&na targ v(y$&k) val=$&vh rise=$&nr
  if tw > t_wl
    let t_wl = tw
  end
  if tf > t_wloff
    let t_wloff = tf
  end
  if ty > t_y
    let t_y = ty
  end
  let a = a + 1
end
let t_wl_ps = 1e12*t_wl
let t_y_ps = 1e12*t_y
let t_wloff_ps = 1e12*t_wloff
print t_wl_ps
print t_y_ps
print t_wloff_ps
* thresholds as string variables: vectors stay behind in the tran plot after linearize
* the thresholds again, in the resampled plot
let hi = 1.8*v(vhalf)[0]
let lo = 0.2*v(vhalf)[0]
set hi = "$&hi"
set lo = "$&lo"
* --- one-hot check, on waveforms resampled every 10 ps (index = t / 10 ps) ---
linearize
* the thresholds again, in the resampled plot
let hi = 1.8*v(vhalf)[0]
let lo = 0.2*v(vhalf)[0]
let errs = 0
let nsamp = 0
* before the first pulse: 0 to 0.65 ns
let j = 0
while j < 16
  if vecmax(v(wl$&j)[0,65]) > lo
    let errs = errs + 1
  end
  let j = j + 1
end
let j = 0
while j < 4
  if vecmax(v(y$&j)[0,65]) > lo
    let errs = errs + 1
  end
  let j = j + 1
end
let nsamp = nsamp + 20
let a = 0
while a < 64
  let r = floor(a/4)
  let k = a - 4*r
  let i1 = 400*a + 150
  let i2 = 400*a + 270
  let i3 = 400*a + 350
  let i4 = 400*a + 470
  let j = 0
  while j < 16
    if j = r
      if vecmin(v(wl$&j)[$&i1,$&i2]) < hi
        let errs = errs + 1
      end
    else
      if vecmax(v(wl$&j)[$&i1,$&i2]) > lo
        let errs = errs + 1
      end
    end
    if vecmax(v(wl$&j)[$&i3,$&i4]) > lo
      let errs = errs + 1
    end
    let j = j + 1
  end
  let j = 0
  while j < 4
    if j = k
      if vecmin(v(y$&j)[$&i1,$&i2]) < hi
        let errs = errs + 1
      end
    else
      if vecmax(v(y$&j)[$&i1,$&i2]) > lo
        let errs = errs + 1
      end
    end
    if vecmax(v(y$&j)[$&i3,$&i4]) > lo
      let errs = errs + 1
    end
    let j = j + 1
  end
  let nsamp = nsamp + 40
  let a = a + 1
end
let onehot_errors = errs
let onehot_samples = nsamp
print onehot_errors
print onehot_samples
.endc
.end
