Stop and release timing of the clock chain at 16 instants of one period
.param ibias=25n
.param t_stop=1 t_release=1.1

* SUPPLY
vsup vdd 0 pwl(0 0 1u {vdd})
rsup vdd vin 10
creservoir vin 0 10n

* CONTROLS
* stop comes from the output domain as a 1.25 V level with a 20 ns edge behind 10 kohm
vrange range_src 0 {vdd}
rrange range_src range 10k
vstop stop_src 0 pwl(0 0 {t_stop} 0 {t_stop + 20n} 1.25 {t_release} 1.25 {t_release + 20n} 0)
rstop stop_src stop 10k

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

.save v(a1) v(a2) v(clk) v(stop) v(vin) v(xring.halt)

.control
set num_threads=1

* FREE-RUNNING PERIOD
tran 2n 16u
let half = v(vin)[length(v(vin)) - 1] / 2
let t_ref = 16u
let t_last = 0
meas tran t_ref when v(clk)=$&half rise=1 td=12u
meas tran t_last when v(clk)=$&half rise=3 td=12u
let period = (t_last - t_ref) / 2
set period = "$&period"
set t_ref = "$&t_ref"
set stop_max = 0
set decision_max = 0
set runts = 0
set release_runts = 0
set delay_max = 0
set delay_min = 1

let i = 0
set i = 0
while i < 16
  let period = $period
  let t_ref = $t_ref
  let ts = t_ref + i * period / 16 - 30n
  let tr = ts + 8 * period
  let te = tr + 6 * period
  set ts = "$&ts"
  set te = "$&te"
  alterparam t_stop = $&ts
  alterparam t_release = $&tr
  reset
  tran 2n $te
  let period = $period
  let t_ref = $t_ref
  let ts = $ts
  let te = $te
  let i = $i
  let half = v(vin)[length(v(vin)) - 1] / 2
  let low = half * 0.2
  let high = half * 1.8
  let start = t_ref - period / 4

* EDGES AFTER STOP AND AFTER THE DECISION
  let t_assert = te
  let t_decide = te
  let t_free = te
  meas tran t_assert when v(stop)=0.625 rise=1
  meas tran t_decide when v(xring.halt)=$&half rise=1 td=$&ts
  meas tran t_free when v(stop)=0.625 fall=1
  let n = length(time)
  let later = time[1,n-1]
  let stopped = (later gt t_assert) * (later lt t_free)
  let decided = (later gt t_decide) * (later lt t_free)
  let judged = later gt start
  let edges = 0
  let after = 0
  let bad = 0
  let bad_release = 0

* RUNTS
* Every crossing of vin/2 must come with crossings of 10 % and 90 % of vin,
* and no pulse may be shorter than a quarter of the half period.
  foreach phase a1 a2
    let above = v($phase) gt half
    let above_low = v($phase) gt low
    let above_high = v($phase) gt high
    let flips = abs(above[1,n-1] - above[0,n-2])
    let count_stop = mean(flips * stopped) * (n - 1)
    let count_decision = mean(flips * decided) * (n - 1)
    if count_stop > edges
      let edges = count_stop
    end
    if count_decision > after
      let after = count_decision
    end
    let count_mid = mean(flips * judged) * (n - 1)
    let count_low = mean(abs(above_low[1,n-1] - above_low[0,n-2]) * judged) * (n - 1)
    let count_high = mean(abs(above_high[1,n-1] - above_high[0,n-2]) * judged) * (n - 1)
    if count_low ne count_mid
      let bad = bad + 1
    end
    if count_high ne count_mid
      let bad = bad + 1
    end
    let j = 1
    let t_prev = start
    while j <= count_mid
      let t_cross = te
      meas tran t_cross when v($phase)=$&half cross=$&j td=$&start
      if j > 1
        if (t_cross - t_prev) < (period / 8)
          let bad = bad + 1
          if t_prev > t_free
            let bad_release = bad_release + 1
          end
        end
      end
      let t_prev = t_cross
      let j = j + 1
    end
  end

* RELEASE
  let t_restart = te
  meas tran t_restart when v(clk)=$&half cross=1 td=$&t_free
  let delay = t_restart - t_free
  echo "run $&i: stop at $&ts, $&edges edges after stop, $&after after the decision, release delay $&delay, $&bad runts"

  let total = $runts + bad
  set runts = "$&total"
  let total = $release_runts + bad_release
  set release_runts = "$&total"
  let worst = $stop_max
  if edges > worst
    set stop_max = "$&edges"
  end
  let worst = $decision_max
  if after > worst
    set decision_max = "$&after"
  end
  let worst = $delay_max
  if delay > worst
    set delay_max = "$&delay"
  end
  let worst = $delay_min
  if delay < worst
    set delay_min = "$&delay"
  end
  let i = i + 1
  set i = "$&i"
end

let period_ns = $period * 1e9
let release_delay_ns = $delay_max * 1e9
let release_delay_min_ns = $delay_min * 1e9
echo "period_ns = $&period_ns"
echo "edges_after_stop_max = $stop_max"
echo "edges_after_decision_max = $decision_max"
echo "runts = $runts"
echo "release_runts = $release_runts"
echo "release_delay_ns = $&release_delay_ns"
echo "release_delay_min_ns = $&release_delay_min_ns"
.endc
.end
