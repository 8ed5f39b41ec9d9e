comparator core delay on the 0.39 V peak sine against INN at mid-supply
* the comparator on the drawn zc_pair and zc_load (make drawn-netlist)
.include $ROOT/build/drawn/zc_comp_drawn.spice
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Vpd pd 0 0
Xbias vbp vbn pd vddb 0 bias
Vosc inp 0 sin({vdd/2} 0.39 32.95k)
Vinn inn 0 {vdd/2}
Xdut inp inn clk pd vbp vbn vddc 0 zc_core_drawn
Cclk clk 0 10f
.csparam half={vdd/2}
.csparam period={1/32.95k}
.control
tran 10n 182u 0 2n
let t_up = 4*period
let t_down = 4.5*period
meas tran clk_up when v(clk)=half rise=1 from=$&t_up
meas tran clk_down when v(clk)=half fall=1 from=$&t_down
let delay_up_us = 1e6*(clk_up - t_up)
let delay_down_us = 1e6*(clk_down - t_down)
let t_end = 5*period
meas tran q_comp integ i(vddc) from=$&t_up to=$&t_end
let comp_na = -1e9*q_comp/period
* swing of the first-stage output over the cycle
meas tran o1_hi max v(xdut.o1) from=$&t_up to=$&t_end
meas tran o1_lo min v(xdut.o1) from=$&t_up to=$&t_end
echo "delay_up_us = $&delay_up_us"
echo "delay_down_us = $&delay_down_us"
echo "comp_na = $&comp_na"
.endc
.end
