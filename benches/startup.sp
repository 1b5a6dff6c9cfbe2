* startup: core and bias from supplies ramped up in 1 us, auto-zero phase held
.include $ROOT/spice/core.spice
.param iref_on=5u rref_on=100meg
vavdd avdd 0 pwl(0 0 1u {vdd})
* reference current source with finite output resistance
iref avdd vbn pwl(0 0 1u {iref_on})
rref avdd vbn {rref_on}
vpix pix 0 pwl(0 0 1u 1.2)
vramp ramp 0 pwl(0 0 1u 0.5)
vvref vref 0 pwl(0 0 1u 1.7)
xbias vbn vbnc vbc vbp vbpc vocm vcm2 avdd 0 bias
* phases at power-up: phi_az and phi1 follow AVDD, the rest off
xcore outp outm pix ramp vref avdd 0 avdd 0 0 avdd 0 avdd 0 avdd
+ vbn vbnc vbc vbp vbpc vocm avdd 0 core
* latch stand-in
clp outp 0 15f
clm outm 0 15f

.control
set wr_singlescale
set wr_vecnames
save vavdd#branch v(outp) v(outm) v(vbn) v(vbnc) v(vbc) v(vbp) v(vbpc) v(vocm) v(vcm2)
tran 5n 20u 0 5n
let iavdd = -i(vavdd)
let vcm = (v(outp)+v(outm))/2
wrdata startup.txt iavdd vcm
* no reference current: every bias output must stay at a safe level
alterparam iref_on=0
alterparam rref_on=1e15
reset
tran 5n 20u 0 5n
let iavdd_ua = -i(vavdd)*1e6
meas tran noref_iavdd_ua find iavdd_ua at=19.9u
meas tran noref_vbn find v(vbn) at=19.9u
meas tran noref_vbnc find v(vbnc) at=19.9u
meas tran noref_vbc find v(vbc) at=19.9u
meas tran noref_vbp find v(vbp) at=19.9u
meas tran noref_vbpc find v(vbpc) at=19.9u
meas tran noref_vocm find v(vocm) at=19.9u
meas tran noref_vcm2 find v(vcm2) at=19.9u
meas tran noref_outp find v(outp) at=19.9u
meas tran noref_outm find v(outm) at=19.9u
.endc
.end
