.control
* THD AT FO
* For each peak current in thd_amps (uA), four cases: even cases current mode, odd cases
* transimpedance, cases 2 and 3 with 2 pF on IIN. Two and a half periods from the operating point,
* and harmonics 1 to 9 of the last period from direct sums on a uniform grid of 128 points a period.
* The grid's phase is counted from its own step, and the period's mean is taken off first, because a
* step printed to six digits leaks a DC level into the harmonics.
let period = 1/636.6k
let step = period/128
let stop = 2.5*period
set tstep = "$&step"
set tstop = "$&stop"
foreach amp $thd_amps
  set peak = "{$amp}u"
  foreach case 0 1 2 3
    alterparam iamp = $peak
    alterparam cin = 0
    alterparam rsense = 1m
    alterparam rstrap = 1t
    if $case gt 1
      alterparam cin = 2p
    end
    if $case eq 1 or $case eq 3
      alterparam rsense = 1t
      alterparam rstrap = 1m
    end
    reset
    tran $tstep $tstop 0 $tstep
    if $case eq 1 or $case eq 3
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
  set name = "thd{$amp}_pct"
  echo "$name = $&worst"
end
alterparam iamp = 0
alterparam cin = 0
alterparam rsense = 1m
alterparam rstrap = 1t
.endc
