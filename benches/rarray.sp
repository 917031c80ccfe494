* rarray: R1 and R2 of the interleaved array and their ratio error

.param supply = {vdd}
.param vcm = {0.6*supply}
.param vhalf = 0.05

* DUT
x1 r1p r1n r2p r2n sub rarray
vsub sub 0 0

* FORCING
* each resistor sees 0.1 V about a common mode near the all-pass AGND
v1p r1p 0 {vcm+vhalf}
v1n r1n 0 {vcm-vhalf}
v2p r2p 0 {vcm+vhalf}
v2n r2n 0 {vcm-vhalf}

.control
op
let r1 = (v(r1p)-v(r1n))/(-i(v1p))
let r2 = (v(r2p)-v(r2n))/(-i(v2p))
let ratio_err = 100*(r1/(2*r2)-1)
echo "r1_ohm = $&r1"
echo "r2_ohm = $&r2"
echo "ratio_err_pct = $&ratio_err"
.endc

.end
