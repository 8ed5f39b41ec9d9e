dll: the comparator cell and the pulse timing loop on the resonator with ideal 1 kOhm switches
* TOP closes a switch from OSC_DRV to VDDL and BOT one to VSSL, at VSUP. The resonator
* starts at the full-settling swing with OSC_DRV at a top peak.
*
* Lock search. Each of four short runs of four cycles holds both controls through the hold
* switches, opens the drive switches and lets LP run from its start. In cycles 2 and 3 it
* measures each loop's controlled delay (the rising CLK edge to the MP1 loop's E0, and that
* E0 to the MN1 loop's E0) and each pulse's error from the nearest OSC_IN extreme of its
* kind, wrapped into half a period. A loop locks where its delay is the measured delay less
* its pulse's error; the MN1 pulse also moves with the MP1 loop's E0, so its delay's target
* adds the MP1 pulse's error back. The delay is linear in its control, so run 0 at 0.3 V, run 1 at
* the control scaled by the ratio of the two delays, and the secant of both place run 2.
* Run 3 repeats run 2's controls with LP started 10 mV higher, and LP's drift per cycle over
* cycles 1 to 4 in runs 2 and 3 gives LP's zero and tau_ms. Each run also reads each loop's
* decision variable at its latch's clock (S1 - S2 for MP1, S2 - S1 for MN1, positive
* lengthens), and the secant of runs 1 and 2
* gives the opened loop's zero (vtop_dec, vbot_dec), against which the record's controls
* are compared.
*
* Record. The controls start at the secant of runs 1 and 2 and LP at its zero, with the hold
* switches open, and the loop runs free for 3 warm-up cycles and a record of 40. The post
* script reads the record's pulse centres against the OSC_DRV peaks from wave.txt, the cycle
* from which every pulse stays within 3% of T (lock_cycles), and whether CLK fell in every
* period.
*
* search=0 leaves the search out and starts the record from vtop0, vbot0 and lp0, and
* record=N sets the record's cycles; the deck prints record_cycles, which the post script
* reads. A run without the search prints no lock figures, so hosprim dll check cannot read it.
.include benches/lib/resonator.sp
.param vmid={vdd/2}
.param lp0={vdd/2} vtop0=0.45 vbot0=0.45 hold=1 maxstep=5n search=1 record=40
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
* The step is held to maxstep, and chgtol is set far below the default, which is larger
* than the charge on the loop's ramps and would let the step control ignore them. rshunt
* ties every node to ground through 100 TOhm (18 fA at VDD): without
* it the solver left the nodes between series devices at up to -3.4 V in a step where
* another block switched, and full-rail latches of the loop changed state with no input.
* At 1 TOhm the shunts on the bias reference's resistor string moved VBP by 30 mV.
* The step limit is 5 ns: with the shunts in place, a latch of one loop was still set in a
* step in which the other loop's window closed, at ff_27 with 20 ns and at tt_85 with 50 ns.
.options method=gear chgtol=1e-16 rshunt=1e14
.csparam per={res_tper}
.csparam half={vdd/2}
.csparam maxstep={maxstep}
.csparam search={search}
.csparam record={record}
.csparam vtop_start={vtop0}
.csparam vbot_start={vbot0}
.csparam lp_start={lp0}

