Ring oscillator frequency and input current in both ranges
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

* RINGS
ibias_hi vin_hi bias_hi {ibias}
ibias_lo vin_lo bias_lo {ibias}
ibias_stop vin_stop bias_stop {ibias}
xhi vin_hi 0 bias_hi range_hi stop_hi clk_hi vbn_hi ring_osc
xlo vin_lo 0 bias_lo range_lo stop_lo clk_lo vbn_lo ring_osc
xstop vin_stop 0 bias_stop range_lo stop_on clk_stop vbn_stop ring_osc

* LOADS
* Each clock drives a phase generator whose outputs carry a stand-in of the
* clock driver input (nfet_01v8_lvt W=1 L=0.35, pfet_01v8_lvt W=4 L=0.5).
xphase_hi vin_load 0 clk_hi vbn_hi a1_hi a2_hi nonoverlap
xphase_lo vin_load 0 clk_lo vbn_lo a1_lo a2_lo nonoverlap
xphase_stop vin_load 0 clk_stop vbn_stop a1_stop a2_stop nonoverlap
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

.save v(clk_hi) v(clk_lo) v(clk_stop) i(vsense_hi) i(vsense_lo) i(vsense_stop) v(vin_hi) v(vin_lo) v(vin_stop)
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
let t_hi_f = 110u
let t_lo_f = 110u
meas tran t_hi_f when v(clk_hi)=$&half fall=1 td=$&t_hi_a
meas tran t_lo_f when v(clk_lo)=$&half fall=1 td=$&t_lo_a
let freq_hi_khz = 40 / (t_hi_b - t_hi_a) / 1e3
let freq_lo_khz = 5 / (t_lo_b - t_lo_a) / 1e3
let ratio = freq_hi_khz / freq_lo_khz
let duty_hi_pct = 100 * (t_hi_f - t_hi_a) * freq_hi_khz * 1e3
let duty_lo_pct = 100 * (t_lo_f - t_lo_a) * freq_lo_khz * 1e3

* INPUT CURRENT
meas tran i_hi avg i(vsense_hi) from=$&t_hi_a to=$&t_hi_b
meas tran i_lo avg i(vsense_lo) from=$&t_lo_a to=$&t_lo_b
meas tran i_stop avg i(vsense_stop) from=80u to=110u
let iin_run_hi_ua = i_hi * 1e6
let iin_run_lo_ua = i_lo * 1e6
let iin_stop_ua = i_stop * 1e6

* A stopped ring must show no clock edge in the last 30 us.
let above = v(clk_stop) gt half
let n = length(above)
let flips = abs(above[1,n-1] - above[0,n-2]) * (time[1,n-1] gt 80u)
let stop_edges = mean(flips) * (n - 1)

echo "freq_hi_khz = $&freq_hi_khz"
echo "freq_lo_khz = $&freq_lo_khz"
echo "ratio = $&ratio"
echo "duty_hi_pct = $&duty_hi_pct"
echo "duty_lo_pct = $&duty_lo_pct"
echo "iin_run_hi_ua = $&iin_run_hi_ua"
echo "iin_run_lo_ua = $&iin_run_lo_ua"
echo "iin_stop_ua = $&iin_stop_ua"
echo "stop_edges = $&stop_edges"
.endc
.end
