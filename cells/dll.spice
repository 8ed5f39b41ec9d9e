* dll: peak-locked pulse timing, MP1 from the rising CLK edge and MN1 from the MP1 loop's E0

* plain gates, only on fast edges
.subckt dll_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt dll_nor2 A B Y VDD VSS
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt dll_nor3 A B C Y VDD VSS
XPA M1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPB M2 B M1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPC Y C M2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt dll_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* Detector of a rising ramp R: three stages, each against a limiter of about half a unit and
* none with feedback, so the trip has one solution at every ramp value and the simulator's
* step cannot move it. Z3 falls in nanoseconds and sets Q, which holds until CLR. The owner of
* R clears R once Q is set, and every stage is held at rest while Q or CLR is high, so no
* stage conducts after the trip and none is left part-way when CLR lets go. The rest is taken
* from Q and not from QB, which falls first: a reset on QB pulled S down before Q had risen,
* and one on Q alone let go with Z1 still at 1.1 V when CLR followed the trip within a step.
.subckt dll_det R Q CLR VBP VBN VDD VSS
XM1 Z1 R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL1 Z1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XM2 Z2 Z1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XL2 Z2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XM3 Z3 Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL3 Z3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XR1 Z1 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XR2 Z2 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR3 Z3 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
Xs Z3 S VDD VSS dll_inv
Xq1 CLR QB Q VDD VSS dll_nor2
Xq2 S Q QB VDD VSS dll_nor2
Xrst Q CLR RSTB VDD VSS dll_nor2
Xrstb RSTB RST VDD VSS dll_inv
.ends

* Delay element: OUT rises a fixed delay after IN rises and stays high until ARM falls. A
* small source from VBP, switched at its source, charges R while IN is high and OUT low.
.subckt dll_ramp IN OUT R ARM ARMB VBP VBN VDD VSS ws=0.42 ls=0.5
Xinb IN INB VDD VSS dll_inv
XEN S INB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XSRC R VBP S VDD sky130_fd_pr__pfet_01v8 w={ws} l={ls}
XRN R INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRQ R OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdet R OUT ARMB VBP VBN VDD VSS dll_det
.ends

* Controlled delay. While GO is high, X ramps from VSS on a VBP source and a pfet pair
* compares it with the lower of VC and VM, so the delay is linear in VC up to VM and no
* higher. TRIP rises once X passes it and holds until CLR. The ramp's source is switched at
* its source. The tail stays on, so that the mirror holds OUT low when GO releases it: a
* tail started with the ramp left OUT floating until the mirror's diode conducted, and at
* ss_27 the detector took that for a trip.
.subckt dll_cdl VC VM GO TRIP CLR VBP VBN VDD VSS cx=3
Xgob GO GOB VDD VSS dll_inv
XEX SX GOB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XSRX X VBP SX VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XRX X GOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w={cx} l={cx}
* pair and its tail, and the nfet mirror that pulls OUT low while X is below VC
XTS T VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XMX D X T VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XMC OUT VC T VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XMM OUT VM T VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XND D D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XNO OUT D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XRO OUT GOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdet OUT TRIP CLR VBP VBN VDD VSS dll_det
.ends

* Clocked comparator, StrongARM latch: with CK high, OUTN falls when INP is above INN and
* OUTP falls otherwise; with CK low both are precharged high.
.subckt dll_sa INP INN CK OUTP OUTN VDD VSS
XT T CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP X1 INP T VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XIN X2 INN T VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XLN OUTN OUTP X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLP OUTP OUTN X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XUN OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XUP OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XR1 OUTN CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XR2 OUTP CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XR3 X1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XR4 X2 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
.ends

