model clock run: ring, phase generator and drivers on the pump array, vout held
* The bench writes high_range, vhold and the run length ahead of this deck.
.param ibias_osc=25n
.param period={1e-5 - 9e-6*high_range}
.csparam period={period}
.csparam ncycle={ncycle}

* HARVESTER AND RESERVOIR
* Ring and phase generator, drivers and pump each have a sense source, so the
* clock chain's own current is read apart from the pump's charge.
vsup source 0 {vdd}
rsup source vin 10
cres vin 0 10n
vgen vin vin_gen 0
vdrv vin vin_drv 0
vpump vin vin_pump 0

* BENCH BIAS AND RANGE
ibo vin_gen ibias {ibias_osc}
vrange rangesrc 0 {high_range*vdd}
rrange rangesrc range 10k
rstop 0 stop 10k

* CLOCK CHAIN
xring vin_gen 0 ibias range stop clk vbn ring_osc
xphase vin_gen 0 clk vbn a1 a2 nonoverlap
cw_clk clk 0 5f
cw_a1 a1 0 5f
cw_a2 a2 0 5f
cw_vbn vbn 0 10f
xdrive1 vin_drv 0 a1 out1 nw clk_driver
xdrive2 vin_drv 0 a2 out2 nw clk_driver
xwell vin_drv vout 0 range vbn nw driver_well
vphi1 out1 phi1 0
vphi2 out2 phi2 0

* PUMP LOAD
xpump vin_pump 0 phi1 phi2 vout dnw pump_array
vhold vout 0 {vhold}

* PRESET LADDER
.nodeset v(phi1)=0 v(phi2)=0
xpreset xpump.na[1] xpump.na[2] xpump.na[3] xpump.na[4] xpump.na[5] xpump.na[6] xpump.na[7] xpump.na[8] xpump.na[9]
+ xpump.nb[1] xpump.nb[2] xpump.nb[3] xpump.nb[4] xpump.nb[5] xpump.nb[6] xpump.nb[7] xpump.nb[8] xpump.nb[9]
+ stage_preset vtop={vhold}

* Gear integration. The trapezoidal rule rings in the supply currents by tens
* of uA from step to step, which would split the drivers' own charge wrongly.
.option method=gear

.save v(phi1) v(phi2) v(vin) i(vgen) i(vdrv) i(vphi1) i(vphi2)

.control
let tstop = ncycle*period
let tstep = period/500
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(phi1) v(phi2) v(vin) i(vgen) i(vdrv) i(vphi1) i(vphi2)
.endc
.end
