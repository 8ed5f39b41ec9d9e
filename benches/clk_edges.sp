comparator cell zc_comp on a sine at 32.95 kHz for 20 periods, its CLK edges in every period
* zc_comp_drawn is zc_comp on the drawn zc_pair and zc_load (make drawn-netlist).
* TRA and TRB stand in for the pulse timing loop as in the chain bench. The sine's mean is
* vmean, mid-supply unless set. LP starts at that mean, within about 1 mV of its steady
* value, so no shooting is needed for an edge count.
* hosprim chain edges reads wave.txt and prints the CLK rises and falls of every period after
* the first two, in which the cell leaves its operating point.
.param amp=0.393 vmean={vdd/2}
.param maxstep=10n
.param per={1/32.95k}
.param window=3.2u
* the drawn comparator cell
.include $ROOT/build/drawn/zc_comp_drawn.spice

Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Vpd pd 0 0
Xbias vbp vbn pd vddb 0 bias
Vosc osc_in 0 sin({vmean} {amp} 32.95k)
Vtra tra 0 pulse(0 {vdd} {per/4+window} 1n 1n {per/2-window} {per})
Vtrb trb 0 pulse({vdd} 0 {per/4} 1n 1n {per/2+window} {per})
Xdut osc_in clk tra trb pd vbp vbn vddc 0 zc_comp_drawn
Cclk clk 0 10f
.ic v(xdut.lp)={vmean}
.csparam amp_v={amp}
.csparam step_max={maxstep}

.control
tran 10n 607u 0 $&step_max
let record_periods = 20
echo "record_periods = $&record_periods"
echo "amp_v = $&amp_v"

* charge per cycle of the comparator cell over the last ten periods
let t_from = 10/32.95e3
let t_to = 20/32.95e3
meas tran q_comp integ i(vddc) from=$&t_from to=$&t_to
let comp_fc = -1e15*q_comp/10
echo "comp_fc = $&comp_fc"
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(osc_in) v(clk) v(xdut.xcore.o1) v(xdut.xcore.db) v(xdut.xcore.o2) v(xdut.xcore.nr) v(xdut.xcore.y)
.endc
.end
