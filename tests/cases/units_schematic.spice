* The cells of bench trip
.subckt core outp outm pix ramp vref vss
xpreamp outp outm inap inam inbp inbm preamp
xsampler inap inam inbp inbm pix ramp vref sampler
.ends
.subckt preamp outp outm inap inam inbp inbm
.ends
.subckt sampler inap inam inbp inbm pix ramp vref
XCA1 inap vref sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XCA2 inap vref sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XCA3 inam psig sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XCA4 inam ramp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XCB1 inbp vref sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XCB2 inbp vref sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XCB3 inbm prst sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XCB4 inbm vref sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
.ends
