dll: the comparator cell and the pulse timing loop on the resonator with ideal 1 kOhm switches
* TOP closes a switch from OSC_DRV to VDDL and BOT one to VSSL, at VSUP. The resonator
* starts at the full-settling swing with OSC_DRV at a top peak.
*
* Lock search. Each short run of four cycles holds both controls through the hold
* switches, opens the drive switches and lets LP run from its start. It takes each pulse's
* error from the OSC_IN extreme, each loop's decision variable at its latch's clock
* (positive lengthens the delay), both averaged over cycles 2 and 3, and LP's drift per
* cycle from cycle 1 to cycle 4. Two runs at 0.5 and 0.9 V give the zero of each pulse's
* error, which is linear in its control far beyond the window's reach, and two runs 30 mV
* apart around it give the zero of each decision. LP's zero is the secant of the last two
* runs as well. A decision that does not fall as its control rises, or a drift that does not
* fall as LP rises, prints no lock. tau_ms follows from the last secant slope of LP.
*
* Record. The controls and LP start at their zeros with the hold switches open, and three
* warm-up cycles are followed by a record of 40. The post script reads the record's pulse
* centres against the OSC_DRV peaks from wave.txt.
.include benches/lib/resonator.sp
.param vmid={vdd/2}
.param lp0={vdd/2} vtop0=0.85 vbot0=0.85 hold=1 maxstep=5n
Vbias vdd_bias 0 {vdd}
Vcomp vdd_comp 0 {vdd}
Vloop vdd_loop 0 {vdd}
Vddl vddl 0 {vmid+vsup/2}
Vssl vssl 0 {vmid-vsup/2}
Vpd pd 0 0
Xbias vbp vbn pd vdd_bias 0 bias
Xcomp osc_in clk tra trb pd vbp vbn vdd_comp 0 zc_comp
Xdll osc_in clk top bot tra trb vtop vbot pd vbp vbn vdd_loop 0 dll
Ctop top 0 10f
Cbot bot 0 10f

* resonator and switches
Xres osc_in osc_drv resonator vpp={res_vstart}
Smp1 osc_drv mp1 top 0 swideal
Smn1 osc_drv mn1 bot 0 swideal
.model swideal sw vt={vdd/2} vh=0.1 ron=1k roff=1T

* drive switches in series, open during the lock search, so that a pulse far from its peak
* cannot upset the oscillation while the search runs
Vdrive drive 0 {1-hold}
Sdp mp1 vddl drive 0 swdrive
Sdn mn1 vssl drive 0 swdrive
.model swdrive sw vt=0.5 vh=0.1 ron=1 roff=1e16

* hold switches on the controls, closed during the lock search only
Vht hold_top 0 {vtop0}
Vhb hold_bot 0 {vbot0}
Vhold hold 0 {hold}
Sht vtop hold_top hold 0 swhold
Shb vbot hold_bot hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e16

.ic v(osc_drv)={vmid+res_vstart/2} v(osc_in)={vmid-res_in_gain*res_vstart/2} v(xcomp.lp)={lp0}
+ v(vtop)={vtop0} v(vbot)={vbot0}
* The step is held to maxstep. At 40 to 100 ns a step across a snap in one loop now and then
* left a latch of the other loop in its wrong state; at 20 ns it still threw a latch of the
* MN1 loop to its metastable point at ff_85, which 5 ns did not (doc/dll_attempts.rst).
.options method=gear chgtol=1e-16
.csparam per={res_tper}
.csparam half={vdd/2}
.csparam maxstep={maxstep}

