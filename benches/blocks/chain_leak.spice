Stopped clock chain in its frozen phase state: driver leakage and idle current from vin, both ranges
.param ibias=25n
.param t_stop=45u
.param tend=120u

* Each plate is loaded with 200 pF, a stand-in for the pump array's phase line
* (9 plates of 21.6 pF and the bottom-plate estimate). The plates hold no DC
* path, so the drivers' current is their leakage alone.

* SUPPLIES
* Each chain has two 10 ohm feeds: ring, generator and bias on one, the
* drivers on the other, so that the drivers' leakage can be read apart.
vsup vdd 0 {vdd}
vchain_hi vdd sense_chain_hi 0
rchain_hi sense_chain_hi vin_hi 10
cchain_hi vin_hi 0 10n
vdrv_hi vdd sense_drv_hi 0
rdrv_hi sense_drv_hi vdrv_hi 10
cdrv_hi vdrv_hi 0 10n
vchain_lo vdd sense_chain_lo 0
rchain_lo sense_chain_lo vin_lo 10
cchain_lo vin_lo 0 10n
vdrv_lo vdd sense_drv_lo 0
rdrv_lo sense_drv_lo vdrv_lo 10
cdrv_lo vdrv_lo 0 10n

* CONTROLS
* stop rises from the output domain once the low-range bias has settled
vrange range_src 0 {vdd}
rrange_hi range_src range_hi 10k
rrange_lo 0 range_lo 10k
vstop stop_src 0 pwl(0 0 {t_stop} 0 {t_stop + 20n} 1.25)
rstop_hi stop_src stop_hi 10k
rstop_lo stop_src stop_lo 10k

* HIGH RANGE CHAIN
ibias_hi vin_hi bias_hi {ibias}
xring_hi vin_hi 0 bias_hi range_hi stop_hi clk_hi vbn_hi ring_osc
xphase_hi vin_hi 0 clk_hi vbn_hi a1_hi a2_hi nonoverlap
xdrive1_hi vdrv_hi 0 a1_hi phi1_hi clk_driver
xdrive2_hi vdrv_hi 0 a2_hi phi2_hi clk_driver
cphi1_hi phi1_hi 0 200p
cphi2_hi phi2_hi 0 200p

* LOW RANGE CHAIN
ibias_lo vin_lo bias_lo {ibias}
xring_lo vin_lo 0 bias_lo range_lo stop_lo clk_lo vbn_lo ring_osc
xphase_lo vin_lo 0 clk_lo vbn_lo a1_lo a2_lo nonoverlap
xdrive1_lo vdrv_lo 0 a1_lo phi1_lo clk_driver
xdrive2_lo vdrv_lo 0 a2_lo phi2_lo clk_driver
cphi1_lo phi1_lo 0 200p
cphi2_lo phi2_lo 0 200p

.csparam tend={tend}
.save i(vchain_hi) i(vdrv_hi) i(vchain_lo) i(vdrv_lo) v(phi1_hi) v(phi2_hi) v(phi1_lo) v(phi2_lo) v(vdrv_hi)
.option method=gear

.control
tran 10n $&tend 0 10n

* MEAN CURRENTS OVER THE LAST QUARTER
* Every figure starts at a plainly failing value, since a failed meas keeps the old one.
let t1 = 0.75*tend
let t2 = tend
let i_drv_hi = 1
let i_drv_lo = 1
let i_chain_hi = 1
let i_chain_lo = 1
meas tran i_drv_hi avg i(vdrv_hi) from=$&t1 to=$&t2
meas tran i_drv_lo avg i(vdrv_lo) from=$&t1 to=$&t2
meas tran i_chain_hi avg i(vchain_hi) from=$&t1 to=$&t2
meas tran i_chain_lo avg i(vchain_lo) from=$&t1 to=$&t2
let ileak_drv_hi_ua = 1e6*i_drv_hi
let ileak_drv_lo_ua = 1e6*i_drv_lo
let ileak_drv_ua = ileak_drv_hi_ua
if ileak_drv_lo_ua > ileak_drv_ua
  let ileak_drv_ua = ileak_drv_lo_ua
end
let idle_hi_ua = 1e6*(i_chain_hi + i_drv_hi)
let idle_lo_ua = 1e6*(i_chain_lo + i_drv_lo)

* FROZEN STATE
* 1 when one plate is above 90 % of vin and the other below 10 % in both
* chains at the end of the run.
let k = length(time) - 1
let v_top = 0.9*v(vdrv_hi)[k]
let v_bottom = 0.1*v(vdrv_hi)[k]
let p1 = v(phi1_hi)[k]
let p2 = v(phi2_hi)[k]
let ok_hi = ((p1 gt v_top) and (p2 lt v_bottom)) or ((p2 gt v_top) and (p1 lt v_bottom))
let p1 = v(phi1_lo)[k]
let p2 = v(phi2_lo)[k]
let ok_lo = ((p1 gt v_top) and (p2 lt v_bottom)) or ((p2 gt v_top) and (p1 lt v_bottom))
let frozen_state_ok = ok_hi*ok_lo

echo "ileak_drv_hi_ua = $&ileak_drv_hi_ua"
echo "ileak_drv_lo_ua = $&ileak_drv_lo_ua"
echo "ileak_drv_ua = $&ileak_drv_ua"
echo "idle_hi_ua = $&idle_hi_ua"
echo "idle_lo_ua = $&idle_lo_ua"
echo "frozen_state_ok = $&frozen_state_ok"
.endc
.end
