* openloop: open-loop gain, unity-gain frequency and phase margin of baseband_amp
Xdut vdd vss inp inn out ibias baseband_amp
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 100n
VIN inp 0 dc {vdd/2} ac 1
CLOAD out 0 {cload}

* The DC loop holds the output at the input's level; its L and C resonate at 5 uHz.
* At 1 mHz it is still closed, so the gain is taken across the pins, and LLOOP's
* 6.3 Mohm there loads OUT, so gain_db lies under the DC gain with CLOAD alone.
LLOOP out inn 1G
CLOOP inn 0 1

* From zero volts the first Newton step meets a singular matrix in R1's segments, and
* gmin stepping has to recover; a start near the operating point avoids that.
.nodeset v(xdut.o1)={vdd-0.65} v(out)={vdd/2}

.control
set num_threads=1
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
