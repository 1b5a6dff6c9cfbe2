* outcm: preamp output common mode against vocm in the amplification phase
* The column starts in auto-zero and runs one conversion with the pixel at its reset level and
* the ramp parked at R0, so after sampling the preamp sits at its trip point with its gates
* floating. outcm_dev_mv is the output common mode less vocm, the largest in magnitude of its
* values 100 ns after S2 closes, before phi2 and 5 ns before each of the four strobes. Each
* strobe kicks the common mode for a few ns through the latch's coupling capacitors; the kick
* is left out, because the row is about the loads' and tails' headroom.

.param vreset=1.7 r0=0.5
.param steps=4
.param tconv='1000n + steps * 100n + 200n'
.include $ROOT/spice/column.spice
.include $ROOT/benches/phases.spice

.include $ROOT/benches/supplies.spice

* PIXEL AND RAMP
* No signal: the reset and signal samples are equal, and the ramp stays at R0.
vpixs pixs 0 {vreset}
xrpix pixs pix 0 sky130_fd_pr__res_high_po w=0.5 l=8
xcpix pix 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vramps ramps 0 {r0}
xrramp ramps ramp 0 sky130_fd_pr__res_high_po w=1 l=3

xdut avdd dvdd 0 iref pix ramp vref phi_az phi1 s1 s2 phi2 en q column

.control
save v(xdut.outp) v(xdut.outm) v(xdut.vocm)
tran 0.5n 1400n
let deviation = 1000 * ((v(xdut.outp) + v(xdut.outm)) / 2 - v(xdut.vocm))
let outcm_dev_mv = 0
foreach moment 830n 990n 1075n 1175n 1275n 1375n
  meas tran sample find deviation at=$moment
  let outcm_dev_mv = abs(sample) gt abs(outcm_dev_mv) ? sample : outcm_dev_mv
end
echo "outcm_dev_mv = $&outcm_dev_mv"
.endc
