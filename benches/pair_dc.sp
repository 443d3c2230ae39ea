* pair_dc: input pair and NMOS cascodes at the amplifier's first-stage operating point
Xdut inp inn o1 x vcasc tail VSS pair_cascode
VSS VSS 0 0
VCM cm 0 {vdd/2}
VIP inp cm 0
VIN inn cm 0
ITAIL tail VSS 500n

* Cascode gate and drains at the amplifier's op at tt as a unity-gain follower
VCASC vcasc 0 2.224
VO1 o1 0 2.639
VX x 0 2.554

.control
set num_threads=1
op
let tail_v = v(tail)
let id1_na = -i(vo1) * 1e9
let id2_na = -i(vx) * 1e9
echo "tail_v = $&tail_v"
echo "id1_na = $&id1_na"
echo "id2_na = $&id2_na"

* gm of one side from the slope of the drain-current difference, and the input that
* balances the drains. The sweep holds five sigma of a pair cut to two fingers a side,
* because a sample whose balance falls outside it voids the whole run.
dc VIP -10m 10m 0.05m
let difference = i(vx) - i(vo1)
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
