* convgain: conversion gain from the static trips at a 1 V and a 0 V signal
* Two conversions in one transient, the pixel at 0.7 V and then at 1.7 V. Each finds its static
* trip on a 0.05 mV staircase over 3 mV either side of its ideal trip, as decide's first
* conversion does; the post script takes the gain from the two trips and the signals that
* the run simulated.

.param pix0=0.7 pix1=1.7 vreset=1.7 r0=0.5
.param steps=120 fine=0.05m
.param tconv='1000n + steps * 100n + 200n'
.csparam tconv='1000n + steps * 100n + 200n'
.param rstart0='r0 + vreset - pix0 - steps / 2 * fine'
.param rstart1='r0 + vreset - pix1 - steps / 2 * fine'
.include $ROOT/spice/column.spice
.include $ROOT/benches/phases.spice

.include $ROOT/benches/supplies.spice

* PIXEL
vpixs pixs 0 pwl(0 {vreset} 800n {vreset} 820n {pix0} {tconv} {pix0} {tconv + 20n} {vreset}
+ {tconv + 800n} {vreset} {tconv + 820n} {pix1})
xrpix pixs pix 0 sky130_fd_pr__res_high_po w=0.5 l=8
xcpix pix 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* RAMP
brs ramps 0 v = (time - floor(time / tconv) * tconv) < 1000n ? r0 :
+ (time < tconv ? rstart0 + fine * min(steps - 1, floor((time - 1000n) / 100n)) :
+ rstart1 + fine * min(steps - 1, floor((time - tconv - 1000n) / 100n)))
xrramp ramps ramp 0 sky130_fd_pr__res_high_po w=1 l=3

xdut avdd dvdd 0 iref pix ramp vref phi_az phi1 s1 s2 phi2 en q column

.control
save v(pix) v(ramp) v(q) v(en)
let tstop = 2 * tconv
tran 0.5n $&tstop
set wr_singlescale
set wr_vecnames
wrdata strobes.txt v(en) v(q) v(ramp)

* LEVELS THE RUN SIMULATED
let conversion = 0
while conversion < 2
  let t_reset = conversion * tconv + 715n
  let t_signal = conversion * tconv + 995n
  meas tran vrst find v(pix) at=$&t_reset
  meas tran vsig find v(pix) at=$&t_signal
  meas tran r0_level find v(ramp) at=$&t_signal
  echo "vrst_$&conversion = $&vrst"
  echo "vsig_$&conversion = $&vsig"
  echo "r0_$&conversion = $&r0_level"
  let conversion = conversion + 1
end
let tconv_ns = tconv * 1e9
echo "tconv_ns = $&tconv_ns"
.endc
