* zc_pair: comparator input pair, nfet_01v8, common centroid ABBA over BAAB
* Each device has four fingers of w=4 l=2 (16 um); one dummy at each row end is tied to B.
.subckt zc_pair DA DB GA GB S B
* row 0: dummy A B B A dummy
XD0L DA B B B sky130_fd_pr__nfet_01v8 w=4 l=2
XA01 DA GA S B sky130_fd_pr__nfet_01v8 w=4 l=2
XB02 DB GB S B sky130_fd_pr__nfet_01v8 w=4 l=2
XB03 DB GB S B sky130_fd_pr__nfet_01v8 w=4 l=2
XA04 DA GA S B sky130_fd_pr__nfet_01v8 w=4 l=2
XD0R DA B B B sky130_fd_pr__nfet_01v8 w=4 l=2
* row 1: dummy B A A B dummy
XD1L DB B B B sky130_fd_pr__nfet_01v8 w=4 l=2
XB11 DB GB S B sky130_fd_pr__nfet_01v8 w=4 l=2
XA12 DA GA S B sky130_fd_pr__nfet_01v8 w=4 l=2
XA13 DA GA S B sky130_fd_pr__nfet_01v8 w=4 l=2
XB14 DB GB S B sky130_fd_pr__nfet_01v8 w=4 l=2
XD1R DB B B B sky130_fd_pr__nfet_01v8 w=4 l=2
.ends
