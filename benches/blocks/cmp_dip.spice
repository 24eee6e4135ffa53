comparator stop edges when a 15 mV, 40 ns dip of vout follows the stop decision on a slow ramp

.param high_range=1
.param slope={1.5k + 13.5k*high_range}
.param offside=0.04
.param thold={0.15/slope}
.param tramp={2*offside/slope}
.param dip=0.015
.csparam dip_v={dip}

* INPUT SUPPLY AND BIAS
vsupply vsource 0 {vdd}
rsupply vsource vin 10
creservoir vin 0 10n
ibias vin ibias 10n

* RANGE AND REFERENCE
vrange range_source 0 {high_range*vdd}
rrange range_source range 10k
vreference reference_source 0 {vref}
rreference reference_source vref 10k

* VOUT RAMP AND DIP
* The rising ramp of cmp_ramp. The dip source starts flat, and each run below moves its dip to a
* set delay after the stop edge of the run without a dip.
vramp ramp 0 pwl(0 {vref-offside} {thold} {vref-offside} {thold+tramp} {vref+offside} {2*thold+tramp} {vref+offside})
vdip ramp dipped pwl(0 0 1 0) $ vout is the ramp less this source
rramp dipped vout 1k

xdut vout 0 vref ibias range stop comparator

* STOP LOAD
cgates stop 0 5f
cwire stop 0 2f $ wire-load estimate

.save v(vout) v(stop)

.control
let corners = @vramp[pwl]
let t_rise_start = corners[2]
let tend = corners[6]
* Steps scale with the hold as in cmp_ramp; the dip's corners are breakpoints, so its edges are resolved.
let tstep = t_rise_start/3000

* STOP WITHOUT A DIP
tran $&tstep $&tend 0 $&tstep
let stop_excess = v(stop) - 0.5*v(vout)
let t_stop = 0
meas tran t_stop when stop_excess=0 rise=1 from=$&t_rise_start
if t_stop = 0
  echo "no stop edge on the ramp"
  quit 1
end
set decision = $&t_stop

* DIPS AFTER THE DECISION
* The dip falls by dip in 5 ns, holds 30 ns and recovers in 5 ns. Every run counts the stop edges
* after the ramp starts; a decision that holds through the dip gives one rising edge and no falling one.
set rises_max = 0
set falls_max = 0
foreach delay 0 20n 50n 100n 200n 400n
  let t0 = $decision + $delay
  let shape = vector(10)*0
  let shape[2] = t0
  let shape[4] = t0 + 5n
  let shape[5] = dip_v
  let shape[6] = t0 + 35n
  let shape[7] = dip_v
  let shape[8] = t0 + 40n
  alter @vdip[pwl] = shape
  tran $&tstep $&tend 0 $&tstep
  let above = (v(stop) - 0.5*v(vout)) gt 0
  let points = length(above)
  let change = above[1,points-1] - above[0,points-2]
  let rises = mean(change gt 0)*length(change)
  let falls = mean(change lt 0)*length(change)
  echo "dip at $delay after the decision: $&rises rising and $&falls falling stop edges"
  if rises > $rises_max
    set rises_max = $&rises
  end
  if falls > $falls_max
    set falls_max = $&falls
  end
end

echo "dip_stop_edges = $rises_max"
echo "dip_release_edges = $falls_max"
.endc
.end
