Stop and release of the clock chain at 16 instants of one period, judged at the plates
.param high_range=1
.param ibias=25n
.param vhold=1.2
.param t_stop=1 t_release=1.1
.csparam high_range={high_range}

* SUPPLY
vsup vdd 0 pwl(0 0 1u {vdd})
rsup vdd vin 10
creservoir vin 0 10n

* CONTROLS
* stop comes from the output domain as a 1.25 V level with a 20 ns edge behind 10 kohm
vrange range_src 0 {high_range*vdd}
rrange range_src range 10k
vstop stop_src 0 pwl(0 0 {t_stop} 0 {t_stop + 20n} 1.25 {t_release} 1.25 {t_release + 20n} 0)
rstop stop_src stop 10k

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
* plates carry their steady load from the first cycles.
.nodeset v(phi1)=0 v(phi2)=0
xpreset xpump.na[1] xpump.na[2] xpump.na[3] xpump.na[4] xpump.na[5] xpump.na[6] xpump.na[7] xpump.na[8] xpump.na[9]
+ xpump.nb[1] xpump.nb[2] xpump.nb[3] xpump.nb[4] xpump.nb[5] xpump.nb[6] xpump.nb[7] xpump.nb[8] xpump.nb[9]
+ stage_preset vtop={vhold}

.save v(phi1) v(phi2) v(clk) v(stop) v(vin) v(xring.halt)
.option method=gear

.control
set num_threads=1

* FREE-RUNNING PERIOD
* The low-range bias settles over about 25 us, so that range is read later.
let hr = high_range
let t_settle = 12u + 40u*(1 - hr)
let t_run = t_settle + 4u + 40u*(1 - hr)
let tstep = 2n + 8n*(1 - hr)
set tstep = "$&tstep"
tran $tstep $&t_run 0 $tstep
let half = v(vin)[length(v(vin)) - 1] / 2
let t_ref = t_run
let t_last = 0
meas tran t_ref when v(clk)=$&half rise=1 td=$&t_settle
meas tran t_last when v(clk)=$&half rise=2 td=$&t_settle
let period = t_last - t_ref
set period = "$&period"
set t_ref = "$&t_ref"
set stop_max = 0
set decision_max = 0
set runts = 0
set release_runts = 0
set overlap_max = 0
set delay_max = 0
set delay_min = 1
set stop_delay_max = 0
set decision_delay_max = 0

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
  tran $tstep $&te 0 $tstep
  let period = $period
  let t_ref = $t_ref
  let ts = $ts
  let te = $te
  let i = $i
  let half = v(vin)[length(v(vin)) - 1] / 2
  let low = half * 0.2
  let high = half * 1.8
  let start = t_ref - 60n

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
  let t_quiet = t_decide
  let t_restart = te

* RUNTS
* Judged from just before the earliest stop instant, where the plates are
* quiet. Every pulse between two crossings of vin/2 must pass 90 % of vin (a
* high pulse) or 10 % (a low pulse) and last at least a quarter of the half
* period. Coupling kicks that stay between 10 % and 90 % are not pulses.
  foreach phase phi1 phi2
    let above = v($phase) gt half
    let flips = abs(above[1,n-1] - above[0,n-2])
    let count_stop = mean(flips * stopped) * (n - 1)
    let count_decision = mean(flips * decided) * (n - 1)
    if count_stop > edges
      let edges = count_stop
    end
    if count_decision > after
      let after = count_decision
    end
    let t_edge = vecmax(flips * stopped * later)
    if t_edge > t_quiet
      let t_quiet = t_edge
    end
    let t_edge = te
    meas tran t_edge when v($phase)=$&half cross=1 td=$&t_free
    if t_edge < t_restart
      let t_restart = t_edge
    end
    let count_mid = mean(flips * judged) * (n - 1)
    let j = 1
    let t_prev = start
    while j <= count_mid
      let t_cross = te
      meas tran t_cross when v($phase)=$&half cross=$&j td=$&start
      if j > 1
        let short = (t_cross - t_prev) lt (period / 8)
        let t_mid = (t_prev + t_cross) / 2
        let v_mid = half
        let v_peak = half
        let v_trough = half
        meas tran v_mid find v($phase) at=$&t_mid
        meas tran v_peak max v($phase) from=$&t_prev to=$&t_cross
        meas tran v_trough min v($phase) from=$&t_prev to=$&t_cross
        let weak = ((v_mid gt half) and (v_peak lt high)) or ((v_mid le half) and (v_trough gt low))
        if short or weak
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

* BOTH PLATES HIGH
  let both = (v(phi1) gt half) * (v(phi2) gt half) * (time gt start)
  let dt = time[1,n-1] - time[0,n-2]
  let overlap = mean(both[0,n-2] * dt) * (n - 1)

* DELAYS
* Stop: from stop crossing half of its swing to the later of the latch's
* decision and the last plate edge. Release: to the first plate edge.
  let stop_delay = t_quiet - t_assert
  let decision_delay = t_decide - t_assert
  let delay = t_restart - t_free
  echo "run $&i: stop at $&ts, $&edges edges after stop, $&after after the decision, stop delay $&stop_delay, release delay $&delay, $&bad runts"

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
  let worst = $overlap_max
  if overlap > worst
    set overlap_max = "$&overlap"
  end
  let worst = $delay_max
  if delay > worst
    set delay_max = "$&delay"
  end
  let worst = $delay_min
  if delay < worst
    set delay_min = "$&delay"
  end
  let worst = $stop_delay_max
  if stop_delay > worst
    set stop_delay_max = "$&stop_delay"
  end
  let worst = $decision_delay_max
  if decision_delay > worst
    set decision_delay_max = "$&decision_delay"
  end
  let i = i + 1
  set i = "$&i"
end

let period_ns = $period * 1e9
let release_delay_ns = $delay_max * 1e9
let release_delay_min_ns = $delay_min * 1e9
let stop_delay_ns = $stop_delay_max * 1e9
let decision_delay_ns = $decision_delay_max * 1e9
let overlap_ns = $overlap_max * 1e9
echo "period_ns = $&period_ns"
echo "edges_after_stop_max = $stop_max"
echo "edges_after_decision_max = $decision_max"
echo "runts = $runts"
echo "release_runts = $release_runts"
echo "overlap_ns = $&overlap_ns"
echo "decision_delay_ns = $&decision_delay_ns"
echo "stop_delay_ns = $&stop_delay_ns"
echo "release_delay_ns = $&release_delay_ns"
echo "release_delay_min_ns = $&release_delay_min_ns"
.endc
.end
