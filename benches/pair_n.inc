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

* drain capacitances at 1 MHz with the loop opened, each drain driven alone
alter hda gain = 0
alter hdb gain = 0
alter vda ac = 1
ac lin 1 1meg 1meg
let cda = abs(imag(i(vda)))/(2*pi*1e6)*1e15
set drain_a = $&cda
alter vda ac = 0
alter vdb ac = 1
ac lin 1 1meg 1meg
let cdb = abs(imag(i(vdb)))/(2*pi*1e6)*1e15
let cda = $drain_a
let cdiff = 200*(cda - cdb)/(cda + cdb)
echo "drain_a_ff = $&cda"
echo "drain_b_ff = $&cdb"
echo "drain_cap_diff_pct = $&cdiff"
.endc

