DC bias of OSC_IN by zc_comp, operating points at gmin 1e-15 S
* A chip has no gmin across its junctions, so the default of 1e-12 S would hold OSC_IN by
* itself. abstol is lowered with it, because the currents into OSC_IN are femtoamperes.
* rshunt puts the same 1e-15 S from every node to ground: without it the operating point did
* not converge at some corners, and ngspice's fallback, a transient operating point, left VM
* between 0.67 and 0.85 V at tt_27 depending on the tolerances.
.option gmin=1e-15 abstol=1e-18 rshunt=1e15
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vtra tra 0 0
Vtrb trb 0 0
Xbias vbp vbn pd vdd 0 bias
Xdut osc_in clk tra trb pd vbp vbn vdd 0 zc_comp
* Rhold stands open at 1e30 Ohm for the resting level, and at 1 Ohm it holds OSC_IN at Vhold.
Rhold osc_in hold 1e30
Vhold hold 0 {vdd/2}
.csparam half={vdd/2}

.control
* Results go into vectors made before the first analysis, which outlive each destroy.
let rest = vector(4)
let levels = vector(7)
let currents = vector(7)

* rest with nothing on OSC_IN
op
let rest[0] = v(xdut.vm)
let rest[1] = v(xdut.prm)
let rest[2] = v(osc_in)
let rest[3] = v(vbn)
destroy all
let vm_v = rest[0]
let prm_v = rest[1]
let osc_rest_v = rest[2]
let vbn_v = rest[3]
let vm_err_mv = 1000*(vm_v - half)
let rest_err_mv = 1000*(osc_rest_v - half)

* current into OSC_IN held at each level
alter rhold = 1
let levels[0] = 0.6
let levels[1] = 0.7
let levels[2] = 1.2
let levels[3] = 1.3
let levels[4] = osc_rest_v - 0.01
let levels[5] = osc_rest_v + 0.01
let levels[6] = half
let k = 0
while k < 7
  let level = levels[k]
  alter vhold dc = $&level
  op
  let currents[k] = -i(vhold)
  destroy all
  let k = k + 1
end

* conductances, each side and at rest
let g_low_s = (currents[1] - currents[0])/(levels[1] - levels[0])
let g_high_s = (currents[3] - currents[2])/(levels[3] - levels[2])
let g_in_s = g_low_s
if g_high_s < g_low_s
  let g_in_s = g_high_s
end
let g_rest_s = (currents[5] - currents[4])/(levels[5] - levels[4])
let i_low_pa = 1e12*currents[0]
let i_high_pa = 1e12*currents[3]
let i_half_pa = 1e12*currents[6]
echo "vm_v = $&vm_v"
echo "vm_err_mv = $&vm_err_mv"
echo "prm_v = $&prm_v"
echo "osc_rest_v = $&osc_rest_v"
echo "rest_err_mv = $&rest_err_mv"
echo "vbn_v = $&vbn_v"
echo "g_low_s = $&g_low_s"
echo "g_high_s = $&g_high_s"
echo "g_in_s = $&g_in_s"
echo "g_rest_s = $&g_rest_s"
echo "i_low_pa = $&i_low_pa"
echo "i_high_pa = $&i_high_pa"
echo "i_half_pa = $&i_half_pa"
.endc
.end
