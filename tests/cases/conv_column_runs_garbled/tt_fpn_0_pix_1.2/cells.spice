* The cells of bench column
* core, extracted by Magic
.subckt core a b
.ends
