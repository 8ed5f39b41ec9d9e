quarter-period timer with CLK at two and ten times its rate, and with CLK stopped high
* Three runs of the timer on ideal clocks. At the nominal rate and at twice and ten times
* it, SHORT's time high over the last four nominal periods is printed in percent. In the
* last run CLK stops high from 4T to 7.25T and then resumes in step; the highest voltage of
* the bottom stage's B during the stop, and the time from each of the next CLK falling edges
* to the bottom trip, are printed (-1 where no trip came before the next edge).
.param per={1/32.95k}
.param rate=1 stop=0
Vddb vddb 0 {vdd}
Vddt vddt 0 {vdd}
Xbias vbp vbn 0 vddb 0 bias
Vsq sq 0 pulse(0 {vdd} 0 20n 20n {per/(2*rate)-20n} {per/rate})
Vstop hold 0 pwl(0 0 {4*per} 0 {4*per+20n} {stop*vdd} {7.25*per} {stop*vdd} {7.25*per+20n} 0)
Bclk clk 0 v={max(v(sq), v(hold))}
Xtim clk toptrip bottrip short vbp vbn vddt 0 qtimer
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam period={1/32.95k}

.control
* SHORT at the nominal rate, at twice it and at ten times it
let run = 0
while run < 3
  if run = 0
    alterparam rate = 1
  end
  if run = 1
    alterparam rate = 2
  end
  if run = 2
    alterparam rate = 10
  end
  reset
  tran 10n 243u 0 50n
  let t_from = 4*period
  let t_to = 8*period
  meas tran short_high integ v(short) from=$&t_from to=$&t_to
  let pct = 100*short_high/(supply*(t_to - t_from))
  * shell variables, because the vectors belong to this run's plot
  if run = 0
    set short_1x = "$&pct"
  end
  if run = 1
    set short_2x = "$&pct"
  end
  if run = 2
    set short_10x = "$&pct"
  end
  let run = run + 1
end
echo "short_1x_pct = $short_1x"
echo "short_2x_pct = $short_2x"
echo "short_10x_pct = $short_10x"

* CLK stopped high from 4T to 7.25T
alterparam rate = 1
alterparam stop = 1
reset
tran 10n 304u 0 50n
let t_stop = 4*period
let t_resume = 7.25*period
meas tran b_stop_peak max v(xtim.xf.b) from=$&t_stop to=$&t_resume
let b_stop_max_v = b_stop_peak
echo "b_stop_max_v = $&b_stop_max_v"
let edge = 0
while edge < 3
  let t_edge = (7.5 + edge)*period
  let t_next = t_edge + period/2
  let trip = -1
  * look for the trip only where BOTTRIP reaches half swing, so that no measure fails
  meas tran peak max v(bottrip) from=$&t_edge to=$&t_next
  if peak > half
    meas tran found when v(bottrip)=half rise=1 from=$&t_edge to=$&t_next
    let trip = 1e6*(found - t_edge)
  end
  echo "bot_after_stop_$&edge = $&trip"
  let edge = edge + 1
end
.endc
.end
