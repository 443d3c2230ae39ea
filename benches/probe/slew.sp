* probe slew: the currents and C3 of baseband_amp's named devices for the hand slew, at the slew bench's starting point
.include baseband_amp_devices.inc
Xdut vdd vss inp out out ibias baseband_amp
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 100n
CLOAD out 0 {cload}
VIN inp 0 pulse(1.15 2.15 5u 10n 10n 30u 100u)

.nodeset v(xdut.o1)={vdd-0.65} v(out)=1.15

.control
set num_threads=1
op

* The pair's current, M10's current and C3
let tail = 0
foreach name $amp_m1 $amp_m2
  let tail = tail + @{$name}[ids]
end
let m10 = 0
foreach name $amp_m10
  let m10 = m10 + @{$name}[ids]
end
let c3 = 0
foreach name $amp_c3
  let c3 = c3 + @{$name}[capacitance]
end
let tail_ua = tail * 1e6
let m10_ua = m10 * 1e6
let c3_pf = c3 * 1e12
let cload_pf = @cload[capacitance] * 1e12
echo "tail_ua = $&tail_ua"
echo "m10_ua = $&m10_ua"
echo "c3_pf = $&c3_pf"
echo "cload_pf = $&cload_pf"
.endc
.end
