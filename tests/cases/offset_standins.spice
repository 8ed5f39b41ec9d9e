* stand-ins for the offset bench: an ideal bias and a comparator with a set trip
.subckt bias VBP VBN PD VDD VSS
Vbp VBP VSS 1.05
Vbn VBN VSS 0.38
.ends

* CLK rises when INP - INN exceeds centre + spread/2 and falls below centre - spread/2
.subckt zc_core INP INN CLK PD VBP VBN VDD VSS centre=0 spread=0
Bout X VSS v = 0.9*(1 + tanh((v(INP) - v(INN) - {centre} + {spread}*(v(CLK)/1.8 - 0.5))/20u))
Rout X CLK 1k
Cout CLK VSS 1p
.ends