.control
set num_threads=1
* starts, delays (us), target delays (us), decisions (V) and LP drifts (V per cycle) of the four runs
let xt = vector(4)
let xb = vector(4)
let xl = vector(4)
let dt = vector(4)
let db = vector(4)
let gt = vector(4)
let gb = vector(4)
let vt = vector(4)
let vb = vector(4)
let fl = vector(4)
let xt[0] = 0.3
let xb[0] = 0.3
let xl[0] = half
let xl[1] = half
let xl[2] = half
let xl[3] = half + 0.01
* without the search (search=0) the loop is skipped and the record starts from vtop0, vbot0 and lp0
let n = 4 - 4*search
let ok = 1
while n < 4
  if n = 3
    let xt[3] = xt[2]
    let xb[3] = xb[2]
  end
  if n = 1
    let xt[1] = xt[0]*gt[0]/dt[0]
    let xb[1] = xb[0]*gb[0]/db[0]
  end
  if n = 2
    let xt[2] = xt[1] + (gt[1] - dt[1])*(xt[1] - xt[0])/(dt[1] - dt[0])
    let xb[2] = xb[1] + (gb[1] - db[1])*(xb[1] - xb[0])/(db[1] - db[0])
  end
  if xt[n] < 0.02
    let xt[n] = 0.02
  end
  if xb[n] < 0.02
    let xb[n] = 0.02
  end
  if xt[n] > 0.88
    let xt[n] = 0.88
  end
  if xb[n] > 0.88
    let xb[n] = 0.88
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

  * In cycles 2 and 3, each pulse against the OSC_IN extreme of its kind around its centre:
  * the bottom between the last fall before the MP1 pulse and the rise after it, the top
  * between the last rise before the MN1 pulse and the fall after it, each error wrapped
  * into half a period. A cycle without both pulses is left out, and a run without one ends
  * the search.
  let sum_dt = 0
  let sum_db = 0
  let sum_et = 0
  let sum_eb = 0
  let sum_vt = 0
  let sum_vb = 0
  let got = 0
  let k = 2
  while k < 4
    let from = (k - 1)*per
    let up_edge = -1
    let e0_top = -1
    let e0_bot = -1
    let top_on = -1
    let top_off = -1
    let bot_on = -1
    let bot_off = -1
    let in_fall = -1
    let in_rise = -1
    let in_rise2 = -1
    let in_fall2 = -1
    let ck_top = -1
    let ck_bot = -1
    meas tran up_edge when v(clk)=half rise=1 from=$&from
    meas tran e0_top when v(xdll.tript)=half rise=1 from=$&up_edge
    meas tran e0_bot when v(xdll.tripn)=half rise=1 from=$&e0_top
    meas tran top_on when v(top)=half rise=1 from=$&e0_top
    meas tran top_off when v(top)=half fall=1 from=$&top_on
    meas tran bot_on when v(bot)=half rise=1 from=$&e0_bot
    meas tran bot_off when v(bot)=half fall=1 from=$&bot_on
    meas tran ck_top when v(xdll.ckt)=half rise=1 from=$&top_off
    meas tran ck_bot when v(xdll.ckn)=half rise=1 from=$&bot_off
    if up_edge > 0 & e0_top > 0 & e0_bot > 0 & top_on > 0 & top_off > 0 & bot_on > 0 & bot_off > 0
      let centre_top = (top_on + top_off)/2
      let centre_bot = (bot_on + bot_off)/2
      let look_top = centre_top - per
      let look_bot = centre_bot - per
      meas tran in_fall when v(osc_in)=$&c fall=last from=$&look_top to=$&centre_top
      meas tran in_rise when v(osc_in)=$&c rise=1 from=$&in_fall
      meas tran in_rise2 when v(osc_in)=$&c rise=last from=$&look_bot to=$&centre_bot
      meas tran in_fall2 when v(osc_in)=$&c fall=1 from=$&in_rise2
    end
    if up_edge > 0 & e0_top > 0 & e0_bot > 0 & top_off > 0 & bot_off > 0 & in_fall > 0 & in_rise > 0 & in_rise2 > 0 & in_fall2 > 0 & ck_top > 0 & ck_bot > 0
      meas tran s1_top find v(xdll.s1t) at=$&ck_top
      meas tran s2_top find v(xdll.s2t) at=$&ck_top
      meas tran s1_bot find v(xdll.s1n) at=$&ck_bot
      meas tran s2_bot find v(xdll.s2n) at=$&ck_bot
      let err_top = 1e6*(centre_top - (in_fall + in_rise)/2)
      let err_bot = 1e6*(centre_bot - (in_rise2 + in_fall2)/2)
      let half_us = 0.5e6*per
      if err_top > half_us
        let err_top = err_top - 2*half_us
      end
      if err_bot > half_us
        let err_bot = err_bot - 2*half_us
      end
      let sum_dt = sum_dt + 1e6*(e0_top - up_edge)
      let sum_db = sum_db + 1e6*(e0_bot - e0_top)
      let sum_et = sum_et + err_top
      let sum_eb = sum_eb + err_bot
      let sum_vt = sum_vt + s1_top - s2_top
      let sum_vb = sum_vb + s2_bot - s1_bot
      let got = got + 1
    end
    let k = k + 1
  end
  if got = 0
    echo "lock search did not converge: search run $&n has no cycle with both pulses"
    let ok = 0
    let got = 1
  end
  let dt[n] = sum_dt/got
  let db[n] = sum_db/got
  let gt[n] = (sum_dt - sum_et)/got
  let gb[n] = (sum_db - sum_eb + sum_et)/got
  let vt[n] = sum_vt/got
  let vb[n] = sum_vb/got
  let dtn = dt[n]
  let dbn = db[n]
  let etn = sum_et/got
  let ebn = sum_eb/got
  let fln = fl[n]
  let vtn = vt[n]
  let vbn = vb[n]
  echo "search $&n vtop $&a vbot $&b lp $&c delay_top_us $&dtn delay_bot_us $&dbn top_err_us $&etn bot_err_us $&ebn decision_top $&vtn decision_bot $&vbn lp_drift $&fln"
  destroy all
  let n = n + 1
  if n = 2
    if dt[1] = dt[0] | db[1] = db[0]
      echo "lock search did not converge: a loop's delay did not change between the first two runs"
      let ok = 0
    end
  end
  if ok = 0
    let n = 4
  end
