* diffpair_abba: input offset at equal drain currents

.param supply = {vdd}
.param vcm = {0.6*supply}
.param itail = 20u

* DUT
x1 da db ga gb s sub diffpair_abba
vsub sub 0 0
itail s 0 {itail}

.include $ROOT/benches/pair_n.inc

.end
