* The cells of bench
* core, extracted by the project
.subckt core a b
.ends
