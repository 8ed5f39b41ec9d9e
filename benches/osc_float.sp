zc_comp on the resonator with OSC_IN floating, the drift of OSC_IN's mean
* The resonator starts at the 0.786 V peak-to-peak swing with OSC_IN at a bottom peak and
* runs without drive. TRA and TRB are timed from the nominal period as in benches/chain.sp:
* TRA falls at each OSC_IN bottom and rises 3.2 us after the top, and TRB does the same half a
* period later. Only zc_comp and its bias hold OSC_IN's DC level, so the drift of its mean
* is the net charge that the cell puts on it. OSC_IN's mean and LP start shift above
* mid-supply (0 unless set). The swing starts centred some 25 mV below that and settles in 60
* to 100 periods, so the drift is fitted over the last fit periods only.
* A chip has no gmin across its junctions, and the default of 1e-12 S would hold OSC_IN. The
* drift is picoamperes against currents of tens of nanoamperes, so the charge tolerance is
* 1e-18 C. reltol stays at its default: at 1e-4 or 1e-5 the start (Vstart's 10 ps step)
* stopped on a time step too small.
.option gmin=1e-15 abstol=1e-15 chgtol=1e-18
.include benches/lib/resonator.sp
.param vmid={vdd/2}
.param window=3.2u periods=300 fit=200 shift=0
Vbias vdd_bias 0 {vdd}
Vcomp vdd_comp 0 {vdd}
Vpd pd 0 0
Xbias vbp vbn pd vdd_bias 0 bias
Xcomp osc_in clk tra trb pd vbp vbn vdd_comp 0 zc_comp
Cclk clk 0 10f
Xres osc_in osc_drv resonator vpp={res_vstart}
Vtra tra 0 pulse(0 {vdd} {res_tper/2+window} 1n 1n {res_tper/2-window} {res_tper})
Vtrb trb 0 pulse({vdd} 0 {res_tper/2} 1n 1n {res_tper/2+window} {res_tper})
.ic v(osc_drv)={vmid+res_vstart/2} v(osc_in)={vmid+shift-res_in_gain*res_vstart/2}
+ v(xcomp.lp)={vmid+shift}
.csparam per={res_tper}
.csparam half={vdd/2}
.csparam periods={periods}
.csparam fit={fit}
.csparam t_stop={periods*res_tper}

.control
tran 10n $&t_stop 0 50n

* mean of OSC_IN in each period, and its least-squares slope
let means = vector(periods)
let k = 0
while k < periods
  let t_a = k*per
  let t_b = (k + 1)*per
  meas tran mean_k avg v(osc_in) from=$&t_a to=$&t_b
  let means[k] = mean_k
  let k = k + 1
end
let index = vector(fit)
let tail = vector(fit)
let j = 0
while j < fit
  let tail[j] = means[periods - fit + j]
  let j = j + 1
end
let index_mean = mean(index)
let tail_mean = mean(tail)
let slope = mean((index - index_mean)*(tail - tail_mean))/mean((index - index_mean)^2)
let drift_v_per_s = slope/per
let osc_mean_first_v = means[0]
let osc_mean_last_v = means[periods - 1]

* swing, VM, LP and CLK in the last period
let t_last = (periods - 1)*per
let t_end = periods*per
meas tran drv_max_first max v(osc_drv) from=0 to=$&per
meas tran drv_min_first min v(osc_drv) from=0 to=$&per
meas tran drv_max_last max v(osc_drv) from=$&t_last to=$&t_end
meas tran drv_min_last min v(osc_drv) from=$&t_last to=$&t_end
let drv_pp_first_v = drv_max_first - drv_min_first
let drv_pp_last_v = drv_max_last - drv_min_last
meas tran vm_last_v avg v(xcomp.vm) from=$&t_last to=$&t_end
meas tran lp_last_v avg v(xcomp.lp) from=$&t_last to=$&t_end
meas tran prm_max_v max v(xcomp.prm) from=$&t_last to=$&t_end
meas tran prm_min_v min v(xcomp.prm) from=$&t_last to=$&t_end
meas tran clk_rise_last when v(clk)=half rise=1 from=$&t_last
let clk_last_us = 1e6*(clk_rise_last - t_last)
echo "osc_mean_first_v = $&osc_mean_first_v"
echo "osc_mean_last_v = $&osc_mean_last_v"
echo "drift_v_per_s = $&drift_v_per_s"
echo "drv_pp_first_v = $&drv_pp_first_v"
echo "drv_pp_last_v = $&drv_pp_last_v"
let mean_to_vm_mv = 1000*(osc_mean_last_v - vm_last_v)
echo "vm_last_v = $&vm_last_v"
echo "mean_to_vm_mv = $&mean_to_vm_mv"
echo "lp_last_v = $&lp_last_v"
echo "prm_max_v = $&prm_max_v"
echo "prm_min_v = $&prm_min_v"
echo "clk_last_us = $&clk_last_us"
.endc
.end
