comparator cell zc_comp on its drawn pair and load, on the 0.39 V peak sine, with ideal TRA and TRB
* TRA and TRB stand in for the pulse timing loop. TRA falls at the OSC_IN bottom (3T/4), where
* the MP1 pulse starts, and rises at the end of the MN1 window, 3.2 us after the top (T/4);
* TRB does the same half a period later.
* LP starts at its periodic steady value, found by shooting: each run starts LP at a value,
* simulates six cycles and takes the drift per cycle over cycles 2 to 6. A secant step on the
* drift, held to 30 mV, gives the next start. The search stops when the drift is under 10 uV
* per cycle or the step under 0.3 mV, after at most eight runs; a search that does not stop
* prints no figures. tau_ms follows from the last secant slope.
.param lp0={vdd/2}
.param per={1/32.95k}
.param window=3.2u
* the comparator on the drawn zc_pair and zc_load (make drawn-netlist)
.include $ROOT/build/drawn/zc_comp_drawn.spice
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Vpd pd 0 0
Xbias vbp vbn pd vddb 0 bias
Vosc osc_in 0 sin({vdd/2} 0.39 32.95k)
Vtra tra 0 pulse(0 {vdd} {per/4+window} 1n 1n {per/2-window} {per})
Vtrb trb 0 pulse({vdd} 0 {per/4} 1n 1n {per/2+window} {per})
Xdut osc_in clk tra trb pd vbp vbn vddc 0 zc_comp_drawn
Cclk clk 0 10f
.ic v(xdut.lp)={lp0}
.csparam half={vdd/2}
.csparam low={vdd/10}
.csparam high={9*vdd/10}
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

* check that the drift falls as the start rises, or the node has no stable steady value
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
  save all @m.xdut.xcore.xt0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xt1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xt2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xt3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xt4.msky130_fd_pr__nfet_01v8[id]
  * max step of 2 ns, so the CLK edges and the snaps' charge are resolved
  tran 2n 160u 0 2n
  let t_up = 4*period
  let t_down = 4.5*period
  let t_end = 5*period

  * delays and CLK edges
  meas tran clk_up when v(clk)=half rise=1 from=$&t_up
  meas tran clk_down when v(clk)=half fall=1 from=$&t_down
  let delay_up_us = 1e6*(clk_up - t_up)
  let delay_down_us = 1e6*(clk_down - t_down)
  meas tran rise_low when v(clk)=low rise=1 from=$&t_up
  meas tran rise_high when v(clk)=high rise=1 from=$&t_up
  meas tran fall_high when v(clk)=high fall=1 from=$&t_down
  meas tran fall_low when v(clk)=low fall=1 from=$&t_down
  let clk_rise_ns = 1e9*(rise_high - rise_low)
  let clk_fall_ns = 1e9*(fall_low - fall_high)

  * charge per cycle from each supply; the tail's is the sum of its five drain currents
  meas tran q_comp integ i(vddc) from=$&t_up to=$&t_end
  meas tran q_ref integ i(vddb) from=$&t_up to=$&t_end
  let i_tail = @m.xdut.xcore.xt0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xt1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xt2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xt3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xt4.msky130_fd_pr__nfet_01v8[id]
  meas tran q_tail integ i_tail from=$&t_up to=$&t_end
  let comp_fc = -1e15*q_comp
  let ref_fc = -1e15*q_ref
  let tail_fc = 1e15*q_tail
  let stages_fc = comp_fc - tail_fc
  let comp_na = comp_fc*1e-6/period
  let ref_na = ref_fc*1e-6/period
  echo "shoot_runs = $&shoot_runs"
  echo "delay_up_us = $&delay_up_us"
  echo "delay_down_us = $&delay_down_us"
  echo "ref_err_mv = $&ref_err_mv"
  echo "tau_ms = $&tau_ms"
  echo "comp_fc = $&comp_fc"
  echo "ref_fc = $&ref_fc"
  echo "comp_na = $&comp_na"
  echo "ref_na = $&ref_na"
  echo "tail_fc = $&tail_fc"
  echo "stages_fc = $&stages_fc"
  echo "clk_rise_ns = $&clk_rise_ns"
  echo "clk_fall_ns = $&clk_fall_ns"
else
  echo "shooting did not converge in eight runs to a stable steady value"
end
.endc
.end
