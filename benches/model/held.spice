model held run: the whole IP with vout held by the bench
* The bench writes high_range, vhold and the run length ahead of this deck.
.param ibias_osc=25n ibias_cmp=10n
.param period={1e-5 - 9e-6*high_range}
.csparam period={period}
.csparam ncycle={ncycle}
.csparam nwindow={nwindow}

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

xdut vin 0 vout range vref ibias_osc ibias_cmp harvest_pump
vhold vout 0 {vhold}

* PRESET LADDER
.param nstage=9 swing={vdd/1.04}
.param drop={(vdd + nstage*swing - vhold)/(nstage + 1)}
.param step={swing - drop}
.nodeset v(xdut.phi1)=0 v(xdut.phi2)=0
.ic v(xdut.xpump.na[1])={vdd-drop+0*step} v(xdut.xpump.nb[1])={vdd-drop+0*step}
.ic v(xdut.xpump.na[2])={vdd-drop+1*step} v(xdut.xpump.nb[2])={vdd-drop+1*step}
.ic v(xdut.xpump.na[3])={vdd-drop+2*step} v(xdut.xpump.nb[3])={vdd-drop+2*step}
.ic v(xdut.xpump.na[4])={vdd-drop+3*step} v(xdut.xpump.nb[4])={vdd-drop+3*step}
.ic v(xdut.xpump.na[5])={vdd-drop+4*step} v(xdut.xpump.nb[5])={vdd-drop+4*step}
.ic v(xdut.xpump.na[6])={vdd-drop+5*step} v(xdut.xpump.nb[6])={vdd-drop+5*step}
.ic v(xdut.xpump.na[7])={vdd-drop+6*step} v(xdut.xpump.nb[7])={vdd-drop+6*step}
.ic v(xdut.xpump.na[8])={vdd-drop+7*step} v(xdut.xpump.nb[8])={vdd-drop+7*step}
.ic v(xdut.xpump.na[9])={vdd-drop+8*step} v(xdut.xpump.nb[9])={vdd-drop+8*step}

.save v(vin) v(xdut.phi1) i(vsup) i(vhold)

.control
let tstop = ncycle*period
let tstep = period/500
tran $&tstep $&tstop 0 $&tstep
let tstart = tstop - nwindow*period

* A failed meas keeps its old value, so both figures start far off.
let iout = 1
let iin = -1
meas tran iout avg i(vhold) from=$&tstart to=$&tstop
meas tran iin avg i(vsup) from=$&tstart to=$&tstop
let iout_ua = 1e6*iout
let iin_ua = -1e6*iin
echo "iout_ua = $&iout_ua"
echo "iin_ua = $&iin_ua"
.endc
.end