* The same latch with a pfet pair, for inputs near VSS: with CKB low, OUTP rises when INP is
* above INN and OUTN rises otherwise; with CKB high both are held low. The input pair's size
* is set by the caller: the decision's latch is large for its offset, the side checks' are
* small, so that their kickback on OSC_IN and the controls stays under a femtocoulomb.
.subckt dll_sap INP INN CKB OUTP OUTN VDD VSS wi=2 li=2
XT T CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XIP X1 INP T VDD sky130_fd_pr__pfet_01v8 w={wi} l={li}
XIN X2 INN T VDD sky130_fd_pr__pfet_01v8 w={wi} l={li}
XLN OUTN OUTP X1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XLP OUTP OUTN X2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XDN OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR1 OUTN CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR2 OUTP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR3 X1 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR4 X2 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* transmission gate, on while ON is high and ONB low
.subckt dll_tg A B ON ONB VDD VSS
XN A ON B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP A ONB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
.ends

* Control capacitor, about 0.4 pF. PD high charges CA to VDD and CB to VSS; joined when PD
* falls, they leave VC at VDD/4, the middle of the range below VM.
.subckt dll_ctl VC PD PDB VDD VSS
XCA A VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCB VC VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCHA A PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XCLB VC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xjoin A VC PDB PD VDD VSS dll_tg
.ends

* Side check and pump direction. LEN and SHO are the decision (lengthen or shorten the
* delay), WRG and RGT the side of S1 against the reference, HI and LOW the control against
* its clamp; each pair is low until its latch resolves. A control at its clamp with S1 on the
* wrong side sets WALK, which steps the control down every period until S1 is on the right
* side. Above the clamp the control takes no up step. PD clears WALK.
.subckt dll_side LEN SHO WRG RGT HI LOW UPB DN WALK PD VDD VSS
Xhib HI HIB VDD VSS dll_inv
Xwrb WRG WRGB VDD VSS dll_inv
Xset HIB WRGB SW VDD VSS dll_nor2
Xw1 RGT PD WALKB WALK VDD VSS dll_nor3
Xw2 SW WALK WALKB VDD VSS dll_nor2
Xup LEN LOW WALKB UPB VDD VSS dll_nand3
Xdn SHO WALK DNB VDD VSS dll_nor2
Xdnb DNB DN VDD VSS dll_inv
.ends

