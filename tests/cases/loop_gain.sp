* two-pole loop opened by voltage and current injection, as the vcii bench opens its loops

.param vyi = 1 iyi = 0

* LOOP
gc 0 c g 0 1m
rc c 0 100k
cc c 0 1p
ga la 0 c 0 0.1m
ra la 0 10k
ca la 0 0.4p
rg lg 0 10k
vyinj lg la dc 0 ac {vyi}
iyinj 0 la dc 0 ac {iyi}
vg g lg 0

.control
ac dec 40 100k 2g
alterparam vyi = 0
alterparam iyi = 1
reset
ac dec 40 100k 2g
let tv = -ac1.v(la)/ac1.v(lg)
let iload = -ac2.i(vyinj)
let ti = (1-iload)/iload
let loop = (tv*ti-1)/(tv+ti+2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac y_ugf when loopdb=0 fall=1
meas ac y_phase find loopph at=y_ugf
let ypm = 180+y_phase
echo "y_loop_pm_deg = $&ypm"
echo "y_loop_ugf_hz = $&y_ugf"
.endc

.end
