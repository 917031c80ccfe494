* allpass: all-pass filter figures in current mode and transimpedance, with 0 and 2 pF on IIN

.param supply = {vdd}
.param agnd = 1.05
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

* Gear integration: with the trapezoidal rule one 40 uA run stepped into the voltage range where the
* res_xhigh_po strips of R2 turn negative, and ended with Y2 at -18 V.
.options noopiter num_threads=1 method=gear
.csparam mismatch_run = {MC_MM_SWITCH}

* The operating point starts with the ports at AGND. From a cold start, gmin stepping once settled
* where a res_xhigh_po strip of R2 held about 100 V, beyond which the kit's voltage term makes its
* resistance negative. Inner nets are left out, because a planted fault may remove them.
.nodeset v(iin)={agnd} v(iout)={agnd} v(vout)={agnd}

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


* A mismatch sample feeds only gain_lf_mismatch, so it skips the transients
set thd_amps = ( 20 40 )
if mismatch_run ne 0
  set thd_amps = ( )
end
.endc

.include $ROOT/benches/allpass_thd.inc

.control
if mismatch_run eq 0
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
end
.endc

.end
