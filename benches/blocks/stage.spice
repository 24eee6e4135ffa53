pump stage device: forward fit, reverse-phase junction current, top-plate load
.param width=740 c_chain=21.6p
.csparam width=740 c_chain=21.6p

* FORWARD, WELL SWITCHED TO THE CATHODE
va1 a1 0 0.25
va2 a2 0 0.35
vd dnw 0 1.25
x1 a1 0 dnw pump_diode
x2 a2 0 dnw pump_diode

* REVERSE PHASE, MIDDLE STAGE
vra ra 0 0.3
vrk rk 0 1.1
x3 ra rk dnw pump_diode

* TEMPERATURE
bkelvin kelvin 0 v=temper+273.15

* TOP-PLATE LOAD OF A MIDDLE NODE
vp n0 0 0.6
vn n1 0 dc 0.9 ac 1
vq n2 0 1.2
x4 n0 n1 dnw pump_diode
x5 n1 n2 dnw pump_diode

.control
ac lin 1 1meg 1meg
let ctop = -imag(i(vn))/(2*pi*1e6)
tran 1n 2u
meas tran id1 avg i(va1) from=1.5u to=2u
meas tran id2 avg i(va2) from=1.5u to=2u
meas tran irev avg i(vra) from=1.5u to=2u
meas tran kelvin avg v(kelvin) from=1.5u to=2u

let nvt = 0.1/ln(id2/id1)
let boltzmann_t = 8.617333e-5*kelvin
let slope_n = nvt/boltzmann_t
let is_per_um = -id1/exp(0.25/nvt)/width
let irev_na = irev*1e9
let c_top_pf = ac1.ctop*1e12
let c_top_per_um_ff = ac1.ctop*1e15/width
let alpha_t = ac1.ctop/c_chain
echo "slope_n = $&slope_n"
echo "is_per_um = $&is_per_um"
echo "irev_na = $&irev_na"
echo "c_top_pf = $&c_top_pf"
echo "c_top_per_um_ff = $&c_top_per_um_ff"
echo "alpha_t = $&alpha_t"
.endc
.end
