* probe noise: op values of baseband_amp's named devices as a unity-gain follower, and the noise split by device group
.include baseband_amp_devices.inc
Xdut vdd vss inp out out ibias baseband_amp
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 100n
VIN inp 0 dc {vdd/2} ac 1
CLOAD out 0 {cload}

.nodeset v(xdut.o1)={vdd-0.65} v(out)={vdd/2}

.control
set num_threads=1
op

* For the hand noise and offset (benches/hand.tcl): each device group's sums of white
* drain-noise density sid, flicker density at 1 Hz sfl, gm and gds
foreach group $amp_groups
  let sid_{$group} = 0
  let sfl_{$group} = 0
  let gm_{$group} = 0
  let gds_{$group} = 0
end
let is_group = 1
foreach item $amp_devices
  if is_group eq 1
    set group = $item
    let is_group = 0
  else
    let sid_{$group} = sid_{$group} + @{$item}[sid]
    let sfl_{$group} = sfl_{$group} + @{$item}[sfl]
    let gm_{$group} = gm_{$group} + @{$item}[gm]
    let gds_{$group} = gds_{$group} + @{$item}[gds]
    let is_group = 1
  end
end
foreach group $amp_groups
  let value = sid_{$group} * 1e30
  echo "sid_{$group}_fa2 = $&value"
  let value = sfl_{$group} * 1e30
  echo "sfl_{$group}_fa2 = $&value"
  let value = gm_{$group} * 1e6
  echo "gm_{$group}_us = $&value"
  let value = gds_{$group} * 1e9
  echo "gds_{$group}_ns = $&value"
end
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
let gm1_us = gm1 * 1e6
let gm9_us = gm9 * 1e6
let c3_pf = c3 * 1e12
echo "gm1_us = $&gm1_us"
echo "gm9_us = $&gm9_us"
echo "c3_pf = $&c3_pf"

* Role table: the operating point of one finger of each role
let is_role = 1
foreach item $amp_roles
  if is_role eq 1
    set role = $item
    let is_role = 0
  else
    let value = @{$item}[ids] * 1e9
    echo "op_{$role}_id_na = $&value"
    let value = @{$item}[vgs]
    echo "op_{$role}_vgs_v = $&value"
    let value = @{$item}[vds]
    echo "op_{$role}_vds_v = $&value"
    let value = @{$item}[vsb]
    echo "op_{$role}_vsb_v = $&value"
    let value = @{$item}[vth]
    echo "op_{$role}_vth_v = $&value"
    let value = @{$item}[vdss]
    echo "op_{$role}_vdsat_v = $&value"
    let value = @{$item}[gm] * 1e6
    echo "op_{$role}_gm_us = $&value"
    let value = @{$item}[gds] * 1e9
    echo "op_{$role}_gds_ns = $&value"
    let value = @{$item}[gmb] * 1e6
    echo "op_{$role}_gmb_us = $&value"
    let value = (@{$item}[vds] - @{$item}[vdss]) * 1e3
    echo "op_{$role}_margin_mv = $&value"
    let is_role = 1
  end
end

* Each source's share of the output noise power at 10 kHz, summed by group; amp_noise
* alternates a group's name and the name of one source's output-noise density
noise v(out) VIN lin 1 10k 10k 1
let total = onoise_spectrum ^ 2
foreach group $amp_noise_groups
  let power_{$group} = 0
end
let is_group = 1
foreach item $amp_noise
  if is_group eq 1
    set group = $item
    let is_group = 0
  else
    let power_{$group} = power_{$group} + {$item} ^ 2
    let is_group = 1
  end
end
foreach group $amp_noise_groups
  let value = 100 * power_{$group} / total
  echo "noise_share_{$group}_pct = $&value"
end
.endc
.end
