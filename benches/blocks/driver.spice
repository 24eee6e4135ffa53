clk_driver pair on the pump array from the real phase generator, vout held at 1.2 V
.param ibias=25n
.param vhold=1.2
.param period=1u
.param ncycle=40 nwindow=10
.csparam period={period}
.csparam ncycle={ncycle}
.csparam nwindow={nwindow}

* SUPPLIES
* The drivers have a feed of their own so that their charge can be read apart.
vsup sup 0 {vdd}
rsup sup vin 10
cres vin 0 10n
vdrv vin vin_drv 0
vsup_gen sup_gen 0 {vdd}
rsup_gen sup_gen vin_gen 10
cres_gen vin_gen 0 10n

* CLOCK SOURCE, HIGH RANGE
ibias vin_gen bias {ibias}
vrange range_src 0 {vdd}
rrange range_src range 10k
rstop 0 stop 10k
xring vin_gen 0 bias range stop clk vbn ring_osc
xphase vin_gen 0 clk vbn a1 a2 nonoverlap
cw_clk clk 0 5f
cw_a1 a1 0 5f
cw_a2 a2 0 5f
cw_vbn vbn 0 10f

* DRIVERS AND PUMP
xdrv1 vin_drv 0 a1 out1 nw clk_driver
xdrv2 vin_drv 0 a2 out2 nw clk_driver
xwell vin_drv vout 0 range vbn nw driver_well
vphi1 out1 phi1 0
vphi2 out2 phi2 0
xpump vin 0 phi1 phi2 vout dnw pump_array
vhold vout 0 {vhold}

* REFERENCE PUMP ON IDEAL EDGES
* Bench-only copy with its own supply. Its plates switch in about 2 ns through
* 10 ohm at the generator's own crossings, so the dead time is the generator's.
vsup_ref sup_ref 0 {vdd}
rsup_ref sup_ref vin_ref 10
cres_ref vin_ref 0 10n
bphi1_ref phi1_src 0 v={vdd}*(0.5 + 0.5*tanh((v(a1) - {vdd}/2)/0.01))
bphi2_ref phi2_src 0 v={vdd}*(0.5 + 0.5*tanh((v(a2) - {vdd}/2)/0.01))
rphi1_ref phi1_src phi1_ref 10
rphi2_ref phi2_src phi2_ref 10
xpump_ref vin_ref 0 phi1_ref phi2_ref vout_ref dnw_ref pump_array
vhold_ref vout_ref 0 {vhold}

* PRESET LADDER
.include $ROOT/benches/stage_preset.spice
* Stage k starts at the low side of a linear ladder that ends at vhold, so that
* both pumps settle within the run.
.nodeset v(phi1)=0 v(phi2)=0 v(phi1_ref)=0 v(phi2_ref)=0
xpreset xpump.na[1] xpump.na[2] xpump.na[3] xpump.na[4] xpump.na[5] xpump.na[6] xpump.na[7] xpump.na[8] xpump.na[9]
+ xpump.nb[1] xpump.nb[2] xpump.nb[3] xpump.nb[4] xpump.nb[5] xpump.nb[6] xpump.nb[7] xpump.nb[8] xpump.nb[9]
+ stage_preset vtop={vhold}
xpreset_ref xpump_ref.na[1] xpump_ref.na[2] xpump_ref.na[3] xpump_ref.na[4] xpump_ref.na[5] xpump_ref.na[6] xpump_ref.na[7] xpump_ref.na[8] xpump_ref.na[9]
+ xpump_ref.nb[1] xpump_ref.nb[2] xpump_ref.nb[3] xpump_ref.nb[4] xpump_ref.nb[5] xpump_ref.nb[6] xpump_ref.nb[7] xpump_ref.nb[8] xpump_ref.nb[9]
+ stage_preset vtop={vhold}

.save v(vin) v(a1) v(a2) v(phi1) v(phi2) i(vdrv) i(vphi1) i(vphi2) i(vhold) i(vhold_ref)

* Gear integration at a 0.5 ns step. The trapezoidal rule at 2 ns left an off
* last-stage PMOS carrying 50 uA in place of its 50 nA leakage, and a coarser
* step lets the ideal-edge pump gain 2 to 4 %.
.option method=gear

.control
let tstop = ncycle*period
tran 0.5n $&tstop 0 0.5n

