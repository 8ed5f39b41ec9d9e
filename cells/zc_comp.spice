* zc_comp: zero-crossing comparator on OSC_IN against a switched-capacitor low-pass copy of it
* OSC_IN is held near mid-supply through a pseudo-resistor. The core compares OSC_IN with LP,
* the output of zc_lp, whose two sampling capacitors are clocked by non-overlapping phases
* made from CLK here: PH1 follows CLK high and PH2 CLK low, so the samples are taken at the
* CLK edges. Those edges come one comparator delay after the crossings, which puts the
* samples that far past the quarter period (see doc/comparator.rst); the quarter-period
* timer will give zc_lp samples at the peaks.

* current-starved inverter, limits of about eight VBP or VBN units
.subckt zc_comp_sinv A Y VBP VBN VDD VSS
XPL P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
XP Y A P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XN Y A N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNL N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends

* current-starved two-input NOR
.subckt zc_comp_snor A B Y VBP VBN VDD VSS
XPL P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
XPA M A P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XNA Y A N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNB Y B N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNL N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends

.subckt zc_comp OSC_IN CLK PD VBP VBN VDD VSS
* mid-supply from four pfet diodes
XM1 M1 M1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM2 VM VM M1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM3 M3 M3 VM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM4 VSS VSS M3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
* pseudo-resistor from OSC_IN to mid-supply, two pfets back to back
XPR1 OSC_IN PRM PRM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XPR2 VM PRM PRM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10

* comparator against the low-pass node LP, and the low-pass
Xcore OSC_IN LP CLK PD VBP VBN VDD VSS zc_core
Xlp OSC_IN LP PH1 PH1N PH2 PH2N VDD VSS zc_lp

* non-overlapping phases: PH1 follows CLK high, PH2 CLK low
Xclkb CLK CLKB VBP VBN VDD VSS zc_comp_sinv
Xph1 CLKB PH2D PH1 VBP VBN VDD VSS zc_comp_snor
Xph2 CLK PH1D PH2 VBP VBN VDD VSS zc_comp_snor
Xd1a PH1 PH1N VBP VBN VDD VSS zc_comp_sinv
Xd1b PH1N PH1D VBP VBN VDD VSS zc_comp_sinv
Xd2a PH2 PH2N VBP VBN VDD VSS zc_comp_sinv
Xd2b PH2N PH2D VBP VBN VDD VSS zc_comp_sinv
.ends
