startup: whole harvest pump from a discharged output, high range, 1.5 uA
.param ibias_osc=25n ibias_cmp=10n
.param tstop=150u
.csparam tstop={tstop}
.include $ROOT/spice/harvest_pump.spice

* HARVESTER AND RESERVOIR
vsup source 0 {vdd}
rsup source vin 10
cres vin 0 10n

* BENCH BIAS AND REFERENCE, FROM VIN
ibo vin ibias_osc {ibias_osc}
ibc vin ibias_cmp {ibias_cmp}
vref refsrc 0 {vref}
rref refsrc vref 1k
vrange rangesrc 0 {vdd}
rrange rangesrc range 10k

* LOAD
cout vout 0 100p
iout vout 0 1.5u

xdut vin 0 vout range vref ibias_osc ibias_cmp harvest_pump

* DISCHARGED OUTPUT AND STAGES (UIC), SUPPLY PRESENT
.ic v(vin)={vdd} v(vout)=0

.save v(vout)
.control
tran 2n $&tstop 0 2n uic
meas tran vout_end_v find v(vout) at=$&tstop
meas tran vout_peak max v(vout)
if vout_peak > 1.1
  meas tran crossing when v(vout)=1.1 rise=1
  let rise_us = crossing*1e6
else
  let rise_us = tstop*1e6
end
echo "rise_us = $&rise_us"
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout)
.endc
.end
