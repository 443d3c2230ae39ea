* pair_dc: input pair at its planned first-stage operating point
Xdut d1 d2 inp inn tail VSS input_pair
VSS VSS 0 0
VCM cm 0 {vdd/2}
VIP inp cm 0
VIN inn cm 0
ITAIL tail VSS 350n
VD1 d1 0 {vdd/2}
VD2 d2 0 {vdd/2}

.control
set num_threads=1
op
let tail_v = v(tail)
let id1_na = -i(vd1) * 1e9
let id2_na = -i(vd2) * 1e9
echo "tail_v = $&tail_v"
echo "id1_na = $&id1_na"
echo "id2_na = $&id2_na"

* gm of one side from the slope of the drain-current difference, and the input
* that balances the drains, over a range that holds six sigma of mismatch
dc VIP -6m 6m 0.05m
let difference = i(vd2) - i(vd1)
let slope = deriv(difference)
meas dc gm_s find slope at=0
meas dc balance when difference=0
let gm_us = gm_s * 1e6
let vos_mv = balance * 1e3

echo "gm_us = $&gm_us"
echo "vos_mv = $&vos_mv"

* tail headroom at the 1.15 V trough of the follower benches
alter VCM dc = 1.15
op
let tail_low_v = v(tail)
echo "tail_low_v = $&tail_low_v"
.endc
.end
