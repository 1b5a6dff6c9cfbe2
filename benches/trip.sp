* trip: trip point and its shift for -50, 0, +50 and +100 mV of pixel offset
* Four conversions in one transient, the pixel offset 0, +50, +100 and -50 mV in turn, at the
* low end of the pixel range where the capacitor-ratio error is largest. Each conversion
* steps the ramp 0.1 mV every 100 ns over 5 mV either side of its ideal trip (with +100 mV of
* offset one seed of 200 at tt trips 4.25 mV high, outside the 3 mV of earlier runs); the post
* script takes the trip between the last strobe that saw q low and the first that saw it
* high, and refers it to the ideal trip from the levels this run simulated. The negative
* offset comes last, so that the model bench, which runs the first three conversions of this
* circuit, keeps its draw and its offsets.

.param pix=0.7 vreset=1.7 r0=0.5
.param steps=100 fine=0.1m
.param tconv='1000n + steps * 100n + 200n'
.csparam tconv='1000n + steps * 100n + 200n'
.param rstart='r0 + vreset - pix - steps / 2 * fine'
.include $ROOT/spice/column.spice
.include $ROOT/benches/phases.spice

.include $ROOT/benches/supplies.spice

* PIXEL
* Each conversion carries its offset on both its reset and signal levels.
vpixs pixs 0 pwl(0 {vreset} 800n {vreset} 820n {pix}
+ {tconv} {pix} {tconv + 20n} {vreset + 0.05} {tconv + 800n} {vreset + 0.05} {tconv + 820n} {pix + 0.05}
+ {2 * tconv} {pix + 0.05} {2 * tconv + 20n} {vreset + 0.1} {2 * tconv + 800n} {vreset + 0.1} {2 * tconv + 820n} {pix + 0.1}
+ {3 * tconv} {pix + 0.1} {3 * tconv + 20n} {vreset - 0.05} {3 * tconv + 800n} {vreset - 0.05} {3 * tconv + 820n} {pix - 0.05})
xrpix pixs pix 0 sky130_fd_pr__res_high_po w=0.5 l=8
xcpix pix 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* RAMP
brs ramps 0 v = (time - floor(time / tconv) * tconv) < 1000n ? r0 :
+ rstart + fine * min(steps - 1, floor((time - floor(time / tconv) * tconv - 1000n) / 100n))
xrramp ramps ramp 0 sky130_fd_pr__res_high_po w=1 l=3

xdut avdd dvdd 0 iref pix ramp vref phi_az phi1 s1 s2 phi2 en q column

.control
save v(pix) v(ramp) v(q) v(en)
let tstop = 4 * tconv
tran 0.5n $&tstop
set wr_singlescale
set wr_vecnames
wrdata strobes.txt v(en) v(q) v(ramp)

* LEVELS THE RUN SIMULATED
let conversion = 0
while conversion < 4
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
