comparator core on an input step, for the hand check of its delay
* INP steps from 200 mV below INN to 200 mV above at 40 us and back at 100 us, each in
* 1 us, so the pair is fully steered and O1 slews at the tail current. The bench prints the
* tail current (the sum of the five tail devices' drain currents, so it needs --schematic),
* the rest levels of O1, the level of O1 when O2 crosses mid-supply (the stage-2 trip), the slope of
* O1 between 30% and 70% of its way to the trip (after the input has settled), and the delay
* from that trip to CLK's half swing on each edge.
* the comparator on the drawn zc_pair and zc_load (make drawn-netlist)
.include $ROOT/build/drawn/zc_comp_drawn.spice
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Vpd pd 0 0
Xbias vbp vbn pd vddb 0 bias
Vinp inp 0 pwl(0 {vdd/2-0.2} 40u {vdd/2-0.2} 41u {vdd/2+0.2} 100u {vdd/2+0.2} 101u {vdd/2-0.2})
Vinn inn 0 {vdd/2}
Xdut inp inn clk pd vbp vbn vddc 0 zc_core_drawn
Cclk clk 0 10f
.csparam half={vdd/2}
.control
save all @m.xdut.xt0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt4.msky130_fd_pr__nfet_01v8[id]
tran 10n 160u 0 20n
let i_tail = @m.xdut.xt0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xt1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xt2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xt3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xt4.msky130_fd_pr__nfet_01v8[id]
meas tran i_core avg i_tail from=30u to=39u
let i_tail_na = 1e9*i_core
meas tran o1_hi find v(xdut.o1) at=39u
meas tran o1_lo find v(xdut.o1) at=99u
meas tran t_o2_up when v(xdut.o2)=half rise=1 from=40u
meas tran t_o2_dn when v(xdut.o2)=half fall=1 from=100u
meas tran trip_up find v(xdut.o1) at=t_o2_up
meas tran trip_dn find v(xdut.o1) at=t_o2_dn
let va = o1_hi - 0.3*(o1_hi - trip_up)
let vb = o1_hi - 0.7*(o1_hi - trip_up)
meas tran ta when v(xdut.o1)=$&va fall=1 from=41u
meas tran tb when v(xdut.o1)=$&vb fall=1 from=41u
let slew_up_v_per_us = 1e-6*(va - vb)/(tb - ta)
let vc = o1_lo + 0.3*(trip_dn - o1_lo)
let vd = o1_lo + 0.7*(trip_dn - o1_lo)
meas tran tc when v(xdut.o1)=$&vc rise=1 from=101u
meas tran td when v(xdut.o1)=$&vd rise=1 from=101u
let slew_dn_v_per_us = 1e-6*(vd - vc)/(td - tc)
meas tran t_clk_up when v(clk)=half rise=1 from=40u
meas tran t_clk_dn when v(clk)=half fall=1 from=100u
let tail_up_us = 1e6*(t_clk_up - t_o2_up)
let tail_dn_us = 1e6*(t_clk_dn - t_o2_dn)
echo "i_tail_na = $&i_tail_na"
echo "o1_hi = $&o1_hi"
echo "o1_lo = $&o1_lo"
echo "trip_up = $&trip_up"
echo "trip_dn = $&trip_dn"
echo "slew_up_v_per_us = $&slew_up_v_per_us"
echo "slew_dn_v_per_us = $&slew_dn_v_per_us"
echo "tail_up_us = $&tail_up_us"
echo "tail_dn_us = $&tail_dn_us"
.endc
.end
