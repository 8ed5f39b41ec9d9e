* dll: peak-locked pulse timing, one loop for each switch pulse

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

* Detector of a rising ramp R. Z falls once M1 outdraws its limiter, and M3 then pulls R
* up, so Z and Q switch in nanoseconds and the crowbar stays at the limiter. Q then holds Z
* low until CLR, and the snap lets go of R, which the owner of R clears at once: a source
* whose drain sat at VDD until the window ended would leave saturation and kick VBP by some
* millivolts, enough to move the next ramp's current by a tenth.
.subckt dll_det R Q Z CLR CLRB VBP VDD VSS wm=0.42 lm=0.15
XM1 Z R VSS VSS sky130_fd_pr__nfet_01v8 w={wm} l={lm}
XLIM Z VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XMQ N3 Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XM3 R Z N3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XM4 Z Q N4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4E N4 CLRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRP Z CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
Xq Z Q VDD VSS dll_inv
.ends

* Delay element: OUT rises a fixed delay after IN rises and stays high until IN falls. A
* small source from VBP, switched at its source, charges R while IN is high and OUT low.
.subckt dll_ramp IN OUT Z R ARM ARMB VBP VDD VSS ws=0.42 ls=0.5
Xinb IN INB VDD VSS dll_inv
XEN S INB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XSRC R VBP S VDD sky130_fd_pr__pfet_01v8 w={ws} l={ls}
XRN R INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRQ R OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdet R OUT Z ARMB ARM VBP VDD VSS dll_det
.ends

* Controlled delay. While E is low, X ramps from VSS and the pfet pair compares it with the
* control VC; TRIP rises once X passes VC. While PH is low the boost source charges X some
* eight times faster, so a delay that has not ended by the next CLK edge ends within a
* microsecond of it. E high holds X and OUT low. The ramp source and the tail stay on, so
* that no gate on VBP is switched at its source.
.subckt dll_cdl VC PH E EB TRIP VBP VDD VSS
XRX X E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSRX X VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB1 B1 E VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XB2 B2 PH B1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XBS X VBP B2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* pair and its tail, and the nfet mirror that pulls OUT low while X is below VC
XTS T VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XMX D X T VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XMC OUT VC T VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XND D D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XNO OUT D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XRO OUT E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xeb E EBD VDD VSS dll_inv
Xdet OUT TRIP Z E EBD VBP VDD VSS dll_det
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
* above INN and OUTN rises otherwise; with CKB high both are held low.
.subckt dll_sap INP INN CKB OUTP OUTN VDD VSS
XT T CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XIP X1 INP T VDD sky130_fd_pr__pfet_01v8 w=2 l=2
XIN X2 INN T VDD sky130_fd_pr__pfet_01v8 w=2 l=2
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

* One loop. PH is the CLK phase whose rising edge starts the pulse's delay (CLK for the
* MP1 pulse, its complement for MN1), PHB its complement. S1 tracks OSC_IN until E0, the
* end of the controlled delay. The delay d, the pulse P of width T_ON, a second delay d
* matched to the first, and S2 follow, so the window is centred on the pulse. The comparator
* (outside the loop) then decides S1 against S2 at EV, the pump moves VC up while UPB is
* low or down while DN is high for the length of the pump ramp, and DONE closes the window.
* Each stage starts on the
* held output of the one before and every stage is cleared together when the window
* closes, so no stage depends on a pulse a few gates long.
.subckt dll_loop OSC_IN S1 S2 EV EVB UPB DN VC PH PHB P PB DONE PD VBP VBN VDD VSS
* start of each period: E stops the ramp at TRIP, and is cleared at the next rising PH
* edge once PH has been low since (L). L is set from PHB through one more inverter, so it
* cannot meet the falling PH before PHB has risen and clear E at the wrong edge.
Xe1 CLR EB E VDD VSS dll_nor2
Xe2 TRIP E EB VDD VSS dll_nor2
Xphbb PHB PHBB VDD VSS dll_inv
Xls PHBB EB LS VDD VSS dll_nor2
Xl1 EB LB L VDD VSS dll_nor2
Xl2 LS L LB VDD VSS dll_nor2
Xclr PHB LB CLR VDD VSS dll_nor2
Xcdl VC PH E EB TRIP VBP VDD VSS dll_cdl

* window from E to DONE; D keeps it closed for the rest of the period, and is cleared two
* gates after EB rises, so that W cannot glitch when the next period starts
Xebd1 EB EBN VDD VSS dll_inv
Xebd2 EBN EBD VDD VSS dll_inv
Xd1 EBD DB D VDD VSS dll_nor2
Xd2 DONE D DB VDD VSS dll_nor2
Xw D EB PD W VDD VSS dll_nor3
Xwb W WB VDD VSS dll_inv

