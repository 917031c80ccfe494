* allpass: all-pass filter figures in current mode and transimpedance, with 0 and 2 pF on IIN

.param supply = {vdd}
.param agnd = {vdd/3}
.param iref = 10u
.param fo = 636.6k
.param cin = 0
.param rsense = 1m
.param rstrap = 1t
.param iamp = 0
.param istep = 0

* DUT
* current mode: IOUT into the 0 V source through rsense (1 mOhm, or the 200 Ohm load), R3N open;
* transimpedance: IOUT open (rsense 1 TOhm), R3N strapped to AGND
xdut vdd 0 agnd iref iin iout r3n vout allpass
vdd vdd 0 {supply}
vagnd agnd 0 {agnd}
iref iref 0 {iref}
iin 0 iin dc 0 ac 1 sin(0 {iamp} {fo})
istep 0 iin pulse(0 {istep} 20n 1n 1n 1 2)
cin iin 0 {cin}
rsense iout isense {rsense}
vsense isense agnd 0
rstrap r3n agnd {rstrap}

* R1 AND C
* the same array cells as in the DUT, at the same corner, each driven from AGND
xrref rr1 agnd rr2 agnd 0 rarray
vr1 rr1 agnd dc 0 ac 1
xcref cc agnd agnd agnd 0 carray
vc cc agnd dc 0 ac 1

.options noopiter num_threads=1

.control
set noaskquit

* POWER
op
let pmw = -1000*i(vdd)*v(vdd)
echo "power_mw = $&pmw"

* R1 AND C AT 10 KHZ
ac lin 1 10k 10k
let r1 = real(1/(-i(vr1)))
let cf = mag(i(vc))/(2*pi*10k)
let cpf = 1e12*cf
let r1c = r1*cf
set r1c = "$&r1c"
echo "r1_ohm = $&r1"
echo "c_pf = $&cpf"

* CURRENT MODE
* case 0 and 1 with 0 and 2 pF on IIN, case 2 with 200 Ohm on IOUT; fo is 0 where the phase does not
* cross -90 degrees in band
foreach case 0 1 2
  if $case eq 1
    alterparam cin = 2p
  end
  if $case eq 2
    alterparam cin = 0
    alterparam rsense = 200
  end
  reset
  ac dec 100 10k 10meg
  let hdb = db(i(vsense))
  let hph = 180/pi*cph(i(vsense))
  let hmax = vecmax(hdb)
  let hmin = vecmin(hdb)
  let hlf = hdb[0]
  set gmax_$case = "$&hmax"
  set gmin_$case = "$&hmin"
  set glf_$case = "$&hlf"
  set fo_$case = 0
  if hph[0] gt -90
    if vecmin(hph) lt -90
      meas ac fcross when hph=-90 cross=1
      set fo_$case = "$&fcross"
    end
  end
end
alterparam rsense = 1m

* worse of 0 and 2 pF: the larger tracking error, the gain furthest from 0 dB
let fos = vector(2)
let fos[0] = $fo_0
let fos[1] = $fo_1
let track = 100*(2*pi*fos*$r1c - 1)
let pick = 0
if abs(track[1]) gt abs(track[0])
  let pick = 1
end
let fopick = fos[pick]
let trackpick = track[pick]
echo "fo_hz = $&fopick"
echo "fo_track_pct = $&trackpick"
let gains = vector(2)
let gains[0] = $gmax_0
let gains[1] = $gmax_1
let worst = vecmax(gains)
echo "gain_max_db = $&worst"
let gains[0] = $gmin_0
let gains[1] = $gmin_1
let worst = vecmin(gains)
echo "gain_min_db = $&worst"
let gains[0] = $glf_0
let gains[1] = $glf_1
let pick = 0
if abs(gains[1]) gt abs(gains[0])
  let pick = 1
end
let worst = gains[pick]
echo "gain_lf_db = $&worst"
echo "load200_gain_lf_db = $glf_2"
echo "load200_gain_min_db = $gmin_2"
echo "load200_gain_max_db = $gmax_2"
echo "load200_fo_hz = $fo_2"

* THD AT FO
* cases 0 to 3 at 20 uA, 4 to 7 at 40 uA; odd cases transimpedance, cases 2, 3, 6 and 7 with 2 pF.
* Two and a half periods from the operating point, and harmonics 1 to 9 of the last period from
* direct sums on a uniform grid of 128 points a period. The grid's phase is counted from its own
* step, and the period's mean is taken off first, because a step printed to six digits leaks a DC
* level into the harmonics.
let period = 1/636.6k
let step = period/128
let stop = 2.5*period
set tstep = "$&step"
set tstop = "$&stop"
let thds = vector(8)
foreach case 0 1 2 3 4 5 6 7
  alterparam iamp = 20u
  alterparam cin = 0
  alterparam rsense = 1m
  alterparam rstrap = 1t
  if $case gt 3
    alterparam iamp = 40u
  end
  if $case eq 2 or $case eq 3 or $case eq 6 or $case eq 7
    alterparam cin = 2p
  end
  if $case eq 1 or $case eq 3 or $case eq 5 or $case eq 7
    alterparam rsense = 1t
    alterparam rstrap = 1m
  end
  reset
  tran $tstep $tstop 0 $tstep
  if $case eq 1 or $case eq 3 or $case eq 5 or $case eq 7
    let y = v(vout) - v(agnd)
  else
    let y = i(vsense)
  end
  linearize y
  let tp = time/time[1]/128
  let w = tp gt 1.5001
  let yac = w*(y - mean(w*y)/mean(w))
  let h1 = mean(yac*sin(2*pi*tp))^2 + mean(yac*cos(2*pi*tp))^2
  let hsum = 0
  let k = 2
  while k lt 10
    let hsum = hsum + mean(yac*sin(2*pi*k*tp))^2 + mean(yac*cos(2*pi*k*tp))^2
    let k = k + 1
  end
  let thd = 100*sqrt(hsum/h1)
  set thd_$case = "$&thd"
end
let thds = vector(4)
let thds[0] = $thd_0
let thds[1] = $thd_1
let thds[2] = $thd_2
let thds[3] = $thd_3
let worst = vecmax(thds)
echo "thd20_pct = $&worst"
let thds[0] = $thd_4
let thds[1] = $thd_5
let thds[2] = $thd_6
let thds[3] = $thd_7
let worst = vecmax(thds)
echo "thd40_pct = $&worst"

* CURRENT STEP
* 10 uA into IIN at 20 ns in transimpedance, with 0 and 2 pF on IIN. The filter's own answer,
* 1 - 2 exp(-t/(R1 C)), is still 0.5% to 2% of the step at 1.5 us, so the ringing is the peak
* difference between the two runs from 1.5 to 2 us, in percent of the 0 pF run's final step;
* iin2pf_tail_pct is the 2 pF run's own peak deviation from its value at 2 us over that window.
alterparam iamp = 0
alterparam istep = 10u
alterparam rsense = 1t
alterparam rstrap = 1m
alterparam cin = 0
reset
tran 2n 2u 0 2n
linearize v(vout)
let vstep = v(vout)[999] - v(vout)[0]
set vstep = "$&vstep"
set plot0 = $curplot
alterparam cin = 2p
reset
tran 2n 2u 0 2n
linearize v(vout)
let late = time ge 1.5u
let ring = 100*vecmax(late*abs(v(vout) - {$plot0}.v(vout)))/abs($vstep)
let tail = 100*vecmax(late*abs(v(vout) - v(vout)[999]))/abs($vstep)
echo "iin2pf_ring_pct = $&ring"
echo "iin2pf_tail_pct = $&tail"
.endc

.end
