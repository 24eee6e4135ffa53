pump_current: pump output at a held vout with the whole real clock chain, against ideal edges
.param high_range=1
.param vhold=1.2
.param ibias_osc=25n
.param period={1e-5 - 9e-6*high_range}
.param ncycle=40 nwindow=10
.csparam period={period}
.csparam ncycle={ncycle}
.csparam nwindow={nwindow}

* HARVESTER AND RESERVOIR
vsup source 0 {vdd}
rsup source vin 10
cres vin 0 10n
vsense vin vin_chain 0

* BENCH BIAS AND RANGE
ibo vin_chain ibias {ibias_osc}
vrange rangesrc 0 {high_range*vdd}
rrange rangesrc range 10k
rstop 0 stop 10k

* CLOCK CHAIN AND PUMP
xring vin_chain 0 ibias range stop clk vbn ring_osc
xphase vin_chain 0 clk vbn a1 a2 nonoverlap
xdrive1 vin_chain 0 a1 phi1 nw clk_driver
xdrive2 vin_chain 0 a2 phi2 nw clk_driver
xwell vin_chain vout 0 range vbn nw driver_well
xpump vin_chain 0 phi1 phi2 vout dnw pump_array
vout vout 0 {vhold}

* REFERENCE PUMP ON IDEAL EDGES
* Bench-only copy with its own supply. Its plates follow the ring's clock with
* about 2 ns edges, no dead time and no droop, so the ratio of the two currents
* is what the phase generator and drivers let through at the ring's frequency.
vsup_ref sup_ref 0 {vdd}
rsup_ref sup_ref vin_ref 10
cres_ref vin_ref 0 10n
bphi1_ref phi1_src 0 v={vdd}*(0.5 + 0.5*tanh((v(clk) - {vdd}/2)/0.01))
bphi2_ref phi2_src 0 v={vdd}*(0.5 - 0.5*tanh((v(clk) - {vdd}/2)/0.01))
rphi1_ref phi1_src phi1_ref 10
rphi2_ref phi2_src phi2_ref 10
xpump_ref vin_ref 0 phi1_ref phi2_ref vout_ref dnw_ref pump_array
vout_ref vout_ref 0 {vhold}

* PRESET LADDER
.include $ROOT/benches/stage_preset.spice
* Both plates led low and stage k at the low side of a linear ladder that ends
* at vhold, so that the held pump settles in tens of cycles, not hundreds.
.nodeset v(phi1)=0 v(phi2)=0 v(phi1_ref)=0 v(phi2_ref)=0
xpreset xpump.na[1] xpump.na[2] xpump.na[3] xpump.na[4] xpump.na[5] xpump.na[6] xpump.na[7] xpump.na[8] xpump.na[9]
+ xpump.nb[1] xpump.nb[2] xpump.nb[3] xpump.nb[4] xpump.nb[5] xpump.nb[6] xpump.nb[7] xpump.nb[8] xpump.nb[9]
+ stage_preset vtop={vhold}
xpreset_ref xpump_ref.na[1] xpump_ref.na[2] xpump_ref.na[3] xpump_ref.na[4] xpump_ref.na[5] xpump_ref.na[6] xpump_ref.na[7] xpump_ref.na[8] xpump_ref.na[9]
+ xpump_ref.nb[1] xpump_ref.nb[2] xpump_ref.nb[3] xpump_ref.nb[4] xpump_ref.nb[5] xpump_ref.nb[6] xpump_ref.nb[7] xpump_ref.nb[8] xpump_ref.nb[9]
+ stage_preset vtop={vhold}

.save v(clk) v(vin) i(vsense) i(vout) i(vout_ref)

.control
let tstop = ncycle*period
let tstep = period/500
tran $&tstep $&tstop
let tstart = tstop - nwindow*period

* Figures start at plainly failing values, since a failed meas keeps the old one.
let half = 0
let t_first = tstop
let t_last = tstart
let iout = 0
let iout_ideal = 1
let iin = 0
let vin_low = 0
meas tran half avg v(vin) from=$&tstart to=$&tstop
let half = half/2
meas tran t_first when v(clk)=$&half rise=1 td=$&tstart
meas tran t_last when v(clk)=$&half rise=6 td=$&tstart
meas tran iout avg i(vout) from=$&tstart to=$&tstop
meas tran iout_ideal avg i(vout_ref) from=$&tstart to=$&tstop
meas tran iin avg i(vsense) from=$&tstart to=$&tstop
meas tran vin_low min v(vin) from=$&tstart to=$&tstop

let freq_khz = 5/(t_last - t_first)*1e-3
let iout_ua = 1e6*iout
let iout_ideal_ua = 1e6*iout_ideal
let transfer_pct = 100*iout/iout_ideal
let iin_ua = 1e6*iin
echo "freq_khz = $&freq_khz"
echo "iout_ua = $&iout_ua"
echo "iout_ideal_ua = $&iout_ideal_ua"
echo "transfer_pct = $&transfer_pct"
echo "iin_ua = $&iin_ua"
echo "vin_min_v = $&vin_low"
.endc
.end
