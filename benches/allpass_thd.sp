* allpass_thd: THD at 20 uA and fo with AGND and the supply moved; AGND comes from the row's at setting

.param supply = {vdd}
.param iref = 10u
.param fo = 636.6k
.param cin = 0
.param rsense = 1m
.param rstrap = 1t
.param iamp = 0

* DUT
xdut vdd 0 agnd iref iin iout r3n vout allpass
vdd vdd 0 {supply}
vagnd agnd 0 {agnd}
iref iref 0 {iref}
iin 0 iin dc 0 sin(0 {iamp} {fo})
cin iin 0 {cin}
rsense iout isense {rsense}
vsense isense agnd 0
rstrap r3n agnd {rstrap}

* Gear integration: with the trapezoidal rule one 40 uA run stepped into the voltage range where the
* res_xhigh_po strips of R2 turn negative, and ended with Y2 at -18 V.
.options noopiter num_threads=1 method=gear

* The operating point starts with the ports at AGND. From a cold start, gmin stepping once settled
* where a res_xhigh_po strip of R2 held about 100 V, beyond which the kit's voltage term makes its
* resistance negative. Inner nets are left out, because a planted fault may remove them.
.nodeset v(iin)={agnd} v(iout)={agnd} v(vout)={agnd}

.control
set noaskquit
set thd_amps = ( 20 )
.endc

.include $ROOT/benches/allpass_thd.inc

.end
