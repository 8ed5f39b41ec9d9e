* zc_lp: switched-capacitor low-pass copy of OSC_IN, the comparator's reference
* Two sampling capacitors take turns. CSA tracks OSC_IN while PH2 is high and shares its
* charge with C_LP while PH1 is high; CSB does the same with the phases swapped. C_LP thus
* takes one sample at each falling edge of PH2 and of PH1, and its time constant is
* (C_LP/C_S) T/2 for samples at fixed phases of OSC_IN. PH1 and PH2 must not overlap;
* PH1N and PH2N are their complements. The steady value is the mean of the samples, so
* samples at the two peaks (or at equal distances from them) give the mean of OSC_IN.

* transmission gate, on while ON is high and OFF low; the nfet at l=0.22 balances the
* pfet's channel charge (pfet L stays 0.5 for leakage), which leaves peak samples within
* 0.6 mV of the mean over the six corners (benches/lp_peak.sp)
.subckt zc_lp_tg A B ON OFF VDD VSS
XN A ON B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.22
XP A OFF B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
.ends

.subckt zc_lp OSC_IN LP PH1 PH1N PH2 PH2N VDD VSS
* C_LP of 6.1 pF, six plates of 22.4 um square, and two sampling capacitors of 60 fF
XCLP0 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCLP1 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCLP2 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCLP3 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCLP4 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCLP5 LP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCSA CSA VSS sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XCSB CSB VSS sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XtrA OSC_IN CSA PH2 PH2N VDD VSS zc_lp_tg
XshA CSA LP PH1 PH1N VDD VSS zc_lp_tg
XtrB OSC_IN CSB PH1 PH1N VDD VSS zc_lp_tg
XshB CSB LP PH2 PH2N VDD VSS zc_lp_tg
.ends
