* loops: CMFB and auto-zero loop gains by Tian's double injection
* Both breaks sit inside the drawn core, so this bench wires the core's three cells itself,
* from their schematics, with estimated wire loads in place of the extraction.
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
* estimated wire loads, latch, resistor sidewall
cwcoutp coutp 0 5f
cwcoutm coutm 0 5f
cwcinap cinap 0 3f
cwcinam cinam 0 3f
cwcinbp cinbp 0 3f
cwcinbm cinbm 0 3f
cwccmc ccmcy 0 3f
vcphi2 cphi2 0 {dvdd}
xclatch coutp coutm 0 cphi2 0 cq cqb cvcm2 dvdd 0 latch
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
* estimated wire loads, latch in auto-zero, resistor sidewall
cwaoutp aoutp 0 5f
cwaoutm aoutm 0 5f
cwainap ainap 0 3f
cwainam ainam 0 3f
cwainbp ainbp 0 3f
cwainbm ainbm 0 3f
cwacmc acmc 0 3f
vaaz aaz 0 {dvdd}
xalatch aoutp aoutm aaz 0 0 aq aqb avcm2 dvdd 0 latch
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
