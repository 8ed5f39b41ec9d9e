* zc_core: zero-crossing comparator core, CLK high while INP is above INN
.subckt zc_core INP INN CLK PD VBP VBN VDD VSS
* input pair and load mirror, output O1 falls when INP rises
Xpair O1 DB INP INN TAIL VSS zc_pair
Xload DB O1 VDD VDD zc_load

* tail, five units
XT0 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4

* stage 2 against one VBN unit; the pfet is small, because its gate loads O1, which slews at
* the tail current, and its length sets the trip of O2 at the balance of O1 (0.2 mV systematic)
XS2P O2 O1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XS2N O2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4

* power-down: O1 high, O2 low, Y low and ZU high, so every pfet at l=0.25 is on
XPDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO1 O1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPO2 O2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPY Y PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPZU ZU PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5

* Boost of O2's fall. O3 rises once O2 has fallen to about 1.4 V, and until CLK falls the
* boost adds four units to stage 2's one, so O2 reaches the release of the snap sooner. The
* boost is off again before O2 next rises, so the trip of stage 2 is not moved.
XO3P O3 O2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XO3N O3 O2 N3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XO3L N3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XB1 O2 O3 B1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2 B1 CLK B2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBL B2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4

* starved inverter O2 to Y, one unit up and two down; the O2 pfet sits at the rail so
* that its channel does not couple Y's snap onto O2
XIP PI O2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XIPL Y VBP PI VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XIN Y O2 NI VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINL NI VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4

* Snap up. ZU falls once Y passes the threshold of XUD and pulls Y to VDD through XUS, which
* O2 releases as it rises. ZU's pull-up is limited to one unit and conducts only while Y is
* low, so the detector draws nothing at rest.
XUD ZU Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XUQ ZU Y PZ VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XUL PZ VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XUS PU O2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XUP Y ZU PU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5

* snap down, the mirror image: ZD rises once Y falls past the threshold of XDD
XDD ZD Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XDQ ZD Y NZ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDL NZ VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XDN Y ZD ND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDS ND O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* CLK, the NOR of Y and PD
XCP1 CM PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XCP2 CLK Y CM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XCN1 CLK Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCN2 CLK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
