* core: preamplifier, common-mode feedback and sampling network
.subckt core outp outm pix ramp vref phi_az phi_az_b phi1 phi1_b s1 s1_b s2 s2_b sh sh_b
+ vbn vbnc vbc vbp vbpc vocm avdd vss
xpreamp inap inam inbp inbm outp outm cmc vbn vbnc vbc vbp vbpc avdd vss preamp
xcmfb outp outm vocm cmc vbn avdd vss cmfb
xsampler inap inam inbp inbm outp outm pix ramp vref phi_az phi_az_b phi1 phi1_b s1 s1_b s2 s2_b sh sh_b
+ avdd vss sampler

.ends
