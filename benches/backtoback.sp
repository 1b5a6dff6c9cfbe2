* backtoback: a bright then a dark conversion in one transient
* The sequencer holds reset for 4 us and then runs two conversions back to back, at pix1
* (0.7 V, bright) and pix2 (1.7 V, dark). The second one must find q cleared and its own
* code, although the first left q high. Each window starts 16.5 steps below its ideal trip,
* as in the column bench, and the ramp parks at r0 again after the first.

.param pix1=0.7 pix2=1.7 fpn=0
.param vreset=1.7 r0=0.5
.param tconv=4300n
.param tramp1=5007n tramp2='tramp1 + tconv'
.param rstart1='r0 + vreset - pix1 - 0.0165'
.param rstart2='r0 + vreset - pix2 - 0.0165'
.csparam tconv={tconv}
.include $ROOT/spice/column.spice

.include $ROOT/benches/supplies.spice

* PIXEL
* Back at its reset level once S2 has opened after the first window.
vpixs pixs 0 pwl(0 {vreset + fpn} 4780n {vreset + fpn} 4800n {pix1 + fpn}
+ 8220n {pix1 + fpn} 8240n {vreset + fpn} {4780n + tconv} {vreset + fpn} {4800n + tconv} {pix2 + fpn})
xrpix pixs pix 0 sky130_fd_pr__res_high_po w=0.5 l=8
xcpix pix 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* RAMP
vramps ramps 0 pwl(
+ 0 {r0}
+ {tramp1} {r0} {tramp1 + 20n} {rstart1} {tramp1 + 100n} {rstart1 + 0m}
+ {tramp1 + 105n} {rstart1 + 1m} {tramp1 + 200n} {rstart1 + 1m} {tramp1 + 205n} {rstart1 + 2m} {tramp1 + 300n} {rstart1 + 2m}
+ {tramp1 + 305n} {rstart1 + 3m} {tramp1 + 400n} {rstart1 + 3m} {tramp1 + 405n} {rstart1 + 4m} {tramp1 + 500n} {rstart1 + 4m}
+ {tramp1 + 505n} {rstart1 + 5m} {tramp1 + 600n} {rstart1 + 5m} {tramp1 + 605n} {rstart1 + 6m} {tramp1 + 700n} {rstart1 + 6m}
+ {tramp1 + 705n} {rstart1 + 7m} {tramp1 + 800n} {rstart1 + 7m} {tramp1 + 805n} {rstart1 + 8m} {tramp1 + 900n} {rstart1 + 8m}
+ {tramp1 + 905n} {rstart1 + 9m} {tramp1 + 1000n} {rstart1 + 9m} {tramp1 + 1005n} {rstart1 + 10m} {tramp1 + 1100n} {rstart1 + 10m}
+ {tramp1 + 1105n} {rstart1 + 11m} {tramp1 + 1200n} {rstart1 + 11m} {tramp1 + 1205n} {rstart1 + 12m} {tramp1 + 1300n} {rstart1 + 12m}
+ {tramp1 + 1305n} {rstart1 + 13m} {tramp1 + 1400n} {rstart1 + 13m} {tramp1 + 1405n} {rstart1 + 14m} {tramp1 + 1500n} {rstart1 + 14m}
+ {tramp1 + 1505n} {rstart1 + 15m} {tramp1 + 1600n} {rstart1 + 15m} {tramp1 + 1605n} {rstart1 + 16m} {tramp1 + 1700n} {rstart1 + 16m}
+ {tramp1 + 1705n} {rstart1 + 17m} {tramp1 + 1800n} {rstart1 + 17m} {tramp1 + 1805n} {rstart1 + 18m} {tramp1 + 1900n} {rstart1 + 18m}
+ {tramp1 + 1905n} {rstart1 + 19m} {tramp1 + 2000n} {rstart1 + 19m} {tramp1 + 2005n} {rstart1 + 20m} {tramp1 + 2100n} {rstart1 + 20m}
+ {tramp1 + 2105n} {rstart1 + 21m} {tramp1 + 2200n} {rstart1 + 21m} {tramp1 + 2205n} {rstart1 + 22m} {tramp1 + 2300n} {rstart1 + 22m}
+ {tramp1 + 2305n} {rstart1 + 23m} {tramp1 + 2400n} {rstart1 + 23m} {tramp1 + 2405n} {rstart1 + 24m} {tramp1 + 2500n} {rstart1 + 24m}
+ {tramp1 + 2505n} {rstart1 + 25m} {tramp1 + 2600n} {rstart1 + 25m} {tramp1 + 2605n} {rstart1 + 26m} {tramp1 + 2700n} {rstart1 + 26m}
+ {tramp1 + 2705n} {rstart1 + 27m} {tramp1 + 2800n} {rstart1 + 27m} {tramp1 + 2805n} {rstart1 + 28m} {tramp1 + 2900n} {rstart1 + 28m}
+ {tramp1 + 2905n} {rstart1 + 29m} {tramp1 + 3000n} {rstart1 + 29m} {tramp1 + 3005n} {rstart1 + 30m} {tramp1 + 3100n} {rstart1 + 30m}
+ {tramp1 + 3105n} {rstart1 + 31m}
+ {tramp1 + 3200n} {rstart1 + 31m} {tramp1 + 3220n} {r0} {tramp2} {r0}
+ {tramp2 + 20n} {rstart2} {tramp2 + 100n} {rstart2 + 0m}
+ {tramp2 + 105n} {rstart2 + 1m} {tramp2 + 200n} {rstart2 + 1m} {tramp2 + 205n} {rstart2 + 2m} {tramp2 + 300n} {rstart2 + 2m}
+ {tramp2 + 305n} {rstart2 + 3m} {tramp2 + 400n} {rstart2 + 3m} {tramp2 + 405n} {rstart2 + 4m} {tramp2 + 500n} {rstart2 + 4m}
+ {tramp2 + 505n} {rstart2 + 5m} {tramp2 + 600n} {rstart2 + 5m} {tramp2 + 605n} {rstart2 + 6m} {tramp2 + 700n} {rstart2 + 6m}
+ {tramp2 + 705n} {rstart2 + 7m} {tramp2 + 800n} {rstart2 + 7m} {tramp2 + 805n} {rstart2 + 8m} {tramp2 + 900n} {rstart2 + 8m}
+ {tramp2 + 905n} {rstart2 + 9m} {tramp2 + 1000n} {rstart2 + 9m} {tramp2 + 1005n} {rstart2 + 10m} {tramp2 + 1100n} {rstart2 + 10m}
+ {tramp2 + 1105n} {rstart2 + 11m} {tramp2 + 1200n} {rstart2 + 11m} {tramp2 + 1205n} {rstart2 + 12m} {tramp2 + 1300n} {rstart2 + 12m}
+ {tramp2 + 1305n} {rstart2 + 13m} {tramp2 + 1400n} {rstart2 + 13m} {tramp2 + 1405n} {rstart2 + 14m} {tramp2 + 1500n} {rstart2 + 14m}
+ {tramp2 + 1505n} {rstart2 + 15m} {tramp2 + 1600n} {rstart2 + 15m} {tramp2 + 1605n} {rstart2 + 16m} {tramp2 + 1700n} {rstart2 + 16m}
+ {tramp2 + 1705n} {rstart2 + 17m} {tramp2 + 1800n} {rstart2 + 17m} {tramp2 + 1805n} {rstart2 + 18m} {tramp2 + 1900n} {rstart2 + 18m}
+ {tramp2 + 1905n} {rstart2 + 19m} {tramp2 + 2000n} {rstart2 + 19m} {tramp2 + 2005n} {rstart2 + 20m} {tramp2 + 2100n} {rstart2 + 20m}
+ {tramp2 + 2105n} {rstart2 + 21m} {tramp2 + 2200n} {rstart2 + 21m} {tramp2 + 2205n} {rstart2 + 22m} {tramp2 + 2300n} {rstart2 + 22m}
+ {tramp2 + 2305n} {rstart2 + 23m} {tramp2 + 2400n} {rstart2 + 23m} {tramp2 + 2405n} {rstart2 + 24m} {tramp2 + 2500n} {rstart2 + 24m}
+ {tramp2 + 2505n} {rstart2 + 25m} {tramp2 + 2600n} {rstart2 + 25m} {tramp2 + 2605n} {rstart2 + 26m} {tramp2 + 2700n} {rstart2 + 26m}
+ {tramp2 + 2705n} {rstart2 + 27m} {tramp2 + 2800n} {rstart2 + 27m} {tramp2 + 2805n} {rstart2 + 28m} {tramp2 + 2900n} {rstart2 + 28m}
+ {tramp2 + 2905n} {rstart2 + 29m} {tramp2 + 3000n} {rstart2 + 29m} {tramp2 + 3005n} {rstart2 + 30m} {tramp2 + 3100n} {rstart2 + 30m}
+ {tramp2 + 3105n} {rstart2 + 31m})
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

