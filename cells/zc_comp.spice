* zc_comp: zero-crossing comparator on OSC_IN against its switched-capacitor low-pass copy

* plain gates, on the fast edges of TRA and TRB only
.subckt zc_comp_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt zc_comp_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt zc_comp_nor3 A B C Y VDD VSS
XPA M1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPB M2 B M1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPC Y C M2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt zc_comp OSC_IN CLK TRA TRB PD VBP VBN VDD VSS
* VM from four pfet diodes; with their bodies in the VDD well it sits well above mid-supply
XM1 M1 M1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM2 VM VM M1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM3 M3 M3 VM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
XM4 VSS VSS M3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
* Pseudo-resistor from OSC_IN to VM, two pfets back to back. Their common node PRM has no DC
* path but leakage to the VDD well, so it rises to VDD and leaves the path open.
XPR1 OSC_IN PRM PRM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XPR2 VM PRM PRM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10

* comparator against the low-pass node LP, and the low-pass
Xcore OSC_IN LP CLK PD VBP VBN VDD VSS zc_core
Xlp OSC_IN LP PH1 PH1N PH2 PH2N VDD VSS zc_lp

* Phases from the sample inputs: PH2 = TRA and not TRB, PH1 = TRB and not TRA. A phase turns
* on only once both gates of the other phase's switches are off again (PH2N waits for PH1N,
* PH1 for PH2), so OSC_IN never reaches LP through two closed switches, even when TRA and
* TRB switch together.
Xtrb TRB TRBB VDD VSS zc_comp_inv
Xph2n TRA TRBB PH1N PH2N VDD VSS zc_comp_nand3
Xph2 PH2N PH2 VDD VSS zc_comp_inv
Xph1 TRBB TRA PH2 PH1 VDD VSS zc_comp_nor3
Xph1n PH1 PH1N VDD VSS zc_comp_inv
.ends
