* supply_gain: open-loop differential gain and open-loop supply-to-output gain of baseband_amp
Xdut vdd vss inp inn out ibias baseband_amp
VDD vdd 0 dc {vdd} ac 0
VSS vss 0 0
IBIAS vdd ibias 100n
VIN inp 0 dc {vdd/2} ac 1
CLOAD out 0 {cload}

* The openloop bench's DC loop
LLOOP out inn 1G
CLOOP inn 0 1

.nodeset v(xdut.o1)={vdd-0.65} v(out)={vdd/2}

.control
set num_threads=1
op
ac dec 20 1m 1meg
alter vin acmag=0
alter vdd acmag=1
ac dec 20 1m 1meg

* In the second run the pins still see the loop's residue, so the supply's own path is
* v(out) less the differential gain times that residue
let differential = ac1.v(out) / (ac1.v(inp) - ac1.v(inn))
let supply = (ac2.v(out) - differential * (ac2.v(inp) - ac2.v(inn))) / ac2.v(vdd)
let logf = log10(real(frequency))
let points = length(logf)
foreach decade -3 2
  let found = -1
  let index = 0
  while index < points
    if abs(logf[index] - $decade) lt 1e-6
      let found = index
    end
    let index = index + 1
  end
  if found lt 0
    echo "error: no point of the AC runs at 1e$decade Hz"
  else
    let ad_db = db(differential[found])
    let supply_db = db(supply[found])
    let rejection_db = ad_db - supply_db
    if $decade eq -3
      echo "ad_1m_db = $&ad_db"
      echo "supply_1m_db = $&supply_db"
      echo "rejection_1m_db = $&rejection_db"
    else
      echo "ad_100_db = $&ad_db"
      echo "supply_100_db = $&supply_db"
      echo "rejection_100_db = $&rejection_db"
    end
  end
end
.endc
.end