* CLOCK EDGES
.include $ROOT/benches/clock_edges.spice

.control
save v(pix) v(ramp) v(q) v(done) v(ovr) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
+ v(xdut.xlatch.inp) v(xdut.xlatch.inm)
let tstop = 4000n + 2 * tconv + 10n
tran 0.5n $&tstop

* LEVELS THE RUN SIMULATED
* Conversion n runs from 4005 ns + (n - 1) x tconv; its levels carry the suffix _n.
let conversion = 1
while conversion le 2
  let offset = (conversion - 1) * tconv
  let t_reset = offset + 4715n
  let t_signal = offset + 4980n
  let t_first = offset + 5085n
  let t_last = offset + 8185n
  let t_codes = offset + 8280n
  let t_window = offset + 4410n
  meas tran vrst_v_$&conversion find v(pix) at=$&t_reset
  meas tran vsig_v_$&conversion find v(pix) at=$&t_signal
  meas tran r0_v_$&conversion find v(ramp) at=$&t_signal
  meas tran ramp_first_v_$&conversion find v(ramp) at=$&t_first
  meas tran ramp_last_v_$&conversion find v(ramp) at=$&t_last
  meas tran done_v_$&conversion find v(done) at=$&t_codes
  meas tran ovr_v_$&conversion find v(ovr) at=$&t_codes
  meas tran c0_v_$&conversion find v(c0) at=$&t_codes
  meas tran c1_v_$&conversion find v(c1) at=$&t_codes
  meas tran c2_v_$&conversion find v(c2) at=$&t_codes
  meas tran c3_v_$&conversion find v(c3) at=$&t_codes
  meas tran c4_v_$&conversion find v(c4) at=$&t_codes
  meas tran c5_v_$&conversion find v(c5) at=$&t_codes
  meas tran c6_v_$&conversion find v(c6) at=$&t_codes
  meas tran c7_v_$&conversion find v(c7) at=$&t_codes
  meas tran c8_v_$&conversion find v(c8) at=$&t_codes
  meas tran c9_v_$&conversion find v(c9) at=$&t_codes
  meas tran latch_in_min_$&conversion min v(xdut.xlatch.inp) from=$&t_window to=$&t_codes
  meas tran latch_in_max_$&conversion max v(xdut.xlatch.inp) from=$&t_window to=$&t_codes
  meas tran latch_im_min_$&conversion min v(xdut.xlatch.inm) from=$&t_window to=$&t_codes
  meas tran latch_im_max_$&conversion max v(xdut.xlatch.inm) from=$&t_window to=$&t_codes
  let conversion = conversion + 1
end

* Q BETWEEN THE CONVERSIONS
* High when the second conversion starts, and cleared by its auto-zero phase.
let t_left = tconv + 4000n
let t_cleared = tconv + 4410n
meas tran q_left_v find v(q) at=$&t_left
meas tran q_cleared_v find v(q) at=$&t_cleared
.endc
