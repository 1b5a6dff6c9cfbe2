* powerup: supplies from zero, then one conversion of a 32-step window
* AVDD, DVDD, the reference current, vref, the pixel and the parked ramp all rise from zero
* in 1 us. The sequencer holds reset, and so auto-zero, for 4 us counted from the start of
* the ramp; the conversion that follows is judged as in the column bench. Its phases leave
* the logic through kit buffers on DVDD, so they rise with DVDD as a sequencer's would.

.param pix=0.7 fpn=0
.param vreset=1.7 r0=0.5
.param tpower=1u
.param tramp=5007n
.param rstart='r0 + vreset - pix - 0.0165'
.include $ROOT/spice/column.spice

* SUPPLIES
vavdd avdd 0 pwl(0 0 {tpower} {vdd})
vdvdd dvdd 0 pwl(0 0 {tpower} {dvdd})
iiref avdd iref pwl(0 0 {tpower} 5u)
riref avdd iref 100meg
vvrefs vrefs 0 pwl(0 0 {tpower} {vreset})
xrvref vrefs vref 0 sky130_fd_pr__res_high_po w=1 l=3
xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* PIXEL
vpixs pixs 0 pwl(0 0 {tpower} {vreset + fpn} 4780n {vreset + fpn} 4800n {pix + fpn})
xrpix pixs pix 0 sky130_fd_pr__res_high_po w=0.5 l=8
xcpix pix 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* RAMP
vramps ramps 0 pwl(
+ 0 0 {tpower} {r0} {tramp} {r0} {tramp + 20n} {rstart} {tramp + 100n} {rstart + 0m}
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

* SEQUENCER
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic.vvp"] delay=0.1n
.model to_digital adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n
aq [q] [qd] to_digital
alogic [qd] [phi_azd phi1d s1d s2d phi2d end c9d c8d c7d c6d c5d c4d c3d c2d c1d c0d doned ovrd] logic
aout [phi_azd phi1d s1d s2d phi2d end c9d c8d c7d c6d c5d c4d c3d c2d c1d c0d doned ovrd]
+ [phi_azl phi1l s1l s2l phi2l enl c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done ovr] to_analog

* CLOCK EDGES
.include $ROOT/benches/clock_edges.spice

* PHASE DRIVERS ON DVDD
xbaz phi_azl 0 0 dvdd dvdd phi_az sky130_fd_sc_hd__buf_2
xb1 phi1l 0 0 dvdd dvdd phi1 sky130_fd_sc_hd__buf_2
xbs1 s1l 0 0 dvdd dvdd s1 sky130_fd_sc_hd__buf_2
xbs2 s2l 0 0 dvdd dvdd s2 sky130_fd_sc_hd__buf_2
xb2 phi2l 0 0 dvdd dvdd phi2 sky130_fd_sc_hd__buf_2
xben enl 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_2

.control
save v(avdd) v(dvdd) v(pix) v(ramp) v(q) v(phi_az) v(done) v(ovr) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
+ v(xdut.outp) v(xdut.outm) v(xdut.xlatch.inp) v(xdut.xlatch.inm) v(xdut.vocm)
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

* STATE WHEN RESET ENDS
meas tran phi_az_fall when v(phi_az)=0.5 fall=1
meas tran vocm_reset find v(xdut.vocm) at=4000n
let outcm = (v(xdut.outp) + v(xdut.outm)) / 2
meas tran outcm_reset find outcm at=4000n

* LATCH INPUT WINDOW
meas tran latch_in_min min v(xdut.xlatch.inp) from=4410n to=8280n
meas tran latch_in_max max v(xdut.xlatch.inp) from=4410n to=8280n
meas tran latch_im_min min v(xdut.xlatch.inm) from=4410n to=8280n
meas tran latch_im_max max v(xdut.xlatch.inm) from=4410n to=8280n
.endc
