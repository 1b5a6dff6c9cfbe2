* loops: CMFB and auto-zero loop gains by Tian's double injection
* Both breaks sit inside the drawn core, so this bench wires the core's three cells itself,
* from their schematics. Each of the core's nets that no source drives carries its total
* capacitance from the extraction (build/extracted/core.spice) as a load to ground; make
* wireloads checks the typed values against a fresh extraction.
.include $ROOT/build/spice/core.spice
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
.include $ROOT/spice/sidewall.spice
vpix pix 0 1.2
vramp ramp 0 0.5
vvref vref 0 1.7

* CMFB LOOP, AMPLIFICATION PHASE
* core wiring copied, break at cmc
icref avdd cvbn 5u
xcbias cvbn cvbnc cvbc cvbp cvbpc cvocm cvcm2 avdd 0 bias
xcpreamp cinap cinam cinbp cinbm coutp coutm ccmcy cvbn cvbnc cvbc cvbp cvbpc avdd 0 preamp
xccmfb coutp coutm cvocm ccmcx cvbn avdd 0 cmfb
xcsampler cinap cinam cinbp cinbm coutp coutm pix ramp vref 0 avdd 0 avdd 0 avdd avdd 0 0 avdd
+ avdd 0 sampler
* break: cmfb output ccmcx drives preamp input ccmcy
vcprobe ccmcy ccmcx dc 0 ac 1
icinj 0 ccmcx dc 0 ac 0
* gates held at the auto-zero point, corner far below the sweep
lcdc1 cinap coutm 1e12
lcdc2 cinam coutp 1e12
lcdc3 cinbp coutp 1e12
lcdc4 cinbm coutm 1e12
* wire loads of the extracted core, each net's total; checked by benches/wireloads.py
cwc_cmc ccmcy 0 14.5f
cwc_inam cinam 0 82.1f
cwc_inap cinap 0 82.1f
cwc_inbm cinbm 0 81.8f
cwc_inbp cinbp 0 81.8f
cwc_outm coutm 0 13.9f
cwc_outp coutp 0 13.4f
cwc_vbc cvbc 0 3.6f
cwc_vbn cvbn 0 46.0f
cwc_vbnc cvbnc 0 9.2f
cwc_vbp cvbp 0 12.9f
cwc_vbpc cvbpc 0 5.4f
cwc_vocm cvocm 0 7.3f
cwc_xcmfb_s1 xccmfb.s1 0 6.5f
cwc_xcmfb_s2 xccmfb.s2 0 4.9f
cwc_xcmfb_sx xccmfb.sx 0 6.3f
cwc_xpreamp_dm xcpreamp.dm 0 29.3f
cwc_xpreamp_dp xcpreamp.dp 0 28.4f
cwc_xpreamp_na xcpreamp.na 0 19.3f
cwc_xpreamp_nb xcpreamp.nb 0 19.0f
cwc_xpreamp_pm xcpreamp.pm 0 6.3f
cwc_xpreamp_pp xcpreamp.pp 0 7.7f
cwc_xpreamp_r1 xcpreamp.r1 0 1.8f
cwc_xpreamp_r2 xcpreamp.r2 0 1.1f
cwc_xpreamp_r3 xcpreamp.r3 0 1.1f
cwc_xpreamp_r4 xcpreamp.r4 0 1.3f
cwc_xpreamp_r5 xcpreamp.r5 0 17.0f
cwc_xpreamp_r6 xcpreamp.r6 0 1.1f
cwc_xpreamp_r7 xcpreamp.r7 0 1.1f
cwc_xpreamp_r8 xcpreamp.r8 0 2.4f
cwc_xpreamp_ta xcpreamp.ta 0 19.3f
cwc_xpreamp_tb xcpreamp.tb 0 17.5f
cwc_xsampler_prst xcsampler.prst 0 49.05f
cwc_xsampler_psig xcsampler.psig 0 66.29f
* latch, resistor sidewall
vcphi2 cphi2 0 {dvdd}
xclatch coutp coutm 0 0 cphi2 0 cq cqb cvcm2 dvdd 0 latch
xcsidewall coutp xcpreamp.r1 xcpreamp.r2 xcpreamp.r3 xcpreamp.r4 xcpreamp.r5 xcpreamp.r6 xcpreamp.r7
+ xcpreamp.r8 coutm 0 sidewall

