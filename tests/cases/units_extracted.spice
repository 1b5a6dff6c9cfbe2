* The cells of bench trip
* core, extracted by Magic
.subckt core outp outm pix ramp vref vss
X0 pix s1_b xsampler_prst avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
X1 inbp vref sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X2 inam ramp sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X16 inbm vref sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X24 vref vref sky130_fd_pr__cap_mim_m3_1 l=14 w=2
X51 inap vref sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X76 inap vref sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X88 inbp vref sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X89 inam xsampler_psig sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X104 inbm xsampler_prst sky130_fd_pr__cap_mim_m3_1 l=14 w=14
C0 inam vss 1.2f
.ends core
.subckt latch outp outm
XCcouple_p inp outp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
.ends latch
