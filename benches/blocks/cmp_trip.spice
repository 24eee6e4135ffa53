comparator trip level and supply current on a swept vout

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
* Supply and sense are the same node. The ramp rises to 0.9 V in 50 us, then at 0.1 mV/us to 1.35 V.
vramp ramp 0 pwl(0 0 50u 0.9 4.55m 1.35)
rramp ramp vout 1k

xdut vout 0 vref ibias range stop comparator

* STOP LOAD
cgates stop 0 5f
cwire stop 0 2f $ wire-load estimate

.save v(vout) v(stop) v(vref) v(xdut.lv) i(vramp)

.control
tran 0.2u 4.55m 0 2u
* Stop counts as high above half of vref, so a partial level at low vout never reads as a trip.
let stop_excess = v(stop) - 0.5*v(vref)
let supply_na = -i(vramp)*1e9

* A missing event leaves its time at 0 and prints 99 V.
let t_trip = 0
let t_valid = 0
meas tran t_trip when stop_excess=0 rise=1
if t_trip > 0
  meas tran trip_v find v(vout) at=t_trip
  let below_v = trip_v - 0.01
  meas tran t_below when v(vout)=below_v rise=1
  meas tran stop_low_max_v max v(stop) from=0 to=t_below
else
  let trip_v = 99
  meas tran stop_low_max_v max v(stop)
end

* SUPPLY-VALID THRESHOLD
let gate_excess = v(xdut.lv) - 0.5*v(vout)
meas tran t_valid when gate_excess=0 fall=last
if t_valid > 0
  meas tran valid_v find v(vout) at=t_valid
else
  let valid_v = 99
end

* LEVELS AND CURRENTS
meas tran t_1v2 when v(vout)=1.20 rise=1
meas tran t_1v3 when v(vout)=1.30 rise=1
meas tran t_1v15 when v(vout)=1.15 rise=1
meas tran t_1v35 when v(vout)=1.349 rise=1
meas tran stop_high_v find v(stop) at=t_1v3
meas tran icmp_run_na avg supply_na from=t_1v15 to=t_1v2
meas tran icmp_stop_na avg supply_na from=t_1v3 to=t_1v35

echo "trip_v = $&trip_v"
echo "stop_low_max_v = $&stop_low_max_v"
echo "stop_high_v = $&stop_high_v"
echo "icmp_run_na = $&icmp_run_na"
echo "icmp_stop_na = $&icmp_stop_na"
echo "valid_v = $&valid_v"
.endc
.end
