* DIFFPAIR_N_W4_L1_ABBA_D2: input offset at equal drain currents

.param supply = {vdd}
.param vcm = {0.6*supply}
.param itail = 20u

* DUT
x1 da db ga gb s sub DIFFPAIR_N_W4_L1_ABBA_D2
vsub sub 0 0
itail s 0 {itail}

.include $ROOT/benches/pair_n.inc

.end