* One loop. START's rising edge starts the controlled delay if the loop is READY, which it
* becomes once START is low and the last run has ended; an edge that comes while it runs is
* ignored. At E0 the window W opens: S1 stops tracking OSC_IN, the first delay d runs, the
* pulse P lasts for T_ON, a second delay d matched to the first runs, and S2 stops
* tracking. The decision latch (outside, for the loop's sense) is clocked by CK two gates
* later and the pump moves VC for the length of the pump ramp, whose end sets DONE and
* closes the window. DONE holds until the next run starts, TRIP until the loop is READY.
.subckt dll_loop OSC_IN START VC VM S1 S2 CK CKB LEN SHO WRG RGT W WB TRIP DONE P PB WALK PD VBP VBN VDD VSS cx=3
Xstb START STARTB VDD VSS dll_inv
Xpdb PD PDB VDD VSS dll_inv

* READY: set while START and RUN are low, reset by RUN
Xrs START RUN RDS VDD VSS dll_nor2
Xr1 RUN RDYB RDY VDD VSS dll_nor2
Xr2 RDS RDY RDYB VDD VSS dll_nor2

* RUN: set by START while READY, reset by the end of the pump ramp or PD; set wins, so that
* the pump's end, held until the window closes, cannot keep the next run from starting
Xgo STARTB RDYB PD GOS VDD VSS dll_nor3
Xu1 GOS RUNQ RUNB VDD VSS dll_nor2
Xu2 QP PD RUNB RUNQ VDD VSS dll_nor3
Xrun RUNB RUN VDD VSS dll_inv

* TRIP is cleared while READY or PD
Xclr RDY PD CLRB VDD VSS dll_nor2
Xclrp CLRB CLR VDD VSS dll_inv
Xgo2 RUNB TRIP GO VDD VSS dll_nor2
Xcdl VC VM GO TRIP CLR VBP VBN VDD VSS dll_cdl cx={cx}

* DONE: set by the end of the pump ramp once RUN has fallen, reset while RUN is high
Xd1 RUN DONEB DONE VDD VSS dll_nor2
Xd2 QP DONE DONEB VDD VSS dll_nor2
Xtrb TRIP TRIPB VDD VSS dll_inv
Xw TRIPB DONE W VDD VSS dll_nor2
Xwb W WB VDD VSS dll_inv

* The window's detectors are cleared while DONE or PD is high, not when W falls: the pump's
* end would otherwise clear itself through RUN, READY, TRIP and W before DONE was set, and a
* step of the simulator that spans the whole chain could leave RUN set with no window.
Xcw DONE PD CLRWB VDD VSS dll_nor2
Xcwb CLRWB CLRW VDD VSS dll_inv

* The two delays d run on one source, which is always on and steered to RA for the first,
* to RB for the second and to VSS between them, so both see the same current.
XSD NS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.2
XGA NS RUNA RA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGB NS RUNB2 RB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGD NS IDLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xruna WB QA RUNA VDD VSS dll_nor2
Xrunb QTB QB RUNB2 VDD VSS dll_nor2
Xidle RUNA RUNB2 IDLE VDD VSS dll_nor2
Xrab RUNA RUNAB VDD VSS dll_inv
Xrbb RUNB2 RUNBB VDD VSS dll_inv
XRA RA RUNAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRB RB RUNBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdeta RA QA CLRW VBP VBN VDD VSS dll_det
Xdetb RB QB CLRW VBP VBN VDD VSS dll_det
XCA RA VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCB RB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* The pulse P from the first d until T_ON. RT carries a plate of its own: with only its
* junctions, a Newton step of the simulator at QA's edge could carry it far enough to set
* QT with RT still at VSS.
Xqab QA QAB VDD VSS dll_inv
Xqa QAB QA2 VDD VSS dll_inv
Xton QA2 QT RT CLRWB CLRW VBP VBN VDD VSS dll_ramp ws=1 ls=0.5
XCT RT VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xqtb QT QTB VDD VSS dll_inv
Xp QAB QT P VDD VSS dll_nor2
Xpb P PB VDD VSS dll_inv

* S1 until E0, S2 until the end of the second d
Xqbb QB QBB VDD VSS dll_inv
Xs2b QBB S2B VDD VSS dll_inv
Xs1 OSC_IN S1 WB W VDD VSS dll_tg
Xs2 OSC_IN S2 QBB S2B VDD VSS dll_tg

* the decision is clocked two gates after S2 has opened, so that its kickback lands on both
* samples alike
Xckb S2B CKB VDD VSS dll_inv
Xck CKB CK VDD VSS dll_inv

* The side and clamp latches are clocked by W. The side latch reads OSC_IN just after E0,
* where it is S1, and its kickback on OSC_IN is some 0.2 mV, against a decision that
* would see tens of millivolts on S1 itself.
Xclamp VC VM WB HI LOW VDD VSS dll_sap wi=0.42 li=0.5
Xside LEN SHO WRG RGT HI LOW UPB DN WALK PD VDD VSS dll_side

* Pump of three units for the length of the pump ramp, from CK; the switches sit at the rails.
* The window from E0 to the pump's end must stay well under T/2 at ss, because the MN1 loop's
* lock lies T/2 after E0 and it takes no new start until its window has closed.
Xpmp CK QP RP CLRWB CLRW VBP VBN VDD VSS dll_ramp ls=0.5
XCP RP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xpm CKB QP PMP VDD VSS dll_nor2
Xpmb PMP PMPB VDD VSS dll_inv
XPW PW PMPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPU PU UPB PW VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPS VC VBP PU VDD sky130_fd_pr__pfet_01v8 w=3 l=4
XNS VC VBN NU VSS sky130_fd_pr__nfet_01v8 w=3 l=4
XND NU DN NW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNW NW PMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

Xctl VC PD PDB VDD VSS dll_ctl
.ends

.subckt dll OSC_IN CLK TOP BOT TRA TRB VTOP VBOT PD VBP VBN VDD VSS
* bias lines held to their rails against the kicks of the ramps' snaps
XDP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Clamp and side reference, mid-supply from four pfet diodes, off while PD is high. Each
* diode sits in its own well at its source; with the wells at VDD the body effect put VM at
* 1.37 V.
XV0 V0 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XV1 V1 V1 V0 V0 sky130_fd_pr__pfet_01v8 w=0.42 l=20
XV2 VM VM V1 V1 sky130_fd_pr__pfet_01v8 w=0.42 l=20
XV3 V3 V3 VM VM sky130_fd_pr__pfet_01v8 w=0.42 l=20
XV4 VSS VSS V3 V3 sky130_fd_pr__pfet_01v8 w=0.42 l=20
* VM holds against the kickback of the four latches that read it
XCVM VM VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* MP1 pulse from the rising CLK edge; its samples sit near the OSC_IN bottom, so a pfet
* latch decides, and S1 above S2 lengthens the delay. S1 above VM is its wrong side. Its
* ramp capacitor puts the lock near 0.65 V at ff_27 and 0.16 V at ss_27; with cx=3 the lock at
* ff_27 lay at 0.87 V, against the clamp.
Xtop OSC_IN CLK VTOP VM S1T S2T CKT CKBT LENT SHOT WRGT RGTT WT WBT TRIPT DONET PTOP PTOPB WALKT PD VBP VBN VDD VSS dll_loop cx=3.5
Xdect S1T S2T CKBT LENT SHOT VDD VSS dll_sap
Xsidet OSC_IN VM WBT WRGT RGTT VDD VSS dll_sap wi=0.42 li=0.5
Xot PTOPB TOP VDD VSS dll_inv

* MN1 pulse from the MP1 loop's E0; its samples sit near the OSC_IN top, so an nfet latch
* decides, and S2 above S1 lengthens the delay. S1 below VM is its wrong side. Its ramp
* capacitor is larger, because its lock lies near T/2 from E0 at every corner, against
* 11 us or less for MP1 from the rising CLK edge.
Xbot OSC_IN TRIPT VBOT VM S1N S2N CKN CKNB LENN SHON WRGN RGTN WN WNB TRIPN DONEN PBOT PBOTB WALKN PD VBP VBN VDD VSS dll_loop cx=4
Xdecn S2N S1N CKN SHONL LENNL VDD VSS dll_sa
Xlenn LENNL LENN VDD VSS dll_inv
Xshon SHONL SHON VDD VSS dll_inv
Xsiden VM OSC_IN WNB WRGN RGTN VDD VSS dll_sap wi=0.42 li=0.5
Xob PBOTB BOT VDD VSS dll_inv

* Reference samples. CSA tracks from the MN1 window's end to the MP1 pulse and CSB from the
* MP1 window's end to the MN1 pulse. Each is set while the other loop's window has closed
* and this loop's E0 has not come, so the set has ended before the pulse resets it. CSB's
* set also waits while the MN1 loop's own DONE is held, which lasts from its window's end
* to its next run, past the MP1 loop's READY.
Xdonenb DONEN DONENB VDD VSS dll_inv
Xdonetb DONET DONETB VDD VSS dll_inv
Xsa DONENB TRIPT SETA VDD VSS dll_nor2
Xsb DONETB TRIPN DONEN SETB VDD VSS dll_nor3
Xta1 PTOP TRAB TRA VDD VSS dll_nor2
Xta2 SETA TRA TRAB VDD VSS dll_nor2
Xtb1 PBOT TRBB TRB VDD VSS dll_nor2
Xtb2 SETB TRB TRBB VDD VSS dll_nor2
.ends
