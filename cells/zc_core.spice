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

* stage 2, three pfets against one VBN unit
XS2P O2 O1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XS2Q O2 O1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XS2R O2 O1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XS2N O2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4

* Clamps of O1 about the trip of stage 2. Unclamped, O1 slews across some 0.8 V on the tail
* current and the drawn wiring of the pair and the load, which takes more than half a period.
* NR is a replica of the trip: XRP, a copy of one stage-2 pfet, carries a third of a unit (a
* third of a VBP unit less two thirds of a VBN unit, each from a stack of three). VCL sits one
* nfet Vgs above NR and VCH one pfet Vsg below it, so XCL sources and XCH sinks a
* twenty-fourth of a unit with O1 at the trip, where the two cancel, and the tail current with
* O1 150 to 200 mV off it. Any imbalance at the trip is an offset, so each clamp is one device
* of its replica's own size, and no ratio is set by W or L alone.
XRA1 RA1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XRA2 RA2 VBP RA1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XRA3 VCL VBP RA2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XRN0 VCL VCL NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XRN1 VCL VCL NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XRN2 VCL VCL NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XRN3 VCL VCL NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XRN4 VCL VCL NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XRN5 VCL VCL NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XRN6 VCL VCL NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XRN7 VCL VCL NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XRP NR NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ0 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ1 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ2 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ3 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ4 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ5 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ6 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ7 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ8 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ9 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ10 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ11 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ12 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ13 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ14 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRQ15 VCH VCH NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRB1 VCH VBN RB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XRB2 RB1 VBN RB2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XRB3 RB2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XCL VDD VCL O1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XCH NB VCH O1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4

* Boost of O2's fall, the upper clamp's current mirrored four times onto O2. It flows only while O1
* lies above the trip, so no coupling onto O2 at a snap of Y can turn it on.
XBD NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XBO O2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4

* power-down: O1 high, O2 low, Y low and ZU high, so every pfet at l=0.25 is on
XPDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO1 O1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPO2 O2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPY Y PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPZU ZU PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPCL VCL PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPCH VCH PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5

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
