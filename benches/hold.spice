* Body of the hold benches: pixel, staircase ramp of any length, column, sequencer bridges
* and the measures. The deck sets steps, rstart, hold_gmin, hold_reltol and the logic model;
* a gmin or reltol of 0 keeps ngspice's or the configuration's own.
.param pix=0.7 fpn=0
.param vreset=1.7 r0=0.5
.param tramp=5007n lsb=1m
.param tline='tramp + 100n + steps * 100n'
.csparam tcodes='4005n + 1100n + steps * 100n - 25n'
.csparam tstop='4005n + 1100n + steps * 100n - 10n'
.csparam half={dvdd / 2}
.csparam hold_gmin={hold_gmin}
.csparam hold_reltol={hold_reltol}
.include $ROOT/spice/column.spice

.include $ROOT/benches/supplies.spice

* PIXEL
vpixs pixs 0 pwl(0 {vreset + fpn} 4780n {vreset + fpn} 4800n {pix + fpn})
xrpix pixs pix 0 sky130_fd_pr__res_high_po w=0.5 l=8
xcpix pix 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* RAMP
* A line of 1 mV per 100 ns plus a sawtooth that falls as fast make a staircase: each
* step rises in 5 ns, 2 ns after a clock edge as in the column bench, and then holds.
vline rampl 0 pwl(0 {r0} {tramp} {r0} {tramp + 20n} {rstart} {tramp + 100n} {rstart} {tline} {rstart + steps * lsb})
vsaw ramps rampl pwl(0 0 5n {0.95 * lsb} 100n 0) td={tramp + 100n} r=0
xrramp ramps ramp 0 sky130_fd_pr__res_high_po w=1 l=3

* CLOCK EDGES
.include $ROOT/benches/clock_edges.spice

* COLUMN
xdut avdd dvdd 0 iref pix ramp vref phi_az phi1 s1 s2 phi2 en q column

* SEQUENCER
.model to_digital adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n
aq [q] [qd] to_digital
alogic [qd] [phi_azd phi1d s1d s2d phi2d end c9d c8d c7d c6d c5d c4d c3d c2d c1d c0d doned ovrd] logic
aout [phi_azd phi1d s1d s2d phi2d end c9d c8d c7d c6d c5d c4d c3d c2d c1d c0d doned ovrd]
+ [phi_az phi1 s1 s2 phi2 en c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done ovr] to_analog

.control
save v(pix) v(ramp) v(en) v(s1) v(done) v(ovr) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
+ v(xdut.outp) v(xdut.outm) v(xdut.xlatch.inp) v(xdut.xlatch.inm) v(xdut.xcore.xsampler.prst)

* Long holds take gmin 1e-15 and reltol 1e-6. ngspice's default of 1 pS across the junctions
* of the held reset plate drifts it by 3 mV over 100 us, and at reltol 1e-4 the residual that
* each strobe's kick leaves on the latch's floating inputs adds up to 10 mV of trip over 1000
* strobes. No device does either.
if hold_gmin gt 0
  option gmin=$&hold_gmin
end
if hold_reltol gt 0
  option reltol=$&hold_reltol
end
echo "hold_gmin = $&hold_gmin"
echo "hold_reltol = $&hold_reltol"
tran 0.5n $&tstop

* LEVELS THE RUN SIMULATED
* ramp_last_v is taken at the 32nd strobe whatever the window's length.
meas tran vrst_v find v(pix) at=4715n
meas tran vsig_v find v(pix) at=4980n
meas tran r0_v find v(ramp) at=4980n
meas tran ramp_first_v find v(ramp) at=5085n
meas tran ramp_last_v find v(ramp) at=8185n
meas tran done_v find v(done) at=$&tcodes
meas tran ovr_v find v(ovr) at=$&tcodes
meas tran c0_v find v(c0) at=$&tcodes
meas tran c1_v find v(c1) at=$&tcodes
meas tran c2_v find v(c2) at=$&tcodes
meas tran c3_v find v(c3) at=$&tcodes
meas tran c4_v find v(c4) at=$&tcodes
meas tran c5_v find v(c5) at=$&tcodes
meas tran c6_v find v(c6) at=$&tcodes
meas tran c7_v find v(c7) at=$&tcodes
meas tran c8_v find v(c8) at=$&tcodes
meas tran c9_v find v(c9) at=$&tcodes
meas tran s1_open when v(s1)=$&half fall=1

* LATCH INPUT WINDOW
meas tran latch_in_min min v(xdut.xlatch.inp) from=4410n to=$&tcodes
meas tran latch_in_max max v(xdut.xlatch.inp) from=4410n to=$&tcodes
meas tran latch_im_min min v(xdut.xlatch.inm) from=4410n to=$&tcodes
meas tran latch_im_max max v(xdut.xlatch.inm) from=4410n to=$&tcodes

* STROBES
let odiff = v(xdut.outp) - v(xdut.outm)
let ldiff = v(xdut.xlatch.inp) - v(xdut.xlatch.inm)
let prst = v(xdut.xcore.xsampler.prst)
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(en) v(ramp) odiff ldiff prst
.endc
