* qtimer: quarter-period timer, two timing stages on the CLK half periods

* current-starved inverter
.subckt qt_inv A Y VBP VBN VDD VSS wl=2 ll=1 wp=0.42 wn=2
XPL P VBP VDD VDD sky130_fd_pr__pfet_01v8 w={wl} l={ll}
XP Y A P VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.5
XN Y A N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNL N VBN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={ll}
.ends

* current-starved two-input NOR
.subckt qt_nor2 A B Y VBP VBN VDD VSS wl=2 ll=1 wn=2
XPL P VBP VDD VDD sky130_fd_pr__pfet_01v8 w={wl} l={ll}
XPA M A P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XNA Y A N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNL N VBN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={ll}
.ends

* current-starved three-input NOR
.subckt qt_nor3 A B C Y VBP VBN VDD VSS wl=2 ll=1 wn=2
XPL P VBP VDD VDD sky130_fd_pr__pfet_01v8 w={wl} l={ll}
XPA M1 A P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPB M2 B M1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPC Y C M2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XNA Y A N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC Y C N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNL N VBN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={ll}
.ends

* One timing stage. While CHG is high the source charges C1 (node B, plate P held at VDD) to
* V1 = I t/C1. From the next edge it charges Z from VSS. The detector is auto-zeroed with P
* held, then P is freed and B is joined to Z, so that P = VDD + Z - V1: the detector trips
* when Z reaches V1, (C2/C1) t after the edge, whenever the join came before. Both ramps
* start on their phase edge, because B and Z are cleared before their phase begins. TAP1 and
* TAP3 follow CHG by one and three gate delays.
.subckt qt_stage CHG OTHER TAP1 TAP3 TRIP VBP VBN VDD VSS c1=2.8 c2=1.7
* source, one VBP unit, steered to B while charging and to Z after
XSRC S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XSB S CHG B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XSZ S OTHER Z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC1 B P sky130_fd_pr__cap_mim_m3_1 w={c1} l={c1}
XC2 Z VSS sky130_fd_pr__cap_mim_m3_1 w={c2} l={c2}
XCC P D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* resets: B from the trip to the end of OTHER, Z while charging and after the trip, and P
* except while comparing
XRB B BCLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XRZ1 Z CHG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XRZ2 Z TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XCON B JOIN Z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* P is held at VDD by a pfet, so that it swings below VDD and its junction stays reversed; a
* half-size dummy driven by HOLD takes back the channel charge that the switch gives P
XHP P FREE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XHPD P HOLD P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
* detector, nfet input on a two-unit pfet limiter
XDL DP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4
XDP OD D DP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XDN OD D DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDNL DN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XAZ D AZ OD VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* half-size dummy, driven by the complement, takes back the switch's channel charge
XAZD D AZB D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* auto-zero from the trip until one gate delay into the next half period, compare from the
* third until the trip; the detector settles through its own two-unit limiter, which takes
* microseconds, so D is never parked away from its threshold
Xazb CHG TAP1 TRIP AZB VBP VBN VDD VSS qt_nor3
Xaz AZB AZ VBP VBN VDD VSS qt_inv
* HOLD has fast edges, so that P is free before B is joined to Z
Xfree CHG TAP3 TRIP FREE VBP VBN VDD VSS qt_nor3
Xhold FREE HOLD VBP VBN VDD VSS qt_inv wl=4 ll=0.5 wp=0.84 wn=8
Xjoin HOLD JOIN VBP VBN VDD VSS qt_inv
* trip latch, set when OD falls while B and Z are joined, cleared when OTHER ends; the slow
* JOINB leaves OD time to rise from its auto-zero level first. A trip that has not come by
* the end of OTHER is dropped, and neither the latch nor the reset of B reaches into CHG.
Xjoinb JOIN JOINB VBP VBN VDD VSS qt_inv wl=1 ll=4 wn=1
Xset OD JOINB CHG SET VBP VBN VDD VSS qt_nor3
Xbclr TRIPB ENDB BCLR VBP VBN VDD VSS qt_nor2 wl=4 ll=0.5 wn=8
Xend OTHER ENDB VBP VBN VDD VSS qt_inv wl=4 ll=0.5 wp=0.84 wn=8
Xq ENDB TRIPB TRIP VBP VBN VDD VSS qt_nor2
Xqb SET TRIP TRIPB VBP VBN VDD VSS qt_nor2
.ends

