* crossing: fo tracking of the variants drawn for 125 C and -40 C, with 0 and 2 pF on IIN

.param supply = {vdd}
.param agnd = 1.05
.param iref = 10u
.param cin = 0

* DUTS
* IOUT of each into its own 0 V source at AGND
xhot vdd 0 agnd iref_hot iin_hot iout_hot r3n_hot vout_hot allpass_hot
xcold vdd 0 agnd iref_cold iin_cold iout_cold r3n_cold vout_cold allpass_cold
vdd vdd 0 {supply}
vagnd agnd 0 {agnd}
iref_hot iref_hot 0 {iref}
iref_cold iref_cold 0 {iref}
iin_hot 0 iin_hot dc 0 ac 1
iin_cold 0 iin_cold dc 0 ac 1
cin_hot iin_hot 0 {cin}
cin_cold iin_cold 0 {cin}
vsense_hot iout_hot agnd 0
vsense_cold iout_cold agnd 0

* R1 AND C
xrhot rh1 agnd rh2 agnd 0 rarray_hot
vrh rh1 agnd dc 0 ac 1
xrcold rc1 agnd rc2 agnd 0 rarray_cold
vrc rc1 agnd dc 0 ac 1
xcref cc agnd agnd agnd 0 carray
vc cc agnd dc 0 ac 1

.options noopiter num_threads=1

* The operating point starts with the ports at AGND. From a cold start, gmin stepping once settled
* where a res_xhigh_po strip of R2 held about 100 V, beyond which the kit's voltage term makes its
* resistance negative. Inner nets are left out, because a planted fault may remove them.
.nodeset v(iin_hot)={agnd} v(vout_hot)={agnd} v(iin_cold)={agnd} v(vout_cold)={agnd}

.control
set noaskquit

ac lin 1 10k 10k
let cf = mag(i(vc))/(2*pi*10k)
let rh = real(1/(-i(vrh)))
let rc = real(1/(-i(vrc)))
let tau_hot = rh*cf
let tau_cold = rc*cf
set tau_hot = "$&tau_hot"
set tau_cold = "$&tau_cold"
echo "hot_r1_ohm = $&rh"
echo "cold_r1_ohm = $&rc"

* fo of each variant with 0 and 2 pF on IIN; 0 where the phase does not cross -90 degrees in band.
* Index 0 and 1 are the hot variant at 0 and 2 pF, 2 and 3 the cold one.
let track = vector(4)
foreach case 0 1
  if $case eq 1
    alterparam cin = 2p
    reset
  end
  ac dec 100 10k 10meg
  let ph_hot = 180/pi*cph(i(vsense_hot))
  let ph_cold = 180/pi*cph(i(vsense_cold))
  set f_hot_$case = 0
  set f_cold_$case = 0
  if ph_hot[0] gt -90
    if vecmin(ph_hot) lt -90
      meas ac fhot when ph_hot=-90 cross=1
      set f_hot_$case = "$&fhot"
    end
  end
  if ph_cold[0] gt -90
    if vecmin(ph_cold) lt -90
      meas ac fcold when ph_cold=-90 cross=1
      set f_cold_$case = "$&fcold"
    end
  end
end

* worse of 0 and 2 pF
let fos = vector(4)
let fos[0] = $f_hot_0
let fos[1] = $f_hot_1
let fos[2] = $f_cold_0
let fos[3] = $f_cold_1
let tau = vector(4)
let tau[0] = $tau_hot
let tau[1] = $tau_hot
let tau[2] = $tau_cold
let tau[3] = $tau_cold
let track = 100*(2*pi*fos*tau - 1)
let pick = 0
if abs(track[1]) gt abs(track[0])
  let pick = 1
end
let fo = fos[pick]
let worst = track[pick]
echo "hot_fo_hz = $&fo"
echo "hot_fo_track_pct = $&worst"
let pick = 2
if abs(track[3]) gt abs(track[2])
  let pick = 3
end
let fo = fos[pick]
let worst = track[pick]
echo "cold_fo_hz = $&fo"
echo "cold_fo_track_pct = $&worst"
.endc

.end
