array: pump array alone at a held vout, plates driven with the drivers' edges and output resistance
.param vhold=1.2
.param period=1u
.param ncycle=40 nwindow=10
.csparam period={period}
.csparam ncycle={ncycle}
.csparam nwindow={nwindow}

* HARVESTER AND RESERVOIR
vsup source 0 {vdd}
rsup source vin 10
cres vin 0 10n
vsense vin vin_pump 0

* PHASES
* Each driver is a ramp of the driver bench's plate edge (tedge, 10 to 90 %)
* behind its settled output resistance (rdrv, the mean of pull-up and
* pull-down at 50 uA), both set by the corner. Both sources are low for tgap
* between a falling and a rising ramp.
.param tgap=20n
.param ramp={tedge/0.8}
.param width={period/2 - tgap - 2*ramp}
vsrc1 src1 0 pulse(0 {vdd} {tgap} {ramp} {ramp} {width} {period})
vsrc2 src2 0 pulse(0 {vdd} {period/2 + tgap} {ramp} {ramp} {width} {period})
rdrv1 src1 phi1 {rdrv}
rdrv2 src2 phi2 {rdrv}

* ARRAY
xpump vin_pump 0 phi1 phi2 vout dnw pump_array
vout vout 0 {vhold}

* PRESET LADDER
.include $ROOT/benches/stage_preset.spice
* Stage k starts at the low side of a linear ladder that ends at vhold, so that
* the held array settles in tens of cycles.
.nodeset v(phi1)=0 v(phi2)=0
xpreset xpump.na[1] xpump.na[2] xpump.na[3] xpump.na[4] xpump.na[5] xpump.na[6] xpump.na[7] xpump.na[8] xpump.na[9]
+ xpump.nb[1] xpump.nb[2] xpump.nb[3] xpump.nb[4] xpump.nb[5] xpump.nb[6] xpump.nb[7] xpump.nb[8] xpump.nb[9]
+ stage_preset vtop={vhold}

.save v(phi1) v(vin) i(vsense) i(vout)

.control
let tstop = ncycle*period
let tstep = period/500
tran $&tstep $&tstop
let tstart = tstop - nwindow*period

* Figures start at plainly failing values, since a failed meas keeps the old one.
let vin_mean = 0
let t10_up = tstart
let t90_up = tstop
let iout = 0
let iin = 0
meas tran vin_mean avg v(vin) from=$&tstart to=$&tstop
let v10 = 0.1*vin_mean
let v90 = 0.9*vin_mean
meas tran t10_up when v(phi1)=$&v10 rise=1 td=$&tstart
meas tran t90_up when v(phi1)=$&v90 rise=1 td=$&tstart
meas tran iout avg i(vout) from=$&tstart to=$&tstop
meas tran iin avg i(vsense) from=$&tstart to=$&tstop

let rise_ns = 1e9*(t90_up - t10_up)
let iout_ua = 1e6*iout
let iin_ua = 1e6*iin
echo "rise_ns = $&rise_ns"
echo "iout_ua = $&iout_ua"
echo "iin_ua = $&iin_ua"
.endc
.end
