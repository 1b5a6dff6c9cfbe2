* column: whole column with its sequencer, one conversion of a 32-step window
* The sequencer runs in Icarus through d_cosim. Every phase crosses a bridge with 0.2 ns
* edges and then the column's own input buffers. The ideal code comes from the pixel and
* ramp levels that this run simulates, by the post script. The window starts 16.5 steps
* below the ideal trip, so the ideal code is 17 when the pixel and ramp settle as drawn.

.param pix=1.2 fpn=0
.param vreset=1.7 r0=0.5
.param tphi2=1025n tstep=100n
.csparam avdd_level={vdd}
.csparam dvdd_level={dvdd}
.param rstart='r0 + vreset - pix - 0.0165'
.include $ROOT/spice/column.spice

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref avdd iref 5u
riref avdd iref 100meg
vvrefs vrefs 0 {vreset}
xrvref vrefs vref 0 sky130_fd_pr__res_high_po w=1 l=3
xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* PIXEL
* Reset level, then the signal level from 800 ns, both carrying the pixel offset. The
* source follower is a poly resistor and the column line a MIM capacitor.
vpixs pixs 0 pwl(0 {vreset + fpn} 800n {vreset + fpn} 820n {pix + fpn})
xrpix pixs pix 0 sky130_fd_pr__res_high_po w=0.5 l=8
xcpix pix 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* RAMP
* Parked at r0 through auto-zero and sampling; at phi2 it moves to the window's start and
* then steps 1 mV every 100 ns with 5 ns edges, through the ramp buffer's resistance.
brs ramps 0 v = time < tphi2 ? r0 : rstart + 1m * min(31, floor((time - tphi2) / tstep))
+ + 1m * (floor((time - tphi2) / tstep) < 31 ? min(1, ((time - tphi2) - floor((time - tphi2) / tstep) * tstep) / 5n) - 1 : 0)
+ + (time - tphi2 < 20n ? (1 - (time - tphi2) / 20n) * (r0 - rstart + 1m) : 0)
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
+ [phi_az phi1 s1 s2 phi2 en c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done ovr] to_analog

.control
save i(vavdd) i(vdvdd) v(pix) v(ramp) v(q) v(done) v(ovr) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
+ v(xdut.outp) v(xdut.outm) v(xdut.xlatch.inp) v(xdut.xlatch.inm)
tran 0.5n 4310n

* LEVELS THE RUN SIMULATED
meas tran vrst_v find v(pix) at=745n
meas tran vsig_v find v(pix) at=1000n
meas tran r0_v find v(ramp) at=1000n
meas tran ramp_first_v find v(ramp) at=1105n
meas tran ramp_last_v find v(ramp) at=4205n
meas tran done_v find v(done) at=4300n
meas tran ovr_v find v(ovr) at=4300n
meas tran c0_v find v(c0) at=4300n
meas tran c1_v find v(c1) at=4300n
meas tran c2_v find v(c2) at=4300n
meas tran c3_v find v(c3) at=4300n
meas tran c4_v find v(c4) at=4300n
meas tran c5_v find v(c5) at=4300n
meas tran c6_v find v(c6) at=4300n
meas tran c7_v find v(c7) at=4300n
meas tran c8_v find v(c8) at=4300n
meas tran c9_v find v(c9) at=4300n

* POWER
* Average over one conversion, from the start of phi_az to the end of phi2. It includes the
* phase level shifters and the reference current, which the specification's budget leaves out.
meas tran iavdd avg i(vavdd) from=25n to=4225n
meas tran idvdd avg i(vdvdd) from=25n to=4225n
let avdd_uw = -iavdd * avdd_level * 1e6
let dvdd_uw = -idvdd * dvdd_level * 1e6
let total_uw = avdd_uw + dvdd_uw
print avdd_uw dvdd_uw total_uw

* LATCH INPUT WINDOW
meas tran latch_in_min min v(xdut.xlatch.inp) from=430n to=4300n
meas tran latch_in_max max v(xdut.xlatch.inp) from=430n to=4300n
meas tran latch_im_min min v(xdut.xlatch.inm) from=430n to=4300n
meas tran latch_im_max max v(xdut.xlatch.inm) from=430n to=4300n
.endc
