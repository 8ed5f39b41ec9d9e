* zc_core: zero-crossing comparator core, CLK high while INP is above INN
* Stage 1 is the zc_pair input pair on the zc_load mirror with a tail of five VBN units.
* Stage 2 is a class-A pfet stage balanced against the load, and stages 3 and 4 are
* current-starved inverters, so no gate on a slow edge draws more than its limit.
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
* stage 3, starved by short limiters (w=2 l=0.5), whose drains add little to O3
XS3PL P3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XS3P O3 O2 P3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XS3N O3 O2 N3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS3NL N3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
* stage 4 to CLK, starved by short limiters (w=4 l=0.5); a long limiter's drain rides on CLK
XS4PL P4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
XS4P CLK O3 P4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XS4N CLK O3 N4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS4NL N4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
* CLK held low in power-down
XPDC CLK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
