* The cells of bench trim
.subckt stub a b
r1 a b 1k
.ends
