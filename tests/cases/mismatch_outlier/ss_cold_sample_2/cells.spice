.subckt core outp outm
xpreamp outp outm preamp
.ends
.subckt preamp outp outm
.ends
