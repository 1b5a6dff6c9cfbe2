* core, extracted by Magic
.subckt core outp outm vref avdd vss
X0 outp vref outm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
Cw0 avdd outp 6e-15
Cw1 outp vss 4e-15
Cw2 outp outm 1e-15
Cw3 outm vss 9e-15
Cw4 xcmfb_s1 vss 2.5f
Cw5 vref vss 30e-15
.ends core
