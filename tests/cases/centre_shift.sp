ideal-switch pulses moved from the OSC_DRV peaks by shift
.include ../../benches/lib/resonator.sp
.param vmid=0.9 vsup=0.8 vpp={res_vstart} ton=200n edge=1n
.param shift=0

Xres osc_in osc_drv resonator vpp={vpp}

* supplies centred on mid-supply
Vddl vddl 0 {vmid+vsup/2}
Vssl vssl 0 {vmid-vsup/2}

* top pulses at n*res_tper and bottom pulses at (n+1/2)*res_tper, both moved by shift
Vtop top 0 pulse(0 1 {res_tper-ton/2-edge/2+shift} {edge} {edge} {ton-edge} {res_tper})
Vbot bot 0 pulse(0 1 {res_tper/2-ton/2-edge/2+shift} {edge} {edge} {ton-edge} {res_tper})
Sp vddl osc_drv top 0 switch
Sn vssl osc_drv bot 0 switch
.model switch sw vt=0.5 vh=0 ron=1k roff=1e15

.ic v(osc_drv)={vmid+vpp/2} v(osc_in)={vmid-res_in_gain*vpp/2}
.csparam tper={res_tper}
.options reltol=1e-7 abstol=1e-16 vntol=1e-10 method=trap

.control
set num_threads=1
set numdgt=7
set wr_singlescale
set wr_vecnames
let stop = 6.1*tper
tran 10n $&stop 0 20n
print tper
wrdata centre.dat v(osc_in) v(top) v(bot)
.endc
.end
