model comparator run: current drawn from a held vout below vref
* The bench writes high_range and vhold ahead of this deck.
.param ibias_cmp=10n

* INPUT SUPPLY, BIAS, RANGE AND REFERENCE
vsup source 0 {vdd}
rsup source vin 10
cres vin 0 10n
ibc vin ibias {ibias_cmp}
vrange rangesrc 0 {high_range*vdd}
rrange rangesrc range 10k
vref refsrc 0 {vref}
rref refsrc vref 1k

xdut vout 0 vref ibias range stop comparator
cstop stop 0 20f
vhold vout 0 {vhold}

.save i(vhold) v(stop)

.control
tran 20n 40u 0 20n
let icmp = -1
meas tran icmp avg i(vhold) from=20u to=40u
let icmp_na = -1e9*icmp
echo "icmp_na = $&icmp_na"
.endc
.end
