* noise: input-referred noise of the comparator in the amplification phase
*
* in_uv = sqrt(integral of the differential output noise at the latch input, 1 Hz to 1 GHz)
*         / the ramp-to-that-node gain at its low-frequency plateau
* Amplification phase: phi_az=0, phi1=0, s1=0, s2=1 (pix on the signal plate), sh=0; latch between strobes.
* The noise input source is the ramp source. benches/noise.py integrates the per-device densities
* that this deck writes and prints the figures.
.include $ROOT/spice/core.spice
.include $ROOT/spice/sidewall.spice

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

* FULLY-ON SWITCH
* The kit can give a fully-on nfet_g5v0d10v5 negative channel thermal noise. S2 is the one
* switch on in this phase with its channel in the signal path; the auto-zero dummies have
* drain tied to source. A silent current source across S2 gives, in AC, its transfer to the
* output and its on-conductance (NMOS and PMOS together, so the bound is high), by which the
* post script bounds such a term with 4kT/Ron. The extracted core renames its devices, so the
* post script knows the switch's term by its spectrum, which follows this transfer.
izs2n pix xcore.xsampler.psig dc 0 ac 0
* temperature probe for kT
btemp temp_c 0 v=temper

.control
set lp = xlatch.inp
set lm = xlatch.inm
set sqrnoise
set wr_singlescale
set wr_vecnames

op
echo "temp_c $&v(temp_c)" > noise_op.txt

* per-device densities in V^2/Hz (sqrnoise), one summary per point
noise v($lp,$lm) vramp dec 20 1 1e9 1
setplot noise1
wrdata noise_density.txt all

* ramp-to-latch-input gain; the post script takes its plateau from 100 Hz to 10 kHz
ac dec 20 1 1e9
let gain = mag(v($lp) - v($lm))
wrdata noise_gain.txt gain

* switch transfer, V^2 per A^2 of drain-source current, and its on-conductance at 1 Hz
alter vramp acmag=0
alter izs2n acmag=1
ac dec 20 1 1e9
let z2 = mag(v($lp) - v($lm))^2
wrdata noise_z_s2n.txt z2
let ron = mag(v(xcore.xsampler.psig) - v(pix))
meas ac ron_s2 find ron at=1
let gds_s2 = 1 / ron_s2
echo "switch s2 $&gds_s2 noise_z_s2n.txt" >> noise_op.txt
.endc
.end
