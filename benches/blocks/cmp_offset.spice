comparator input offset on a slow vout ramp

.param high_range=1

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

* VOUT RAMP
* 0.1 mV/us from 40 mV below vref, so the delay error stays below 0.3 mV in low range.
vramp ramp 0 pwl(0 {vref-0.04} 20u {vref-0.04} 820u {vref+0.04})
rramp ramp vout 1k

xdut vout 0 vref ibias range stop comparator

* STOP LOAD
cgates stop 0 5f
cwire stop 0 2f $ wire-load estimate

.save v(vout) v(stop) v(vref)

.control
tran 0.1u 820u 0 1u
let stop_excess = v(stop) - 0.5*v(vout)

let t_trip = 0
meas tran t_trip when stop_excess=0 rise=1
if t_trip > 0
  meas tran trip_v find v(vout) at=t_trip
  meas tran ref_v find v(vref) at=t_trip
  let offset_mv = (trip_v - ref_v)*1000
else
  let offset_mv = 1000
end
echo "offset_mv = $&offset_mv"
.endc
.end
