Ring oscillator frequency, duty and input current in both ranges, running and halted
.param ibias=25n

* SUPPLIES
* Each ring has its own 10 ohm feed so that its input current can be read apart.
* The phase generators that load the clocks run from a separate feed.
vsup vdd 0 pwl(0 0 1u {vdd})
vsense_hi vdd sense_hi 0
rhi sense_hi vin_hi 10
chi vin_hi 0 10n
vsense_lo vdd sense_lo 0
rlo sense_lo vin_lo 10
clo vin_lo 0 10n
vsense_stop vdd sense_stop 0
rstop sense_stop vin_stop 10
cstop vin_stop 0 10n
vsense_halt_hi vdd sense_halt_hi 0
rhalt_hi sense_halt_hi vin_halt_hi 10
chalt_hi vin_halt_hi 0 10n
vsense_halt_lo vdd sense_halt_lo 0
rhalt_lo sense_halt_lo vin_halt_lo 10
chalt_lo vin_halt_lo 0 10n
vsense_load vdd sense_load 0
rload sense_load vin_load 10
cload vin_load 0 10n

* CONTROLS
vrange range_src 0 {vdd}
vstop stop_src 0 pwl(0 0 1u 1.25)
rrange_hi range_src range_hi 10k
rrange_lo 0 range_lo 10k
rstop_hi 0 stop_hi 10k
rstop_lo 0 stop_lo 10k
rstop_on stop_src stop_on 10k
* The halted rings run first, so that they stop from a normal phase state.
vhalt halt_src 0 pwl(0 0 30u 0 30.02u 1.25)
rhalt halt_src stop_halt 10k

* RINGS
ibias_hi vin_hi bias_hi {ibias}
ibias_lo vin_lo bias_lo {ibias}
ibias_stop vin_stop bias_stop {ibias}
xhi vin_hi 0 bias_hi range_hi stop_hi clk_hi vbn_hi ring_osc
xlo vin_lo 0 bias_lo range_lo stop_lo clk_lo vbn_lo ring_osc
xstop vin_stop 0 bias_stop range_lo stop_on clk_stop vbn_stop ring_osc
* The halted rings take their bias from the ideal supply, so that their own
* feeds carry the cell's current alone.
ibias_halt_hi vdd bias_halt_hi {ibias}
ibias_halt_lo vdd bias_halt_lo {ibias}
xhalt_hi vin_halt_hi 0 bias_halt_hi range_hi stop_halt clk_halt_hi vbn_halt_hi ring_osc
xhalt_lo vin_halt_lo 0 bias_halt_lo range_lo stop_halt clk_halt_lo vbn_halt_lo ring_osc

* LOADS
* Each clock drives a phase generator whose outputs carry a stand-in of the
* clock driver input (nfet_01v8_lvt W=1 L=0.35, pfet_01v8_lvt W=4 L=0.5).
xphase_hi vin_load 0 clk_hi vbn_hi a1_hi a2_hi nonoverlap
xphase_lo vin_load 0 clk_lo vbn_lo a1_lo a2_lo nonoverlap
xphase_stop vin_load 0 clk_stop vbn_stop a1_stop a2_stop nonoverlap
xphase_halt_hi vin_load 0 clk_halt_hi vbn_halt_hi a1_halt_hi a2_halt_hi nonoverlap
xphase_halt_lo vin_load 0 clk_halt_lo vbn_halt_lo a1_halt_lo a2_halt_lo nonoverlap
.subckt driver_load in vin vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vin vin sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
xl1 a1_hi vin_load 0 driver_load
xl2 a2_hi vin_load 0 driver_load
xl3 a1_lo vin_load 0 driver_load
xl4 a2_lo vin_load 0 driver_load
xl5 a1_stop vin_load 0 driver_load
xl6 a2_stop vin_load 0 driver_load
xl7 a1_halt_hi vin_load 0 driver_load
xl8 a2_halt_hi vin_load 0 driver_load
xl9 a1_halt_lo vin_load 0 driver_load
xl10 a2_halt_lo vin_load 0 driver_load

