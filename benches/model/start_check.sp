start state of the resonator with both switches held open
.include ../lib/resonator.sp
.param vmid=0.9 vsup=0.8 vpp={res_vstart}

Xres osc_in osc_drv resonator vpp={vpp}

* switches held open
Vddl vddl 0 {vmid+vsup/2}
Vssl vssl 0 {vmid-vsup/2}
Vtop top 0 0
Vbottom bottom 0 0
Sp vddl osc_drv top 0 switch
Sn vssl osc_drv bottom 0 switch
.model switch sw vt=0.5 vh=0 ron=1k roff=1e15

.ic v(osc_drv)={vmid+vpp/2} v(osc_in)={vmid-res_in_gain*vpp/2}
.csparam tper={res_tper}
.csparam q={res_q}
.csparam start_vpp={vpp}
.options reltol=1e-7 abstol=1e-16 vntol=1e-10 method=trap

.control
set num_threads=1
set numdgt=7
let warmup = 3
let record = 40
let stop = (warmup + record)*tper + 10n
tran 10n $&stop 0 20n

* swing of the first cycle from t = 0
let finish = tper
meas tran first_hi max v(osc_drv) from=0 to=$&finish
meas tran first_lo min v(osc_drv) from=0 to=$&finish
let first_swing_v = first_hi - first_lo
let first_swing_err_pct = 100*(first_swing_v - start_vpp)/start_vpp

* swing of every cycle of the record
let swings = vector(record)
let cycle = 0
while cycle < record
  let begin = (warmup + cycle)*tper
  let finish = begin + tper
  meas tran hi max v(osc_drv) from=$&begin to=$&finish
  meas tran lo min v(osc_drv) from=$&begin to=$&finish
  let swings[cycle] = hi - lo
  let cycle = cycle + 1
end

* least-squares line through the swings, and its fall across the record
let index = vector(record)
let index_mean = mean(index)
let swing_mean = mean(swings)
let slope = mean((index - index_mean)*(swings - swing_mean))/mean((index - index_mean)^2)
let line_start = swing_mean - slope*index_mean
let decay_pct = -100*slope*(record - 1)/line_start
let decay_expected_pct = 100*(1 - exp(-(record - 1)*3.14159265358979/q))
echo "start_vpp = $&start_vpp"
echo "first_swing_v = $&first_swing_v"
echo "first_swing_err_pct = $&first_swing_err_pct"
echo "decay_pct = $&decay_pct"
echo "decay_expected_pct = $&decay_expected_pct"
.endc
.end
