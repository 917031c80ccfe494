* vcii: VCII+ terminal figures, path bandwidths and loop phase margins

.param supply = {vdd}
.param agnd = 1.05
.param iref = 10u
.param cy = 2p
.param rload = 2.5k
.param yac = 1 xac = 0 zac = 0
.param vyi = 0 iyi = 0 vzi = 0 izi = 0

* DUT
* X1 and X2 are held at AGND through 0 V sources that read their currents, Z drives R2 into a virtual ground
xdut y x1 x2 z agnd iref vdd vss vcii
vdd vdd 0 {supply}
vss vss 0 0
vagnd agnd 0 {agnd}
iref iref 0 {iref}
iin 0 y dc 0 ac {yac}
cy y 0 {cy}
vx1 x1 agnd dc 0 ac {xac}
vx2 x2 agnd 0
rz z agnd {rload}
iz 0 z dc 0 ac {zac}

* LOOP COPY
* the core with its two loops opened at the mirror gates and at the Z amplifier input;
* voltage and current injection there keep every DC path closed
xloop ly lx1 lx2 lz lagnd liref lvdd vss la lg lzn vcii_core
vldd lvdd 0 {supply}
vlagnd lagnd 0 {agnd}
iliref liref 0 {iref}
ily 0 ly 0
cly ly 0 {cy}
vlx1 lx1 lagnd 0
vlx2 lx2 lagnd 0
rlz lz lagnd {rload}
vyinj lg la dc 0 ac {vyi}
iyinj 0 la dc 0 ac {iyi}
vzinj lzn lz dc 0 ac {vzi}
izinj 0 lz dc 0 ac {izi}

* START-UP
* the supply ramps from zero, and IREF is drawn by a sink that, like the chip's mirror, carries no
* current while its node sits at 0 V
xstart sy sx1 sx2 sz sagnd siref svdd vss vcii
vsdd svdd 0 pwl(0 0 10u {supply})
vsagnd sagnd 0 pwl(0 0 10u {agnd})
bsink siref 0 i = {iref}*(1-exp(-max(v(siref),0)/0.05))
csy sy 0 {cy}
vsx1 sx1 sagnd 0
vsx2 sx2 sagnd 0
rsz sz sagnd {rload}

.control
op
let idd = -1e6*i(vdd)
let iagnd = -1e6*i(vagnd)
let yoff = 1000*(v(y)-v(agnd))
let zoff = 1000*(v(z)-v(agnd))
let x1off = -1e6*i(vx1)
echo "supply_ua = $&idd"
echo "agnd_ua = $&iagnd"
echo "y_offset_mv = $&yoff"
echo "z_offset_mv = $&zoff"
echo "x1_offset_ua = $&x1off"

* START-UP
tran 20n 40u uic
meas tran startup_ua avg i(vsdd) from=35u to=40u
let ratio = -1e6*startup_ua/op1.idd
echo "startup_ratio = $&ratio"

* CURRENT INTO Y
ac dec 40 1k 2g
let bgain = mag(-i(vx1))
let egain = mag(-i(vx2))
let ymag = mag(v(y))
let bdb = db(bgain)
let edb = db(egain)
* real parts at 10 kHz keep the sense: a conveyor of the wrong sign reads -1
let breal = real(-i(vx1))
let ereal = real(-i(vx2))
meas ac beta find breal at=10k
meas ac eta find ereal at=10k
meas ac rin_y_ohm find ymag at=10k
meas ac rin_y_fo_ohm find ymag at=636.6k
let btarget = bdb[0]-3.0103
let etarget = edb[0]-3.0103
meas ac beta_f3db when bdb=$&btarget fall=1
meas ac eta_f3db when edb=$&etarget fall=1
meas ac beta_peak_db max bdb
let bpk = beta_peak_db - bdb[0]
let bmhz = beta_f3db/1e6
let emhz = eta_f3db/1e6
echo "beta_f3db_mhz = $&bmhz"
echo "eta_f3db_mhz = $&emhz"
echo "beta_peaking_db = $&bpk"

* VOLTAGE AT X1
alterparam yac = 0
alterparam xac = 1
reset
ac dec 40 1k 2g
let again = mag(v(z)/v(x1))
let adb = db(again)
let areal = real(v(z)/v(x1))
meas ac alpha find areal at=10k
let atarget = adb[0]-3.0103
meas ac alpha_f3db when adb=$&atarget fall=1
let amhz = alpha_f3db/1e6
echo "alpha_f3db_mhz = $&amhz"
let ixmag = mag(i(vx1))
meas ac ix1 find ixmag at=10k
let rx = 1e-3/ix1
echo "rout_x_kohm = $&rx"

* CURRENT INTO Z
alterparam xac = 0
alterparam zac = 1
reset
ac dec 40 1k 2g
let zmag = mag(v(z))
meas ac r_z_ohm find zmag at=10k
meas ac r_z_fo_ohm find zmag at=636.6k
* r_y of VCII2 and r_z of VCII1 sit in series with R2 in the all-pass
let ryrz = ac1.rin_y_ohm + r_z_ohm
echo "ry_rz_ohm = $&ryrz"

* Y LOOP
alterparam zac = 0
alterparam vyi = 1
reset
ac dec 40 100k 2g
alterparam vyi = 0
alterparam iyi = 1
reset
ac dec 40 100k 2g
let tv = -ac4.v(la)/ac4.v(lg)
let iload = -ac5.i(vyinj)
let ti = (1-iload)/iload
let loop = (tv*ti-1)/(tv+ti+2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac y_ugf when loopdb=0 fall=1
meas ac y_phase find loopph at=y_ugf
let ypm = 180+y_phase
let yugf = y_ugf/1e6
echo "y_loop_pm_deg = $&ypm"
echo "y_loop_ugf_mhz = $&yugf"

* Z LOOP
alterparam iyi = 0
alterparam vzi = 1
reset
ac dec 40 100k 2g
alterparam vzi = 0
alterparam izi = 1
reset
ac dec 40 100k 2g
let tv = -ac6.v(lz)/ac6.v(lzn)
let iload = -ac7.i(vzinj)
let ti = (1-iload)/iload
let loop = (tv*ti-1)/(tv+ti+2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac z_ugf when loopdb=0 fall=1
meas ac z_phase find loopph at=z_ugf
let zpm = 180+z_phase
let zugf = z_ugf/1e6
echo "z_loop_pm_deg = $&zpm"
echo "z_loop_ugf_mhz = $&zugf"
.endc

.end
