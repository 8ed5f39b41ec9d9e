ideal-switch pulsed driver, R_SW {{ rsw }} ohm, start {{ vpp }} V p-p
{{ resonator }}
.param rsw={{ rsw }} ton={{ ton }} vsup={{ vsup }} vmid={{ vmid }} vpp={{ vpp }}
.param edge=1n

Xres osc_in osc_drv resonator vpp={vpp}

* supplies centred on mid-supply
Vddl vddl 0 {vmid+vsup/2}
Vssl vssl 0 {vmid-vsup/2}

* switches on for ton between half-swing crossings, centred on the OSC_DRV peaks
Vtop top 0 pulse(0 1 {res_tper-ton/2-edge/2} {edge} {edge} {ton-edge} {res_tper})
Vbottom bottom 0 pulse(0 1 {res_tper/2-ton/2-edge/2} {edge} {edge} {ton-edge} {res_tper})
Sp vddl osc_drv top 0 switch
Sn vssl osc_drv bottom 0 switch
.model switch sw vt=0.5 vh=0 ron={rsw} roff=1e15

.ic v(osc_drv)={vmid+vpp/2} v(osc_in)={vmid-res_in_gain*vpp/2}
.csparam tper={res_tper}
.csparam ton={ton}
.csparam vmid={vmid}
.options reltol=1e-7 abstol=1e-16 vntol=1e-10 method=trap

.control
set num_threads=1
let stop = ({{ cycles }} + 0.1)*tper
tran 10n $&stop 0 20n
let drive = v(osc_drv) - vmid
* supply power referred to mid-supply, which is the whole power once the net charge per cycle is
* zero, and leaves out the charging of the OSC_DRV mean level while the start settles
let power = (v(vddl) - vmid)*(-i(vddl)) + (v(vssl) - vmid)*(-i(vssl))

* sample OSC_DRV just outside each pulse and integrate the supply power across it
let pulse = 1
while pulse <= {{ 2 * cycles }}
  let before = pulse*tper/2 - ton/2 - 5n
  let after = pulse*tper/2 + ton/2 + 5n
  meas tran pre_$&pulse find drive at=$&before
  meas tran post_$&pulse find drive at=$&after
  meas tran energy_$&pulse integ power from=$&before to=$&after
  let pulse = pulse + 1
end
.endc
.end
