* mirror_1to2: output to reference ratio error

.param supply = {vdd}
.param iref = 40u

* DUT
x1 g d1 s sub mirror_1to2
vs s 0 0
vsub sub 0 0

* BIAS
* the output drain follows the reference drain, so only the devices set the ratio
iref vdd_node g {iref}
vdd vdd_node 0 {supply}
eout d1x 0 g 0 1
vout d1x d1 0

.control
op
let ratio_err = 100*(i(vout)/(2*40e-6) - 1)
let vgs = v(g)
echo "mirror_ratio_err_pct = $&ratio_err"
echo "mirror_vgs_v = $&vgs"
.endc

.end