.control
set num_threads=1
* starts, pulse errors (us), decisions (V) and LP drifts (V per cycle) of the four runs
let xt = vector(4)
let xb = vector(4)
let xl = vector(4)
let et = vector(4)
let eb = vector(4)
let ft = vector(4)
let fb = vector(4)
let fl = vector(4)
let xt[0] = 0.5
let xb[0] = 0.5
let xl[0] = half
let xt[1] = 0.9
let xb[1] = 0.9
let xl[1] = half + 0.01
let n = 0
let ok = 1
while n < 4
  if n = 2
    * coarse step: the zero of each pulse's error, which keeps its sense in its control
    * far beyond the window's reach
    let xt[2] = xt[1] - et[1]*(xt[1] - xt[0])/(et[1] - et[0])
    let xb[2] = xb[1] - eb[1]*(xb[1] - xb[0])/(eb[1] - eb[0])
    let xl[2] = xl[1] - fl[1]*(xl[1] - xl[0])/(fl[1] - fl[0])
    if xt[2] < 0.05
      let xt[2] = 0.05
    end
    if xb[2] < 0.05
      let xb[2] = 0.05
    end
    if xt[2] > 1.3
      let xt[2] = 1.3
    end
    if xb[2] > 1.3
      let xb[2] = 1.3
    end
    if xl[2] > xl[1] + 0.03
      let xl[2] = xl[1] + 0.03
    end
    if xl[2] < xl[1] - 0.03
      let xl[2] = xl[1] - 0.03
    end
  end
  if n = 3
    let xt[3] = xt[2] + 0.03
    let xb[3] = xb[2] + 0.03
    let xl[3] = xl[2] + 0.005
  end
  let a = xt[n]
  let b = xb[n]
  let c = xl[n]
  alterparam vtop0 = $&a
  alterparam vbot0 = $&b
  alterparam lp0 = $&c
  alterparam hold = 1
  reset
  let tstop = 4*per
  tran 5n $&tstop 0 $&maxstep
  let t1 = per
  meas tran lp_first find v(xcomp.lp) at=$&t1
  meas tran lp_last find v(xcomp.lp) at=$&tstop
  let fl[n] = (lp_last - lp_first)/3

  * in cycles 2 and 3, each pulse against the OSC_IN extreme after the CLK edge that
  * starts it, and the decision at its latch's clock; a cycle in which a loop has no
  * window is left out, and a run in which it has none at all ends the search
  let sum_et = 0
  let sum_eb = 0
  let sum_ft = 0
  let sum_fb = 0
  let got_top = 0
  let got_bot = 0
  let k = 2
  while k < 4
    let from = (k - 1)*per
    let up_edge = -1
    let in_fall = -1
    let in_rise = -1
    let top_on = -1
    let top_off = -1
    let ev_top = -1
    let s1_top = -1
    let s2_top = -1
    meas tran up_edge when v(clk)=half rise=1 from=$&from
    meas tran in_fall when v(osc_in)=$&c fall=1 from=$&up_edge
    meas tran in_rise when v(osc_in)=$&c rise=1 from=$&in_fall
    meas tran top_on when v(top)=half rise=1 from=$&up_edge
    meas tran top_off when v(top)=half fall=1 from=$&top_on
    meas tran ev_top when v(xdll.evt)=half rise=1 from=$&top_off
    meas tran s1_top find v(xdll.s1t) at=$&ev_top
    meas tran s2_top find v(xdll.s2t) at=$&ev_top
    if up_edge > 0 & in_fall > 0 & in_rise > 0 & top_on > 0 & top_off > 0 & ev_top > 0 & s1_top > 0 & s2_top > 0
      let sum_et = sum_et + 1e6*((top_on + top_off)/2 - (in_fall + in_rise)/2)
      let sum_ft = sum_ft + s1_top - s2_top
      let got_top = got_top + 1
    end
    let from = from + per/2
    let down_edge = -1
    let in_rise = -1
    let in_fall = -1
    let bot_on = -1
    let bot_off = -1
    let ev_bot = -1
    let s1_bot = -1
    let s2_bot = -1
    meas tran down_edge when v(clk)=half fall=1 from=$&from
    meas tran in_rise when v(osc_in)=$&c rise=1 from=$&down_edge
    meas tran in_fall when v(osc_in)=$&c fall=1 from=$&in_rise
    meas tran bot_on when v(bot)=half rise=1 from=$&down_edge
    meas tran bot_off when v(bot)=half fall=1 from=$&bot_on
    meas tran ev_bot when v(xdll.evb)=half rise=1 from=$&bot_off
    meas tran s1_bot find v(xdll.s1b) at=$&ev_bot
    meas tran s2_bot find v(xdll.s2b) at=$&ev_bot
    if down_edge > 0 & in_rise > 0 & in_fall > 0 & bot_on > 0 & bot_off > 0 & ev_bot > 0 & s1_bot > 0 & s2_bot > 0
      let sum_eb = sum_eb + 1e6*((bot_on + bot_off)/2 - (in_rise + in_fall)/2)
      let sum_fb = sum_fb + s2_bot - s1_bot
      let got_bot = got_bot + 1
    end
    let k = k + 1
  end
  if got_top = 0 | got_bot = 0
    echo "lock search did not converge: search run $&n has no whole window of the MP1 pulse ($&got_top cycles) or of the MN1 pulse ($&got_bot cycles)"
    let ok = 0
    let got_top = 1
    let got_bot = 1
  end
  let et[n] = sum_et/got_top
  let eb[n] = sum_eb/got_bot
  let ft[n] = sum_ft/got_top
  let fb[n] = sum_fb/got_bot
  let etn = et[n]
  let ebn = eb[n]
  let ftn = ft[n]
  let fbn = fb[n]
  let fln = fl[n]
  echo "search $&n vtop $&a vbot $&b lp $&c top_err_us $&etn bot_err_us $&ebn decision_top $&ftn decision_bot $&fbn lp_drift $&fln"
  destroy all
  let n = n + 1
  if n = 2
    if et[1] = et[0] | eb[1] = eb[0] | fl[1] = fl[0]
      echo "lock search did not converge: a pulse's error or LP's drift did not change between the first two runs"
      let ok = 0
    end
  end
  if ok = 0
    let n = 4
  end
