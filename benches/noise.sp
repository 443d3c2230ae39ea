* noise: input-referred noise of baseband_amp as a unity-gain follower
Xdut vdd vss inp out out ibias baseband_amp
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 100n
VIN inp 0 dc {vdd/2} ac 1
CLOAD out 0 {cload}

* From zero volts the first Newton step meets a singular matrix in R1's segments, and
* gmin stepping has to recover; a start near the operating point avoids that.
.nodeset v(xdut.o1)={vdd-0.65} v(out)={vdd/2}

.control
set num_threads=1

* The spectrum, read at three points of the grid; ngspice leaves the integrated noise as
* the current plot and the spectrum in the one before it
noise v(out) VIN dec 20 1 1meg
setplot noise1
let logf = log10(real(frequency))
let points = length(logf)
foreach decade 3 4 5
  let found = -1
  let index = 0
  while index < points
    if abs(logf[index] - $decade) lt 1e-6
      let found = index
    end
    let index = index + 1
  end
  if found lt 0
    echo "error: no point of the noise spectrum at 1e$decade Hz"
  else
    let value = inoise_spectrum[found] * 1e9
    if $decade eq 3
      echo "vn_1k_nv = $&value"
    end
    if $decade eq 4
      echo "vn_10k_nv = $&value"
    end
    if $decade eq 5
      echo "vn_100k_nv = $&value"
    end
  end
end
.endc
.end
