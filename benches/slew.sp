* slew: large-signal step response of baseband_amp as a unity-gain follower
Xdut vdd vss inp out out ibias baseband_amp
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 100n
CLOAD out 0 {cload}

* Up from 1.15 V to 2.15 V at 5 us and back at 35 us, with 10 ns edges
VIN inp 0 pulse(1.15 2.15 5u 10n 10n 30u 100u)

.nodeset v(xdut.o1)={vdd-0.65} v(out)=1.15

.control
set num_threads=1
tran 20n 65u

* The mean slope between the 20 % and 80 % points; the edge's feedthrough and the
* tail node's charging both lie outside that window
meas tran rise_low when v(out)=1.35 rise=1
meas tran rise_high when v(out)=1.95 rise=1
meas tran fall_high when v(out)=1.95 fall=1
meas tran fall_low when v(out)=1.35 fall=1
let slew_rise_vus = 0.6 / (rise_high - rise_low) / 1e6
let slew_fall_vus = 0.6 / (fall_low - fall_high) / 1e6
echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"

* Settling: from the input edge to the last time v(out) leaves 1 mV of its value at the
* end of the flat part
meas tran final_high find v(out) at=34.9u
meas tran final_low find v(out) at=64.9u
let error_high = abs(v(out) - final_high)
let error_low = abs(v(out) - final_low)
meas tran settled_high when error_high=1m cross=last from=5u to=34.9u
meas tran settled_low when error_low=1m cross=last from=35u to=64.9u
let settle_rise_us = (settled_high - 5u) * 1e6
let settle_fall_us = (settled_low - 35u) * 1e6
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"
.endc
.end