end

* fine step: the zero of each decision from the last two runs
* each decision must fall as its control rises, and the drift as LP rises
if ok = 1
  let st = (ft[3] - ft[2])/(xt[3] - xt[2])
  let sb = (fb[3] - fb[2])/(xb[3] - xb[2])
  let sl = (fl[3] - fl[2])/(xl[3] - xl[2])
  if st >= 0 | sb >= 0 | sl >= 0
    echo "lock search did not converge: a decision or the drift does not fall as its start rises"
    let ok = 0
  end
end

if ok = 1
  let vtop_lock = xt[3] - ft[3]/st
  let vbot_lock = xb[3] - fb[3]/sb
  let lp_lock = xl[3] - fl[3]/sl
  let tau_ms = -1000*per/sl
  echo "shoot_runs = 4"
  echo "vtop_lock = $&vtop_lock"
  echo "vbot_lock = $&vbot_lock"
  echo "lp_lock = $&lp_lock"
  echo "tau_ms = $&tau_ms"
  alterparam vtop0 = $&vtop_lock
  alterparam vbot0 = $&vbot_lock
  alterparam lp0 = $&lp_lock
  alterparam hold = 0
  reset
  let tstop = 43*per
  tran 5n $&tstop 0 $&maxstep
  let t3 = 3*per
  meas tran q_bias integ i(vbias) from=$&t3 to=$&tstop
  meas tran q_comp integ i(vcomp) from=$&t3 to=$&tstop
  meas tran q_loop integ i(vloop) from=$&t3 to=$&tstop
  let bias_fc = -1e15*q_bias/40
  let comp_fc = -1e15*q_comp/40
  let loop_fc = -1e15*q_loop/40
  echo "bias_fc = $&bias_fc"
  echo "comp_fc = $&comp_fc"
  echo "loop_fc = $&loop_fc"
  meas tran vtop_end find v(vtop) at=$&tstop
  meas tran vbot_end find v(vbot) at=$&tstop
  echo "vtop_end = $&vtop_end"
  echo "vbot_end = $&vbot_end"
  set wr_singlescale
  set wr_vecnames
  wrdata wave.txt v(osc_in) v(osc_drv) v(top) v(bot) v(xcomp.lp) v(vtop) v(vbot)
end
.endc
.end