end

* each delay must rise with its control, and LP's drift fall as LP rises
if ok = 1 & search = 1
  let st = (dt[2] - dt[1])/(xt[2] - xt[1] + 1e-9)
  let sb = (db[2] - db[1])/(xb[2] - xb[1] + 1e-9)
  let sl = (fl[3] - fl[2])/(xl[3] - xl[2])
  if st <= 0 | sb <= 0 | sl >= 0
    echo "lock search did not converge: a delay does not rise with its control, or LP's drift does not fall"
    let ok = 0
  end
end

if ok = 1 & search = 0
  let vtop_lock = vtop_start
  let vbot_lock = vbot_start
  let lp_lock = lp_start
  echo "shoot_runs = 0"
  echo "vtop_start = $&vtop_lock"
  echo "vbot_start = $&vbot_lock"
  echo "lp_start = $&lp_lock"
end

if ok = 1 & search = 1
  let vtop_lock = xt[2] + (gt[2] - dt[2])/st
  let vbot_lock = xb[2] + (gb[2] - db[2])/sb
  let lp_lock = xl[3] - fl[3]/sl
  let tau_ms = -1000*per/sl
  let vtop_dec = xt[2] - vt[2]*(xt[2] - xt[1])/(vt[2] - vt[1] + 1e-12)
  let vbot_dec = xb[2] - vb[2]*(xb[2] - xb[1])/(vb[2] - vb[1] + 1e-12)
  let delay_top_us_per_v = st
  let delay_bot_us_per_v = sb
  if vtop_lock < 0.02
    let vtop_lock = 0.02
  end
  if vbot_lock < 0.02
    let vbot_lock = 0.02
  end
  if vtop_lock > 0.88
    let vtop_lock = 0.88
  end
  if vbot_lock > 0.88
    let vbot_lock = 0.88
  end
  echo "shoot_runs = 4"
  echo "vtop_lock = $&vtop_lock"
  echo "vbot_lock = $&vbot_lock"
  echo "lp_lock = $&lp_lock"
  echo "tau_ms = $&tau_ms"
  echo "vtop_dec = $&vtop_dec"
  echo "vbot_dec = $&vbot_dec"
  echo "delay_top_us_per_v = $&delay_top_us_per_v"
  echo "delay_bot_us_per_v = $&delay_bot_us_per_v"
end

if ok = 1
  alterparam vtop0 = $&vtop_lock
  alterparam vbot0 = $&vbot_lock
  alterparam lp0 = $&lp_lock
  alterparam hold = 0
  reset
  let tstop = (3 + record)*per
  let sim_periods = 16*search + 3 + record
  echo "sim_periods = $&sim_periods"
  echo "record_cycles = $&record"
  tran 5n $&tstop 0 $&maxstep
  let t3 = 3*per
  meas tran q_bias integ i(vbias) from=$&t3 to=$&tstop
  meas tran q_comp integ i(vcomp) from=$&t3 to=$&tstop
  meas tran q_loop integ i(vloop) from=$&t3 to=$&tstop
  let bias_fc = -1e15*q_bias/record
  let comp_fc = -1e15*q_comp/record
  let loop_fc = -1e15*q_loop/record
  echo "bias_fc = $&bias_fc"
  echo "comp_fc = $&comp_fc"
  echo "loop_fc = $&loop_fc"
  meas tran vtop_end find v(vtop) at=$&tstop
  meas tran vbot_end find v(vbot) at=$&tstop
  set wr_singlescale
  set wr_vecnames
  wrdata wave.txt v(osc_in) v(osc_drv) v(top) v(bot) v(xcomp.lp) v(vtop) v(vbot) v(clk)
end
rusage
.endc
.end