.save v(clk_hi) v(clk_lo) v(clk_stop) i(vsense_hi) i(vsense_lo) i(vsense_stop) v(vin_hi) v(vin_lo) v(vin_stop)
+ v(clk_halt_hi) v(clk_halt_lo) i(vsense_halt_hi) i(vsense_halt_lo)
.tran 5n 110u

.control
run
let half = v(vin_hi)[length(v(vin_hi)) - 1] / 2

* FREQUENCY
* The bias nodes settle within about 30 us in low range, so periods are taken after 40 us.
let t_hi_a = 0
let t_hi_b = 110u
let t_lo_a = 0
let t_lo_b = 110u
meas tran t_hi_a when v(clk_hi)=$&half rise=1 td=40u
meas tran t_hi_b when v(clk_hi)=$&half rise=41 td=40u
meas tran t_lo_a when v(clk_lo)=$&half rise=1 td=40u
meas tran t_lo_b when v(clk_lo)=$&half rise=6 td=40u
let freq_hi_khz = 40 / (t_hi_b - t_hi_a) / 1e3
let freq_lo_khz = 5 / (t_lo_b - t_lo_a) / 1e3
let ratio = freq_hi_khz / freq_lo_khz

* DUTY
* High time over the whole cycles between the two rising edges above. A ring
* whose edges were not all found reads 0.
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let t_mid = time[0,n-2]
let win_hi = (t_mid ge t_hi_a) * (t_mid lt t_hi_b)
let win_lo = (t_mid ge t_lo_a) * (t_mid lt t_lo_b)
let high_hi = v(clk_hi)[0,n-2] gt half
let high_lo = v(clk_lo)[0,n-2] gt half
let duty_hi_pct = 0
let duty_lo_pct = 0
if (t_hi_a > 0) and (t_hi_b < 110u)
  let duty_hi_pct = 100 * mean(win_hi * high_hi * dt) * (n - 1) / (t_hi_b - t_hi_a)
end
if (t_lo_a > 0) and (t_lo_b < 110u)
  let duty_lo_pct = 100 * mean(win_lo * high_lo * dt) * (n - 1) / (t_lo_b - t_lo_a)
end
let duty_pct = duty_hi_pct
if abs(duty_lo_pct - 50) > abs(duty_hi_pct - 50)
  let duty_pct = duty_lo_pct
end

* INPUT CURRENT
meas tran i_hi avg i(vsense_hi) from=$&t_hi_a to=$&t_hi_b
meas tran i_lo avg i(vsense_lo) from=$&t_lo_a to=$&t_lo_b
meas tran i_stop avg i(vsense_stop) from=80u to=110u
let iin_run_hi_ua = i_hi * 1e6
let iin_run_lo_ua = i_lo * 1e6
let iin_stop_ua = i_stop * 1e6

* HALTED RINGS
* Stopped at 30 us, judged over the last 30 us, when the bias nodes have
* settled to their halted levels.
let i_halt_hi = 1
let i_halt_lo = 1
meas tran i_halt_hi avg i(vsense_halt_hi) from=80u to=110u
meas tran i_halt_lo avg i(vsense_halt_lo) from=80u to=110u
let ihalt_hi_na = i_halt_hi * 1e9
let ihalt_lo_na = i_halt_lo * 1e9

* A stopped ring must show no clock edge in the last 30 us.
let above = v(clk_stop) gt half
let flips = abs(above[1,n-1] - above[0,n-2]) * (time[1,n-1] gt 80u)
let stop_edges = mean(flips) * (n - 1)

echo "freq_hi_khz = $&freq_hi_khz"
echo "freq_lo_khz = $&freq_lo_khz"
echo "ratio = $&ratio"
echo "duty_hi_pct = $&duty_hi_pct"
echo "duty_lo_pct = $&duty_lo_pct"
echo "duty_pct = $&duty_pct"
echo "iin_run_hi_ua = $&iin_run_hi_ua"
echo "iin_run_lo_ua = $&iin_run_lo_ua"
echo "iin_stop_ua = $&iin_stop_ua"
echo "ihalt_hi_na = $&ihalt_hi_na"
echo "ihalt_lo_na = $&ihalt_lo_na"
echo "stop_edges = $&stop_edges"
.endc
.end
