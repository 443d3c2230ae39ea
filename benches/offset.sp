* offset: input offset of baseband_amp as a unity-gain follower
.include baseband_amp_devices.inc
Xdut vdd vss inp out out ibias baseband_amp
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 100n
VIN inp 0 {vdd/2}
CLOAD out 0 {cload}

* From zero volts the first Newton step meets a singular matrix in R1's segments, and
* gmin stepping has to recover; a start near the operating point avoids that.
.nodeset v(xdut.o1)={vdd-0.65} v(out)={vdd/2}

.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp)) * 1e3
echo "vos_mv = $&vos_mv"

* Operating-point values for the hand calculation (benches/hand.tcl): gm of one input
* device, and the sums of gm and gds of each device group
let gm1 = 0
foreach name $amp_m1
  let gm1 = gm1 + @{$name}[gm]
end
let gm1_us = gm1 * 1e6
echo "gm1_us = $&gm1_us"
foreach group $amp_groups
  let gm_{$group} = 0
  let gds_{$group} = 0
end
let is_group = 1
foreach item $amp_devices
  if is_group eq 1
    set group = $item
    let is_group = 0
  else
    let gm_{$group} = gm_{$group} + @{$item}[gm]
    let gds_{$group} = gds_{$group} + @{$item}[gds]
    let is_group = 1
  end
end
foreach group $amp_groups
  let value = gm_{$group} * 1e6
  echo "gm_{$group}_us = $&value"
  let value = gds_{$group} * 1e9
  echo "gds_{$group}_ns = $&value"
end
.endc
.end
