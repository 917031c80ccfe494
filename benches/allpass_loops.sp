* allpass_loops: VCII2's Y loop and VCII1's Z loop with the load that each sees in the all-pass

.param supply = {vdd}
.param agnd = 1.05
.param iref = 10u

* The all-pass from its two cores, each fed 10 uA, with VCII2's Y loop opened at its mirror gates and
* VCII1's Z loop at its inverting input, so each loop sees the load of the block: Y2 sees R2 and Cc
* towards Z1, and Z1 drives them.
.param vy2 = 0 iy2 = 0 vz1 = 0 iz1 = 0

* the block itself, idle, which brings its cores into the deck
xdut lvdd 0 agnd dref diin diout dr3n dvout allpass
idref dref 0 {iref}
idiin 0 diin 0
vdiout diout agnd 0
rdr3n dr3n agnd 1t

* LOOP COPY
xl1 liin lx1 liout lz1 agnd lref1 lvdd 0 la1 la1 lzn1 vcii_core
xl2 ly2 liout lvout agnd lref2 lvdd 0 la2 lg2 lvout vcii_1x_core
vdd lvdd 0 {supply}
vagnd agnd 0 {agnd}
xlr lx1 agnd lz1 ly2 0 rarray
xlc lx1 agnd ly2 lz1 0 carray
ilref1 lref1 0 {iref}
ilref2 lref2 0 {iref}
iliin 0 liin 0
vlout liout agnd 0
vly2 lg2 la2 dc 0 ac {vy2}
ily2 0 la2 dc 0 ac {iy2}
vlz1 lzn1 lz1 dc 0 ac {vz1}
ilz1 0 lz1 dc 0 ac {iz1}

.options noopiter num_threads=1
.nodeset v(liin)={agnd} v(lvout)={agnd} v(diin)={agnd} v(dvout)={agnd}

.control
* double injection as in benches/vcii.sp, one voltage and one current run for each loop
alterparam vy2 = 1
reset
ac dec 40 100k 2g
set ploty = $curplot
alterparam vy2 = 0
alterparam iy2 = 1
reset
ac dec 40 100k 2g
let tv = -{$ploty}.v(la2)/{$ploty}.v(lg2)
let iload = -i(vly2)
let ti = (1-iload)/iload
let loop = (tv*ti-1)/(tv+ti+2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac y2_ugf when loopdb=0 fall=1
meas ac y2_phase find loopph at=y2_ugf
let pm = 180+y2_phase
echo "y2_loop_pm_deg = $&pm"
alterparam iy2 = 0
alterparam vz1 = 1
reset
ac dec 40 100k 2g
set plotz = $curplot
alterparam vz1 = 0
alterparam iz1 = 1
reset
ac dec 40 100k 2g
let tv = -{$plotz}.v(lz1)/{$plotz}.v(lzn1)
let iload = -i(vlz1)
let ti = (1-iload)/iload
let loop = (tv*ti-1)/(tv+ti+2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac z1_ugf when loopdb=0 fall=1
meas ac z1_phase find loopph at=z1_ugf
let pm = 180+z1_phase
echo "z1_loop_pm_deg = $&pm"
alterparam iz1 = 0
.endc

.end
