* probe openloop: compensation figures of baseband_amp from named devices at the openloop bench's operating point
.include baseband_amp_devices.inc
Xdut vdd vss inp inn out ibias baseband_amp
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 100n
VIN inp 0 dc {vdd/2} ac 1
CLOAD out 0 {cload}
LLOOP out inn 1G
CLOOP inn 0 1

.nodeset v(xdut.o1)={vdd-0.65} v(out)={vdd/2}

.control
set num_threads=1
op

* gm of one input device, gm of M9 and C3, for the compensation rule
let gm1 = 0
foreach name $amp_m1
  let gm1 = gm1 + @{$name}[gm]
end
let gm9 = 0
foreach name $amp_m9
  let gm9 = gm9 + @{$name}[gm]
end
let c3 = 0
foreach name $amp_c3
  let c3 = c3 + @{$name}[capacitance]
end

* R1, the capacitance at the first-stage output (C1 and the gates of M9) and at the
* mirror's gate node (C2 and the gates of the load), and gm of one load device. R1
* carries no DC current, so r_dc is its small-signal value with the two ends; r_ac
* leaves the ends out.
let r1 = 0
foreach name $amp_r1
  let r1 = r1 + @{$name}[r_dc]
end
let ci = 0
foreach name $amp_c1
  let ci = ci + @{$name}[capacitance]
end
foreach name $amp_m9
  let ci = ci + @{$name}[cgg]
end
let cx = 0
foreach name $amp_c2
  let cx = cx + @{$name}[capacitance]
end
let gm_load = 0
foreach name $amp_load
  let cx = cx + @{$name}[cgg]
  let gm_load = gm_load + @{$name}[gm] / 2
end

let r1_kohm = r1 / 1e3
let ci_ff = ci * 1e15
let cx_ff = cx * 1e15
let gm_load_us = gm_load * 1e6
let gm1_us = gm1 * 1e6
let gm9_us = gm9 * 1e6
let c3_pf = c3 * 1e12
let hand_gbw_khz = gm1 / (2 * pi * c3) / 1e3
echo "r1_kohm = $&r1_kohm"
echo "ci_ff = $&ci_ff"
echo "cx_ff = $&cx_ff"
echo "gm_load_us = $&gm_load_us"
echo "gm1_us = $&gm1_us"
echo "gm9_us = $&gm9_us"
echo "c3_pf = $&c3_pf"
echo "hand_gbw_khz = $&hand_gbw_khz"
.endc
.end
