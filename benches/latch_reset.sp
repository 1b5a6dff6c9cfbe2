* latch_reset: the latch inputs' reset in auto-zero, started 100 mV apart
* The column sits in auto-zero from the start, as between conversions, and the operating
* point holds the latch inputs at 1.05 and 0.95 V, as a conversion can leave them. The reset
* switches must bring them together before phi_az falls at 400 ns: reset_diff_mv is
* inp - inm 1 ns before. Their channel charge moves both inputs alike once they open, so
* the difference is judged, not each input against vcm2.

.param vreset=1.7 r0=0.5
.param steps=4
.param tconv='1000n + steps * 100n + 200n'
.include $ROOT/spice/column.spice
.include $ROOT/benches/phases.spice

.include $ROOT/benches/supplies.spice

* PIXEL AND RAMP
vpixs pixs 0 {vreset}
xrpix pixs pix 0 sky130_fd_pr__res_high_po w=0.5 l=8
xcpix pix 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vramps ramps 0 {r0}
xrramp ramps ramp 0 sky130_fd_pr__res_high_po w=1 l=3

xdut avdd dvdd 0 iref pix ramp vref phi_az phi1 s1 s2 phi2 en q column

* latch inputs 100 mV apart at the start
.ic v(xdut.xlatch.inp)=1.05 v(xdut.xlatch.inm)=0.95

.control
save v(xdut.xlatch.inp) v(xdut.xlatch.inm) v(xdut.vcm2) v(phi_az)
tran 0.1n 420n
let difference = 1000 * (v(xdut.xlatch.inp) - v(xdut.xlatch.inm))
meas tran start_diff_mv find difference at=0.1n
meas tran reset_diff_mv find difference at=399n
meas tran vcm2_v find v(xdut.vcm2) at=399n
let common = (v(xdut.xlatch.inp) + v(xdut.xlatch.inm)) / 2
meas tran common_before_v find common at=399n
meas tran common_after_v find common at=415n
.endc
