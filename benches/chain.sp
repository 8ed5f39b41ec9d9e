chain delay: zc_comp, qtimer and two oneshots driven by the 0.39 V peak sine at 32.95 kHz
* The low-pass node LP starts at its periodic steady value, found by shooting: each run
* starts LP at a value, simulates six cycles and takes the drift per cycle over cycles 2 to 6.
* A secant step on the drift, held to 30 mV, gives the next start. The search stops when the
* drift is under 10 uV per cycle or the step under 0.3 mV, after at most eight runs, and
* prints shoot_runs; a search that does not stop prints no figures. tau_ms follows from the
* last secant slope. A last run from the steady value measures the delays from the
* crossings at 4T and 4.5T to CLK's half swing, to each stage's trip and to each pulse
* centre, and the charge drawn from each supply from 4T to 5T. The top pulse belongs to the
* OSC_DRV top peak, a quarter period after a falling OSC_IN crossing (at (n+3/4)T here), and
* the bottom pulse to the peak after a rising crossing (at (n+1/4)T). Their centre errors are
* printed for the five cycles from 3T, in percent of T, and centre_err_pct is the largest.
.param lp0={vdd/2}
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Vpd pd 0 0
Xbias vbp vbn pd vddb 0 bias
Vosc osc_in 0 sin({vdd/2} 0.39 32.95k)
Vddt vddt 0 {vdd}
Vddo vddo 0 {vdd}
Xdut osc_in clk pd vbp vbn vddc 0 zc_comp
Xtim clk toptrip bottrip short vbp vbn vddt 0 qtimer
Xtop toptrip top vbp vbn vddo 0 oneshot
Xbot bottrip bot vbp vbn vddo 0 oneshot
Ctop top 0 10f
Cbot bot 0 10f
.ic v(xdut.lp)={lp0}
.csparam half={vdd/2}
.csparam period={1/32.95k}

.control
let nlast = 0
let xs = vector(8)
let fs = vector(8)
let n = 0
let done = 0
let x = half
while n < 8
  if done = 0
    let xs[n] = x
    alterparam lp0 = $&x
    reset
    tran 10n 182.1u 0 50n
    let t2 = period
    let t6 = 6*period
    meas tran lp_first find v(xdut.lp) at=$&t2
    meas tran lp_last find v(xdut.lp) at=$&t6
    let dr = (lp_last - lp_first)/5
    let fs[n] = dr
    let nlast = n
    echo "shoot $&n start $&x drift $&dr"
    destroy all
    let dr = fs[n]
    if abs(dr) < 10e-6
      if n > 0
        let done = 1
      end
    end
    if done = 0
      if n = 0
        let x = x + 0.02
      else
        let xa = xs[n-1]
        let dra = fs[n-1]
        if dr = dra
          * equal drifts give no secant, so the search ends without a steady value
          let n = 8
        else
          let step = -dr*(x - xa)/(dr - dra)
          if abs(step) < 0.3e-3
            let done = 1
          end
          if step > 0.03
            let step = 0.03
          end
          if step < -0.03
            let step = -0.03
          end
          let x = x + step
        end
      end
    end
    let n = n + 1
  end
  if done = 1
    let n = 8
  end
end
* the drift must fall as the start rises, or the node has no stable steady value
let slope = 0
if done = 1
  let slope = (fs[nlast] - fs[nlast - 1])/(xs[nlast] - xs[nlast - 1])
  if slope > -1e-9
    let done = 0
  end
