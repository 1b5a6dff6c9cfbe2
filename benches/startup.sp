* startup: core and bias from supplies ramped up in 1 us, auto-zero phase held
.include $ROOT/spice/core.spice
.include $ROOT/spice/sidewall.spice
.param iref_on=5u rref_on=100meg
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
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
* gain resistor sidewall, an estimated load
xsidewall outp xcore.xpreamp.r1 xcore.xpreamp.r2 xcore.xpreamp.r3 xcore.xpreamp.r4 xcore.xpreamp.r5
+ xcore.xpreamp.r6 xcore.xpreamp.r7 xcore.xpreamp.r8 outm 0 sidewall
* LATCH LOAD
* in auto-zero, as the sequencer holds it in reset after power-up; its reset switches' phase
* follows AVDD like the core's
vlaz latch_az 0 pwl(0 0 1u {dvdd})
vphi2 phi2 0 0
ven en 0 0
xlatch outp outm latch_az avdd phi2 en q qb vcm2 dvdd 0 latch

.control
set wr_singlescale
set wr_vecnames
save vavdd#branch v(outp) v(outm) v(vbn) v(vbnc) v(vbc) v(vbp) v(vbpc) v(vocm) v(vcm2) v(xcore.cmc)
+ v(xcore.inap) v(xcore.inam) v(xcore.inbp) v(xcore.inbm) v(xlatch.inp) v(xlatch.inm)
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
* every saved node over the whole run, against the rails
let high = vecmax(v(outp))
let low = vecmin(v(outp))
foreach node outm vbn vbnc vbc vbp vbpc vocm vcm2 xcore.cmc xcore.inap xcore.inam xcore.inbp xcore.inbm xlatch.inp xlatch.inm
  let high = high gt vecmax(v($node)) ? high : vecmax(v($node))
  let low = low lt vecmin(v($node)) ? low : vecmin(v($node))
end
let noref_high_v = high
let noref_low_v = low
print noref_high_v noref_low_v
.endc
.end
