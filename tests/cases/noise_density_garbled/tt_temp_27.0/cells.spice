* The cells of bench noise
* core, extracted by Magic
.subckt core a b
.ends
