* devices: each device's least VDS - VDSAT over the input common mode, and its vds and vgs at 1.65 V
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

save inp
let is_group = 1
foreach item $amp_devices
  if is_group eq 1
    let is_group = 0
  else
    save @{$item}[vds] @{$item}[vdss] @{$item}[vgs]
    let is_group = 1
  end
end
dc VIN 1.15 2.15 0.1

* The sweep point at 1.65 V
let middle = -1
let points = length(v(inp))
let index = 0
while index < points
  if abs(v(inp)[index] - 1.65) lt 1e-6
    let middle = index
  end
  let index = index + 1
end
if middle lt 0
  echo "error: no sweep point at 1.65 V"
end

let is_group = 1
foreach item $amp_devices
  if is_group eq 1
    let is_group = 0
  else
    let margin = vecmin(@{$item}[vds] - @{$item}[vdss]) * 1e3
    let vds = @{$item}[vds][middle]
    let vgs = @{$item}[vgs][middle]
    echo "device $item margin_mv = $&margin vds = $&vds vgs = $&vgs"
    let is_group = 1
  end
end
.endc
.end
