* bias_mirror: nanoampere bias mirror, pfet_01v8, one diode unit to four output units
* Units are w=1 l=4. One row, left to right: dummy, B B, dummy, A, dummy, B B, dummy.
* Every dummy gate is tied to B. The B pairs share their D1 drain and the A unit its D0
* drain with the dummy to its right.
.subckt bias_mirror D0 D1 S B
XDML S B B B sky130_fd_pr__pfet_01v8 w=1 l=4
XOUT1 D1 D0 S B sky130_fd_pr__pfet_01v8 w=1 l=4
XOUT2 D1 D0 S B sky130_fd_pr__pfet_01v8 w=1 l=4
XDM1 S B S B sky130_fd_pr__pfet_01v8 w=1 l=4
XDIODE D0 D0 S B sky130_fd_pr__pfet_01v8 w=1 l=4
XDM2 D0 B S B sky130_fd_pr__pfet_01v8 w=1 l=4
XOUT3 D1 D0 S B sky130_fd_pr__pfet_01v8 w=1 l=4
XOUT4 D1 D0 S B sky130_fd_pr__pfet_01v8 w=1 l=4
XDMR S B B B sky130_fd_pr__pfet_01v8 w=1 l=4
.ends
