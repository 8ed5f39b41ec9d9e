* oneshot: a pulse of about 200 ns on each rising edge of IN

* current-starved inverter; the limiters set both edges, the input devices are small
.subckt os_sinv A Y VBP VBN VDD VSS wp=4 wn=12 l=0.5
XPL P VBP VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l}
XP Y A P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XN Y A N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNL N VBN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l}
.ends

* plain inverter, only where its input edge is a few tens of nanoseconds
.subckt os_inv A Y VDD VSS wp=0.84 wn=0.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends

.subckt oneshot IN OUT VBP VBN VDD VSS
* bias lines held to their rails against the kicks of the limiter gates
XDP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XDN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* IN rises over a microsecond, so it is sharpened by two starved stages, the second stronger
Xs1 IN A1 VBP VBN VDD VSS os_sinv
Xs2 A1 A2 VBP VBN VDD VSS os_sinv wp=8 wn=24
Xs3 A2 A2B VDD VSS os_inv
* width: two starved inverters, limiters of about 25 nA, on small MIM loads
Xd1 A2 D1 VBP VBN VDD VSS os_sinv
XC1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8
Xd2 D1 D2 VBP VBN VDD VSS os_sinv
XC2 D2 VSS sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8
* OUT = A2 and not D2: high from the edge of A2 until D2 follows it
XNP1 M A2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XNP2 X D2 M VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XNN1 X A2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNN2 X D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output buffer for the 10 fF load
Xo1 X XB VDD VSS os_inv
Xo2 XB OUT VDD VSS os_inv wp=2.52 wn=1.26
.ends
