* The cells of bench
* core, extracted by Magic
.subckt core a b
.ends
