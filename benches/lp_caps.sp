capacitances of the switched-capacitor low-pass, for the hand check of its time constant
* First every switch is open (PH1 and PH2 low) and 1 nA charges LP for 20 us: C_LP. Then PH2
* closes CSA's track switch and OSC_IN ramps by 0.2 V in 20 us: C_S from the ramp's current.
* tau_caps_ms is (T/2) (C_LP + C_S) / C_S, the time constant for one sample each half period.
Vdd vdd 0 {vdd}
Xbias vbp vbn 0 vdd 0 bias
Vosc osc_in 0 pwl(0 {vdd/2} 30u {vdd/2} 50u {vdd/2+0.2})
Vph2 ph2 0 pwl(0 0 25u 0 25.1u {vdd})
Vph2n ph2n 0 pwl(0 {vdd} 25u {vdd} 25.1u 0)
Vph1 ph1 0 0
Vph1n ph1n 0 {vdd}
Ilp 0 lp pwl(0 0 2u 0 2.01u 1n 22u 1n 22.01u 0)
Xdut osc_in lp ph1 ph1n ph2 ph2n vdd 0 zc_lp
.ic v(lp)={vdd/2}
.csparam period={1/32.95k}
.control
tran 10n 55u 0 20n
meas tran lp_a find v(lp) at=2u
meas tran lp_b find v(lp) at=22u
let c_lp_pf = 1e12*1e-9*20e-6/(lp_b - lp_a)
meas tran i_ramp avg i(vosc) from=35u to=45u
let c_s_ff = -1e15*i_ramp/(0.2/20e-6)
let tau_caps_ms = 1000*(period/2)*(c_lp_pf*1e3 + c_s_ff)/c_s_ff
echo "c_lp_pf = $&c_lp_pf"
echo "c_s_ff = $&c_s_ff"
echo "tau_caps_ms = $&tau_caps_ms"
.endc
.end
