comparator noise at its balanced point, an estimate from .noise since ngspice has no periodic noise and its devices are silent in transient

.param high_range=1
.csparam vref_v={vref}

* INPUT SUPPLY AND BIAS
vsupply vsource 0 {vdd}
rsupply vsource vin 10
creservoir vin 0 10n
ibias vin ibias 10n

* RANGE AND REFERENCE
* The bench resistors are noiseless, so only the comparator's own devices count.
vrange range_source 0 {high_range*vdd}
rrange range_source range 10k noisy=0
vreference reference_source 0 {vref}
rreference reference_source vref 10k noisy=0

* HELD OUTPUT
* Supply and sense are the same node, held through a resistor and moved by the sweep below.
vhold hold 0 dc {vref} ac 1
rhold hold vout 1k noisy=0

xdut vout 0 vref ibias range stop comparator

* STOP LOAD
cgates stop 0 5f
cwire stop 0 2f $ wire-load estimate

* KLU stops .noise in this ngspice, so the run keeps Sparse 1.3 and its log names the solver.
.options sparse

.control
* BALANCED POINT
* The 5T is balanced where its output sits at the mirror's gate node.
let vstart = vref_v - 0.01
let vstop = vref_v + 0.01
dc vhold $&vstart $&vstop 20u
let imbalance = v(xdut.out) - v(xdut.mir)
let v_balance = 0
meas dc v_balance when imbalance=0 cross=1
if v_balance = 0
  echo "no balanced point between vref - 10 mV and vref + 10 mV"
  quit 1
end
set balance = $&v_balance
alter vhold dc = $balance
op
let balance_error_mv = (v(xdut.out) - v(xdut.mir))*1000
echo "balance_v = $balance"
echo "balance_error_mv = $&balance_error_mv"

* BANDWIDTH
* The comparator's own bandwidth is the -3 dB point of the gain from vout to the 5T output.
ac dec 50 1 100meg
let gain = vm(xdut.out)
meas ac gain_dc find gain at=1
let gain_corner = gain_dc/sqrt(2)
let f_corner = 0
meas ac f_corner when gain=gain_corner fall=1
if f_corner = 0
  echo "gain does not fall 3 dB below 100 MHz"
  quit 1
end
set corner = $&f_corner
let noise_bw_khz = f_corner/1000
set bandwidth = $&noise_bw_khz
set gain = $&gain_dc

* SPECTRUM AND INTEGRAL
* One run to well past the bandwidth for the spectrum, and one to the corner for the rms figure.
noise v(xdut.out) vhold dec 20 1 100meg
noise v(xdut.out) vhold dec 20 1 $corner
let density_1hz_nv = noise1.inoise_spectrum[0]*1e9
let corner_point = length(noise3.inoise_spectrum) - 1
let density_corner_nv = noise3.inoise_spectrum[corner_point]*1e9
let noise_in_uv = noise4.inoise_total*1e6

echo "gain_dc = $gain"
echo "density_1hz_nv = $&density_1hz_nv"
echo "density_corner_nv = $&density_corner_nv"
echo "noise_bw_khz = $bandwidth"
echo "noise_in_uv = $&noise_in_uv"
.endc
.end
