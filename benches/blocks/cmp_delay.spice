comparator delay for a 50 mV step of vout across vref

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

* VOUT STEPS
* 1.225 V to 1.275 V at 20 us and back at 40 us, 20 ns edges through 100 ohm.
vstep step 0 pwl(0 {vref-0.025} 20u {vref-0.025} 20.02u {vref+0.025} 40u {vref+0.025} 40.02u {vref-0.025} 60u {vref-0.025})
rstep step vout 100

xdut vout 0 vref ibias range stop comparator

* STOP LOAD
cgates stop 0 5f
cwire stop 0 2f $ wire-load estimate

.save v(vout) v(stop) v(vref)

.control
tran 5n 60u 0 20n
let stop_excess = v(stop) - 0.5*v(vout)
let vout_excess = v(vout) - v(vref)

let t_stop = 0
let t_release = 0
meas tran t_up when vout_excess=0 rise=1
meas tran t_down when vout_excess=0 fall=1
meas tran t_stop when stop_excess=0 rise=1 from=t_up
meas tran t_release when stop_excess=0 fall=1 from=t_down

* A missing edge reports the whole 20 us half period.
let stop_delay_us = 20
let release_delay_us = 20
if t_stop > t_up
  let stop_delay_us = (t_stop - t_up)*1e6
end
if t_release > t_down
  let release_delay_us = (t_release - t_down)*1e6
end
echo "stop_delay_us = $&stop_delay_us"
echo "release_delay_us = $&release_delay_us"
.endc
.end
