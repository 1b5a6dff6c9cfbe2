* the reset plate drawn beside the signal plate: 0.5 fF between them
C0 inap vss 2f
C1 inam vss 2f
C2 inbp vss 2f
C3 inbm vss 2f
C4 xsampler_prst xsampler_psig 0.5f
C5 outp vss 4f
C6 outm vss 4f
C7 pix vss 1f
C8 ramp vss 1f
C9 phi_az vss 1f
C10 phi_az_b vss 1f
C11 phi1 vss 1f
C12 phi1_b vss 1f
C13 s1 vss 1f
C14 s1_b vss 1f
C15 s2 vss 1f
C16 s2_b vss 1f
C17 sh vss 1f
C18 sh_b vss 1f
C19 vref vss 1f
