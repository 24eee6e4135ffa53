Stopped clock chain in its frozen phase state: idle current from vin by block, both ranges
.param ibias=25n
.param t_stop=45u
.param tend=150u

* Each plate is loaded with 200 pF, a stand-in for the pump array's phase line
* (9 plates of 21.6 pF and the bottom-plate estimate). The plates hold no DC
* path, so the drivers' current is their leakage alone.

* SUPPLIES
* Every block of each chain has its own 10 ohm feed, so that its idle current
* is read apart: ring with its bias, phase generator, each driver and the well
* switch. The output rail is a held 1.25 V with a sense source of its own.
vsup vdd 0 {vdd}
vout_src vout_sup 0 1.25
vring_hi vdd sense_ring_hi 0
rring_hi sense_ring_hi vin_ring_hi 10
cring_hi vin_ring_hi 0 10n
vphase_hi vdd sense_phase_hi 0
rphase_hi sense_phase_hi vin_phase_hi 10
cphase_hi vin_phase_hi 0 10n
vdrv1_hi vdd sense_drv1_hi 0
rdrv1_hi sense_drv1_hi vin_drv1_hi 10
cdrv1_hi vin_drv1_hi 0 10n
vdrv2_hi vdd sense_drv2_hi 0
rdrv2_hi sense_drv2_hi vin_drv2_hi 10
cdrv2_hi vin_drv2_hi 0 10n
vwell_hi vdd sense_well_hi 0
rwell_hi sense_well_hi vin_well_hi 10
cwell_hi vin_well_hi 0 10n
vring_lo vdd sense_ring_lo 0
rring_lo sense_ring_lo vin_ring_lo 10
cring_lo vin_ring_lo 0 10n
vphase_lo vdd sense_phase_lo 0
rphase_lo sense_phase_lo vin_phase_lo 10
cphase_lo vin_phase_lo 0 10n
vdrv1_lo vdd sense_drv1_lo 0
rdrv1_lo sense_drv1_lo vin_drv1_lo 10
cdrv1_lo vin_drv1_lo 0 10n
vdrv2_lo vdd sense_drv2_lo 0
rdrv2_lo sense_drv2_lo vin_drv2_lo 10
cdrv2_lo vin_drv2_lo 0 10n
vwell_lo vdd sense_well_lo 0
rwell_lo sense_well_lo vin_well_lo 10
cwell_lo vin_well_lo 0 10n
vout_hi vout_sup vout_hi 0
vout_lo vout_sup vout_lo 0

* CONTROLS
* stop rises from the output domain once the low-range bias has settled
vrange range_src 0 {vdd}
rrange_hi range_src range_hi 10k
rrange_lo 0 range_lo 10k
vstop stop_src 0 pwl(0 0 {t_stop} 0 {t_stop + 20n} 1.25)
rstop_hi stop_src stop_hi 10k
rstop_lo stop_src stop_lo 10k

* HIGH RANGE CHAIN
ibias_hi vin_ring_hi bias_hi {ibias}
xring_hi vin_ring_hi 0 bias_hi range_hi stop_hi clk_hi vbn_hi ring_osc
xphase_hi vin_phase_hi 0 clk_hi vbn_hi a1_hi a2_hi nonoverlap
xdrive1_hi vin_drv1_hi 0 a1_hi phi1_hi nw_hi clk_driver
xdrive2_hi vin_drv2_hi 0 a2_hi phi2_hi nw_hi clk_driver
xwell_hi vin_well_hi vout_hi 0 range_hi vbn_hi nw_hi driver_well
cphi1_hi phi1_hi 0 200p
cphi2_hi phi2_hi 0 200p

* LOW RANGE CHAIN
ibias_lo vin_ring_lo bias_lo {ibias}
xring_lo vin_ring_lo 0 bias_lo range_lo stop_lo clk_lo vbn_lo ring_osc
xphase_lo vin_phase_lo 0 clk_lo vbn_lo a1_lo a2_lo nonoverlap
xdrive1_lo vin_drv1_lo 0 a1_lo phi1_lo nw_lo clk_driver
xdrive2_lo vin_drv2_lo 0 a2_lo phi2_lo nw_lo clk_driver
xwell_lo vin_well_lo vout_lo 0 range_lo vbn_lo nw_lo driver_well
cphi1_lo phi1_lo 0 200p
cphi2_lo phi2_lo 0 200p

