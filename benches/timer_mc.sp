quarter-period timer and one-shots on an ideal CLK at 32.95 kHz
* CLK rises at nT and falls at (n+1/2)T with 100 ns edges. The stage that times from the
* rising edge drives the top one-shot, the other the bottom one. Each stage's ratio k is
* measured as the charge time of B (its phase, between half swings) over the ramp time of Z
* (from the start of its phase until P, freed, returns to VDD), in cycle 4. The trip and
* pulse-centre delays are taken from the CLK edges of the same cycle.
.param per={1/32.95k}
Vddb vddb 0 {vdd}
Vddt vddt 0 {vdd}
Vddo vddo 0 {vdd}
Xbias vbp vbn 0 vddb 0 bias
Vclk clk 0 pulse(0 {vdd} 0 100n 100n {per/2-100n} {per})
Xtim clk toptrip bottrip short vbp vbn vddt 0 qtimer
Xtop toptrip top vbp vbn vddo 0 oneshot
Xbot bottrip bot vbp vbn vddo 0 oneshot
Ctop top 0 10f
Cbot bot 0 10f
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam period={1/32.95k}

.control
tran 10n 167u 0 50n
let t_rise = 4*period
let t_fall = 4.5*period
let t_next = 5*period

* top stage: B charges while CLK is low, Z ramps after the rising edge
let from_b = t_rise - period/2
meas tran b_top_start when v(xtim.phl)=half rise=1 from=$&from_b
meas tran b_top_end when v(xtim.phl)=half fall=1 from=$&from_b
meas tran z_top_start when v(xtim.phh)=half rise=1 from=$&t_rise
meas tran free_top when v(xtim.xr.hold)=half fall=1 from=$&z_top_start
meas tran z_top_end when v(xtim.xr.p)=$&supply rise=1 from=$&free_top
let k_top = (b_top_end - b_top_start)/(z_top_end - z_top_start)

* bottom stage: B charges while CLK is high, Z ramps after the falling edge
meas tran b_bot_start when v(xtim.phh)=half rise=1 from=$&t_rise
meas tran b_bot_end when v(xtim.phh)=half fall=1 from=$&t_rise
meas tran z_bot_start when v(xtim.phl)=half rise=1 from=$&t_fall
meas tran free_bot when v(xtim.xf.hold)=half fall=1 from=$&z_bot_start
meas tran z_bot_end when v(xtim.xf.p)=$&supply rise=1 from=$&free_bot
let k_bot = (b_bot_end - b_bot_start)/(z_bot_end - z_bot_start)

* trips and pulse centres after their CLK edges
meas tran clk_rise when v(clk)=half rise=1 from=$&from_b
meas tran clk_fall when v(clk)=half fall=1 from=$&t_rise
meas tran trip_top when v(toptrip)=half rise=1 from=$&t_rise
meas tran trip_bot when v(bottrip)=half rise=1 from=$&t_fall
meas tran top_on when v(top)=half rise=1 from=$&t_rise
meas tran top_off when v(top)=half fall=1 from=$&t_rise
meas tran bot_on when v(bot)=half rise=1 from=$&t_fall
meas tran bot_off when v(bot)=half fall=1 from=$&t_fall
let timer_top_us = 1e6*(trip_top - clk_rise)
let timer_bot_us = 1e6*(trip_bot - clk_fall)
let centre_top_us = 1e6*((top_on + top_off)/2 - clk_rise)
let centre_bot_us = 1e6*((bot_on + bot_off)/2 - clk_fall)
let detect_top_us = 1e6*(trip_top - z_top_end)
let detect_bot_us = 1e6*(trip_bot - z_bot_end)

meas tran q_timer integ i(vddt) from=$&t_rise to=$&t_next
meas tran q_oneshot integ i(vddo) from=$&t_rise to=$&t_next
let timer_fc = -1e15*q_timer
let oneshot_fc = -1e15*q_oneshot
echo "k_top = $&k_top"
echo "k_bot = $&k_bot"
echo "timer_top_us = $&timer_top_us"
echo "timer_bot_us = $&timer_bot_us"
echo "detect_top_us = $&detect_top_us"
echo "detect_bot_us = $&detect_bot_us"
echo "centre_top_us = $&centre_top_us"
echo "centre_bot_us = $&centre_bot_us"
echo "timer_fc = $&timer_fc"
echo "oneshot_fc = $&oneshot_fc"
.endc
.end