end
if done = 1
  let shoot_runs = nlast + 1
  let settled = x
  let ref_err_mv = 1000*(settled - half)
  let tau_ms = -1000*period/slope
  alterparam lp0 = $&settled
  reset
  tran 10n 258u 0 50n
  let t_up = 4*period
  let t_down = 4.5*period
  let t_end = 5*period
  meas tran clk_up when v(clk)=half rise=1 from=$&t_up
  meas tran clk_down when v(clk)=half fall=1 from=$&t_down
  let delay_up_us = 1e6*(clk_up - t_up)
  let delay_down_us = 1e6*(clk_down - t_down)
  * timer: the top stage times from CLK's rising edge, the bottom one from its falling edge
  meas tran trip_top when v(toptrip)=half rise=1 from=$&clk_up
  meas tran trip_bot when v(bottrip)=half rise=1 from=$&clk_down
  let timer_top_us = 1e6*(trip_top - clk_up)
  let timer_bot_us = 1e6*(trip_bot - clk_down)
  meas tran top_on when v(top)=half rise=1 from=$&trip_top
  meas tran top_off when v(top)=half fall=1 from=$&trip_top
  meas tran bot_on when v(bot)=half rise=1 from=$&trip_bot
  meas tran bot_off when v(bot)=half fall=1 from=$&trip_bot
  let oneshot_top_us = 1e6*((top_on + top_off)/2 - trip_top)
  let oneshot_bot_us = 1e6*((bot_on + bot_off)/2 - trip_bot)
  let ton_top_ns = 1e9*(top_off - top_on)
  let ton_bot_ns = 1e9*(bot_off - bot_on)
  * charge per cycle from each supply
  meas tran q_comp integ i(vddc) from=$&t_up to=$&t_end
  meas tran q_ref integ i(vddb) from=$&t_up to=$&t_end
  meas tran q_timer integ i(vddt) from=$&t_up to=$&t_end
  meas tran q_oneshot integ i(vddo) from=$&t_up to=$&t_end
  let comp_fc = -1e15*q_comp
  let ref_fc = -1e15*q_ref
  let timer_fc = -1e15*q_timer
  let oneshot_fc = -1e15*q_oneshot
  let comp_na = comp_fc*1e-6/period
  let ref_na = ref_fc*1e-6/period
  let timer_na = timer_fc*1e-6/period
  let oneshot_na = oneshot_fc*1e-6/period
  echo "shoot_runs = $&shoot_runs"
  echo "delay_up_us = $&delay_up_us"
  echo "delay_down_us = $&delay_down_us"
  echo "ref_err_mv = $&ref_err_mv"
  echo "tau_ms = $&tau_ms"
  echo "timer_top_us = $&timer_top_us"
  echo "timer_bot_us = $&timer_bot_us"
  echo "oneshot_top_us = $&oneshot_top_us"
  echo "oneshot_bot_us = $&oneshot_bot_us"
  echo "ton_top_ns = $&ton_top_ns"
  echo "ton_bot_ns = $&ton_bot_ns"
  echo "comp_fc = $&comp_fc"
  echo "ref_fc = $&ref_fc"
  echo "timer_fc = $&timer_fc"
  echo "oneshot_fc = $&oneshot_fc"
  echo "comp_na = $&comp_na"
  echo "ref_na = $&ref_na"
  echo "timer_na = $&timer_na"
  echo "oneshot_na = $&oneshot_na"
  * centre errors over five cycles: each pulse is searched for from the peak before its own
  let worst = 0
  let cycle = 0
  while cycle < 5
    let base = (3 + cycle)*period
    let from_top = base + period/4
    let from_bot = base + 3*period/4
    meas tran c_top_on when v(top)=half rise=1 from=$&from_top
    meas tran c_top_off when v(top)=half fall=1 from=$&from_top
    meas tran c_bot_on when v(bot)=half rise=1 from=$&from_bot
    meas tran c_bot_off when v(bot)=half fall=1 from=$&from_bot
    let err_top = 100*((c_top_on + c_top_off)/2 - base - 3*period/4)/period
    let err_bot = 100*((c_bot_on + c_bot_off)/2 - base - 5*period/4)/period
    echo "cycle $&cycle top_err_pct $&err_top bot_err_pct $&err_bot"
    if abs(err_top) > abs(worst)
      let worst = err_top
    end
    if abs(err_bot) > abs(worst)
      let worst = err_bot
    end
    let cycle = cycle + 1
  end
  let centre_err_pct = abs(worst)
  let centre_signed_pct = worst
  echo "centre_signed_pct = $&centre_signed_pct"
  echo "centre_err_pct = $&centre_err_pct"
  set wr_singlescale
  set wr_vecnames
  wrdata chain_wave.txt v(osc_in) v(top) v(bot) v(clk)
else
  echo "shooting did not converge in eight runs to a stable steady value"
end
.endc
.end
