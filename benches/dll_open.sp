dll open: both loops on an ideal CLK and the 0.39 V peak sine, both controls held at vc
* The sine has its bottom at 3T/4 and CLK rises tcomp after each rising crossing, standing
* for the comparator. The controls are sources, so both loops are opened: the pumps' charge
* goes into the sources. The figures are read in the period after `warm` periods (three by
* default), after the bias lines have taken up the loop's switching. The MP1 loop's delay runs from the rising CLK edge and
* the MN1 loop's from the MP1 loop's E0. centre_top_us is the MP1 pulse centre less the
* OSC_IN bottom and centre_bot_us the MN1 pulse centre less the next OSC_IN top. Each
* decision variable is positive when it lengthens the delay (S1 - S2 for MP1, S2 - S1 for
* MN1), and each decision reads +1 when the latch lengthens, -1 when it shortens and 0 when
* it has not resolved. It is read 2 ns before the latch's clock falls at the pump's end, the
* last instant of the decision that the pump acted on: both latches return their outputs to
* rest when the clock falls, and reads 0.2 us and 30 ns after the clock's rise came after
* that at some corners and gave 0.
.param vc=0.5 tcomp=10u per=30.35u maxstep=5n warm=3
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
* The step is held to maxstep, and chgtol is set far below the default, which is larger
* than the charge on the loop's ramps and would let the step control ignore them. rshunt
* ties every node to ground through 100 TOhm (18 fA at VDD): without
* it the solver left the nodes between series devices at up to -3.4 V in a step where
* another block switched, and full-rail latches of the loop changed state with no input.
* At 1 TOhm the shunts on the bias reference's resistor string moved VBP by 30 mV.
* The step limit is 5 ns: with the shunts in place, a latch of one loop was still set in a
* step in which the other loop's window closed, at ff_27 with 20 ns and at tt_85 with 50 ns.
.options method=gear chgtol=1e-16 rshunt=1e14
.csparam per={per}
.csparam maxstep={maxstep}
.csparam tcomp={tcomp}
.csparam half={vdd/2}
.csparam warm={warm}

.control
set num_threads=1
let tstop = (warm + 2)*per
tran 5n $&tstop 0 $&maxstep
let t0 = warm*per + tcomp
let t1 = (warm + 1)*per + tcomp
meas tran e0_top when v(xdll.tript)=half rise=1 from=$&t0
meas tran p_on when v(top)=half rise=1 from=$&t0
meas tran p_off when v(top)=half fall=1 from=$&p_on
meas tran ck_top when v(xdll.ckt)=half rise=1 from=$&p_off
meas tran e0_bot when v(xdll.tripn)=half rise=1 from=$&e0_top
meas tran n_on when v(bot)=half rise=1 from=$&e0_bot
meas tran n_off when v(bot)=half fall=1 from=$&n_on
meas tran ck_bot when v(xdll.ckn)=half rise=1 from=$&n_off
meas tran s1_top find v(xdll.s1t) at=$&ck_top
meas tran s2_top find v(xdll.s2t) at=$&ck_top
meas tran s1_bot find v(xdll.s1n) at=$&ck_bot
meas tran s2_bot find v(xdll.s2n) at=$&ck_bot
meas tran ckf_top when v(xdll.ckt)=half fall=1 from=$&ck_top
meas tran ckf_bot when v(xdll.ckn)=half fall=1 from=$&ck_bot
let read_top = ckf_top - 2n
let read_bot = ckf_bot - 2n
meas tran len_top find v(xdll.lent) at=$&read_top
meas tran sho_top find v(xdll.shot) at=$&read_top
meas tran len_bot find v(xdll.lenn) at=$&read_bot
meas tran sho_bot find v(xdll.shon) at=$&read_bot
meas tran q integ i(vddl) from=$&t0 to=$&t1
let delay_top_us = 1e6*(e0_top - t0)
let delay_bot_us = 1e6*(e0_bot - e0_top)
let d1_us = 1e6*(p_on - e0_top)
let ton_ns = 1e9*(p_off - p_on)
let d2_us = 1e6*(ck_top - p_off)
let d_diff_ns = 1e9*(ck_top - p_off - p_on + e0_top)
let centre_top_us = 1e6*((p_on + p_off)/2 - (warm + 0.75)*per)
let centre_bot_us = 1e6*((n_on + n_off)/2 - (warm + 1.25)*per)
let decision_var_top_mv = 1000*(s1_top - s2_top)
let decision_var_bot_mv = 1000*(s2_bot - s1_bot)
let decision_top = 0
if len_top > half
  let decision_top = 1
end
if sho_top > half
  let decision_top = -1
end
let decision_bot = 0
if len_bot > half
  let decision_bot = 1
end
if sho_bot > half
  let decision_bot = -1
end
let loops_fc = -1e15*q
echo "delay_top_us = $&delay_top_us"
echo "delay_bot_us = $&delay_bot_us"
echo "d1_us = $&d1_us"
echo "ton_ns = $&ton_ns"
echo "d2_us = $&d2_us"
echo "d_diff_ns = $&d_diff_ns"
echo "centre_top_us = $&centre_top_us"
echo "centre_bot_us = $&centre_bot_us"
echo "decision_var_top_mv = $&decision_var_top_mv"
echo "decision_var_bot_mv = $&decision_var_bot_mv"
echo "decision_top = $&decision_top"
echo "decision_bot = $&decision_bot"
echo "loops_fc = $&loops_fc"
.endc
.end
