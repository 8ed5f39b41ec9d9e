* Hand-written extracted-netlist case: DA carries 2.06 fF and DB 2.00 fF of wiring
.subckt zc_pair DA DB GA GB S B
X0 DA__1 GA__1 S B sky130_fd_pr__nfet_01v8 w=4 l=2
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=4 l=2
Cw0 B DA__1 1.06e-15
Cw1 DA GA 1.0f
Cw2 B DB 1.0e-15
Cw3 DB__2 GB 1.0e-15
Cw4 GA__1 S 0.5e-15
Cw5 GB S 0.5e-15
Rw0 DA DA__1 10
.ends
