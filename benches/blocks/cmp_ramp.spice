comparator delay on a slow ramp of vout across vref, from the output's resting level

.param high_range=1
.param slope={1.5k + 13.5k*high_range}
.param offside=0.04
.param thold={0.15/slope}
.param tramp={2*offside/slope}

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

* VOUT RAMPS
* 15 mV/us in high range and 1.5 mV/us in low range, each from 40 mV beyond vref after a hold of
* 150 mV worth of ramp time, so the comparator starts from its settled state on either side.
vramp ramp 0 pwl(0 {vref-offside} {thold} {vref-offside} {thold+tramp} {vref+offside}
+ {2*thold+tramp} {vref+offside} {2*thold+2*tramp} {vref-offside} {3*thold+2*tramp} {vref-offside})
rramp ramp vout 1k

xdut vout 0 vref ibias range stop comparator

* STOP LOAD
cgates stop 0 5f
cwire stop 0 2f $ wire-load estimate

.save v(vout) v(stop) v(vref)

.control
* Steps scale with the hold so that both ranges take the same number of points.
let corners = @vramp[pwl]
let thold = corners[2]
let tstep = thold/3000
let tend = corners[10]
tran $&tstep $&tend 0 $&tstep

let stop_excess = v(stop) - 0.5*v(vout)
let vout_excess = v(vout) - v(vref)
let t_rise_start = corners[2]
let t_fall_start = corners[6]

* A missing edge reports the whole hold and ramp that follow the crossing.
let t_up = 0
let t_down = 0
let t_stop = 0
let t_release = 0
meas tran t_up when vout_excess=0 rise=1
meas tran t_down when vout_excess=0 fall=1
meas tran t_stop when stop_excess=0 rise=1 from=$&t_rise_start
meas tran t_release when stop_excess=0 fall=1 from=$&t_fall_start
meas tran stop_start_v find v(stop) at=$&t_rise_start
meas tran release_start_v find v(stop) at=$&t_fall_start

let ramp_stop_us = (corners[6] - corners[2])*1e6
let ramp_release_us = (corners[10] - corners[6])*1e6
if (t_stop > 0) & (t_up > 0) & (stop_start_v < 0.5*corners[1])
  let ramp_stop_us = (t_stop - t_up)*1e6
end
if (t_release > 0) & (t_down > 0) & (release_start_v > 0.5*corners[5])
  let ramp_release_us = (t_release - t_down)*1e6
end
echo "ramp_stop_us = $&ramp_stop_us"
echo "ramp_release_us = $&ramp_release_us"
.endc
.end
