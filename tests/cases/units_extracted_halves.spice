* The cells of bench trip with the core drawn as sixteen MIM halves: the sixteen gate-net MIM
* lines of the extracted core in the trip run of commit 4a27579, with one dummy, one transistor
* and one parasitic beside them, and the latch's coupling capacitor, which is not on a gate
.subckt core outp outm pix ramp vref vss
X0 pix s1_b xsampler_prst avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
X1 vref vref sky130_fd_pr__cap_mim_m3_1 l=10 w=2
X17 inap vref sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X32 inbm vref sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X35 inam ramp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X37 inbp vref sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X42 inbp vref sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X67 inap vref sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X76 inbm xsampler_prst sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X79 inam xsampler_psig sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X84 inam xsampler_psig sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X86 inbm xsampler_prst sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X92 inap vref sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X106 inbp vref sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X107 inbp vref sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X112 inbm vref sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X117 inam ramp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X123 inap vref sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 inam vss 1.2f
.ends core
.subckt latch outp outm
XCcouple_p inp outp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
.ends latch
