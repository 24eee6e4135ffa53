model stage run: a middle stage of the chain on the recorded plates
* The bench writes the plates as recorded on the pump array, the neighbours'
* levels, both stage capacitors and their extracted wiring loads ahead of this
* deck, as nodes n1 and n2 on plates p1 and p2.
.csparam period={period}
.csparam ncycle={ncycle}

* STAGE DIODES
* The nodes before and after follow their plates between the levels that the
* chain held at vhold gives them, so the middle diode sees the waveforms of the
* chain around it.
bn0 n0 0 v={level0 + share*v(p2)}
bn3 n3 0 v={level3 + share*v(p1)}
vdnw dnw 0 {vhold}
x1 n0 n1 dnw pump_diode
vsense n1 n1s 0
x2 n1s n2 dnw pump_diode
x3 n2 n3 dnw pump_diode
.ic v(n1)={start1} v(n2)={start2}

* STAGE CAPACITOR ALONE, FOR ITS VALUE
vcap captop 0 dc 0 ac 1

.save v(p1) v(p2) v(n1) v(n2) i(vsense) i(vcap)

.control
ac lin 1 1meg 1meg
let c_stage = -imag(i(vcap))/(2*pi*1e6)
let c_stage_pf = 1e12*c_stage
echo "c_stage_pf = $&c_stage_pf"
let tstop = ncycle*period
let tstep = period/1000
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata stage.txt v(p1) v(p2) v(n1) v(n2) i(vsense)
.endc
.end
