dll side: both loops free on an ideal CLK and the 0.39 V peak sine, from set control starts
* The side check. CLK rises tcomp after each rising OSC_IN crossing, standing for the
* comparator, and both controls run free from vtop0 and vbot0. OSC_DRV is an ideal antiphase
* copy of OSC_IN for the reader, so its tops fall at the OSC_IN bottoms, where the MP1 pulse
* belongs. `hosprim dll side` reads wave.txt for the cycle from which both pulses hold their
* own peaks, and for a pulse held at the wrong extreme.
.param tcomp=10u per=30.35u cycles=150 vtop0=0.45 vbot0=0.45 maxstep=5n
Vbias vdd_bias 0 {vdd}
Vloop vdd_loop 0 {vdd}
Vpd pd 0 0
Xbias vbp vbn pd vdd_bias 0 bias
Vosc osc_in 0 sin({vdd/2} 0.39 {1/per})
Vclk clk 0 pulse(0 {vdd} {tcomp} 2n 2n {per/2-2n} {per})
Xdll osc_in clk top bot tra trb vtop vbot pd vbp vbn vdd_loop 0 dll
Ctop top 0 10f
Cbot bot 0 10f
Bdrv osc_drv 0 V = {vdd} - v(osc_in)

.ic v(vtop)={vtop0} v(vbot)={vbot0}
* The step is held to maxstep, and chgtol is set far below the default, which is larger
* than the charge on the loop's ramps and would let the step control ignore them. rshunt
* ties every node to ground through 100 TOhm (18 fA at VDD): without
* it the solver left the nodes between series devices at up to -3.4 V in a step where
* another block switched, and full-rail latches of the loop changed state with no input.
* At 1 TOhm the shunts on the bias reference's resistor string moved VBP by 30 mV.
* The step limit is 5 ns: with the shunts in place, a latch of one loop was still set in a
* step in which the other loop's window closed, at ff_27 with 20 ns and at tt_85 with 50 ns.
.options method=gear chgtol=1e-16 rshunt=1e14
.csparam per={per}
.csparam cycles={cycles}
.csparam maxstep={maxstep}

.control
set num_threads=1
* Run a quarter period past the last cycle, so that the record holds the OSC_DRV fall
* that closes the last top.
let tstop = (cycles + 0.25)*per
tran 5n $&tstop 0 $&maxstep
echo "sim_periods = $&cycles"
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(osc_in) v(osc_drv) v(top) v(bot) v(vtop) v(vbot) v(clk) v(xdll.walkt) v(xdll.walkn) v(xdll.vm) v(xdll.tript) v(xdll.tripn)
rusage
.endc
.end
