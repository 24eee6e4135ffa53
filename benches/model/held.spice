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
.nodeset v(xdut.phi1)=0 v(xdut.phi2)=0
xpreset xdut.xpump.na[1] xdut.xpump.na[2] xdut.xpump.na[3] xdut.xpump.na[4] xdut.xpump.na[5] xdut.xpump.na[6] xdut.xpump.na[7] xdut.xpump.na[8] xdut.xpump.na[9]
+ xdut.xpump.nb[1] xdut.xpump.nb[2] xdut.xpump.nb[3] xdut.xpump.nb[4] xdut.xpump.nb[5] xdut.xpump.nb[6] xdut.xpump.nb[7] xdut.xpump.nb[8] xdut.xpump.nb[9]
+ stage_preset vtop={vhold}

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