* The two delays d run on one source, which is always on and steered to RA for the first,
* to RB for the second and to VSS between them, so both see the same current. Both
* detectors are armed by W for the whole window, so that neither is armed in the same
* nanosecond as the edge that starts its ramp.
XSD NS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3
XGA NS RUNA RA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGB NS RUNB RB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGD NS IDLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xruna WB QA RUNA VDD VSS dll_nor2
Xrunb QTB QB RUNB VDD VSS dll_nor2
Xidle RUNA RUNB IDLE VDD VSS dll_nor2
Xrab RUNA RUNAB VDD VSS dll_inv
Xrbb RUNB RUNBB VDD VSS dll_inv
XRA RA RUNAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRB RB RUNBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdeta RA QA ZA WB W VBP VDD VSS dll_det
Xdetb RB QB ZB WB W VBP VDD VSS dll_det
XCA RA VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCB RB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* the pulse P from the first d until T_ON
Xqab QA QAB VDD VSS dll_inv
Xqa QAB QA2 VDD VSS dll_inv
Xton QA2 QT ZT RT W WB VBP VDD VSS dll_ramp ls=1
Xqtb QT QTB VDD VSS dll_inv
Xp QAB QT P VDD VSS dll_nor2
Xpb P PB VDD VSS dll_inv
Xqbb QB QBB VDD VSS dll_inv
Xstb QBB STB VDD VSS dll_inv
* the comparator is clocked two gates after S2 has opened, so that its kickback lands on
* both samples alike; clocked with S2's own edge it read S2 some 80 mV above S1's kick
Xevb STB EVB VDD VSS dll_inv
Xev EVB EV VDD VSS dll_inv

* S1 until E0, S2 until the end of the second d
Xs1 OSC_IN S1 WB W VDD VSS dll_tg
Xs2 OSC_IN S2 QBB STB VDD VSS dll_tg

* pump for the length of the pump ramp, about 1.7 us; the switches sit at the rails and
* the sources are short, so neither VC nor the bias lines take more than a femtocoulomb
Xpmp STB DONE ZP RP W WB VBP VDD VSS dll_ramp ls=2.5
XCP RP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XPW PW DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPU PU UPB PW VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPS VC VBP PU VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4
XNS VC VBN NU VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4
XND NU DN NW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNW NW ZP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* Control capacitor, 400 fF. PD high charges CA to VDD and CB to VSS; joined when PD
* falls, they leave VC at VDD/4, the middle of the range.
.subckt dll_ctl VC PD PDB VDD VSS
XCA A VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCB VC VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCHA A PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XCLB VC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xjoin A VC PDB PD VDD VSS dll_tg
.ends

.subckt dll OSC_IN CLK TOP BOT TRA TRB VTOP VBOT PD VBP VBN VDD VSS
* bias lines held to their rails against the kicks of the ramps' snaps
XDP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xclkb CLK CLKB VDD VSS dll_inv
Xpdb PD PDB VDD VSS dll_inv

* MP1 pulse from the rising CLK edge; its samples sit near the OSC_IN bottom, so a pfet
* latch decides, and S1 above S2 lengthens the delay
Xtop OSC_IN S1T S2T EVT EVBT UPBT DNT VTOP CLK CLKB PTOP PTOPB DONET PD VBP VBN VDD VSS dll_loop
Xsat S1T S2T EVBT OUTPT OUTNT VDD VSS dll_sap
Xupt OUTPT UPBT VDD VSS dll_inv
Xdnt1 OUTNT DNTB VDD VSS dll_inv
Xdnt2 DNTB DNT VDD VSS dll_inv
Xctlt VTOP PD PDB VDD VSS dll_ctl
Xot PTOPB TOP VDD VSS dll_inv

* MN1 pulse from the falling CLK edge; its samples sit near the OSC_IN top, so an nfet latch
* decides, and S2 above S1 lengthens the delay
Xbot OSC_IN S1B S2B EVB EVBB UPBB DNB VBOT CLKB CLK PBOT PBOTB DONEB PD VBP VBN VDD VSS dll_loop
Xsab S2B S1B EVB OUTPB UPBB VDD VSS dll_sa
Xdnb OUTPB DNB VDD VSS dll_inv
Xctlb VBOT PD PDB VDD VSS dll_ctl
Xob PBOTB BOT VDD VSS dll_inv

* reference samples: CSA tracks from the MN1 window's end to the MP1 pulse, CSB from the
* MP1 window's end to the MN1 pulse
Xta1 PTOP TRAB TRA VDD VSS dll_nor2
Xta2 DONEB TRA TRAB VDD VSS dll_nor2
Xtb1 PBOT TRBB TRB VDD VSS dll_nor2
Xtb2 DONET TRB TRBB VDD VSS dll_nor2
.ends
