model start run: the whole IP from a discharged start, vout led up to a held level
* The bench writes high_range, vhold and the run length ahead of this deck.
* Every node starts at 0 V, the input steps up in 1 us, and vout is led up
* over nramp periods, as a start-up brings it, then held for the count.
.param ibias_osc=25n ibias_cmp=10n
.param period={1e-5 - 9e-6*high_range}
.csparam period={period}
.csparam ncycle={ncycle}
.csparam nfrom={nfrom}

* HARVESTER AND RESERVOIR
vsup source 0 pwl(0 0 1u {vdd})
rsup source vin 10
cres vin 0 10n

* BENCH BIAS AND REFERENCE, FROM VIN
ibo vin ibias_osc {ibias_osc}
ibc vin ibias_cmp {ibias_cmp}
vref refsrc 0 {vref}
rref refsrc vref 1k
vrange rangesrc 0 pwl(0 0 1u {high_range*vdd})
rrange rangesrc range 10k

xdut vin 0 vout range vref ibias_osc ibias_cmp harvest_pump
vhold vout 0 pwl(0 0 {nramp*period} {vhold})

.save v(vin) i(vsup) i(vhold)

.control
let tstop = ncycle*period
let tstep = period/500
tran $&tstep $&tstop 0 $&tstep uic
let tstart = nfrom*period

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
