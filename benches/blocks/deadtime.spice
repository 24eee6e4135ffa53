Phase generator dead time driven by the ring oscillator
.param high_range=1
.param ibias=25n

* SUPPLY
vsup vdd 0 pwl(0 0 1u {vdd})
rsup vdd vin 10
creservoir vin 0 10n

* CONTROLS
vrange range_src 0 {high_range * vdd}
rrange range_src range 10k
rstop 0 stop 10k
vflag range_flag 0 {high_range}

* CLOCK CHAIN
ibias vin bias {ibias}
xring vin 0 bias range stop clk vbn ring_osc
xphase vin 0 clk vbn a1 a2 nonoverlap

* LOADS
* Stand-in of the clock driver input: nfet_01v8_lvt W=1 L=0.35, pfet_01v8_lvt W=4 L=0.5.
.subckt driver_load in vin vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vin vin sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
xload1 a1 vin 0 driver_load
xload2 a2 vin 0 driver_load

.save v(a1) v(a2) v(vin) v(range_flag)
.tran 2n {40u + (1 - high_range) * 75u}

.control
run
let half = v(vin)[length(v(vin)) - 1] / 2
let start = 30u + (1 - v(range_flag)[0]) * 30u

* DEAD TIME
* Both edges of four periods: a2 falling to a1 rising, and a1 falling to a2 rising.
let dead = vector(8) * 0
let k = 0
let t = start
while k < 4
  let t_a2f = t
  let t_a1r = t
  meas tran t_a2f when v(a2)=$&half fall=1 td=$&t
  meas tran t_a1r when v(a1)=$&half rise=1 td=$&t_a2f
  let dead[2 * k] = t_a1r - t_a2f
  let t_a1f = t_a1r
  let t_a2r = t_a1r
  meas tran t_a1f when v(a1)=$&half fall=1 td=$&t_a1r
  meas tran t_a2r when v(a2)=$&half rise=1 td=$&t_a1f
  let dead[2 * k + 1] = t_a2r - t_a1f
  let t = t_a2r
  let k = k + 1
end
let dead_min_ns = vecmin(dead) * 1e9
let dead_max_ns = vecmax(dead) * 1e9

* OVERLAP
let both = (v(a1) gt half) * (v(a2) gt half) * (time gt 10u)
let n = length(both)
let dt = time[1,n-1] - time[0,n-2]
let overlap_ns = mean(both[0,n-2] * dt) * (n - 1) * 1e9

echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "overlap_ns = $&overlap_ns"
.endc
.end
