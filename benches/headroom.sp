* headroom: VDS, VDSAT and drain current of every MOS device of baseband_amp over the input common mode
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

* The device lines are read by benches/headroom_margin.tcl against the simulated netlist.
* The step lines hold no "=", because signoff would read each of them as a figure.
foreach vin 1.15 1.25 1.35 1.45 1.55 1.65 1.75 1.85 1.95 2.05 2.15
  alter VIN dc = $vin
  op
  let step_vin = v(inp)
  echo "headroom step at vin $&step_vin V"
  show n : vds vdss ids
end
echo "headroom steps done"
.endc
.end
