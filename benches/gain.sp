* gain: preamplifier DC gain and output time constant in the amplification phase
* dc_gain_db is the differential output over the effective differential input of the two
* pairs, (inap - inam) - (inbp - inbm), at 1 kHz, with the latch as the load; the floating
* gates take their DC from bench-only inductors. tau_ns comes from the -3 dB frequency of
* the ramp-to-output response.
.include $ROOT/spice/core.spice
.include $ROOT/spice/sidewall.spice
.include $ROOT/build/spice/bias.spice
.include $ROOT/build/spice/latch.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref avdd iref 5u
xbias iref vbnc vbc vbp vbpc vocm vcm2 avdd 0 bias

vpix pix 0 1.2
vramp ramp 0 dc 0.5 ac 1
vvref vref 0 1.7
vaz phi_az 0 0
vazb phi_az_b 0 {vdd}
vp1 phi1 0 0
vp1b phi1_b 0 {vdd}
vs1 s1 0 0
vs1b s1_b 0 {vdd}
vs2 s2 0 {vdd}
vs2b s2_b 0 0
vsh sh 0 0
vshb sh_b 0 {vdd}
xcore outp outm pix ramp vref phi_az phi_az_b phi1 phi1_b s1 s1_b s2 s2_b sh sh_b iref vbnc vbc vbp vbpc vocm avdd 0 core
* gain resistor sidewall, an estimated load
xsidewall outp xcore.xpreamp.r1 xcore.xpreamp.r2 xcore.xpreamp.r3 xcore.xpreamp.r4 xcore.xpreamp.r5
+ xcore.xpreamp.r6 xcore.xpreamp.r7 xcore.xpreamp.r8 outm 0 sidewall

* LATCH INPUT
* latch in its comparison phase, between strobes
vlaz latch_az 0 0
vlazh latch_az_h 0 0
vphi2 phi2 0 {dvdd}
ven en 0 0
xlatch outp outm latch_az latch_az_h phi2 en q qb vcm2 dvdd 0 latch

* BENCH-ONLY DC PATHS
* Each floating node gets its DC from an ideal inductor, the preamp gates from the output they are
* auto-zeroed to, the latch nodes from vcm2. At 1e16 H the LC corners lie near 0.01 Hz, far below
* 1 Hz; 1e12 H would put a resonance near 1 Hz and peak the gain at 10 Hz.
ldcap xcore.inap outm 1e16
ldcam xcore.inam outp 1e16
ldcbp xcore.inbp outp 1e16
ldcbm xcore.inbm outm 1e16
ldclp xlatch.inp vcm2 1e16
ldclm xlatch.inm vcm2 1e16

.control
op
ac dec 20 1 1e9
let vd = v(outp) - v(outm)
let vin = v(xcore.inap) - v(xcore.inam) - v(xcore.inbp) + v(xcore.inbm)
let gain = mag(vd / vin)
let ramp_gain = mag(vd)
meas ac gain_1k find gain at=1e3
meas ac ramp_gain_1k find ramp_gain at=1e3
let corner = ramp_gain_1k / sqrt(2)
meas ac f3db when ramp_gain=corner fall=1
let dc_gain_db = 20 * log10(gain_1k)
let tau_ns = 1e9 / (2 * pi * f3db)
print dc_gain_db tau_ns
.endc
