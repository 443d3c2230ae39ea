# Review probes

These probes check three figures from the sizing plan against the SG13G2 PSP models. Each one uses single thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos), because no amplifier netlist exists yet. Every figure below was produced by ngspice 45 with one thread, PDK=ihp-sg13g2 and PDK_ROOT=/opt/pdk.

## Running

`run.sh` creates a run folder per simulation under `/tmp/vouch_review`, copies the PDK `.spiceinit` and the deck into it, runs `ngspice -b` there and prints the `name = value` lines from the log. Nothing is written into the repository.

```
cd studies/review
./run.sh bias     # probe 1, five corner runs of bias.sp
./run.sh sweep    # probe 2, sweep_nmos.sp and sweep_pmos.sp, then specific_current.py
./run.sh noise    # probe 3, noise.sp
```

`./run.sh` with no argument runs all three. The corner and temperature of `bias.sp` come from a `corner.inc` file that `run.sh` writes into each run folder (for example `.lib cornerMOShv.lib mos_ss` and `.temp 125`).

Widths above 10 um are split into fingers so that every finger stays inside the model range: 20 um as 2 x 10 um, 24 um as 3 x 8 um and 33.6 um as 4 x 8.4 um.

## Probe 1: bias voltages across corners

Deck `bias.sp`. The PMOS (W/L = 20/2 um) is diode-connected with source and bulk at 3.3 V and sinks 500 nA. The NMOS (W/L = 24/3 um) is diode-connected with source and bulk at 0 V and is fed 125 nA. VDSAT is the PSP `vdss` output.

| Corner | PMOS VSG (V) | Plan or review (V) | PMOS VDSAT (V) | NMOS VGS (V) | Plan (V) | NMOS VDSAT (V) |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.650 | 0.65 | 0.112 | 0.490 | 0.49 | 0.103 |
| ss, 125 C | 0.557 | 0.56 | 0.145 | 0.395 | 0.40 | 0.136 |
| ff, 125 C | 0.459 | about 0.47 (review) | 0.145 | 0.307 | 0.31 | 0.136 |
| ss, -40 C | 0.782 | 0.78 | 0.089 | 0.611 | not given | 0.081 |
| ff, -40 C | 0.678 | not given | 0.089 | 0.520 | not given | 0.081 |

Every plan figure is reproduced within 5 mV. The review's claim holds: ff at 125 C is the lowest PMOS VSG, at 0.459 V, which is 11 mV below its estimate and about 100 mV below the plan's ss 125 C value. Over the five corners the PMOS VSG therefore spans 0.46 V to 0.78 V, not 0.56 V to 0.78 V.

## Probe 2: specific current versus length

Decks `sweep_nmos.sp` and `sweep_pmos.sp` place eight W = 10 um devices (one finger) on a shared gate at tt, 27 C. VGS (or VSG) is swept from 0 to 1.5 V in 1 mV steps with VDS (or VSD) at 1.65 V and the bulk tied to the source. The model `ids` and `gm` outputs are written with `wrdata` and reduced by `specific_current.py`. The slope factor n is 1/(UT max(gm/ID)), taken only where ID is at least 100 times its value at VGS = 0, with UT = 25.87 mV. I0 is ID L/W at the point where gm n UT/ID falls to 0.618 (inversion coefficient of 1), interpolated between sweep points on log ID.

| L (um) | NMOS n | NMOS VGS at IC = 1 (V) | NMOS I0 (nA) | PMOS n | PMOS VSG at IC = 1 (V) | PMOS I0 (nA) |
|---|---|---|---|---|---|---|
| 0.4 | | | | 1.481 | 0.625 | 110.0 |
| 0.45 | 1.374 | 0.651 | 410.2 | | | |
| 0.5 | 1.354 | 0.663 | 371.2 | 1.509 | 0.650 | 114.8 |
| 0.7 | 1.318 | 0.660 | 302.4 | 1.529 | 0.673 | 119.1 |
| 1 | 1.338 | 0.647 | 280.2 | 1.538 | 0.686 | 119.1 |
| 2 | 1.359 | 0.619 | 251.6 | 1.542 | 0.698 | 114.1 |
| 3 | 1.366 | 0.608 | 239.9 | 1.541 | 0.700 | 111.3 |
| 5 | 1.371 | 0.598 | 229.7 | 1.541 | 0.702 | 108.6 |
| 10 | 1.375 | 0.590 | 221.4 | 1.540 | 0.703 | 106.4 |

The NMOS hand figures hold only roughly. For L of 3 um and longer, I0 lies between 221 nA and 240 nA and keeps falling with length, so it is 5 % to 14 % above the 210 nA of the plan, with the largest error at 3 um, the length of the 24/3 device. At L = 0.5 um the model gives 371 nA, which is 26 % below the plan's 500 nA. The PMOS I0 is about 110 nA and nearly independent of length (106 nA to 119 nA, highest around 0.7 um to 1 um). The plan gives no PMOS figure to compare with.

Note that the result depends on the definition of n. Here gm/ID still rises slowly with VGS through weak inversion and peaks just below moderate inversion (VGS of 0.37 V to 0.47 V), so the maximum gives the smallest n the model offers.

## Probe 3: white-noise scaling with width

Deck `noise.sp` biases the 24/3 um NMOS at 125 nA and a 33.6/3 um copy at 175 nA, both at tt, 27 C with VDS = 1.65 V and the source and bulk at 0 V. The gate voltage for each is solved by eight Newton steps on the operating point, with VGS corrected by (Itarget - ID)/gm. A high-gain servo from drain to gate is avoided, because in a trial run it converged to a false operating point with the gate at tens of kV. The white density comes from the PSP `sid` and `gm` outputs as sqrt(sid)/gm. As a cross-check, a `.noise` run on each device gives the total input-referred density, flicker included.

| Figure | 24/3 um, 125 nA | 33.6/3 um, 175 nA | Ratio |
|---|---|---|---|
| VGS (V) | 0.4881 | 0.4881 | |
| gm (uS) | 3.385 | 4.738 | 1.400 |
| sid (A^2/Hz) | 3.960e-26 | 5.544e-26 | 1.400 |
| sfl at 1 Hz (A^2/Hz) | 6.849e-23 | 9.585e-23 | 1.400 |
| fknee (Hz) | 1729 | 1729 | |
| White, sqrt(sid)/gm (nV/rtHz) | 58.79 | 49.69 | 0.8452 |
| Total from .noise at 10 kHz (nV/rtHz) | 63.69 | 53.83 | 0.8452 |
| Total from .noise at 100 kHz (nV/rtHz) | 59.31 | 50.14 | |

The review's claim holds. The white input-referred density falls by 0.8452, exactly 1/sqrt(1.4), and the flicker corner stays at 1.73 kHz because both noise sources scale with the device. At 10 kHz the flicker term still adds 8 % to the white figure (63.7 nV/rtHz against 58.8 nV/rtHz for the 24/3 device).

## Not covered

No amplifier, mismatch or statistical corner was simulated. Probes 2 and 3 were run only at tt, 27 C. The NMOS of probe 1 was also run at ss and ff at -40 C, although the plan gives no figure there. Layout parasitics and the well and substrate connections of a real cell are not modelled.
