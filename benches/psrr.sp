* psrr: supply rejection of baseband_amp as a unity-gain follower, AC on VDD alone
Xdut vdd vss inp out out ibias baseband_amp
VDD vdd 0 dc {vdd} ac 1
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
ac dec 20 1 1meg

* The follower's output is the input offset that the supply ripple causes
let rejection = -db(v(out) / v(vdd))
let logf = log10(real(frequency))
let points = length(logf)
foreach decade 2 3 4
  let found = -1
  let index = 0
  while index < points
    if abs(logf[index] - $decade) lt 1e-6
      let found = index
    end
    let index = index + 1
  end
  if found lt 0
    echo "error: no point of the AC run at 1e$decade Hz"
  else
    let value = rejection[found]
    if $decade eq 2
      echo "psrr_100_db = $&value"
    end
    if $decade eq 3
      echo "psrr_1k_db = $&value"
    end
    if $decade eq 4
      echo "psrr_10k_db = $&value"
    end
  end
end
.endc
.end
