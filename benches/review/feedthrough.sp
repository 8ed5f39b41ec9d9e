Pulse feedthrough on the resonator load

.param lx=895 cx=26.6f rx=36.7k cp=0.3p co1=2.0p co2=2.0p
.param rsw=1k rise=20n ton=200n tstep=1u

* Model the resonator between OSC_IN and OSC_DRV
* OSC_IN is biased through 1 TOhm rather than the driver's gigaohms, so that its own
* settling stays under a microvolt per ring cycle and the ring can be read from max and min.
.subckt load in drv
Rx drv m1 {rx}
Lx m1 m2 {lx}
Cx m2 in {cx}
Cp in drv {cp}
Co1 in 0 {co1}
Co2 drv 0 {co2}
Rbias in 0 1T
.ends

* Step OSC_DRV by 0.4 V and hold it
Xheld in1 drv1 load
Rsw1 drv1 src1 {rsw}
Vsrc1 src1 0 pwl(0 0 {tstep} 0 {tstep+rise} 0.4)

* Step OSC_DRV by 0.8 V and hold it
Xfull in2 drv2 load
Rsw2 drv2 src2 {rsw}
Vsrc2 src2 0 pwl(0 0 {tstep} 0 {tstep+rise} 0.8)

* Step OSC_DRV by 0.4 V and open the switch after T_ON
Xpulse in3 drv3 load
Ssw3 drv3 src3 gate3 0 swideal
Vsrc3 src3 0 pwl(0 0 {tstep} 0 {tstep+rise} 0.4)
Vgate3 gate3 0 pwl(0 1 {tstep+rise+ton} 1 {tstep+rise+ton+1n} 0)
.model swideal sw vt=0.5 vh=0 ron={rsw} roff=1T

* Start two loads ringing at 30 mV and 60 mV peak
* The ring is set by node voltages at zero motional current, because uic skips the
* operating point. OSC_IN starts at its bottom and OSC_DRV at its top, equal in size
* because Co1 equals Co2, and MP1 then pulls OSC_DRV to +0.4 V.
.param perq='co2/(co1*co2+cp*(co1+co2))'
.param amp30=30m amp60=60m

Xring30 in4 drv4 load
Rsw4 drv4 src4 {rsw}
Vsrc4 src4 0 pwl(0 {amp30} {rise} 0.4)
.ic v(in4)={-amp30} v(drv4)={amp30} v(xring30.m1)={amp30} v(xring30.m2)={-amp30-amp30/(perq*cx)}

Xring60 in5 drv5 load
Rsw5 drv5 src5 {rsw}
Vsrc5 src5 0 pwl(0 {amp60} {rise} 0.4)
.ic v(in5)={-amp60} v(drv5)={amp60} v(xring60.m1)={amp60} v(xring60.m2)={-amp60-amp60/(perq*cx)}

.tran 10n 160u 0 20n uic

* Measure the jump of OSC_IN across the step
.meas tran in1_before find v(in1) at=0.9u
.meas tran in1_after find v(in1) at=1.2u
.meas tran jump_04_mv param='1000*(in1_after-in1_before)'
.meas tran in2_before find v(in2) at=0.9u
.meas tran in2_after find v(in2) at=1.2u
.meas tran jump_08_mv param='1000*(in2_after-in2_before)'

* Measure the motional ring after the step
.meas tran in1_max max v(in1) from=20u to=150u
.meas tran in1_min min v(in1) from=20u to=150u
.meas tran ring_held_mv param='500*(in1_max-in1_min)'
.meas tran in3_max max v(in3) from=20u to=150u
.meas tran in3_min min v(in3) from=20u to=150u
.meas tran ring_released_mv param='500*(in3_max-in3_min)'

* Find the swing at which the MP1 step lifts OSC_IN past its centre
.meas tran in4_after find v(in4) at=0.1u
.meas tran in5_after find v(in5) at=0.1u
.meas tran margin_30_mv param='1000*in4_after'
.meas tran margin_60_mv param='1000*in5_after'
.meas tran threshold_mv param='1000*(amp30+(amp60-amp30)*in4_after/(in4_after-in5_after))'

.end
