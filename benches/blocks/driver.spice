clk_driver pair on the pump load, vout held at 1.2 V

.param freq=1meg
.param rsrc=1meg     $ phase generator NOR output at ss, 0 C
.param tedge=20n
.param tdead=75n
.param ncycle=60
.param nwindow=10

* SUPPLY
vsup sup 0 {vdd}
rsup sup vin 10
cres vin 0 10n
vdrv vin vin_drv 0

* PHASE SOURCES
vsrc1 src1 0 pulse(0 {vdd} {tedge} {tedge} {tedge} {0.5/freq-tdead-tedge} {1/freq})
vsrc2 src2 0 pulse(0 {vdd} {0.5/freq+tedge} {tedge} {tedge} {0.5/freq-tdead-tedge} {1/freq})
rsrc1 src1 in1 {rsrc}
rsrc2 src2 in2 {rsrc}

* DRIVERS
xdrv1 vin_drv 0 in1 out1 clk_driver
xdrv2 vin_drv 0 in2 out2 clk_driver
vphi1 out1 phi1 0
vphi2 out2 phi2 0

* PUMP ON THE DRIVERS
xpump vin 0 phi1 phi2 vout pump_array
vhold vout 0 1.2

* REFERENCE PUMP ON IDEAL EDGES
* Bench-only reference with its own supply. The phases switch in 2 ns through
* 10 ohm, centred on the edges of the driver inputs so that the dead time is
* the same.
vsup_ref sup_ref 0 {vdd}
rsup_ref sup_ref vin_ref 10
cres_ref vin_ref 0 10n
vref1 rsrc_ref1 0 pulse(0 {vdd} {1.5*tedge-1n} 2n 2n {0.5/freq-tdead-2n} {1/freq})
vref2 rsrc_ref2 0 pulse(0 {vdd} {0.5/freq+1.5*tedge-1n} 2n 2n {0.5/freq-tdead-2n} {1/freq})
rref1 rsrc_ref1 phi1_ref 10
rref2 rsrc_ref2 phi2_ref 10
xpump_ref vin_ref 0 phi1_ref phi2_ref vout_ref pump_array
vhold_ref vout_ref 0 1.2

.csparam period={1/freq}
.csparam ncycle={ncycle}
.csparam nwindow={nwindow}

.save v(vin) v(phi1) v(phi2) i(vdrv) i(vphi1) i(vphi2) i(vhold) i(vhold_ref)
.tran 2n {ncycle/freq}

.control
run

* MEASUREMENT WINDOW
let tstop = ncycle*period
let tstart = tstop - nwindow*period

* Every figure starts at a plainly failing value, because a failed meas
* leaves the vector as it was.
let vin_mean_v = 0
let rise_ns = 1e9*tstop
let fall_ns = 1e9*tstop
let t10_up = tstart
let t90_up = tstop
let t90_down = tstart
let t10_down = tstop
let q_supply = 0
let q_phase = 0
let iout = 0
let iout_ideal = 1
meas tran vin_mean_v avg v(vin) from=$&tstart to=$&tstop
let v10 = 0.1*vin_mean_v
let v90 = 0.9*vin_mean_v

* EDGES OF PHI1
meas tran t10_up when v(phi1)=$&v10 rise=1 td=$&tstart
meas tran t90_up when v(phi1)=$&v90 rise=1 td=$&tstart
meas tran t90_down when v(phi1)=$&v90 fall=1 td=$&t90_up
meas tran t10_down when v(phi1)=$&v10 fall=1 td=$&t90_up
let rise_ns = 1e9*(t90_up - t10_up)
let fall_ns = 1e9*(t10_down - t90_down)
let settled_pct = 100*(t90_down - t90_up)/(0.5*period)

* CHARGE PER CYCLE
* Supply current that leaves through a phase output is pump charge. The rest
* (gate and junction charge, crowbar current of every stage) is the drivers'
* own. Phase current above the supply current at that instant comes from vss
* through a pull-down and is not counted.
let ipos = i(vphi1)*(i(vphi1) gt 0) + i(vphi2)*(i(vphi2) gt 0)
let iphase = ipos*(ipos le i(vdrv)) + i(vdrv)*(ipos gt i(vdrv))
meas tran q_supply integ i(vdrv) from=$&tstart to=$&tstop
meas tran q_phase integ iphase from=$&tstart to=$&tstop
let q_pump_pc = 1e12*q_phase/nwindow
let q_driver_pc = 1e12*(q_supply - q_phase)/nwindow

* OUTPUT CURRENT
meas tran iout avg i(vhold) from=$&tstart to=$&tstop
meas tran iout_ideal avg i(vhold_ref) from=$&tstart to=$&tstop
let iout_ua = 1e6*iout
let iout_ideal_ua = 1e6*iout_ideal
let iout_ratio_pct = 100*iout/iout_ideal

echo "vin_mean_v = $&vin_mean_v"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "settled_pct = $&settled_pct"
echo "q_driver_pc = $&q_driver_pc"
echo "q_pump_pc = $&q_pump_pc"
echo "iout_ua = $&iout_ua"
echo "iout_ideal_ua = $&iout_ideal_ua"
echo "iout_ratio_pct = $&iout_ratio_pct"
.endc
.end
