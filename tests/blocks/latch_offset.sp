* latch: input-referred offset from a staircase, one mismatch sample per run (ngspice -D rndseed=N)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param avdd=3.3 dvdd=1.8 vocm=1.9 vcm2=0.8
* staircase on outp - outm: from +36 mV down by 1.2 mV a strobe, about +12 to -12 mV at the latch inputs
.param top=0.036 step=0.0012 nsteps=60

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
vphi2 phi2 0 pwl(0 0 420n 0 420.2n {dvdd})
ven en 0 pulse(0 {dvdd} 500n 0.2n 0.2n 20n 100n {nsteps})
* zero through phi_az, then the staircase, each step 50 ns before its strobe
bstair diff 0 v = (time > 420n)*({top} - {step}*(floor((time - 450n)/100n) + 1))
boutp outp 0 v = {vocm} + v(diff)/2
boutm outm 0 v = {vocm} - v(diff)/2

.control
save v(q) v(dvdd) v(xlatch.inp) v(xlatch.inm) v(diff)
tran 50p 6.5u
let half = v(dvdd)[0]/2
let vin = v(xlatch.inp) - v(xlatch.inm)
meas tran t_flip when v(q)=half rise=1 from=420n
let k = floor((t_flip - 500n)/100n)
let t_at = 495n + k*100n
let t_before = t_at - 100n
meas tran vin_at find vin at=$&t_at
meas tran vin_before find vin at=$&t_before
let offset_mv = 1e3*(vin_at + vin_before)/2
let step_mv = 1e3*(vin_before - vin_at)
echo "offset_mv = $&offset_mv"
echo "step_mv = $&step_mv"
.endc
.end
