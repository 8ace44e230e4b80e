* The cells of bench
.subckt core a b
.ends
