* cmrr: common-mode rejection of baseband_amp from a differential and a common-mode AC run
Xdut vdd vss inp inn out ibias baseband_amp
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias 100n
VIN inp 0 dc {vdd/2} ac 1
CLOAD out 0 {cload}

* The openloop bench's DC loop, with the common-mode source at the foot of its capacitor
LLOOP out inn 1G
CLOOP inn cm 1
VCM cm 0 dc 0 ac 0

.nodeset v(xdut.o1)={vdd-0.65} v(out)={vdd/2}

.control
set num_threads=1
op
ac dec 20 1 1meg
alter vcm acmag=1
ac dec 20 1 1meg

* v(out) = ad vd + acm vcm in both runs, solved for ad and acm with each run's pin
* voltages; the loop's residue across the pins in the second run then drops out
let vd1 = ac1.v(inp) - ac1.v(inn)
let vc1 = (ac1.v(inp) + ac1.v(inn)) / 2
let out1 = ac1.v(out)
let vd2 = ac2.v(inp) - ac2.v(inn)
let vc2 = (ac2.v(inp) + ac2.v(inn)) / 2
let out2 = ac2.v(out)
let determinant = vd1 * vc2 - vd2 * vc1
let ad = (out1 * vc2 - out2 * vc1) / determinant
let acm = (vd1 * out2 - vd2 * out1) / determinant
let rejection = db(ad / acm)

let logf = log10(real(frequency))
let points = length(logf)
foreach decade 2 3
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
    let value = rejection[found]
    if $decade eq 2
      echo "cmrr_100_db = $&value"
    end
    if $decade eq 3
      echo "cmrr_1k_db = $&value"
    end
  end
end
.endc
.end
