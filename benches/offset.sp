comparator core offset, slow differential sweep up and down
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vbp vbn pd vdd 0 bias
Vinn inn 0 {vdd/2}
* INP rests 30 mV below INN while the bias settles, then sweeps to 30 mV above and back at
* 10 uV/us, slow enough that the comparator's lag is a third of a millivolt each way
Vinp inp 0 pwl(0 {vdd/2-0.03} 300u {vdd/2-0.03} 6300u {vdd/2+0.03} 12300u {vdd/2-0.03})
Xdut inp inn clk pd vbp vbn vdd 0 zc_core
Cclk clk 0 10f
.csparam half={vdd/2}

.control
tran 1u 12300u 0 5u
let diff = v(inp) - v(inn)
meas tran up find diff when v(clk)=half rise=1
meas tran down find diff when v(clk)=half fall=1
let trip_up = 1000*up
let trip_down = 1000*down
let offset = (trip_up + trip_down)/2
echo "trip_up_mv = $&trip_up"
echo "trip_down_mv = $&trip_down"
echo "offset_mv = $&offset"
.endc
.end
