dll open: the loops on an ideal CLK and the 0.39 V peak sine, the MP1 control held at vc
* The sine has its bottom at 3T/4 and CLK rises tcomp after each rising crossing, standing
* for the comparator. The controls are sources, so both loops are opened: the pumps' charge
* goes into the sources. The figures are those of the MP1 pulse's loop. The figures are read in the fourth period, after the bias lines have
* taken up the loop's switching. centre_us is the pulse centre less the OSC_IN bottom;
* s1_minus_s2_mv is the loop's decision variable (positive lengthens the delay).
.param vc=0.7 tcomp=10u per=30.35u maxstep=5n
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
Vpd pd 0 0
Xbias vbp vbn pd vddb 0 bias
Vosc osc_in 0 sin({vdd/2} 0.39 {1/per})
Vclk clk 0 pulse(0 {vdd} {tcomp} 2n 2n {per/2-2n} {per})
Vvt vtop 0 {vc}
Vvb vbot 0 {vc}
Xdll osc_in clk top bot tra trb vtop vbot pd vbp vbn vddl 0 dll
Ctop top 0 10f
Cbot bot 0 10f
* a 20 ns step ended the second d at 0.9 V in the same step as T_ON (doc/dll_attempts.rst)
.options method=gear chgtol=1e-16 trtol=1
.csparam per={per}
.csparam maxstep={maxstep}
.csparam tcomp={tcomp}
.csparam half={vdd/2}

.control
set num_threads=1
tran 5n 135u 0 $&maxstep
let t0 = 3*per + tcomp
let t1 = 4*per + tcomp
meas tran w_on when v(xdll.xtop.w)=half rise=1 from=$&t0
meas tran p_on when v(top)=half rise=1 from=$&t0
meas tran p_off when v(top)=half fall=1 from=$&t0
meas tran s_on when v(xdll.xtop.stb)=half rise=1 from=$&t0
meas tran w_off when v(xdll.xtop.w)=half fall=1 from=$&s_on
let t_decide = s_on + 0.2u
meas tran vs1 find v(xdll.s1t) at=$&s_on
meas tran vs2 find v(xdll.s2t) at=$&s_on
meas tran vin1 find v(osc_in) at=$&w_on
meas tran vin2 find v(osc_in) at=$&s_on
meas tran up find v(xdll.upbt) at=$&t_decide
meas tran q integ i(vddl) from=$&t0 to=$&t1
let delay_us = 1e6*(w_on - t0)
let d1_us = 1e6*(p_on - w_on)
let ton_ns = 1e9*(p_off - p_on)
let d2_us = 1e6*(s_on - p_off)
let d_diff_ns = 1e9*(s_on - p_off - p_on + w_on)
let pump_us = 1e6*(w_off - s_on)
let centre_us = 1e6*((p_on + p_off)/2 - 3.75*per)
let s1_minus_s2_mv = 1000*(vs1 - vs2)
let decision = 1
if up > half
  let decision = -1
end
let loops_fc = -1e15*q
echo "delay_us = $&delay_us"
echo "d1_us = $&d1_us"
echo "ton_ns = $&ton_ns"
echo "d2_us = $&d2_us"
echo "d_diff_ns = $&d_diff_ns"
echo "pump_us = $&pump_us"
echo "centre_us = $&centre_us"
echo "s1_minus_s2_mv = $&s1_minus_s2_mv"
let sample1_err_mv = 1000*(vs1 - vin1)
let sample2_err_mv = 1000*(vs2 - vin2)
echo "sample1_err_mv = $&sample1_err_mv"
echo "sample2_err_mv = $&sample2_err_mv"
echo "decision = $&decision"
echo "loops_fc = $&loops_fc"
.endc
.end
