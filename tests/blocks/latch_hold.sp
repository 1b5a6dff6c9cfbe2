* latch: differential drift of the held inputs over a 102 us conversion with the preamp saturated; run at ff_hot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param avdd=3.3 dvdd=1.8 vocm=1.9 vcm2=0.8
.param high={avdd-0.2} low=0.6
* the default gmin puts 1 pS across each junction: about 1.4 mV of false drift here
.option gmin=1e-15

.subckt latch outp outm phi_az phi_az_h phi2 en q qb vcm2 dvdd vss
.include build/xschem/latch.spice
.ends

xlatch outp outm phi_az phi_az_h phi2 en q qb vcm2 dvdd 0 latch
vdvdd dvdd 0 {dvdd}
vbias bias 0 {vcm2}
rbias bias vcm2 50k
vphi_az phi_az 0 pwl(0 {dvdd} 400n {dvdd} 400.2n 0)
* the reset switches' phase, as the column's level shifter makes it
vphi_az_h phi_az_h 0 pwl(0 {avdd} 400n {avdd} 400.2n 0)
vphi2 phi2 0 0
ven en 0 0
* saturated one way for the whole window, then back to the auto-zero level
voutp outp 0 pwl(0 {vocm} 500n {vocm} 550n {low} 102.5u {low} 102.55u {vocm})
voutm outm 0 pwl(0 {vocm} 500n {vocm} 550n {high} 102.5u {high} 102.55u {vocm})

.control
save v(xlatch.inp) v(xlatch.inm)
tran 10n 103u
let vin = v(xlatch.inp) - v(xlatch.inm)
let cm = (v(xlatch.inp) + v(xlatch.inm))/2
meas tran vin_start find vin at=450n
meas tran vin_end find vin at=102.9u
meas tran cm_start find cm at=450n
meas tran cm_end find cm at=102.9u
let drift_mv = 1e3*(vin_end - vin_start)
let cm_drift_mv = 1e3*(cm_end - cm_start)
echo "drift_mv = $&drift_mv"
echo "cm_drift_mv = $&cm_drift_mv"
.endc
.end