* AUTO-ZERO LOOP, AUTO-ZERO PHASE
* core wiring copied, break between preamp and sampler outputs
iaref avdd avbn 5u
xabias avbn avbnc avbc avbp avbpc avocm avcm2 avdd 0 bias
xapreamp ainap ainam ainbp ainbm aoutp aoutm acmc avbn avbnc avbc avbp avbpc avdd 0 preamp
xacmfb aoutp aoutm avocm acmc avbn avdd 0 cmfb
xasampler ainap ainam ainbp ainbm asoutp asoutm pix ramp vref avdd 0 avdd 0 0 avdd 0 avdd 0 avdd
+ avdd 0 sampler
* differential break: preamp outputs aout* drive sampler ports asout*, opposite signs
vaprobep asoutp aoutp dc 0 ac 1
vaprobem asoutm aoutm dc 0 ac 1 180
iainjp 0 aoutp dc 0 ac 0
iainjm 0 aoutm dc 0 ac 0 180
* wire loads of the extracted core, as above
cwa_cmc acmc 0 14.5f
cwa_inam ainam 0 82.1f
cwa_inap ainap 0 82.1f
cwa_inbm ainbm 0 81.8f
cwa_inbp ainbp 0 81.8f
cwa_outm aoutm 0 13.9f
cwa_outp aoutp 0 13.4f
cwa_vbc avbc 0 3.6f
cwa_vbn avbn 0 46.0f
cwa_vbnc avbnc 0 9.2f
cwa_vbp avbp 0 12.9f
cwa_vbpc avbpc 0 5.4f
cwa_vocm avocm 0 7.3f
cwa_xcmfb_s1 xacmfb.s1 0 6.5f
cwa_xcmfb_s2 xacmfb.s2 0 4.9f
cwa_xcmfb_sx xacmfb.sx 0 6.3f
cwa_xpreamp_dm xapreamp.dm 0 29.3f
cwa_xpreamp_dp xapreamp.dp 0 28.4f
cwa_xpreamp_na xapreamp.na 0 19.3f
cwa_xpreamp_nb xapreamp.nb 0 19.0f
cwa_xpreamp_pm xapreamp.pm 0 6.3f
cwa_xpreamp_pp xapreamp.pp 0 7.7f
cwa_xpreamp_r1 xapreamp.r1 0 1.8f
cwa_xpreamp_r2 xapreamp.r2 0 1.1f
cwa_xpreamp_r3 xapreamp.r3 0 1.1f
cwa_xpreamp_r4 xapreamp.r4 0 1.3f
cwa_xpreamp_r5 xapreamp.r5 0 17.0f
cwa_xpreamp_r6 xapreamp.r6 0 1.1f
cwa_xpreamp_r7 xapreamp.r7 0 1.1f
cwa_xpreamp_r8 xapreamp.r8 0 2.4f
cwa_xpreamp_ta xapreamp.ta 0 19.3f
cwa_xpreamp_tb xapreamp.tb 0 17.5f
cwa_xsampler_prst xasampler.prst 0 49.05f
cwa_xsampler_psig xasampler.psig 0 66.29f
* latch in auto-zero, resistor sidewall
vaaz aaz 0 {dvdd}
xalatch aoutp aoutm aaz avdd 0 0 aq aqb avcm2 dvdd 0 latch
xasidewall aoutp xapreamp.r1 xapreamp.r2 xapreamp.r3 xapreamp.r4 xapreamp.r5 xapreamp.r6 xapreamp.r7
+ xapreamp.r8 aoutm 0 sidewall

.control
set wr_singlescale
set wr_vecnames
op
let cmfb_out_cm = (v(coutp)+v(coutm))/2
let az_out_cm = (v(aoutp)+v(aoutm))/2
print cmfb_out_cm az_out_cm
* run 1: voltage injection
ac dec 40 10 10g
let cmfb_vx = v(ccmcx)
let cmfb_vy = v(ccmcy)
let cmfb_ip = i(vcprobe)
let az_vx = v(aoutp)-v(aoutm)
let az_vy = v(asoutp)-v(asoutm)
let az_ip = (i(vaprobep)-i(vaprobem))/2
wrdata loops_vinj.txt cmfb_vx cmfb_vy cmfb_ip az_vx az_vy az_ip
* run 2: current injection
alter vcprobe acmag=0
alter vaprobep acmag=0
alter vaprobem acmag=0
alter icinj acmag=1
alter iainjp acmag=1
alter iainjm acmag=1
ac dec 40 10 10g
let cmfb_vx = v(ccmcx)
let cmfb_vy = v(ccmcy)
let cmfb_ip = i(vcprobe)
let az_vx = v(aoutp)-v(aoutm)
let az_vy = v(asoutp)-v(asoutm)
let az_ip = (i(vaprobep)-i(vaprobem))/2
wrdata loops_iinj.txt cmfb_vx cmfb_vy cmfb_ip az_vx az_vy az_ip
.endc
.end
