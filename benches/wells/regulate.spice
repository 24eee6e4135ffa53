wells regulation run: whole harvest pump from a held preset output, range pin and load switched once
* The bench writes supply, range_from, range_to, iload_from, iload_to,
* hold_cycles, switch_cycles, cycles, steps_per_period and the saved vectors
* ahead of this deck.
.param ibias_osc=25n ibias_cmp=10n
.param preset_v={vref-2m}
.param period={1e-5 - 9e-6*range_from}
.param period_after={1e-5 - 9e-6*range_to}
.param thold={hold_cycles*period}
.param tswitch={thold + switch_cycles*period}
.param tstop={tswitch + cycles*period_after}
.param max_step={min(period, period_after)/steps_per_period}
.csparam thold={thold}
.csparam tswitch={tswitch}
.csparam tstop={tstop}
.csparam max_step={max_step}
.csparam period={period_after}
.csparam cycles={cycles}

* HARVESTER AND RESERVOIR
vsup source 0 {supply}
rsup source vin 10
cres vin 0 10n

* BENCH BIAS AND REFERENCE, FROM VIN
ibo vin ibias_osc {ibias_osc}
ibc vin ibias_cmp {ibias_cmp}
vref refsrc 0 {vref}
rref refsrc vref 1k
vrange rangesrc 0 pwl(0 {range_from*supply} {tswitch} {range_from*supply} {tswitch+10n} {range_to*supply})
rrange rangesrc range 10k

* LOAD
cout vout 0 100p
iout vout 0 pwl(0 {iload_from} {tswitch} {iload_from} {tswitch+10n} {iload_to})

xdut vin 0 vout range vref ibias_osc ibias_cmp harvest_pump

* PRESET
* As the regulation bench: vout is held at its preset for hold_cycles while
* the loop runs, on a linear ladder with the phases led low.
vpreset preset 0 {preset_v}
vhold_ctl hold_ctl 0 pwl(0 1 {thold} 1 {thold+1n} 0)
shold vout preset hold_ctl 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e13)
.param nstage=9 swing={supply/1.04}
.param drop={(supply + nstage*swing - preset_v)/(nstage + 1)}
.param step={swing - drop}
.ic v(vout)={preset_v}
.nodeset v(xdut.phi1)=0 v(xdut.phi2)=0
.ic v(xdut.xpump.na[1])={supply-drop+0*step} v(xdut.xpump.nb[1])={supply-drop+0*step}
.ic v(xdut.xpump.na[2])={supply-drop+1*step} v(xdut.xpump.nb[2])={supply-drop+1*step}
.ic v(xdut.xpump.na[3])={supply-drop+2*step} v(xdut.xpump.nb[3])={supply-drop+2*step}
.ic v(xdut.xpump.na[4])={supply-drop+3*step} v(xdut.xpump.nb[4])={supply-drop+3*step}
.ic v(xdut.xpump.na[5])={supply-drop+4*step} v(xdut.xpump.nb[5])={supply-drop+4*step}
.ic v(xdut.xpump.na[6])={supply-drop+5*step} v(xdut.xpump.nb[6])={supply-drop+5*step}
.ic v(xdut.xpump.na[7])={supply-drop+6*step} v(xdut.xpump.nb[7])={supply-drop+6*step}
.ic v(xdut.xpump.na[8])={supply-drop+7*step} v(xdut.xpump.nb[8])={supply-drop+7*step}
.ic v(xdut.xpump.na[9])={supply-drop+8*step} v(xdut.xpump.nb[9])={supply-drop+8*step}

.control
tran $&max_step $&tstop $&thold $&max_step
echo "start = $&thold" > wells.par
echo "switch = $&tswitch" >> wells.par
echo "stop = $&tstop" >> wells.par
echo "period = $&period" >> wells.par
echo "cycles = $&cycles" >> wells.par
* WAVEFORMS
.endc
.end
