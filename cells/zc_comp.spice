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

* eight unit devices in series on VBP or VBN, about an eighth of a unit
.subckt zc_comp_pe D G S
X1 M1 G S S sky130_fd_pr__pfet_01v8 w=1 l=4
X2 M2 G M1 S sky130_fd_pr__pfet_01v8 w=1 l=4
X3 M3 G M2 S sky130_fd_pr__pfet_01v8 w=1 l=4
X4 M4 G M3 S sky130_fd_pr__pfet_01v8 w=1 l=4
X5 M5 G M4 S sky130_fd_pr__pfet_01v8 w=1 l=4
X6 M6 G M5 S sky130_fd_pr__pfet_01v8 w=1 l=4
X7 M7 G M6 S sky130_fd_pr__pfet_01v8 w=1 l=4
X8 D G M7 S sky130_fd_pr__pfet_01v8 w=1 l=4
.ends

.subckt zc_comp_ne D G S
X1 M1 G S S sky130_fd_pr__nfet_01v8 w=1 l=4
X2 M2 G M1 S sky130_fd_pr__nfet_01v8 w=1 l=4
X3 M3 G M2 S sky130_fd_pr__nfet_01v8 w=1 l=4
X4 M4 G M3 S sky130_fd_pr__nfet_01v8 w=1 l=4
X5 M5 G M4 S sky130_fd_pr__nfet_01v8 w=1 l=4
X6 M6 G M5 S sky130_fd_pr__nfet_01v8 w=1 l=4
X7 M7 G M6 S sky130_fd_pr__nfet_01v8 w=1 l=4
X8 D G M7 S sky130_fd_pr__nfet_01v8 w=1 l=4
.ends

* D, a copy of node N, which carries no current: an nfet follower and a matched nfet diode on
* one source B. B sinks two eighths of a unit and D is fed two; with the eighth that a gate
* line draws from D, follower and diode carry about an eighth each.
.subckt zc_comp_copy N D VBP VBN VDD VSS
XF VDD N B VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XD D D B VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XSB0 B VBN VSS zc_comp_ne
XSB1 B VBN VSS zc_comp_ne
XSD0 D VBP VDD zc_comp_pe
XSD1 D VBP VDD zc_comp_pe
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
* VM, mid-supply from four equal pfet diodes, each in its own well at its source, off while
* PD is high. VM carries only the two pseudo-resistors' currents.
XM0 M0 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XM1 M1 M1 M0 M0 sky130_fd_pr__pfet_01v8 w=0.42 l=1
XM2 VM VM M1 M1 sky130_fd_pr__pfet_01v8 w=0.42 l=1
XM3 M3 M3 VM VM sky130_fd_pr__pfet_01v8 w=0.42 l=1
XM4 VSS VSS M3 M3 sky130_fd_pr__pfet_01v8 w=0.42 l=1

* Each pseudo-resistor is two pfets in one well at their common node, with their gates a
* fixed step below that node: zc_comp_copy copies the node to D, and diodes in a well at D on
* an eighth of a unit make the gate line. The pfet whose source is the common node passes a
* bounded current either way.

* Pseudo-resistor from OSC_IN to VM, common node PRM. Its pfets are long and narrow against
* their three short diodes, so it passes at most about 1 pA. It holds OSC_IN where no samples
* are taken; under the swing PRM stays near OSC_IN's top, so it pulls OSC_IN's mean down by
* up to that bound, which the low-pass's pseudo-resistor outweighs.
XPR1 OSC_IN VGM PRM PRM sky130_fd_pr__pfet_01v8 w=0.42 l=20
XPR2 VM VGM PRM PRM sky130_fd_pr__pfet_01v8 w=0.42 l=20
XCM PRM DM VBP VBN VDD VSS zc_comp_copy
XGM0 VGM VGM DM DM sky130_fd_pr__pfet_01v8 w=1 l=1
XGM1 VGM VGM DM DM sky130_fd_pr__pfet_01v8 w=1 l=1
XGM2 VGM VGM DM DM sky130_fd_pr__pfet_01v8 w=1 l=1
XSGM VGM VBN VSS zc_comp_ne

* Pseudo-resistor from LP to VM, common node PRL. LP is OSC_IN's mean without the swing, and
* the samples join it to OSC_IN, so this one holds OSC_IN's mean while the comparator runs,
* at some 5 to 21 pA. Its gates sit three copies of its pfets below PRL.
XPL1 LP VG PRL PRL sky130_fd_pr__pfet_01v8 w=1 l=4
XPL2 VM VG PRL PRL sky130_fd_pr__pfet_01v8 w=1 l=4
XCL PRL DL VBP VBN VDD VSS zc_comp_copy
XG0 VG VG DL DL sky130_fd_pr__pfet_01v8 w=1 l=4
XG1 VG VG DL DL sky130_fd_pr__pfet_01v8 w=1 l=4
XG2 VG VG DL DL sky130_fd_pr__pfet_01v8 w=1 l=4
XSG VG VBN VSS zc_comp_ne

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
