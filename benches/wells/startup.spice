wells start-up: whole harvest pump from a discharged output, high range, 1.5 uA, conducting well junctions
* The bench writes supply, tstop and the saved vectors ahead of this deck.
.param ibias_osc=25n ibias_cmp=10n
.csparam tstop={tstop}

* HARVESTER AND RESERVOIR
vsup source 0 {supply}
rsup source vin 10
cres vin 0 10n

* BENCH BIAS AND REFERENCE, FROM VIN
ibo vin ibias_osc {ibias_osc}
ibc vin ibias_cmp {ibias_cmp}
vref refsrc 0 {vref}
rref refsrc vref 1k
vrange rangesrc 0 {supply}
rrange rangesrc range 10k

* LOAD
cout vout 0 100p
iout vout 0 1.5u

xdut vin 0 vout range vref ibias_osc ibias_cmp harvest_pump

* DISCHARGED OUTPUT AND STAGES (UIC), SUPPLY PRESENT
.ic v(vin)={supply} v(vout)=0

.control
tran 2n $&tstop 0 2n uic
echo "start = 0" > wells.par
echo "stop = $&tstop" >> wells.par
* WAVEFORMS
.endc
.end
