regulate: whole harvest pump from a held preset output, 100 counted clock cycles unless set
.param high_range=1 iload=1.5u
.param ibias_osc=25n ibias_cmp=10n
.param preset_v={vref-2m}
.param cycles=100 hold_cycles=20
.param period={1e-5 - 9e-6*high_range}
.param thold={hold_cycles*period}
.param steps=500
.param max_step={period/steps}
.csparam cycles={cycles}
.csparam period={period}
.csparam thold={thold}
.csparam max_step={max_step}
.include $ROOT/spice/harvest_pump.spice
.include $ROOT/benches/stage_preset.spice

* HARVESTER AND RESERVOIR
vsup source 0 {vdd}
rsup source vin 10
cres vin 0 10n

* BENCH BIAS AND REFERENCE, FROM VIN
ibo vin ibias_osc {ibias_osc}
ibc vin ibias_cmp {ibias_cmp}
vref refsrc 0 {vref}
rref refsrc vref 1k
vrange rangesrc 0 {high_range*vdd}
rrange rangesrc range 10k

* LOAD
cout vout 0 100p
iout vout 0 {iload}

xdut vin 0 vout range vref ibias_osc ibias_cmp harvest_pump

* PRESET
* The bench holds vout at its preset through a switch for hold_cycles while
* the loop runs, so the stage ladder settles into step with the phases at
* every corner; counting starts when the switch opens. The stages start on a
* linear ladder and the phases are led low to shorten that settling.
vpreset preset 0 {preset_v}
vhold_ctl hold_ctl 0 pwl(0 1 {thold} 1 {thold+1n} 0)
shold vout preset hold_ctl 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e13)
.ic v(vout)={preset_v}
.nodeset v(xdut.phi1)=0 v(xdut.phi2)=0
xpreset xdut.xpump.na[1] xdut.xpump.na[2] xdut.xpump.na[3] xdut.xpump.na[4] xdut.xpump.na[5] xdut.xpump.na[6] xdut.xpump.na[7] xdut.xpump.na[8] xdut.xpump.na[9]
+ xdut.xpump.nb[1] xdut.xpump.nb[2] xdut.xpump.nb[3] xdut.xpump.nb[4] xdut.xpump.nb[5] xdut.xpump.nb[6] xdut.xpump.nb[7] xdut.xpump.nb[8] xdut.xpump.nb[9]
+ stage_preset vtop={preset_v}

.save v(vout) v(vin) v(xdut.phi1) v(xdut.phi2) v(xdut.stop) i(vsup)
.control
let tstop = thold + cycles*period
tran $&max_step $&tstop $&thold $&max_step
let qin = integ(-i(vsup))
let ein = integ(-i(vsup)*v(vin))
set wr_singlescale
set wr_vecnames
wrdata regulate.txt v(vout) v(vin) qin ein v(xdut.phi1) v(xdut.phi2) v(xdut.stop)
echo "period = $&period" > regulate.par
echo "start = $&thold" >> regulate.par
echo "cycles = $&cycles" >> regulate.par
.endc
.end
