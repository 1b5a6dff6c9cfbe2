* outofrange: one conversion with the pixel beyond its specified range
* The signal level is 0.6 V or 1.8 V against the specified 0.7 to 1.7 V, with the reset
* level at 1.7 V. The window is placed as in the column bench, 16.5 steps below the ideal
* trip, and the code must be right or the sequencer's overrange result. The sampled plates
* are read against the pixel just before their switches open, and the latch inputs over
* the whole conversion.

.param pix=0.6 fpn=0
.param vreset=1.7 r0=0.5
.param tramp=5007n
.param rstart='r0 + vreset - pix - 0.0165'
.include $ROOT/spice/column.spice

.include $ROOT/benches/supplies.spice

* PIXEL
* Reset level, then the signal level once S1 has opened, both carrying the pixel offset.
* The source follower is a poly resistor and the column line a MIM capacitor.
vpixs pixs 0 pwl(0 {vreset + fpn} 4780n {vreset + fpn} 4800n {pix + fpn})
xrpix pixs pix 0 sky130_fd_pr__res_high_po w=0.5 l=8
xcpix pix 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* RAMP
* Parked at r0 through auto-zero and sampling; 2 ns after phi2 starts it moves to the
* window's start and then steps 1 mV every 100 ns with 5 ns edges, through the ramp
* buffer's resistance. A PWL gives ngspice its corners as breakpoints: a step that ngspice
* rejects and retakes across a sequencer edge stops the co-simulation.
vramps ramps 0 pwl(
+ 0 {r0} {tramp} {r0} {tramp + 20n} {rstart} {tramp + 100n} {rstart + 0m}
+ {tramp + 105n} {rstart + 1m} {tramp + 200n} {rstart + 1m} {tramp + 205n} {rstart + 2m} {tramp + 300n} {rstart + 2m}
+ {tramp + 305n} {rstart + 3m} {tramp + 400n} {rstart + 3m} {tramp + 405n} {rstart + 4m} {tramp + 500n} {rstart + 4m}
+ {tramp + 505n} {rstart + 5m} {tramp + 600n} {rstart + 5m} {tramp + 605n} {rstart + 6m} {tramp + 700n} {rstart + 6m}
+ {tramp + 705n} {rstart + 7m} {tramp + 800n} {rstart + 7m} {tramp + 805n} {rstart + 8m} {tramp + 900n} {rstart + 8m}
+ {tramp + 905n} {rstart + 9m} {tramp + 1000n} {rstart + 9m} {tramp + 1005n} {rstart + 10m} {tramp + 1100n} {rstart + 10m}
+ {tramp + 1105n} {rstart + 11m} {tramp + 1200n} {rstart + 11m} {tramp + 1205n} {rstart + 12m} {tramp + 1300n} {rstart + 12m}
+ {tramp + 1305n} {rstart + 13m} {tramp + 1400n} {rstart + 13m} {tramp + 1405n} {rstart + 14m} {tramp + 1500n} {rstart + 14m}
+ {tramp + 1505n} {rstart + 15m} {tramp + 1600n} {rstart + 15m} {tramp + 1605n} {rstart + 16m} {tramp + 1700n} {rstart + 16m}
+ {tramp + 1705n} {rstart + 17m} {tramp + 1800n} {rstart + 17m} {tramp + 1805n} {rstart + 18m} {tramp + 1900n} {rstart + 18m}
+ {tramp + 1905n} {rstart + 19m} {tramp + 2000n} {rstart + 19m} {tramp + 2005n} {rstart + 20m} {tramp + 2100n} {rstart + 20m}
+ {tramp + 2105n} {rstart + 21m} {tramp + 2200n} {rstart + 21m} {tramp + 2205n} {rstart + 22m} {tramp + 2300n} {rstart + 22m}
+ {tramp + 2305n} {rstart + 23m} {tramp + 2400n} {rstart + 23m} {tramp + 2405n} {rstart + 24m} {tramp + 2500n} {rstart + 24m}
+ {tramp + 2505n} {rstart + 25m} {tramp + 2600n} {rstart + 25m} {tramp + 2605n} {rstart + 26m} {tramp + 2700n} {rstart + 26m}
+ {tramp + 2705n} {rstart + 27m} {tramp + 2800n} {rstart + 27m} {tramp + 2805n} {rstart + 28m} {tramp + 2900n} {rstart + 28m}
+ {tramp + 2905n} {rstart + 29m} {tramp + 3000n} {rstart + 29m} {tramp + 3005n} {rstart + 30m} {tramp + 3100n} {rstart + 30m}
+ {tramp + 3105n} {rstart + 31m})
xrramp ramps ramp 0 sky130_fd_pr__res_high_po w=1 l=3

* COLUMN
xdut avdd dvdd 0 iref pix ramp vref phi_az phi1 s1 s2 phi2 en q column

* CLOCK EDGES
.include $ROOT/benches/clock_edges.spice

* SEQUENCER
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic.vvp"] delay=0.1n
.model to_digital adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n
aq [q] [qd] to_digital
alogic [qd] [phi_azd phi1d s1d s2d phi2d end c9d c8d c7d c6d c5d c4d c3d c2d c1d c0d doned ovrd] logic
aout [phi_azd phi1d s1d s2d phi2d end c9d c8d c7d c6d c5d c4d c3d c2d c1d c0d doned ovrd]
+ [phi_az phi1 s1 s2 phi2 en c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done ovr] to_analog

.control
save v(pix) v(ramp) v(q) v(done) v(ovr) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
+ v(xdut.xlatch.inp) v(xdut.xlatch.inm) v(xdut.xcore.xsampler.prst) v(xdut.xcore.xsampler.psig)
tran 0.5n 8310n

* LEVELS THE RUN SIMULATED
meas tran vrst_v find v(pix) at=4715n
meas tran vsig_v find v(pix) at=4980n
meas tran r0_v find v(ramp) at=4980n
meas tran ramp_first_v find v(ramp) at=5085n
meas tran ramp_last_v find v(ramp) at=8185n
meas tran done_v find v(done) at=8280n
meas tran ovr_v find v(ovr) at=8280n
meas tran c0_v find v(c0) at=8280n
meas tran c1_v find v(c1) at=8280n
meas tran c2_v find v(c2) at=8280n
meas tran c3_v find v(c3) at=8280n
meas tran c4_v find v(c4) at=8280n
meas tran c5_v find v(c5) at=8280n
meas tran c6_v find v(c6) at=8280n
meas tran c7_v find v(c7) at=8280n
meas tran c8_v find v(c8) at=8280n
meas tran c9_v find v(c9) at=8280n

* SAMPLED PLATES
* S1 opens at 4725 ns and S2 at 8205 ns; each plate is read 5 ns before, and the signal
* plate also at the first strobe.
let prst_error = v(xdut.xcore.xsampler.prst) - v(pix)
let psig_error = v(xdut.xcore.xsampler.psig) - v(pix)
meas tran prst_settle find prst_error at=4720n
meas tran psig_settle find psig_error at=8200n
meas tran psig_first_strobe find psig_error at=5084n

* LATCH INPUT WINDOW
meas tran latch_in_min min v(xdut.xlatch.inp) from=4410n to=8280n
meas tran latch_in_max max v(xdut.xlatch.inp) from=4410n to=8280n
meas tran latch_im_min min v(xdut.xlatch.inm) from=4410n to=8280n
meas tran latch_im_max max v(xdut.xlatch.inm) from=4410n to=8280n
.endc