* delay element, about 1 us
.subckt qt_delay A Y VBP VBN VDD VSS
Xinv A Y VBP VBN VDD VSS qt_inv
.ends

* Short half-period check for one phase: a one-unit source charges CF while PH lasts, and
* the other phase resets it. A latch, open until OTHER rises, keeps whether the
* ramp crossed the inverter's threshold (about 10 us at tt_27), and FAST is high through
* OTHER after a PH that was too short for it.
.subckt qt_short PH OTHER FAST VBP VBN VDD VSS cf=2.3
XSRC R VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XCF R VSS sky130_fd_pr__cap_mim_m3_1 w={cf} l={cf}
XRST R OTHER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* threshold, where the nfet input takes the one-unit pull-up's current (about 0.45 V); the
* limiters are long because R crosses it slowly
Xth R RB VBP VBN VDD VSS qt_inv wl=1 ll=4 wn=4
Xcr RB CROSSED VBP VBN VDD VSS qt_inv
* latch of the crossing, open while OTHER is low
Xs RB OTHER SET VBP VBN VDD VSS qt_nor2
Xr CROSSED OTHER RESET VBP VBN VDD VSS qt_nor2
Xq RESET QB Q VBP VBN VDD VSS qt_nor2
Xqb SET Q QB VBP VBN VDD VSS qt_nor2
Xfast PH Q FAST VBP VBN VDD VSS qt_nor2
.ends

.subckt qtimer CLK TOPTRIP BOTTRIP SHORT VBP VBN VDD VSS
* bias lines held to their rails, because some forty limiter gates kick them on every edge
XDP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XDN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* non-overlapping phases: PHH while CLK is high, PHL while it is low, both low for one gate
* delay at each edge, so that the source is never joined to B and Z at once; the gap is kept
* short, because the source charges only its own drain during it
Xclkb CLK CLKB VBP VBN VDD VSS qt_inv wl=4 ll=0.5 wp=1.26 wn=8
Xphh CLKB PHL PHH VBP VBN VDD VSS qt_nor2 wl=4 ll=0.5 wn=8
Xphl CLK PHH PHL VBP VBN VDD VSS qt_nor2 wl=4 ll=0.5 wn=8
* delay chains of both phases
Xh1 PHH H1 VBP VBN VDD VSS qt_delay
Xh2 H1 H2 VBP VBN VDD VSS qt_delay
Xh3 H2 H3 VBP VBN VDD VSS qt_delay
Xl1 PHL L1 VBP VBN VDD VSS qt_delay
Xl2 L1 L2 VBP VBN VDD VSS qt_delay
Xl3 L2 L3 VBP VBN VDD VSS qt_delay
* stage R charges while CLK is low and times from its rising edge (the top peak);
* stage F charges while CLK is high and times from its falling edge (the bottom peak)
XR PHL PHH H1 H3 TOPTRIP VBP VBN VDD VSS qt_stage c2=2.25
XF PHH PHL L1 L3 BOTTRIP VBP VBN VDD VSS qt_stage c2=2.15
* SHORT is high through a half period that follows one shorter than about 10 us, for the
* start-up logic (a half period under T/4 must drop the driver back to start-up)
* start-up logic (a half period under T/4 must drop the driver back to start-up); it runs
* from its own buffer of CLK, because the phases' heavy loads cannot follow a CLK ten times
* its rate, and a second load on CLK would slow the comparator's output
Xfb1 CLK FCLKB VBP VBN VDD VSS qt_inv wl=4 ll=0.5 wn=8
Xfb2 FCLKB FCLK VBP VBN VDD VSS qt_inv wl=4 ll=0.5 wp=0.84 wn=8
XSH FCLK FCLKB FASTH VBP VBN VDD VSS qt_short
XSL FCLKB FCLK FASTL VBP VBN VDD VSS qt_short
Xany FASTH FASTL ANYB VBP VBN VDD VSS qt_nor2
Xshort ANYB SHORT VBP VBN VDD VSS qt_inv
.ends
