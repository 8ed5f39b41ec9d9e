Bias mirror current ratio at 10 nA
Vdd vdd 0 {vdd}
Xdut d0 d1 vdd vdd bias_mirror

* diode current, through a 0 V source that measures it
Vsense d0 ref 0
Iref ref 0 10n

* output held at half the supply
Vout d1 0 {vdd/2}

.control
op
let ratio = i(vout) / i(vsense)
let diode_v = v(vdd) - v(d0)
echo "ratio = $&ratio"
echo "diode_v = $&diode_v"
.endc
.end
