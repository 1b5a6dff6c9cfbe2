* The cells of bench trip
* core, extracted by Magic
.subckt core outp outm
X0 a b c d nfet
.ends
