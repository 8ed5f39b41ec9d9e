switched-capacitor low-pass with its samples placed at set distances from the OSC_IN peaks
* OSC_IN is the 0.39 V peak sine at 32.95 kHz around mid-supply. PH2 falls (CSA samples) d1
* after the top peak and PH1 falls (CSB samples) d2 after the bottom peak; each rises 200 ns
* after the other falls, with edges of 100 ns. The phases are ideal sources, standing for
* the pulse timing loop.
* The samples' mean, and so the steady value, lies (A/2)(cos w d1 - cos w d2) from the mean.
* LP starts at its periodic steady value, found by shooting as in chain.sp.
.param d1=0 d2=0
.param per={1/32.95k}
.param lp0={vdd/2}
Vdd vdd 0 {vdd}
Xbias vbp vbn 0 vdd 0 bias
Vosc osc_in 0 sin({vdd/2} 0.39 32.95k)
Vph2 ph2 0 pulse({vdd} 0 {per/4+d1} 100n 100n {per/2+d2-d1+200n} {per})
Vph2n ph2n 0 pulse(0 {vdd} {per/4+d1} 100n 100n {per/2+d2-d1+200n} {per})
Vph1 ph1 0 pulse(0 {vdd} {per/4+d1+200n} 100n 100n {per/2+d2-d1-200n} {per})
Vph1n ph1n 0 pulse({vdd} 0 {per/4+d1+200n} 100n 100n {per/2+d2-d1-200n} {per})
Xdut osc_in lp ph1 ph1n ph2 ph2n vdd 0 zc_lp
.ic v(lp)={lp0}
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
    meas tran lp_first find v(lp) at=$&t2
    meas tran lp_last find v(lp) at=$&t6
    let dr = (lp_last - lp_first)/5
    let fs[n] = dr
    let nlast = n
    echo "shoot $&n start $&x drift $&dr"
    destroy all
    let dr = fs[n]
    if abs(dr) < 1e-6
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
          if abs(step) < 0.02e-3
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
  let ref_err_mv = 1000*(x - half)
  let tau_ms = -1000*period/slope
  echo "shoot_runs = $&shoot_runs"
  echo "ref_err_mv = $&ref_err_mv"
  echo "tau_ms = $&tau_ms"
else
  echo "shooting did not converge in eight runs to a stable steady value"
end
.endc
.end
