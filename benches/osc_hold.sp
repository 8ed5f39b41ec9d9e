zc_comp holding OSC_IN: the mean current that the cell puts into OSC_IN under the swing
* OSC_IN is held at vmean plus a sine of amp, so this is the current that moves OSC_IN's mean
* when nothing else holds it: positive into OSC_IN. A bias that holds OSC_IN gives a current
* that falls through zero near mid-supply, positive below it and negative above it.
* TRA and TRB stand in for the pulse timing loop as in the chain bench, and LP starts at
* vmean. The current is averaged over periods 3 to 10. lp_pa is the part of it that came
* out of C_LP (6.1 pF, from LP's fall) as LP settles, so bias_pa = in_pa - lp_pa is the rest,
* the bias and every leak on OSC_IN.
* A chip has no gmin across its junctions, and the default of 1e-12 S would hold OSC_IN.
* The mean is picoamperes of currents whose peaks are tens of nanoamperes, so the charge
* tolerance is 1e-18 C. On the cell of commit c9b58c5 at tt_27 and 0.6 V a period's mean read
* -1.35 to -1.61 nA with the default charge tolerance and reltol 1e-5, and -2.1 to +3.2 pA
* with both as set here.
.option gmin=1e-15 abstol=1e-15 reltol=1e-5 chgtol=1e-18
.param amp=0.393 vmean={vdd/2}
.param maxstep=50n
.param per={1/32.95k}
.param window=3.2u
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Vpd pd 0 0
Xbias vbp vbn pd vddb 0 bias
Vosc osc_in 0 sin({vmean} {amp} 32.95k)
Vtra tra 0 pulse(0 {vdd} {per/4+window} 1n 1n {per/2-window} {per})
Vtrb trb 0 pulse({vdd} 0 {per/4} 1n 1n {per/2+window} {per})
Xdut osc_in clk tra trb pd vbp vbn vddc 0 zc_comp
Cclk clk 0 10f
.ic v(xdut.lp)={vmean}
.csparam step_max={maxstep}
.csparam per={per}
.csparam vmean_v={vmean}
.csparam amp_v={amp}

.control
let t_stop = 10*per
tran 10n $&t_stop 0 $&step_max
let t_a = 2*per
let t_b = 10*per
meas tran q_in integ i(vosc) from=$&t_a to=$&t_b
meas tran lp_a find v(xdut.lp) at=$&t_a
meas tran lp_b find v(xdut.lp) at=$&t_b
meas tran vm_v avg v(xdut.vm) from=$&t_a to=$&t_b
let span = t_b - t_a
let in_pa = 1e12*q_in/span
let lp_pa = 1e12*6.1e-12*(lp_a - lp_b)/span
let bias_pa = in_pa - lp_pa
echo "vmean_v = $&vmean_v"
echo "amp_v = $&amp_v"
echo "in_pa = $&in_pa"
echo "lp_pa = $&lp_pa"
echo "bias_pa = $&bias_pa"
echo "vm_v = $&vm_v"
.endc
.end