.csparam tend={tend}
.save v(phi1_hi) v(phi2_hi) v(phi1_lo) v(phi2_lo) v(vin_drv1_hi) v(vin_drv1_lo) v(nw_hi) v(nw_lo)
+ i(vout_hi) i(vout_lo)
+ i(vring_hi) i(vphase_hi) i(vdrv1_hi) i(vdrv2_hi) i(vwell_hi)
+ i(vring_lo) i(vphase_lo) i(vdrv1_lo) i(vdrv2_lo) i(vwell_lo)
.option method=gear

.control
tran 10n $&tend 0 10n

* MEAN CURRENTS OVER THE LAST QUARTER
* Every figure starts at a plainly failing value, since a failed meas keeps the old one.
let t1 = 0.75*tend
let t2 = tend
let k = length(time) - 1
foreach chain hi lo
  let i_ring = 1
  let i_phase = 1
  let i_drv1 = 1
  let i_drv2 = 1
  let i_well = 1
  let i_vout = 1
  meas tran i_ring avg i(vring_{$chain}) from=$&t1 to=$&t2
  meas tran i_phase avg i(vphase_{$chain}) from=$&t1 to=$&t2
  meas tran i_drv1 avg i(vdrv1_{$chain}) from=$&t1 to=$&t2
  meas tran i_drv2 avg i(vdrv2_{$chain}) from=$&t1 to=$&t2
  meas tran i_well avg i(vwell_{$chain}) from=$&t1 to=$&t2
  meas tran i_vout avg i(vout_{$chain}) from=$&t1 to=$&t2

* FROZEN STATE
* One plate above 90 % of vin and the other below 10 % at the end of the run.
* The driver whose plate is low leaks through its pull-up, the other through
* its pull-down and predriver.
  let v_in = v(vin_drv1_{$chain})[k]
  let p1 = v(phi1_{$chain})[k]
  let p2 = v(phi2_{$chain})[k]
  let one_high = (p1 gt 0.9*v_in) and (p2 lt 0.1*v_in)
  let two_high = (p2 gt 0.9*v_in) and (p1 lt 0.1*v_in)
  let ok_{$chain} = one_high or two_high
  let drv_low_na = 1e9*(i_drv2*one_high + i_drv1*(1 - one_high))
  let drv_high_na = 1e9*(i_drv1*one_high + i_drv2*(1 - one_high))
  let ring_na = 1e9*i_ring
  let phase_na = 1e9*i_phase
  let well_na = 1e9*i_well
  let well_vout_na = 1e9*i_vout
  let nw_v = v(nw_{$chain})[k]
  let ileak_drv_{$chain}_ua = 1e6*(i_drv1 + i_drv2)
  let idle_{$chain}_ua = 1e6*(i_ring + i_phase + i_drv1 + i_drv2 + i_well)
  echo "ring_{$chain}_na = $&ring_na"
  echo "phase_{$chain}_na = $&phase_na"
  echo "drv_low_{$chain}_na = $&drv_low_na"
  echo "drv_high_{$chain}_na = $&drv_high_na"
  echo "well_{$chain}_na = $&well_na"
  echo "well_vout_{$chain}_na = $&well_vout_na"
  echo "nw_{$chain}_v = $&nw_v"
end

let ileak_drv_ua = ileak_drv_hi_ua
if ileak_drv_lo_ua > ileak_drv_ua
  let ileak_drv_ua = ileak_drv_lo_ua
end
let frozen_state_ok = ok_hi*ok_lo

echo "ileak_drv_hi_ua = $&ileak_drv_hi_ua"
echo "ileak_drv_lo_ua = $&ileak_drv_lo_ua"
echo "ileak_drv_ua = $&ileak_drv_ua"
echo "idle_hi_ua = $&idle_hi_ua"
echo "idle_lo_ua = $&idle_lo_ua"
echo "frozen_state_ok = $&frozen_state_ok"
.endc
.end
