Dead time at the plates: whole clock chain on the pump array, vout held at 1.2 V
.param high_range=1
.param ibias=25n
.param vhold=1.2
.param period={1e-5 - 9e-6*high_range}
.param tstart={30u + 30u*(1 - high_range)}
.param nperiod=4
.csparam period={period}
.csparam tstart={tstart}
.csparam nperiod={nperiod}

* SUPPLY
vsup sup 0 {vdd}
rsup sup vin 10
creservoir vin 0 10n

* CONTROLS
vrange range_src 0 {high_range*vdd}
rrange range_src range 10k
rstop 0 stop 10k

* CLOCK CHAIN AND PUMP
ibias vin bias {ibias}
xring vin 0 bias range stop clk vbn ring_osc
xphase vin 0 clk vbn a1 a2 nonoverlap
xdrive1 vin 0 a1 phi1 nw clk_driver
xdrive2 vin 0 a2 phi2 nw clk_driver
xwell vin vout 0 range vbn nw driver_well
xpump vin 0 phi1 phi2 vout dnw pump_array
vout vout 0 {vhold}

* WIRE LOADS, AS IN THE TOP LEVEL
cw_clk clk 0 5f
cw_a1 a1 0 5f
cw_a2 a2 0 5f
cw_vbn vbn 0 10f
cw_stop stop 0 15f
cw_range range 0 20f

* PRESET LADDER
.include $ROOT/benches/stage_preset.spice
* Stage k starts at the low side of a linear ladder that ends at vhold, so the
* plates carry their steady transfer current within a few cycles.
.nodeset v(phi1)=0 v(phi2)=0
xpreset xpump.na[1] xpump.na[2] xpump.na[3] xpump.na[4] xpump.na[5] xpump.na[6] xpump.na[7] xpump.na[8] xpump.na[9]
+ xpump.nb[1] xpump.nb[2] xpump.nb[3] xpump.nb[4] xpump.nb[5] xpump.nb[6] xpump.nb[7] xpump.nb[8] xpump.nb[9]
+ stage_preset vtop={vhold}

.save v(vin) v(a1) v(a2) v(phi1) v(phi2)
.option method=gear

.control
* Edges need about 1 ns of resolution in both ranges.
let tstop = tstart + (nperiod + 1)*period
tran 1n $&tstop 0 1n

* LEVELS
let vin_mean = 0
meas tran vin_mean avg v(vin) from=$&tstart to=$&tstop
let v10 = 0.1*vin_mean
let v50 = 0.5*vin_mean
let v90 = 0.9*vin_mean

* EDGES
* For each handover: the falling plate's 50 % and 10 % crossings, then the
* rising plate's 10 %, 50 % and 90 % crossings. The rising plate is searched
* from the falling plate's 90 % crossing: while the other plate rises, its
* transfer current lifts the low plate above 10 % of vin for a few ns, and with
* a short high phase that bump falls within a quarter period of the handover.
* A rising plate that leads the falling one then finds no crossing and fails. The generator's own edges lead
* the plates by the drivers' latency, so they are searched from half a period
* before. Every figure starts at a plainly failing value, since a failed meas
* keeps the old one.
let n_edges = 2*nperiod
let gap = vector(n_edges)*0 - 1
let dead = vector(n_edges)*0 + period
let rise = vector(n_edges)*0 + period
let fall = vector(n_edges)*0 + period
let gen = vector(n_edges)*0 + period
let k = 0
let odd = 0
let t = tstart
while k < n_edges
  if odd = 0
    set down = phi1
    set up = phi2
    set down_in = a1
    set up_in = a2
  else
    set down = phi2
    set up = phi1
    set down_in = a2
    set up_in = a1
  end
  let t_f90 = tstop
  let t_f50 = tstop
  let t_f10 = tstop
  let t_r10 = 0
  let t_r50 = tstop
  let t_r90 = tstop
  let t_in_f = tstop
  let t_in_r = tstop
  meas tran t_f50 when v($down)=$&v50 fall=1 td=$&t
  let t_from = t_f50 - period/4
  meas tran t_f90 when v($down)=$&v90 fall=1 td=$&t_from
  meas tran t_f10 when v($down)=$&v10 fall=1 td=$&t_from
  let t_hand = t_f90
  meas tran t_r10 when v($up)=$&v10 rise=1 td=$&t_hand
  meas tran t_r50 when v($up)=$&v50 rise=1 td=$&t_hand
  meas tran t_r90 when v($up)=$&v90 rise=1 td=$&t_hand
  let t_from = t_f50 - period/2
  meas tran t_in_f when v($down_in)=$&v50 fall=1 td=$&t_from
  meas tran t_in_r when v($up_in)=$&v50 rise=1 td=$&t_in_f
  let gap[k] = t_r10 - t_f10
  let dead[k] = t_r50 - t_f50
  let rise[k] = t_r90 - t_r10
  let fall[k] = t_f10 - t_f90
  let gen[k] = t_in_r - t_in_f
  let t = t_f50 + period/4
  let odd = 1 - odd
  let k = k + 1
end
let gap_min_ns = 1e9*vecmin(gap)
let dead_min_ns = 1e9*vecmin(dead)
let dead_max_ns = 1e9*vecmax(dead)
let rise_ns = 1e9*vecmax(rise)
let fall_ns = 1e9*vecmax(fall)
let gen_dead_min_ns = 1e9*vecmin(gen)
let gen_dead_max_ns = 1e9*vecmax(gen)

* OVERLAP
* Time with both plates above half of vin, summed over the window.
let both = (v(phi1) gt v50)*(v(phi2) gt v50)*(time gt tstart)
let n = length(both)
let dt = time[1,n-1] - time[0,n-2]
let overlap_ns = 1e9*mean(both[0,n-2]*dt)*(n - 1)

echo "gap_min_ns = $&gap_min_ns"
echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "overlap_ns = $&overlap_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "gen_dead_min_ns = $&gen_dead_min_ns"
echo "gen_dead_max_ns = $&gen_dead_max_ns"
.endc
.end
