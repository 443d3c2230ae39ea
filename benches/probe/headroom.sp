* probe headroom: least VDS - VDSAT of each device group of baseband_amp by name over the input common mode, on the schematic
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

* amp_devices alternates a group's name and one of its devices
let is_group = 1
foreach item $amp_devices
  if is_group eq 1
    let is_group = 0
  else
    save @{$item}[vds] @{$item}[vdss]
    let is_group = 1
  end
end
dc VIN 1.15 2.15 0.1

foreach group $amp_groups
  let least_{$group} = 1e9
end
let is_group = 1
foreach item $amp_devices
  if is_group eq 1
    set group = $item
    let is_group = 0
  else
    let least_{$group} = min(least_{$group}, vecmin(@{$item}[vds] - @{$item}[vdss]))
    let is_group = 1
  end
end

let margin_mv = 1e9
foreach group $amp_groups
  let value = least_{$group} * 1e3
  let margin_mv = min(margin_mv, value)
  echo "margin_{$group}_mv = $&value"
end
echo "margin_mv = $&margin_mv"
.endc
.end
