* Harvest pump top level
.subckt harvest_pump vin vss vout range vref ibias_osc ibias_cmp

* CLOCK SOURCE
xring vin vss ibias_osc range stop clk vbn ring_osc
xphase vin vss clk vbn a1 a2 nonoverlap

* DRIVERS
xdrive1 vin vss a1 phi1 nw clk_driver
xdrive2 vin vss a2 phi2 nw clk_driver
xwell vin vout vss range vbn nw driver_well

* PUMP
xpump vin vss phi1 phi2 vout dnw pump_array

* REGULATION
xcmp vout vss vref ibias_cmp range stop comparator

* WIRE LOADS, ESTIMATED
cw_clk clk vss 5f
cw_a1 a1 vss 5f
cw_a2 a2 vss 5f
cw_vbn vbn vss 10f
cw_stop stop vss 15f
cw_range range vss 20f
.ends
