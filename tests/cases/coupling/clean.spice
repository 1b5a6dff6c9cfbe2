* core, extracted: small couplings everywhere, each cancelled by its partner's
.subckt core outp outm pix ramp vref phi_az phi_az_b phi1 phi1_b s1 s1_b s2 s2_b sh sh_b vbn vbnc vbc vbp vbpc vocm avdd vss
X0 inap vref sky130_fd_pr__cap_mim_m3_1 w=14 l=14
C0 inap vss 2.1f
C1 inam vss 2.0f
C2 inbp vss 2.1f
C3 inbm vss 2.2f
C4 xsampler_prst vss 1.5f
C5 xsampler_psig vss 3.0f
C6 outp vss 4.0f
C7 outm vss 4.1f
C8 pix vss 2.0f
C9 ramp vss 2.0f
C10 phi_az inap 0.01f
C11 phi_az_b inap 0.01f
C12 phi1 inam 0.01f
C13 phi1 inbm 0.01f
C14 s1 xsampler_prst 0.02f
C15 s1_b xsampler_prst 0.02f
C16 s2 vss 1f
C17 s2_b vss 1f
C18 sh vss 1f
C19 sh_b vss 1f
C20 outp outm 0.5f
C21 vref vss 3f
C30 phi1_b vss 1f
C22 inam xsampler_psig 18.3f
C23 inam ramp 18.3f
C24 inap inam 10.1f
C25 inbp inbm 10.3f
C26 inbm xsampler_prst 18.3f
C27 inbm vref 18.2f
C28 inap vref 36.6f
C29 inbp vref 36.6f
.ends
