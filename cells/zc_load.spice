* zc_load: comparator load mirror, pfet_01v8, two diode units and two output units
* Units are w=4 l=4, so each side has 32 um2 of gate. One row: dummy, B A A B, dummy.
* The outer B units put their D1 drains at the row ends, beside dummies tied to B.
.subckt zc_load D0 D1 S B
XDML D1 B B B sky130_fd_pr__pfet_01v8 w=4 l=4
XOUT1 D1 D0 S B sky130_fd_pr__pfet_01v8 w=4 l=4
XDIODE1 D0 D0 S B sky130_fd_pr__pfet_01v8 w=4 l=4
XDIODE2 D0 D0 S B sky130_fd_pr__pfet_01v8 w=4 l=4
XOUT2 D1 D0 S B sky130_fd_pr__pfet_01v8 w=4 l=4
XDMR D1 B B B sky130_fd_pr__pfet_01v8 w=4 l=4
.ends
