clk_driver pair stopped, leakage from vin in both static states

* Each output is loaded with 120 pF, a stand-in for the pump array's phase
* line (8 plates of 14 pF and the bottom-plate estimate). The plates hold no
* DC path, so the leakage is that of the drivers alone.

.param rsrc=1meg     $ phase generator NOR output at ss, 0 C
.param thold=30u

* SUPPLY
vsup sup 0 {vdd}
rsup sup vin 10
cres vin 0 10n
vdrv vin vin_drv 0

* INPUTS
* Both inputs low for the first hold, then both high.
vsrc src 0 pwl(0 0 {thold} 0 {thold+20n} {vdd})
rsrc1 src in1 {rsrc}
rsrc2 src in2 {rsrc}

* DRIVERS
xdrv1 vin_drv 0 in1 out1 clk_driver
xdrv2 vin_drv 0 in2 out2 clk_driver
cload1 out1 0 120p
cload2 out2 0 120p

.csparam thold={thold}
.save i(vdrv)
.tran 10n {2*thold}

.control
run

* MEAN CURRENT OVER THE LAST THIRD OF EACH HOLD
let thold_v = thold
let t1 = 2*thold_v/3
let t2 = thold_v
let t3 = thold_v + t1
let t4 = 2*thold_v
let ileak_low = 1
let ileak_high = 1
meas tran ileak_low avg i(vdrv) from=$&t1 to=$&t2
meas tran ileak_high avg i(vdrv) from=$&t3 to=$&t4
let ileak_low_ua = 1e6*ileak_low
let ileak_high_ua = 1e6*ileak_high
let ileak_drv_ua = ileak_low_ua
if ileak_high_ua > ileak_low_ua
  let ileak_drv_ua = ileak_high_ua
end
echo "ileak_low_ua = $&ileak_low_ua"
echo "ileak_high_ua = $&ileak_high_ua"
echo "ileak_drv_ua = $&ileak_drv_ua"
.endc
.end
