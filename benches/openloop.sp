* openloop: open-loop gain, unity-gain frequency and phase margin of baseband_amp
.include baseband_amp_devices.inc
Xdut vdd vss inp inn out ibias baseband_amp
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 100n
VIN inp 0 dc {vdd/2} ac 1
CLOAD out 0 {cload}

* The DC loop holds the output at the input's level and opens above a few uHz.
* Above its resonance it is still closed, so the gain is taken across the pins.
LLOOP out inn 1G
CLOOP inn 0 1

* From zero volts the first Newton step meets a singular matrix in R1's segments, and
* gmin stepping has to recover; a start near the operating point avoids that.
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
* mirror's gate node (C2 and the gates of the load), and gm of one load device, for the
* compensation figures of the sizing report. R1 carries no DC current, so r_dc is its
* small-signal value with the two ends; r_ac leaves the ends out.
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
echo "r1_kohm = $&r1_kohm"
echo "ci_ff = $&ci_ff"
echo "cx_ff = $&cx_ff"
echo "gm_load_us = $&gm_load_us"
let gm1_us = gm1 * 1e6
let gm9_us = gm9 * 1e6
let c3_pf = c3 * 1e12
let hand_gbw_khz = gm1 / (2 * pi * c3) / 1e3
echo "gm1_us = $&gm1_us"
echo "gm9_us = $&gm9_us"
echo "c3_pf = $&c3_pf"
echo "hand_gbw_khz = $&hand_gbw_khz"

ac dec 50 1m 100meg
let gain = v(out) / (v(inp) - v(inn))
let stage1 = v(xdut.o1) / (v(inp) - v(inn))
let magnitude = db(gain)
let phase = 180 / pi * cph(gain)
let logf = log10(real(frequency))
let gain_db = magnitude[0]
let stage1_gain_db = db(stage1[0])
let level3 = gain_db - 3

* Every 0 dB crossing, interpolated in log frequency; the -3 dB point likewise
let crossings = 0
let gbw_khz = -1
let pm_deg = 1e9
let f3_hz = -1
let points = length(magnitude)
let index = 1
while index < points
  let before = magnitude[index - 1]
  let after = magnitude[index]
  if (before gt 0) ne (after gt 0)
    let share = before / (before - after)
    let crossing = 10 ^ (logf[index - 1] + share * (logf[index] - logf[index - 1]))
    let margin = 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
    if crossings eq 0
      let gbw_khz = crossing / 1e3
    end
    let crossings = crossings + 1
    let pm_deg = min(pm_deg, margin)
  end
  if f3_hz lt 0
    if after lt level3
      let share = (before - level3) / (before - after)
      let f3_hz = 10 ^ (logf[index - 1] + share * (logf[index] - logf[index - 1]))
    end
  end
  let index = index + 1
end
let gain_bw_khz = 10 ^ (gain_db / 20) * f3_hz / 1e3

echo "gain_db = $&gain_db"
echo "stage1_gain_db = $&stage1_gain_db"
echo "crossings = $&crossings"
if crossings gt 0
  echo "gbw_khz = $&gbw_khz"
  echo "pm_deg = $&pm_deg"
end
if f3_hz gt 0
  echo "gain_bw_khz = $&gain_bw_khz"
end
.endc
.end
