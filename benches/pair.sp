* diffpair_abba: input offset at equal drain currents

.param supply = {vdd}
.param vcm = {0.6*supply}
.param itail = 20u

* DUT
x1 da db ga gb s sub diffpair_abba
vsub sub 0 0
itail s 0 {itail}

* DRAINS
vda vdd_node da 0
vdb vdd_node db 0
vdd vdd_node 0 {supply}

* OFFSET LOOP
* GB is driven until both drain currents are equal; 1 nA of imbalance moves it by 10 mV
vga ga 0 {vcm}
hda gbx mid vda 1e7
hdb mid ga vdb -1e7
vsense gbx gb 0

.control
op
let offset = 1000*(v(gb)-v(ga))
let imbalance = 1e9*(i(vda)-i(vdb))
echo "pair_offset_mv = $&offset"
echo "pair_imbalance_na = $&imbalance"
.endc

.end
