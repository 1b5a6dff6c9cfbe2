* outp 11 fF, outm 10 fF, xcmfb_s1 2.5 fF extracted; two copies, each within 20 %
cwc_outp coutp 0 12f
cwc_outm coutm 0 9f
cwc_xcmfb_s1 xccmfb.s1 0 2.5f
cwa_outp aoutp 0 9.2e-15
cwa_outm aoutm 0 12.5f
cwa_xcmfb_s1 xacmfb.s1 0 0.0028p
