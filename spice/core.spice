* core: preamplifier, common-mode feedback and sampling network
.subckt core outp outm pix ramp vref phi_az phi_az_b phi1 phi1_b s1 s1_b s2 s2_b sh sh_b
+ vbn vbnc vbc vbp vbpc vocm avdd vss
xpreamp inap inam inbp inbm outp outm cmc vbn vbnc vbc vbp vbpc avdd vss preamp
xcmfb outp outm vocm cmc vbn avdd vss cmfb
xsampler inap inam inbp inbm outp outm pix ramp vref phi_az phi_az_b phi1 phi1_b s1 s1_b s2 s2_b sh sh_b
+ avdd vss sampler

* WIRE LOADS
* Estimated from a first floorplan of the common-centroid core. Taken out once the core is drawn.
cwoutp outp vss 5f
cwoutm outm vss 5f
cwinap inap vss 3f
cwinam inam vss 3f
cwinbp inbp vss 3f
cwinbm inbm vss 3f
cwcmc cmc vss 3f
.ends