* MEASUREMENT WINDOW
* The ring sets the period; the window is the last nwindow of its periods.
let vin_mean_v = 0
let t_from = tstop - nwindow*period
meas tran vin_mean_v avg v(vin) from=$&t_from to=$&tstop
let v10 = 0.1*vin_mean_v
let v50 = 0.5*vin_mean_v
let v90 = 0.9*vin_mean_v
let t_first = 0
let t_last = tstop
meas tran t_last when v(a1)=$&v50 rise=last
let t_from = t_last - (nwindow + 0.5)*period
meas tran t_first when v(a1)=$&v50 rise=1 td=$&t_from
let cycles = 0
let t_cross = t_first
let t_next = t_first
let t_end = t_last - period/4
while t_next < t_end
  let t_after = t_cross + period/2
  meas tran t_next when v(a1)=$&v50 rise=1 td=$&t_after
  let t_cross = t_next
  let cycles = cycles + 1
end
let tstart = t_first
let tstop = t_cross
let period_ns = 1e9*(tstop - tstart)/cycles

* Every figure starts at a plainly failing value, because a failed meas
* leaves the vector as it was.
let rise_ns = 1e9*period
let fall_ns = 1e9*period
let gen_dead_ns = 0
let plate_dead_ns = 0
let t10_up = tstart
let t90_up = tstop
let t90_down = tstart
let t10_down = tstop
let t_a2f = tstop
let t_a1r = tstart
let t_p2f = tstop
let t_p1r = tstart
let q_supply = 0
let q_phase = 0
let iout = 0
let iout_ideal = 1

* EDGES OF PHI1 AND THE DEAD TIME BEFORE THEM
meas tran t10_up when v(phi1)=$&v10 rise=1 td=$&tstart
meas tran t90_up when v(phi1)=$&v90 rise=1 td=$&tstart
meas tran t90_down when v(phi1)=$&v90 fall=1 td=$&t90_up
meas tran t10_down when v(phi1)=$&v10 fall=1 td=$&t90_up
let t_from = tstart - period/2
meas tran t_a2f when v(a2)=$&v50 fall=1 td=$&t_from
meas tran t_a1r when v(a1)=$&v50 rise=1 td=$&t_a2f
let t_from = tstart - period/4
meas tran t_p2f when v(phi2)=$&v50 fall=1 td=$&t_from
meas tran t_p1r when v(phi1)=$&v50 rise=1 td=$&t_p2f
let rise_ns = 1e9*(t90_up - t10_up)
let fall_ns = 1e9*(t10_down - t90_down)
let gen_dead_ns = 1e9*(t_a1r - t_a2f)
let plate_dead_ns = 1e9*(t_p1r - t_p2f)

* CHARGE PER CYCLE
* Supply current that leaves through a phase output is pump charge. The rest
* (gate and junction charge, crowbar current of every stage) is the drivers'
* own. Phase current above the supply current at that instant comes from vss
* through a pull-down and is not counted.
let ipos = i(vphi1)*(i(vphi1) gt 0) + i(vphi2)*(i(vphi2) gt 0)
let iphase = ipos*(ipos le i(vdrv)) + i(vdrv)*(ipos gt i(vdrv))
meas tran q_supply integ i(vdrv) from=$&tstart to=$&tstop
meas tran q_phase integ iphase from=$&tstart to=$&tstop
let q_pump_pc = 1e12*q_phase/cycles
let q_driver_pc = 1e12*(q_supply - q_phase)/cycles

* OUTPUT CURRENT
meas tran iout avg i(vhold) from=$&tstart to=$&tstop
meas tran iout_ideal avg i(vhold_ref) from=$&tstart to=$&tstop
let iout_ua = 1e6*iout
let iout_ideal_ua = 1e6*iout_ideal
let iout_ratio_pct = 100*iout/iout_ideal

echo "vin_mean_v = $&vin_mean_v"
echo "period_ns = $&period_ns"
echo "gen_dead_ns = $&gen_dead_ns"
echo "plate_dead_ns = $&plate_dead_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "q_driver_pc = $&q_driver_pc"
echo "q_pump_pc = $&q_pump_pc"
echo "iout_ua = $&iout_ua"
echo "iout_ideal_ua = $&iout_ideal_ua"
echo "iout_ratio_pct = $&iout_ratio_pct"
.endc
.end
