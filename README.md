# Vouch

Vouch sizes weak- and moderate-inversion amplifiers on IHP SG13G2 from the inversion coefficient, IC = ID·L/(I0·W). We prove it on one real block, the baseband gain amplifier of a wake-up receiver (`baseband_amp`), which runs from 3.3 V on the kit's thick-oxide devices sg13_hv_nmos and sg13_hv_pmos and must add as little noise as we can reach.

So far the repository holds the sizing tool (I0 and n extracted from the kit from each type's minimum length, W and L from IC, the grid, the sweep engine with the reference thesis's cascode experiment and its study against the thesis's tables, and the amplifier's two-phase search for the quietest sizing), the amplifier as a kit-device schematic chosen by that search, with nine benches from open-loop gain to THD, held by signoff to the specification's rows at the five locked corners, and the physical path that the amplifier will land on: the whole set of leaf cells that its design source names, drawn directly in Magic, the NMOS device groups (the input pair with its cascodes and the mirror bank), the capacitor array and R1 tiled from them, our own layout rules, and a sign-off run of all of them in CI. The amplifier is not laid out yet, so signoff judges it on its schematic.

## Two commands on a fresh machine

| command | what it does |
|---|---|
| `make` | the main job: builds every layout into `build/gds/` and the generated schematics into `build/cells/`, extracts the I0 table into `build/vouch/`, runs the short cascode sweep and the amplifier's short search into `build/sweep/` and prints their ranked tables, and runs the whole sign-off |
| `make test` | the layout and schematic build, the I0 table with its IC = 1 check, the short cascode sweep, the amplifier's short search, the tcltest suite, the tie-piece check, the own layout rules, the whole sign-off and the pending guard |

`.ci/run` installs the Debian packages it needs, checks every tool and then calls `make test`. It sets `PDK=ihp-sg13g2` and `PDK_ROOT` itself and runs with any HOME.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (`signoff run signoff/baseband_amp.toml`): DRC with the kit's KLayout deck, LVS and extraction with Magic and netgen, the specification's rows over the locked corners |
| Magic | leaf cells (`layout/leaf/*.mag`), the tilers (`layout/tile_*.tcl`) and GDS output |
| ngspice, netgen, KLayout | called by signoff |
| `$PYTHON_EXE` with the klayout module | the own layout rules (`rules/layout_rules.py`) and their drawn test cases |
| tclsh 8.6 with tcltest and tcllib | Vouch, the tests, the generators and the project's own checks |
| ngspice 45 | Vouch's I0 extraction, and the benches that signoff runs |

The last line of `signoff run` decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints at the end of every run. SIGNOFF FAIL or ERROR fails CI.

## Vouch

Vouch is a Tcl 8.6 package in `vouch/` with the front end `bin/vouch`. `bin/vouch help` lists the commands.

| command | what it does |
|---|---|
| `bin/vouch i0` | extracts n and I0 of both device types at the five locked corners and every listed length, runs the IC = 1 check, prints both tables and writes them to `build/vouch/` |
| `bin/vouch size -type T -id I -ic IC -length L [-finger W] [-multiple K]` | sizes one role: W, L, whole fingers (a multiple of K, for a layout pattern) and the IC after rounding |
| `bin/vouch sweep FILE [-j N]` | runs every point of a sweep file, N ngspice processes at once (default: the cores), and writes the results, the failed log, the ranked table and the sized netlist to `build/sweep/NAME/`; a sweep file of the template `baseband_amp` runs the amplifier's two-phase search instead (see Sizing the amplifier) |
| `bin/vouch grid START STOP` | START·10^(k/2) up to STOP, two points per decade |

Every simulation runs in a run folder of its own beside a copy of the kit's `.spiceinit`, as `ngspice -b` with one thread. A deck prints its figures as `name = value`. An ngspice error line, a value that is not a number, a repeated or a missing name fails the run and names the deck, and no figure is ever taken as zero. Limits are counts (the Newton iteration limits itl1 and itl2, sweep points), never seconds.

### I0 and n

For each type and corner, one deck sweeps a W = 10 µm device of every listed length (the type's minimum, 0.45 µm for hv NMOS and 0.4 µm for hv PMOS, then 0.5, 0.7, 1, 2, 3, 5 and 10 µm) from VGS = 0 to 3.3 V in 1 mV steps, at VDS = 1.65 V with source and bulk tied. The PMOS deck sweeps VSG the same way from VDD. n comes from the peak gm/ID, taken only where ID is at least 100 times the current at VGS = 0, because at 125 °C the leakage bends the curve. I0 is ID·L/W where gm·n·UT/ID falls to 1/(0.5 + √1.25) = 0.618, which is IC = 1 in the EKV interpolation. The rcmax and rcmin corners share one run, because the passives do not enter and the MOS process and temperature are the same.

These are the figures of `make i0` (`build/vouch/i0.txt`), which the committed copy `vouch/data/i0.tsv` holds too. The full table with its checks, 80 rows and 180 checks, took 5.8 s here.

| L (µm) | NMOS n, tt | NMOS I0, tt (nA) | PMOS n, tt | PMOS I0, tt (nA) |
|---|---|---|---|---|
| 0.4 | | | 1.481 | 110.0 |
| 0.45 | 1.374 | 410.3 | | |
| 0.5 | 1.354 | 371.2 | 1.509 | 114.8 |
| 0.7 | 1.318 | 302.4 | 1.529 | 119.1 |
| 1 | 1.338 | 280.2 | 1.538 | 119.1 |
| 2 | 1.359 | 251.6 | 1.542 | 114.1 |
| 3 | 1.366 | 239.9 | 1.541 | 111.3 |
| 5 | 1.371 | 229.7 | 1.541 | 108.6 |
| 10 | 1.375 | 221.4 | 1.540 | 106.4 |

hv NMOS I0 rises by 71 % from 3 µm down to 0.45 µm, so the short lengths are extracted and never extrapolated; hv PMOS I0 peaks near 0.7 to 1 µm and falls again towards 0.4 µm. At L = 3 µm, I0 is 352.4 nA (NMOS) and 152.0 nA (PMOS) at ss and 125 °C, and 158.1 nA and 83.8 nA at ff and −40 °C. The hv PMOS at ss and 125 °C leaks 3 to 41 pA at VSG = 0 and still gives n = 1.64.

The IC = 1 check sizes a 24 µm wide device (three fingers of 8 µm) at each listed length, the minimum among them, to IC = 1 with that length's I0 and n, and reads gm·n·UT/ID on its own transfer curve at that current. One more check device sits at 0.6 µm, a length between two rows, sized with I0 and n interpolated there. It must lie within ±10 % of 0.618, where a 2× error in I0 reads about 0.50 or 0.73. The same device at IC = 0.01 must read at least 0.95, which only confirms weak inversion. The check shares the length with its row, so it tests the W scaling and the arithmetic of each row, and it accepts I0 errors from 0.69 to 1.44 times. In `make i0` (`build/vouch/i0.txt`) the IC = 1 figures lie from 0.617 to 0.626 for both types at all five corners and nine lengths, and the IC = 0.01 figures from 0.995 to 1.006. A miss fails `bin/vouch i0` after the tables are printed.

A look-up between two listed lengths interpolates I0 and n in log L, a listed length returns its row, and a length outside the table (under the type's minimum or over 10 µm) is an error. The ±10 % window cannot see a wrong interpolation, so the interpolation has its own test (i0-interpolation-direct): a direct extraction of hv NMOS at 0.6 µm and tt, from a deck that the test writes itself, gives 325.1 nA, and the table gives 333.9 nA there (2.7 % off, within the 5 % the test allows), while the neighbouring rows at 0.5 and 0.7 µm are 14.2 % and 7.0 % off. A copy that returns the nearer row fails it. A copy that interpolates linearly in L is 3.6 % off and passes it, a listed miss in `tests/known_misses`; the arithmetic test of log-L interpolation catches that copy.

As a second calculation, the steepest slope of √ID in strong inversion gives I0 = 4n²UT²(d√ID/dVGS)²·L/W. For hv NMOS at tt and L = 3 µm it gives 287 nA against the extracted 240 nA (`tests/i0.test`, test i0-kit-slope, which allows 30 %). It reads high because n falls towards strong inversion while the formula takes the weak-inversion n.

### Sizing a role

A role gives its type, ID, IC and a length rule. A listed length takes I0 at that length, and W = ID·L/(I0·IC). With a finger width, W is rounded to the whole count whose IC lies nearer the target in log, so two and three fingers part at √6 = 2.45 fingers. Without one, W is split into the fewest equal fingers of at most 10 µm.

```
$ bin/vouch size -type sg13_hv_nmos -id 125n -ic 0.06 -length 3 -finger 5
type sg13_hv_nmos  corner tt  ID 1.25e-07 A  IC target 0.06
W = 25.000 um  L = 3.000 um  fingers = 5 x 5.000 um
IC = 0.06252 after rounding  I0 = 239.92 nA  n = 1.3656
```

The length rule `thesis` is the reference thesis's: start at the type's minimum L and, where W would fall under the minimum W, stretch L until W comes back to it, taking I0 at each new L interpolated in log L. A role that would need more than 10 µm fails with `out of model range`. `lmin` (`-lmin` for `vouch size`) starts the rule at a longer length. A size outside the model's range (L from 0.45 µm for NMOS and 0.4 µm for PMOS up to 10 µm, 0.3 to 10 µm per finger) fails with `out of model range` and is never clamped. A W under 0.71 of the given finger width fails too, because one finger would put the IC more than √2 off its target.

The reference thesis's own arithmetic (Appendix B, its constants and its n of 1.6, 1.45 and 1.3 by IC, minimum W 3 µm and L 0.9 µm) run through the same rule reproduces all 244 W/L pairs of the 122 rows of its Tables 3.1 to 3.7 to the printed 0.1 µm (`tests/thesis.test`). `studies/cascode/take_thesis_tables.tcl` copied the rows, with their gain, bandwidth, GBW and GBW/ID, from the reference text into `studies/cascode/thesis_tables.tsv`.

### The cascode sweep

The sweep engine rebuilds the reference thesis's cascode experiment (its Figure 3.1) on SG13G2. A sweep file is a Tcl dict, as in `sweeps/cascode_short.tcl`:

```
template cascode_n
roles {
    m1 {type sg13_hv_nmos ic {0.3 30} length thesis}
    m2 {type sg13_hv_nmos ic {0.3 300} length thesis}
}
id 1u
vbdiff {0.3 1}
corner tt
rank {by gain top 10}
```

| key | content |
|---|---|
| template | `cascode_n` (M1 at VBIAS, M2 on top at VBIAS + VBDIFF, an ideal current source from VDD = 3.3 V into the output) or `cascode_p`, its PMOS mirror image with VSG = VBIAS |
| roles | for M1 and M2: type, IC, a listed length or `thesis`, and optionally finger (W per finger), wmin and lmin |
| id, vbdiff | one value, or `{start stop}` at two points per decade |
| corner | a locked corner's name |
| load | a load capacitance, none by default |
| rank | `by` gain, gbw or gbw_per_id, `top` N (20), and the filters wmax, wmin, lmax and lmin on every role and gain_min |

Points run in grid order, VBDIFF outermost, then ID, then M1's IC and M2's IC. Each point is sized first, and a size the model cannot draw is failed as `out of model range` without a run. The rest run one ngspice process each, in the worker's own run folder. A coarse `.dc` of VBIAS from 0 to VDD − VBDIFF in 10 mV steps brackets the output crossing of 1.65 V, so M2's gate never rises above VDD. Bisection with `alter` and `op` then narrows VBIAS to 1 nV or 48 halvings, and the point fails when VOUT ends more than 0.1 V from 1.65 V. The final `op` gives every device's ID, VGS, VDS, VSB, VTH, VDSAT, gm, gds, gmb and its output capacitances, and `.ac` from 1 mHz to 10 GHz at 20 points per decade gives the gain and the −3 dB bandwidth, interpolated in log frequency. GBW is gain times bandwidth and GBW/ID is in Hz/µA, as in the reference thesis.

A role is simulated as one kit device with the kit's own m set to its finger count, because 1,190 finger instances took 4 minutes a point. The model treats m as that many fingers in parallel, and the sized netlist of the first ranked point (`sized.spice`) holds the whole fingers. The test sweep-device-form runs one point both ways and finds the same bias, op values and gain.

| file in `build/sweep/NAME/` | content |
|---|---|
| `results.tsv` | one row per point that ran: inputs, W, L, fingers and rounded IC of each role, VBIAS, VOUT, gain, bandwidth, GBW, GBW/ID, the hand figures, and the op and VDS − VDSAT of each device |
| `failed.log` | one line per failed point with its reason: out of model range, no bracket, bias off, no convergence, no bandwidth, unreadable output or ngspice error |
| `ranked.txt` | the top points by the rank figure after the filters, never a failed point; equal figures keep grid order |
| `sized.spice` | the first ranked point as an ngspice subcircuit, one instance a finger |

Every ranked point is checked against the reference thesis's equation 2.11 with the op values (gs2 is gmb2, GL is 0 for the ideal source). A hand gain more than 10 % off the `.ac` gain is reported and fails the command. The bandwidth has a second calculation, 1/(2π·Rout·Cout) with Rout from equation 2.11's denominator and Cout = cdd + cjd + cgdol of M2. It lies within 1.5 times of the `.ac` bandwidth at the short sweep's first point (test sweep-short-bandwidth). It is a single-pole estimate, and in the full run it misses by more than 1.5 times at 109 of the 1,370 points with a gain of at least 1,000, mostly where M1 sits at the edge of saturation.

`make` runs the short sweep and prints its ranked table. In `build/sweep/cascode_short.txt` the 70 points gave 60 results and 10 failures (out of model range, all at M2's IC of 300), and the best gain is 9,146 at VBDIFF = 0.95 V with M1 at IC = 0.3 (3.66/0.45 µm) and M2 at IC = 95 (0.3/6.45 µm).

### Sizing the amplifier

The template `baseband_amp` (`vouch/templates/baseband_amp.tcl`) builds the whole amplifier from roles. A sweep file gives each sized role's IC (one value or a range at two points per decade), its listed length and its finger width; the pair's current a side (`split`); the design's current from VDD (`budget`, IBIAS included), of which M9 takes what IBIAS, the pair and the three 25 nA bias branches leave; the passives' units; the wiring allowance; and the crossing corners at which the headroom probe also runs. `sweeps/baseband_amp_full.tcl` is the full search and `sweeps/baseband_amp_short.tcl` a cut of it around its choice.

| sized role | design roles built from it |
|---|---|
| pair | M1 and M2, rounded to whole ABBAAB over BAABBA patterns of six fingers a side before anything is simulated |
| cascode_n, load, cascode_p, m9, tail_cascode, reference_cascode | the role of that name |
| mirror_n | one NMOS finger of 25 nA on the IBIAS gate: M10, the tail, the reference and M18 take as many fingers as their current holds units |
| bias_p | the PMOS unit of 25 nA that sets VBPC: the diode M17 and its copies M16 and M20 |
| diode_p | the PMOS unit of 25 nA of the diodes M15 (VBDIFF) and M19 (VCN) |

The wiring allowance (`wiring` in the sweep file, 50 fF on `o1` and `x` and 100 fF on `nz` and OUT) goes into the design source and into every deck of the search as capacitors to VSS, and those on `o1` and `x` count in the openloop bench's CI and CX. The schematic that the generator writes holds none of them, so signoff's figures of the schematic are a little better than the search's. The layout's wiring must stay inside the allowance.

A point whose tail or M9 current is no whole number of units fails as `off the mirror grid`, and one whose pair falls under one pattern as `out of pattern`, both without a run. The template writes the design source of a point in the form of `design/baseband_amp.tcl` and hands it to the same procedures of `design/amp.tcl` that `cells/gen_baseband_amp.tcl` calls, so a point and the committed schematic are one generator's output. Each run is a deck of `benches/` built as signoff builds it: the corner's MOS, rhigh and cmim libraries, its temperature, `vdd` and `cload` = 1 pF, the point's schematic, then the bench with the point's device list read in where it reads one (`vouch/bench.tcl`, which the tests' bench runner uses too).

At every corner a point runs the signed-off openloop, noise and supply decks and the probe decks `probe/openloop`, `probe/noise` and `probe/headroom`. The compensation figures come from `probe/openloop`, the hand offset, the noise split and the role table from `probe/noise`. Headroom is judged on `probe/headroom`, a `.dc` sweep of named devices that costs about 3 s a run, where the signed-off deck's op at each of 11 steps costs about 12 s. `tests/headroom.test` holds the two equal within 1 mV (second reading, below). A probe log that lacks one value of the role table fails its point as an unreadable run, naming the value.

Phase 1 runs these decks at the five locked corners for every point, with C3 and R1 from hand rules: C3 such that gm1/(2π·C3) is the crossing target (390 kHz in both sweep files) at ss_hot_rcmax, and R1 = 1/gm9 + 1/(4·gm1) at tt, which puts the lead zero at four times gm1/(2π·C3). gm1 and gm9 come from the EKV interpolation with the I0 table, a cmim unit from the kit's area and edge capacitance, and an rhigh segment from its sheet resistance. The headroom probe also runs at every crossing corner that the sweep file lists (`crossings {process {ss tt ff sf fs} temp {-40 125} vdd {3.0 3.6}}` gives twenty, named such as `ff_125c_3v0`), because the locked corners never put a fast device at 125 °C. A point that misses the gain, supply, headroom or offset condition is dropped there. The offset condition is the hand sigma of `benches/hand.tcl` from the noise probe's op values at tt.

Phase 2 takes the quietest points of phase 1 by worst-corner noise at 10 kHz, in rounds of ten by default, and starts another round down the ranking only when a round keeps no point, up to three rounds. C3 is bisected in whole units for the largest C3 whose first crossing at ss_hot_rcmax stays at the target or above. R1 is then found in whole segments by a golden-section search for the greatest least phase margin over the five corners. An R1 that puts the crossing beyond 1.5 times gm1/(2π·C3), or the first-stage-output pole under twice the crossing, at any corner ranks below every other; where both inner points rank so, the search keeps the lower part of its bracket, because that end of R1 is the lead-zero plateau. Each search runs between 0.5 and 2 times its hand value and is limited by a count of runs (8 each by default, 11 for R1 in both sweep files, because a segment is now under 3 % of R1). A bracket with no valid point fails the point with its reason, never returning an end. The point then runs every bench again at the five corners and is kept only where it meets every condition at every corner:

| condition | limit |
|---|---|
| gain at 1 mHz, OUT loaded by the DC loop | at least 100 dB |
| first 0 dB crossing | at least 360 kHz |
| first crossing over gm1/(2π·C3) from the bench's own op | at most 1.5 |
| phase margin, the least over every crossing | at least 60° |
| 1/(2π·R1·CI) over the first crossing, CI being C1 and the gates of M9 | at least 2 |
| supply current | at most 1.9 µA |
| least VDS − VDSAT over an input common mode of 1.15 to 2.15 V, at the corners and the crossing corners | at least 50 mV |
| hand offset sigma of the pair and load, at tt | at most 1.4 mV |

The kept points are ranked by their worst-corner noise at 10 kHz, and equal noise goes to the smaller total capacitance. A run that fails or prints an unreadable line fails its point with the corner and the bench named, and a failed point is never kept or ranked. With no kept point the command fails and prints the nearest points with what each misses.

| file in `build/sweep/NAME/` | content |
|---|---|
| `results.tsv` | one row per point, phase and corner: inputs, each sized role's finger, L, count and rounded IC, C3 and R1, the openloop figures with the crossing ratio and the pole ratio, bandwidth_hz (the −3 dB frequency of the openloop bench's response with OUT loaded by the DC loop, gain_bw_khz·1000 over 10^(gain_db/20)), gbw_per_id_khz_ua (the first crossing over the supply current), the noise at 1, 10 and 100 kHz and its shares by group, the supply current, the headroom, the hand offset, and ID, VGS, VDS, VSB, VTH, VDSAT, gm, gds, gmb and VDS − VDSAT of one finger of each sized role (mirror_n read at the tail, diode_p at M15) |
| `failed.log` | each failed point with its phase and reason, and each dropped point with the conditions it misses and where |
| `searches.log` | every C3 and R1 step of phase 2 with the figures it gave |
| `ranked.txt` | the kept points, quietest first, with the figure whose margin is least |
| `baseband_amp.tcl` | the chosen point as a design source, headed by the command that chose it |
| `baseband_amp.spice` | the chosen point's schematic from the same generator, without the wiring allowance |
| `sizing.md` | the sizing report: the chosen point at the five corners, the next five, the noise split, the compensation figures, the role table of every design role at each corner and the comparison with the first cut |
| `run.txt` | the run record: command, counts by phase and outcome, time and workers |

The full search's run described here was made at commit d6ff9f6 and took 917 s on 8 workers; its rerun on the probe decks wrote today's `doc/sizing.md` (below). Of its 48 points, 40 were dropped in phase 1, every one for headroom (the results give the least margin, not its device): with M9 at IC 0.19 the margin fell to between −3 and 48 mV at 125 °C, with the pair at IC 0.02 and M9 at IC 0.56 to 42 to 45 mV at sf, 125 °C and 3.0 V, and with the load at IC 6.3 to between 9 and 38 mV at the locked corners. Phase 2 ran one round on the other 8 and kept one. The other 7 missed 60° of phase margin at ss_hot_rcmin (51.6° to 58.1°), because M9 in moderate inversion gives less gm9 for its current, so the points with more current in the pair lost the most. The chosen point gives 98.4 nV/√Hz at ss_hot_rcmax and 73.6 at tt, against 88.2 and 66.2 for the design before the mend, 90.9 and 68.1 for the first cut and 91 and 68 for the plan's probe. So the mend cost about 12 % of noise. Its least phase margin in the search, with the wiring allowance, is 60.5° at ss_hot_rcmin (60.5° before the mend too, without an allowance), and the supply current of 1.894 µA at ff_cold_rcmax is the figure that limits it.

Until commit 7c68ab9 the openloop bench read R1 as each segment's body alone (ngspice's r_ac of the kit's r3_cmc device), 9.8 % under the true R1 of 54 segments of 1 µm, whose two ends add 160 Ω to each 1478 Ω body. The hand check sizing-hand-rhigh found it once the template's hand rule counted the ends. The bench now reads r_dc, which holds the ends and equals the small-signal value because R1 carries no DC current. An earlier full run at commit 2106ae9, with the old readout, took 1,161 s and chose the same point, because the pole ratio stayed above 9 at every corner against the condition's 2.

An earlier full run of the same grid at commit 9b30335, with the crossing at ss_hot_rcmax aimed at 400 kHz, kept no point in 1,026 s: the best reached 59.6° at ss_hot_rcmin before the crossing at ff_cold_rcmax passed 1.5 times gm1/(2π·C3). Hence the target of 390 kHz, which still leaves the crossing 8 % over the 360 kHz condition. A single point with M9 at L = 0.5 µm, tried by hand in the same session, fell to 14 mV of headroom at ff and 125 °C, because the short M9 has a lower VSG. The grid holds bias_p and diode_p at one finger of 0.3/10 µm (IC 7.8). In op runs by hand on the design before the mend with M9 at three fingers, two fingers of bias_p took 47 to 63 mV of margin from the load at every temperature, M5 falling from 75 to 28 mV at ss, −40 °C and 3.0 V, so a lower IC of M17 moves margin from the load to its cascode instead of tracking temperature. The load cascodes at IC 0.11 (two fingers instead of four) do track it, because their VSG rises with n·UT·ln of the IC ratio, about 35 mV hot and 21 mV cold.

The short search keeps the four points of the full grid at the chosen split and load, with the pair at either IC and M9 at either IC, and `make size-design` took 155 s on 8 workers here. With the probe decks (commit 08d4cf3) `make size` took 134.8 s on 8 workers and 6 % more processor time than before, and chose the same point with the same C3 and R1. There, at tt, the chosen point's bandwidth_hz is 0.0356 and gbw_per_id_khz_ua 312.8 (587.3 kHz over 1.878 µA), with the −3 dB frequency of the loaded response from 0.0327 Hz at ff_cold_rcmax to 0.082 Hz at ss_hot_rcmin. `doc/sizing.md` comes from a full run on the probe decks at commit 81ba3ec, whose working tree differed from that commit in README.md alone (the report says 81ba3ec-dirty). It took 1,019 s on 8 workers, against 917 s at d6ff9f6, and gave the same counts, the same chosen point 9 with C3 of 51 units and R1 of 54 segments, and the same figures at every corner, now with the −3 dB frequency, GBW/ID and the operating point of every role at each corner.

`make size` runs the short search, which `make test` runs before the sign-off, and signoff compares its `baseband_amp.tcl` with the committed `design/baseband_amp.tcl`. `make size-design` copies it there and regenerates the schematics. `make size-full` runs the full search outside CI and copies its report to `doc/sizing.md`.

### The cascode study

`make sweep-full` reruns the reference thesis's Chapter 3 experiment and writes the study `doc/cascode_study.md` with `studies/cascode/study.tcl`. It runs four sweeps, all at tt with the thesis's length rule from each type's minimum L: `sweeps/cascode_full.tcl` (hv NMOS) and `sweeps/cascode_full_p.tcl` (hv PMOS) on the thesis's ranges re-based on two points per decade (IC 0.003 to 300 for both roles, ID 0.1 to 10 µA, VBDIFF 0.01 to 1 V, 3,025 points each), and `sweeps/cascode_zero.tcl` and `sweeps/cascode_zero_p.tcl` at a fixed VBDIFF = 0 V for Table 3.2 (605 points each). Each sweep writes a run record `run.txt` beside its results: the sweep file, the counts, the failures by reason, the time and when it finished. The study reads every run folder, fails unless each point stands once in the results or in the failed log and the counts agree with the record, and holds our top 20 against the thesis's rows of Tables 3.1 (highest gain), 3.2 (at VBDIFF = 0 V), 3.6 (highest GBW) and 3.7 (highest GBW/ID). For each thesis row it finds the nearest point of our grid and, where that point failed, says why, naming the role that the model cannot draw. The verdict of a table asks whether the inversion regions of M1 and M2 that most of the rows share agree (holds, holds in part where our rows split evenly between the thesis's region and another, or differs); Table 3.1's verdict reads the ranking at ID ≥ 3.16 µA, because at the thesis's 0.3 µA M2 cannot be drawn at IC of 100 or 300 (design review R9).

In the run of `doc/cascode_study.md` (its Runs table), the hv NMOS grid took 50.4 s on 8 workers; 2,187 points ran and 838 failed (590 out of model range, 248 with no −3 dB point below 10 GHz). The hv PMOS grid took 59.2 s, with a short test run beside part of it: 2,451 ran and 574 failed (305 out of model range, 267 no bandwidth, one no convergence, one bias off). Every one of the 5,511 results rows of the four runs lies within 10 % of equation 2.11 (counted with awk on their results tables). Tables 3.2 and 3.6 hold on both types, and Table 3.7 holds on hv PMOS and in part on hv NMOS, where M1 splits evenly between weak and moderate inversion against the thesis's weak. Table 3.1 differs: at ID ≥ 3.16 µA our highest gains put M2 mostly in weak inversion, where the thesis's rows put it in strong inversion, and 17 of its 20 rows have no counterpart. The best gains are 3.31·10⁴ on hv NMOS and 3.26·10⁶ on hv PMOS, against the thesis's 1.95·10⁶ with L up to 688 µm.

`studies/speed/sweep_speed.tcl` runs points both ways, one run at a time: Vouch's one-process search, and the reference thesis's method of three `.dc` sweeps at 1 mV, 1 µV and 1 nV steps, then `op`, then `.ac`, each a separate ngspice run. It takes the first points of a sweep that the model can draw and that Vouch's search measures, and counts those it leaves out. `make sweep-full` runs it on the full hv NMOS grid's first 200 such points: in `build/bench/sweep_speed_full.txt` the thesis's method took 4.51 times as long (93.08 s against 20.63 s), leaving out 104 points out of model range and 24 with no bandwidth on the way, and 2.7 to 6.5 times point by point. Both methods end within 1.3 µV of 1.65 V at the output there, and their gains agree to 1 part in 10⁶. `make sweep-speed` runs it on the short sweep's first 20 such points: in `build/bench/sweep_speed.txt` the ratio is 4.16 (9.26 s against 2.23 s, 3 points left out of model range).

## The amplifier

`baseband_amp` is the reference thesis's two-stage amplifier (its Figure 4.1) on the kit's hv devices at 3.3 V. An NMOS pair with NMOS cascodes drives a wide-swing PMOS cascode load, a PMOS common-source stage drives the output, and C3 in series with R1 compensates from the output back to the first-stage output `o1`. Every current is mirrored from the 100 nA that the block sinks at IBIAS.

| pin | function |
|---|---|
| VDD, VSS | 3.3 V supply and ground, VSS also the substrate |
| INP, INN | non-inverting and inverting input |
| OUT | output, 1 pF load in every bench |
| IBIAS | 100 nA sunk from a source tied to VDD |

| role | devices | size (W × fingers / L, µm) | current at tt |
|---|---|---|---|
| pair | M1, M2 | 5 × 12 / 3, two ABBAAB over BAABBA patterns a side | 250 nA each |
| cascode_n | M3, M4, gates at VCASC | 5 × 5 / 3 | 250 nA |
| load | M5, M6, gates on the diode side | 2 × 3 / 5 (PMOS) | 250 nA |
| cascode_p | M7, M8, gates at VBPC | 5 × 2 / 0.5 (PMOS) | 250 nA |
| m9, m10 | second stage | 5 × 3 / 1 (PMOS), 0.5 × 46 / 10 | 1.15 µA |
| tail, tail_cascode | M11, M12 | 0.5 × 21 / 10, 5 × 11 / 3 | 525 nA |
| reference, reference_cascode | M13, M14, the IBIAS branch | 0.5 × 4 / 10, 5 × 2 / 3 | 100 nA |
| bias_p, bias_p_sink | M17 makes VBPC, M18 sinks it from IBIAS | 0.3 × 1 / 10 (PMOS), 0.5 × 1 / 10 | 25 nA |
| vbdiff, vbdiff_source | M15 from VCASC to the tail, fed by M16 | 0.3 × 1 / 10 (PMOS) | 25 nA |
| cascode_bias, cascode_bias_source | M19 from VCN to VSS, fed by M20 | 0.3 × 1 / 10 (PMOS) | 25 nA |
| C3, C1, C2 | 51 units, and one unit from each first-stage output to VDD | cap_cmim 5 × 5 | |
| R1 | 54 segments in series from `o1` to C3 | rhigh 1 × 1 | |

The NMOS mirrors share one 0.5/10 µm unit of 25 nA on the IBIAS gate, and the PMOS bias mirrors share one 0.3/10 µm unit of 25 nA on VBPC, so every ratio is a finger count. The NMOS unit sits at IC 2.3, because its VGS must hold both M13 and M14 out of triode at sf and fs at 125 °C, where the PMOS diode M19 that sets VCN moves against the NMOS devices. In weak inversion the VGS of a diode moves only logarithmically with its current density, so an NMOS diode of 25 nA, even of the narrowest and longest finger, sits too little above the devices it biases to hold their drains out of triode. Two PMOS diodes therefore make the cascode gates. M15 sits in the VDD well with its source at VCASC and its gate and drain on the tail node, so its body effect adds to its VSG and lifts VCASC over the input, following the common mode as the plan's M15 and M16 do. M19 sits in a well of its own tied to its source, so VCN is one VSG above VSS. Neither is a chain of gate-tied fingers, so no device runs in triode by design.

The design source `design/baseband_amp.tcl` holds each role's type, W per finger, L, finger count and current, and the passives as counts of one cmim unit and one rhigh segment. Vouch's amplifier search wrote it (see Sizing the amplifier), with each role's asked and built IC beside it. The first cut that came before, sized one role at a time with `bin/vouch size`, stays in `design/baseband_amp_first_cut.tcl` for the sizing report's comparison. `design/amp.tcl` reads it and refuses a missing or unknown role, a garbled number, a pair whose fingers do not fill whole patterns, currents that do not add up branch by branch, and mirror roles whose W, L or current a finger differ. `cells/gen_baseband_amp.tcl` writes the schematic `cells/baseband_amp.spice`, one instance a finger and no `m=`, and the probe decks' device list `benches/baseband_amp_devices.inc`, which also pairs each role with its first finger for the role table. Run `make schematics` after changing the design source, because signoff compares both committed files with the ones rebuilt in `build/cells/`.

### Benches

Each bench is a plain ngspice deck in `benches/` that takes VDD from `{vdd}` and the load from `{cload}`, with an ideal 100 nA source from VDD into IBIAS. Once the amplifier has a layout, signoff simulates only its extracted netlist, where Magic names the devices X0, X1 and so on in the order it finds them and splits nets into RC pieces (`VSS__1`). So the signed-off decks read only the pins, the first-stage nets `o1` and `x` (labelled in the top cell) and the currents of their own sources. Figures that need a named device come from the probe decks in `benches/probe/`, which run on the schematic with the device list `benches/baseband_amp_devices.inc`. signoff does not list them.

| signed-off deck | set-up | figures |
|---|---|---|
| `openloop.sp` | DC loop through 1 GH from OUT to INN and 1 F to ground, AC on INP, `.ac` from 1 mHz to 100 MHz at 50 points a decade | gain_db at 1 mHz as v(out)/(v(inp) − v(inn)), with the loop's 1 GH (6.3 MΩ at 1 mHz) loading OUT, so it lies under the DC gain with the 1 pF load alone, stage1_gain_db from `o1`, crossings (every 0 dB crossing), gbw_khz (the first), pm_deg (the least 180° + phase over every crossing), gain_bw_khz (gain times the −3 dB frequency, of that loaded response) |
| `supply.sp` | unity-gain follower at 1.65 V, op | idd_ua, IBIAS included |
| `headroom.sp` | follower, an op at each input common mode from 1.15 V to 2.15 V in 0.1 V steps, `show n : vds vdss ids` at each | from the post script `benches/headroom_margin.tcl`, which signoff runs after the deck: margin_mv (the least \|VDS\| − \|VDSAT\| in mV over every MOS device above 1 nA), judged_devices and off_devices |
| `noise.sp` | follower, `.noise` from OUT to the input source, 1 Hz to 1 MHz at 20 points a decade | vn_1k_nv, vn_10k_nv and vn_100k_nv (input-referred, nV/√Hz) |
| `offset.sp` | follower, op | vos_mv = v(out) − v(inp) |
| `psrr.sp` | follower at 1.65 V, AC on VDD alone, 1 Hz to 1 MHz at 20 points a decade | psrr_100_db, psrr_1k_db and psrr_10k_db as −20·log10\|v(out)/v(vdd)\| |
| `cmrr.sp` | the openloop bench's DC loop with a common-mode source under its capacitor, two AC runs (INP alone, then INP and that source) on one op | cmrr_100_db and cmrr_1k_db from Ad and Acm solved out of both runs |
| `slew.sp` | follower, input steps from 1.15 V to 2.15 V at 5 µs and back at 35 µs with 10 ns edges, `.tran` to 65 µs at 20 ns | slew_rise_vus and slew_fall_vus (0.6 V over the time from the 20 % to the 80 % point), settle_rise_us and settle_fall_us (from the input edge until v(out) stays within 1 mV of its value at the end of the flat part) |
| `thd.sp` | follower, 0.5 V peak sine at 4 kHz around 1.65 V, one period to settle and two analysed on a grid of 4,096 points | thd_pct from `fourier` (harmonics 2 to 9) and thd_fft_pct from an FFT of the same waveform over the same harmonics |

| probe deck | operating point | figures | run by |
|---|---|---|---|
| `probe/openloop.sp` | the openloop bench's, op only | r1_kohm, ci_ff, cx_ff, gm_load_us, gm1_us, gm9_us, c3_pf and hand_gbw_khz = gm1/(2π·C3) | Vouch's search (compensation rule and report), `tests/openloop.test` |
| `probe/noise.sp` | follower at 1.65 V, op and one noise point at 10 kHz | each group's sums of sid, sfl, gm and gds, gm1_us, gm9_us, c3_pf, the role table (ID, VGS, VDS, VSB, VTH, VDSAT, gm, gds, gmb and VDS − VDSAT of one finger of each role, as op_pair_id_na and so on) and each group's share of the output noise at 10 kHz (noise_share_pair_pct and so on) | Vouch's search (hand offset, noise split, role table), `benches/hand.tcl`, `tests/noise.test` |
| `probe/slew.sp` | the slew bench's start at 1.15 V, op only | tail_ua (the pair's current), m10_ua, c3_pf and cload_pf | `tests/transient.test` |
| `probe/headroom.sp` | follower, `.dc` of the input over the headroom bench's range, devices by name | the least VDS − VDSAT of each device group (margin_pair_mv, margin_load_mv and so on) and of all (margin_mv) | Vouch's search at every corner and crossing corner, `tests/headroom.test` |

`tests/decks.test` fails a signed-off deck that holds an `@` reference, includes a file, uses a `$amp_` variable of the device list or names a net of the amplifier other than `o1` and `x`. A planted copy of the offset deck that reads one finger's gm (`tests/faults/deck_reads_device.patch`) fails it.

The crossings are interpolated in log frequency between points, and the phase is the continuous phase from 1 mHz. Each deck starts from a node set of `o1` and OUT near the operating point, because from zero volts ngspice met a singular matrix in R1's segments and needed gmin stepping.

Beside the specification's rows, the project's row headroom_margin wants every device 50 mV out of triode over that input range at every corner. Four more rows of ours are stretch rows, which gate nothing but put every corner's figure into signoff's table: cmrr_100 (at least 90 dB), slew_rise and slew_fall (at least 0.2 V/µs each) and thd_4k (at most 0.1 %). The specification's own stretch row psrr_100 wants 70 dB.

The slew is the mean slope between the 20 % and 80 % points of each step, not the greatest slope. The input edge feeds through to the output, and on a rising step the tail node charges through the input device just past the 10 % point, so a greatest slope reads several times the slew (design review U1). In the CMRR bench the DC loop leaves a small differential voltage across the pins in the common-mode run, and the differential gain times that residue can swamp a common-mode gain near 1e-3. The bench therefore solves v(out) = Ad·vd + Acm·vcm for both gains from the pin voltages of both runs, which is exact for any L and C (design review U5). The THD bench's grid ends one step short of its second period, so `fft` needs no zero padding and each harmonic falls on a bin of a rectangular window. The AC benches read their figures at points of the grid, and a grid with no point at 100 Hz fails the run instead of printing a figure.

The noise probe's split has one group more than the device groups: `compensation` holds R1's segments and the series resistor inside each cmim unit, the only other noise sources of the cell. The device list names every source's output-noise vector, the pair's dummies included, so a source left out of it shows as shares that no longer sum to 100 %. signoff runs the offset bench over 40 fixed-seed mismatch samples at tt for the offset_sigma row.

### Benches on the extracted netlist

Headroom is the one row that needs every device. The headroom deck prints `show n : vds vdss ids` at each of its 11 steps, between step lines that hold no `=` so that signoff reads none of them as a figure, and a closing line after the last. `benches/headroom_margin.tcl` reads that log (`run.log`) and the netlist that was simulated (`cells.spice`) from the run folder that signoff names in SIGNOFF_DIR. It judges only the blocks of the MOS model PSP103VA, because R1's segments are OSDI devices too (r3_cmc) and `show` prints `?????????` for their VDS and VDSAT (design review W1). A device above 1 nA is judged by \|VDS\| − \|VDSAT\|, one at or under it is passed over as off, and any unreadable value in a PSP103VA block, a missing or repeated step, a missing closing line or an ngspice fault line fails the run. At every step the judged and off devices must add up to the MOS devices of the simulated netlist, and the off ones must number its dummies, the devices whose four terminals lie on one net once an RC-piece suffix (`__1`) is stripped (W3). Both counts come from the simulated netlist, because the layout adds end dummies that the schematic does not hold, and a device that a fault turns off then fails the run. ngspice writes its notes to standard error at once, so signoff and Vouch's runner both line-buffer its standard output, or a note would land inside a line of the table.

The post script reads the simulated netlist through `vouch::netlist` (`vouch/netlist.tcl`), which reads a hierarchical SPICE netlist into its subcircuits and flattens one of them into its MOS devices, each with its instance path, nets, model and parameters. The finger read-back of the layout cells (`tests/extracted.tcl`) uses the same reader. The post script strips the RC-piece suffixes itself, and the read-back refuses every element but a capacitor, because it merges no RC pieces. `tests/netlist.test` holds the reader's own cases.

`signoff sim signoff/baseband_amp.toml headroom --corner tt --schematic` gave 80.441 mV at tt, 85.427 and 93.238 mV at 125 °C (3.0 and 3.6 V) and 71.567 and 72.475 mV at −40 °C, with 137 devices judged and the 8 dummies off, in 12.5 s where the `.dc` deck before it took 3.3 s. The old deck gave the same to the printed digit except 85.568 mV at 125 °C and 3.0 V, which is its sweep's solver tolerance: with reltol = 1e-6 it gives 85.4275.

`tests/rename_netlist.tcl` writes the schematic as an extraction would name it: every instance renamed to X0, X1 and so on in an order shuffled with a fixed seed (24), every net other than the pins, `o1` and `x` renamed (`a1` to `a64`), and one dummy put on `VSS__1` to `VSS__4`, each joined to VSS by 1 mΩ. `tests/renamed.test` runs every signed-off deck of the amplifier at tt on both netlists, the headroom deck with its post script as signoff runs it, and wants every figure within 1e-5 relative, because a new device order alone moved stage1_gain_db in its sixth digit (W4). Every figure agrees to the printed digit except the nominal offset, which is the op solve's residue: 0.000419 mV on the schematic and 0.000405 mV renamed, under ngspice's default vntol of 1 µV. That case is a listed miss, and renamed-offset-vntol holds the offset to 1 µV instead. A copy with one pair finger's gate moved to INN moves psrr_100_db from 75.429 to 74.790 dB, so the comparison can fail. The kit draws mismatch per device in netlist order, so the sampled rows are compared by their statistic, never sample by sample, and only nominal runs are compared here.

### Hand noise and offset

`benches/hand.tcl` works both figures out again from the op values that the noise probe prints. The noise command takes the noise bench's log and then the probe's (`tclsh benches/hand.tcl noise BENCH_LOG PROBE_LOG`) and prints the hand density at 1, 10 and 100 kHz with its ratio to the bench's figure at each (hand_over_bench_10k and so on), then the hand shares at 10 kHz. The offset and shares commands read the probe's log alone (`offset PROBE_LOG [DESIGN]`, `shares PROBE_LOG`). Logs given the wrong way round fail, because the bench's log holds no op value and the probe's no noise density, and so does a missing, negative or unreadable value, which is never taken as zero. On the logs that `tests/noise.test` leaves at tt, the noise command printed hand_vn_10k_nv = 77.31 (1.05 times the bench) and the offset command hand_offset_sigma_mv = 0.8933.

The noise figure adds each group's drain-noise density, sid plus sfl/f with the kit's flicker exponent of 1, and refers it to the input through gm1. The pair and the load count in full. A cascode's noise is scaled by the output conductance of the device below it over its own gm, and the second stage's by 2πf·C3/gm9, the first stage's gain above the dominant pole. The tail and the bias branches reach both sides alike, so they count as zero, and so do the passives.

The offset sigma sums, for each matched pair of devices, √2·AVT/√(W·L·fingers) with the kit's AVT of 7 mV·µm (hv NMOS) and 4.5 mV·µm (hv PMOS). The load is referred to the input through gm_load/gm1 and each cascode through the output conductance below it over gm1. The tail is common to both sides and adds nothing.

| test in `tests/noise.test` | what it compares |
|---|---|
| noise-hand-10k, noise-hand-points | the hand density within 25 % of vn_10k_nv at tt, and of vn_1k_nv and vn_100k_nv at their frequencies |
| noise-hand-largest | the hand shares and the bench's shares put the same group first |
| offset-hand-sigma | the sigma of the same 40 seeds that signoff uses, run by the test, between 0.7 and 1.4 times the hand sigma |
| offset-hand-referral | a 1 mV VT shift of one load finger, then one pair finger, moves the offset by the hand's gain for that role over its finger count, within 5 % |
| offset-hand-avt-kit | the hand script's AVT of each type is the kit's `delvto_mm` parameter |

### Tests of the PSRR, CMRR, slew and THD benches

Each of these benches runs first on behavioural amplifiers in `tests/cases/` whose figures are known by hand, then once on the amplifier at tt against a second calculation.

| test | case | what must hold |
|---|---|---|
| psrr-coupling, psrr-double-coupling | a 120 dB follower whose input sees 1e-4 of VDD, rising from 1 kHz | psrr_100_db, psrr_1k_db and psrr_10k_db within 0.2 dB of the hand values, and 6.0 dB less with twice the coupling |
| cmrr-40db, cmrr-small | 130 dB with a pole at 1 Hz, and a common-mode gain 40 dB under it, or flat at 1e-3 | cmrr_100_db and cmrr_1k_db within 0.2 dB of the hand values |
| slew-clipped | an output current clipped to 0.3 V/µs up and 0.5 V/µs down on 2 pF, with 10 fF from the input to the output | both slews within 3 %, so a swapped edge or a reading of the feedthrough fails |
| slew-settle-clipped | the same case | both settling times within 2 % of the hand figure: a slew until the error falls to the clip current over gm, then a decay with C/gm to 1 mV (3.94 and 2.72 µs) |
| slew-two-rates | a rising current that steps from 0.1 to 0.6 V/µs at 35 % of the step | the 20 % to 80 % mean (0.267 V/µs) within 3 %, and not the 10 % to 90 % mean (0.234 V/µs). At 50 % both means would agree. |
| thd-static, thd-linear | a follower with second and third harmonics of 0.1 % and 0.02 %, and a linear one | both spectra within 2 % of the reference thesis's Equation 5.11 by hand, and under 0.001 % for the linear one |
| psrr-no-point, cmrr-no-point, slew-never-crosses | the bench's AC grid moved to start at 2 Hz, and an output that never rises | the run fails with the reason and prints no figure |
| psrr-open-loop | the amplifier at tt | psrr_100_db within 0.2 dB of the open-loop gain over the open-loop supply gain from `studies/psrr/supply_gain.sp` |
| slew-hand, slew-hand-doubled | the amplifier at tt | both slews within 0.5 to 1.5 times the hand slew from the same run's op, and outside it with twice C3 or twice both currents |
| thd-amplifier | the amplifier at tt | thd_pct and thd_fft_pct within 10 % of each other |

A hand slew with half of C3 puts the rising slew at 0.543 times it at tt, inside the window, so that case (slew-hand-halved) is a listed miss in `tests/known_misses`.

### Figures

From the sign-off run of `make signoff` at commit 0d44081, on the schematic (`build/signoff/baseband_amp/spec/`). The rcmax and rcmin corners share their MOS figures, because the passives do not enter the DC benches.

| figure | tt | ss_hot_rcmax | ss_hot_rcmin | ff_cold_rcmax | ff_cold_rcmin | row |
|---|---|---|---|---|---|---|
| gain at 1 mHz, OUT loaded by the DC loop (dB) | 147.5 | 138.7 | 138.6 | 149.5 | 149.5 | ≥ 90 |
| first 0 dB crossing (kHz) | 594 | 397 | 473 | 993 | 851 | ≥ 300 |
| gm1/(2π·C3) from the op (kHz) | 598 | 410 | 499 | 694 | 845 | |
| phase margin (°) | 83.1 | 77.1 | 64.1 | 106.8 | 83.3 | ≥ 55 |
| crossings | 1 | 1 | 1 | 1 | 1 | |
| stage-1 gain (dB) | 105.4 | 98.9 | 98.8 | 105.7 | 105.6 | |
| supply current (µA) | 1.878 | 1.862 | 1.862 | 1.894 | 1.894 | ≤ 2 |
| least headroom (mV) | 80 (load) | 87 (load) | 87 (load) | 80 (load) | 80 (load) | ≥ 50 |

The design's branch currents add up to 1.825 µA, and the supply current lies up to 3.8 % above that, because M10 and M18 sit at a larger VDS than the reference. The crossing at ff_cold_rcmax is 1.43 times gm1/(2π·C3), where the lead zero lifts the magnitude, and the least phase margin is at ss_hot_rcmin, where R1 is lowest and 1/gm9 highest. These two bound R1 from both sides (see the sizing report). The layout-level items of every row stay open until the amplifier is tiled.

The hot-corner mend cost noise and left the phase margin where it was. The design before it is the first search's choice, in the sign-off run at commit a57c537 and the full search's report of that time.

| figure | before the mend | mended, this run | mended, Vouch's search with the wiring allowance |
|---|---|---|---|
| noise at 10 kHz, worst corner (nV/√Hz) | 88.2 | 98.4 | 98.4 |
| noise at 10 kHz, tt (nV/√Hz) | 66.2 | 73.6 | 73.6 |
| least phase margin (°), at ss_hot_rcmin | 60.5 | 64.1 | 60.5 |
| least headroom at the crossings of `doc/crossings.md` (mV) | −44.5 | 65.5 | |
| supply current, greatest (µA) | 1.873 | 1.894 | 1.894 |

The noise and offset figures come from the same run. The hand densities are `tclsh benches/hand.tcl noise` on that run's noise logs, and the 40-sample sigma is the row's. The run has no offset log without mismatch, so the hand sigma is the mean of `tclsh benches/hand.tcl offset` on the 40 samples' logs, which at that commit still printed the op values. Each sample's op gives its own gm_load/gm1, and the hand sigma ranges from 0.890 to 0.899 mV over them. The offset bench now prints vos_mv alone, and the same command on the noise probe's nominal log at tt gives 0.8933 mV.

| figure | tt | ss_hot_rcmax | ss_hot_rcmin | ff_cold_rcmax | ff_cold_rcmin | row |
|---|---|---|---|---|---|---|
| input-referred noise at 1 kHz (nV/√Hz) | 110.7 | 141.7 | 141.7 | 88.8 | 88.8 | |
| input-referred noise at 10 kHz (nV/√Hz) | 73.6 | 98.4 | 98.4 | 57.1 | 57.1 | ≤ 200 |
| the same by hand (nV/√Hz) | 77.3 | 103.0 | 102.9 | 60.2 | 60.2 | |
| input-referred noise at 100 kHz (nV/√Hz) | 70.7 | 97.2 | 95.8 | 54.3 | 53.9 | |
| offset sigma over 40 samples (mV) | 0.799 | | | | | ≤ 2 |
| the same by hand (mV) | 0.894 | | | | | |

| group | share at tt (%) | by hand | share at ss_hot_rcmax (%) | by hand |
|---|---|---|---|---|
| pair | 63.5 | 57.5 | 61.9 | 56.5 |
| load | 36.5 | 42.5 | 38.0 | 43.4 |
| tail | 0.030 | 0 | 0.067 | 0 |
| second_stage | 0.013 | 0.024 | 0.026 | 0.044 |
| compensation | 0.008 | 0 | 0.012 | 0 |
| cascode_n, cascode_p, bias | under 0.001 each | under 0.001 each | under 0.01 each | under 0.001 each |

The pair and its PMOS load make all but 0.11 % of the noise at 10 kHz at every corner. Against the design before the mend, the pair runs at 250 nA a side instead of 325 nA, and M9 at 1.15 µA on 3 fingers (IC 0.64) instead of 1 µA on 13 fingers (IC 0.13). M9 is placed in moderate inversion because its larger VSG keeps the load cascode M7 out of triode at 125 °C on fast devices. It then gives less gm9 for its current and needs the 150 nA that the pair gave up to hold the phase margin. This costs about 12 % of noise, with 98.4 nV/√Hz at ss_hot_rcmax and 73.6 at tt against 88.2 and 66.2 before the mend (see Sizing the amplifier). The load stays near IC 2. A load of higher IC would lower its share further, but at IC 6.3 it missed the 50 mV headroom in every point of the full search. The hand density runs 4.6 to 5.3 % above the bench at every corner. The hand sigma is 0.738 mV from the pair and 0.504 mV from the load, and each cascode adds under 3 µV.

The PSRR, CMRR, slew and THD figures come from the same run, with the settling times and the hand slews from its slew logs. The hand slew is the pair's current over C3 rising, and the lesser of that and M10's current over the load plus C3 falling, with the currents and C3 from each run's own op. Falling, M10's current over the load plus C3 is the greater at every corner, so both hand slews are the pair's current over C3. The reference thesis's Table 5.1 gives one figure for its design at ±1.5 V. Its slew is the greatest slope in the first microsecond of the step (its Equation 5.10), which on our amplifier would read the edge's feedthrough instead (design review U1).

| figure | tt | ss_hot_rcmax | ss_hot_rcmin | ff_cold_rcmax | ff_cold_rcmin | row | thesis |
|---|---|---|---|---|---|---|---|
| PSRR at 100 Hz (dB) | 75.4 | 72.1 | 73.8 | 76.7 | 78.4 | ≥ 70 (stretch) | 132.1 |
| PSRR at 1 kHz (dB) | 55.4 | 52.1 | 53.8 | 56.7 | 58.4 | | |
| CMRR at 100 Hz (dB) | 140.0 | 142.2 | 142.2 | 138.5 | 138.5 | ≥ 90 (own stretch) | 134.3 |
| CMRR at 1 kHz (dB) | 141.7 | 144.8 | 144.6 | 139.6 | 139.5 | | |
| rising slew (V/µs) | 0.277 | 0.243 | 0.300 | 0.257 | 0.324 | ≥ 0.2 (own stretch) | 0.279 |
| falling slew (V/µs) | 0.231 | 0.213 | 0.255 | 0.212 | 0.253 | ≥ 0.2 (own stretch) | |
| the pair's current over C3 (V/µs) | 0.255 | 0.233 | 0.283 | 0.232 | 0.283 | | |
| settling to 1 mV, rising (µs) | 4.25 | 4.65 | 4.33 | 5.08 | 3.45 | | |
| settling to 1 mV, falling (µs) | 4.80 | 5.24 | 4.96 | 5.71 | 4.10 | | |
| THD at 0.5 V peak and 4 kHz (%) | 0.0063 | 0.0109 | 0.0090 | 0.0046 | 0.0037 | ≤ 0.1 (own stretch) | 0.111 |

Every one of these meets its row at every corner. The PSRR at 100 Hz is the open-loop gain there and nothing more. `make psrr-study` runs `studies/psrr/supply_gain.sp`, the openloop bench's loop with AC on INP in one run and on VDD in a second. In its `build/psrr/supply_gain.txt` at commit 5b3e888, whose schematic and benches are those of 0d44081, the open amplifier's supply-to-output gain at 100 Hz is 0.06 to 0.07 dB at all five corners. The output rides VDD one to one above the dominant pole, so the follower's error is the supply ripple over the loop gain, and the PSRR falls at 20 dB a decade with the open-loop gain. The open-loop gain at 100 Hz less that supply gain equals psrr_100_db to 0.01 dB at every corner. The thesis quotes its PSRR "at low frequencies", below its dominant pole. The same study at 1 mHz gives 147 to 157 dB. The slews follow the pair's 499 nA (250 nA a side) into C3. The rising slew lies 4 to 14 % above the hand figure and the falling one 9 to 10 % under it. The least is the falling slew at ff_cold_rcmax with 0.212 V/µs, 6 % over its row. THD stays under 0.011 % because the follower's loop gain at 4 kHz is about 150 at tt, and `fourier` and the FFT agree to five digits.

### Crossings

The locked corners pair ss with 125 °C and ff with −40 °C, so they never show a fast device hot. `make crossings` (outside CI) runs the openloop, noise, supply and headroom benches on the committed schematic at 18 corners beyond that set, the headroom bench judged by its post script's procedures on the netlist it ran, beside a probe deck of `studies/crossings/` that finds the device with the least VDS − VDSAT and must agree with it within 1 mV, and writes `doc/crossings.md`. Its rerun at commit 95d6eba, with the headroom bench reading `show`, gave the same table to the printed digit in 80 s of wall time on 4 workers, against 59 s before. Each crossing is judged on the specification's binding rows and on our headroom rows, and a failed or unreadable run counts as failed. The offset row is not run there, because it takes 40 mismatch samples.

The design before the mend missed the headroom row at five crossings: M7 at −44.5 mV at ff, 125 °C and 3.0 V and at −18.3 mV at sf and 125 °C, M14 at 33.5 mV at fs and 125 °C, and the pair at 48.3 mV at ss, 125 °C and 3.0 V. The mended design meets every row at all 18, with 65.5 mV at least (M5 at ss and −40 °C), while M7 at ff, 125 °C and 3.0 V gives 69.1 mV and M14 at fs and 125 °C 69.7 mV, in the run that `doc/crossings.md` names. The search's own crossing corners include sf at 125 °C and 3.0 V, which the study does not, and there the least margin is 55 mV. The rows headroom_hot and headroom_cold of `signoff/baseband_amp.toml` keep the hot and cold cases in every sign-off run: the headroom bench at 125 °C and at −40 °C, with VDD at 3.0 and 3.6 V, at every locked corner. The crossings have not been run on an extracted netlist, which waits for the amplifier's layout.

## Layout

Every leaf is a Magic cell drawn rectangle by rectangle, not generated, and has its own SPICE schematic in `cells/leaf/`. The amplifier's design source names the leaves that it uses, a unit finger and its dummy for each device type and length and one unit for each passive. `tests/amp.test` fails when a role's type and length has no leaf there, or when a named leaf has no cell, schematic or signoff entry.

| leaf | content | size (µm) | area (µm²) | ports | used for |
|---|---|---|---|---|---|
| `hvn_unit_3u` | one sg13_hv_nmos finger, W = 5 µm, L = 3 µm, with a substrate-tie strip along its top edge | 4.8 × 6.9 | 38.3 | D, G, S, B | the input pair (M1, M2), the NMOS cascodes (M3, M4) and the tail and reference cascodes (M12, M14) |
| `hvn_unit_10u` | one sg13_hv_nmos finger, W = 0.5 µm, L = 10 µm, with its substrate-tie strip | 11.8 × 2.4 | 32.9 | D, G, S, B | the NMOS mirrors (M10, M11, M13, M18) |
| `hvp_unit_5u` | one sg13_hv_pmos finger, W = 2 µm, L = 5 µm, in its NWell with an ntap strip along its top edge | 5.9 × 3.73 | 31.3 | D, G, S, B | the load (M5, M6) |
| `hvp_unit_1u` | the same with W = 5 µm, L = 1 µm | 1.9 × 6.73 | 23.4 | D, G, S, B | the second stage (M9) |
| `hvp_unit_0u5` | the same with W = 5 µm, L = 0.5 µm | 1.4 × 6.73 | 19.8 | D, G, S, B | the PMOS cascodes (M7, M8) |
| `hvp_unit_10u` | the same with W = 0.3 µm, L = 10 µm | 10.9 × 2.03 | 32.3 | D, G, S, B | the PMOS bias devices (M15, M16, M17, M19, M20) |
| `hvn_dummy_3u`, `hvn_dummy_10u`, `hvp_dummy_5u`, `hvp_dummy_1u`, `hvp_dummy_0u5`, `hvp_dummy_10u` | each unit finger above with gate, source and drain joined | as its unit | as its unit | T, B | row ends |
| `ptap_piece` | straight substrate-tie piece | 2.4 × 0.6 | 3.35 | VSS | guard rings of NMOS groups |
| `ptap_corner` | corner substrate-tie piece | 0.6 × 0.6 | 1.30 | VSS | their corners |
| `ntap_piece` | straight NWell-tie piece in its own NWell | 2.4 × 0.6 | 6.70 | VDD | guard rings of PMOS groups |
| `ntap_corner` | corner NWell-tie piece in its own NWell | 0.6 × 0.6 | 3.39 | VDD | their corners |
| `cmim_unit` | one cap_cmim of 5 µm by 5 µm on a 6.2 µm Metal5 plate, the top plate out on a TopMetal1 tab at the top edge and the bottom plate on a Metal5 tab at the bottom edge | 6.2 × 10.2 | 63.2 | PLUS (top), MINUS (bottom) | the units of C3, C1 and C2 |
| `rhigh_segment` | one rhigh bar, W = 1 µm, L = 1 µm between its contact heads, with a Metal1 and a Metal2 pad at each end and a substrate tap for the body terminal | 2.2 × 3.06 | 7.44 | A, B, SUB | the segments of R1 |

The size is the box that meets the neighbours when leaves abut, without the NWell around it. The area is signoff's figure for the cell, the bounding box of every layer, in `signoff run signoff/baseband_amp.toml --only drc,lvs,pex` at commit d5bcc9e, where every leaf passed drc and pex and every leaf with a device passed lvs. The areas of `hvn_unit_10u`, its dummy and `rhigh_segment` come from that command run again after they were redrawn at their present sizes, where each of them passed drc, lvs and pex. The tie pieces stand under `tool:` rows for lvs, and `make tie-lvs` checks them instead.

Each NMOS finger carries its own tie because the kit's LU.b rule wants every N+ area within 20 µm of a substrate tie, and a lone finger would fail it. The tie strips of a row abut into one rail, which meets the guard ring at both ends. The NMOS finger pitch is the cell width, 4.8 µm at L = 3 µm.

The PMOS fingers abut at a pitch of L + 0.9 µm, set by 0.34 µm source and drain diffusions and 0.22 µm spaces. Their NWell runs 0.62 µm past both side edges and above the tie strip, which is the kit's NW.e1 for an N+ tie under ThickGateOx, so the wells of neighbours overlap into one. Two fingers merged by KLayout alone show 0.10 µm pSD notches at the channel ends (pSD.b of the maximal deck), which Magic fills when it writes the parent, so PMOS rows are tiled in Magic as the input pair is. The ntap pieces carry the same 0.62 µm of NWell on every side. Placed as the ptap pieces are, on a 2.4 µm pitch with a corner at each ring corner, their wells overlap into one ring of NWell around one ring of tie diffusion (`tests/leaves.test`, leaves-ntap-ring).

Magic writes an rhigh body without EXTBlock and nSD, so neither the kit's decks nor Magic reading the GDS back see a resistor there. `make layout` therefore runs `layout/finish_gds.py` on every GDS that Magic writes. It adds both layers over each rhigh body, as the resistor's whole poly grown by 0.18 µm (Rhi.b, Rhi.c and Rhi.e), and leaves a GDS with no unfinished body byte for byte. The passive units are read twice in `tests/leaf_passives.test`. The extracted cmim unit gave 38.30 fF in an ngspice AC run at tt, against 38.30 fF from 1.5 fF/µm² over 25 µm² plus 40 aF/µm over 20 µm of edge. The extracted rhigh segment gave 1638.28 Ω in an op run, against 1638.26 Ω from 1360 Ω/sq over 1/0.92 squares plus two 80 Ω ends. The test holds each within 5 %. The cmim figures were printed from its decks at commit d5bcc9e and the rhigh figures at commit 8e34ae3, where the segment was shortened to 1 µm.

Magic crashes with exit 139 and no message when HOME is unset, so the Makefile then gives it an empty home in `build/home`. `tests/leaves.test` (leaves-home-unset) builds a leaf's GDS with HOME unset in a copy of the Makefile and `layout/`, and without that line the build fails.

## NMOS device groups

The amplifier's NMOS devices are laid out as two cells, each tiled from the amplifier's design source `design/baseband_amp.tcl`, so a change of sizes by Vouch changes the layout too. `design/groups.tcl` reads the design source and deals each group's fingers into rows of role letters, and the tilers (`layout/tile_pair_cascode.tcl`, `layout/tile_nmos_bank.tcl`) and the schematic generator (`cells/gen_groups.tcl`, which writes `cells/pair_cascode.spice` and `cells/nmos_bank.spice`) read the same rows. Run `make schematics` after changing the design source, because signoff compares the committed schematics with those rebuilt in `build/cells/`. The old six-finger `input_pair` cell has become `pair_cascode`, and its two rows and the pair bench moved to it.

The input pair keeps the pattern that Vouch writes into the design source. Every other group is dealt point-symmetric about its centre. A role with an odd count leaves one finger over, and these fingers take the places nearest the centre. The remaining pairs of mirrored places are dealt along the rows in proportion to each role's count, so the roles interleave and no role sits in a block. Places that no finger fills become dummies. Every row also ends in a dummy at both sides.

Each group then passes a centroid check. The centroid of each role's fingers must lie within half a finger pitch of the group's centre, in x and in y. The check names the role that lies farthest off, and the tiler writes no GDS then. Four single-finger roles in a bank of six rows, for example, put bias_p_sink 1.5 row pitches off the centre (`tests/groups.test`, groups-cell-single-fingers).

| cell | group | rows (top first, without the end dummies) | roles |
|---|---|---|---|
| `pair_cascode` | pair | ABBAAB / BAABBA / ABBAAB / BAABBA | A = M1 (12), B = M2 (12), 5/3 |
| | cascode_n | ABABABBABA | A = M3 (5), B = M4 (5), 5/3 |
| `nmos_bank` | bank | MTMMTMMRMTMM / TMMTMMMTMMTM / MRMTMSMTMMTM / MTMMTMTMTMRM / MTMMTMMMTMMT / MMTMRMMTMMTM | M = M10 (46), T = M11 (21), R = M13 (4), S = M18 (1), 0.5/10 |
| | bank_cascode | TTRTTTTTTTRTT | T = M12 (11), R = M14 (2), 5/3 |

Every role of the bank lies exactly at its centre except the two odd fingers. M18's single finger sits half a pitch off in x and in y, and M11's odd finger moves its centroid by 0.024 pitch. In the cascode row of M3 and M4, each side sits 0.1 pitch off the centre.

### pair_cascode

The pair's rows go in flipped pairs, so both gate strips of a pair of rows face the channel between them, where the INP and INN buses run. The drain buses swap places between the two rows of a pair, so d1 and d2 each run once beside the gate strips and once beside the tie rail. The cascode row runs along the bottom of the cell, its gate strips facing the ring and joined into one VCASC line. The pair's drains d1 and d2 join the cascodes' sources on Metal3 outside the ring, d1 on the left and d2 on the right, with TAIL on both sides and the gate columns outermost. Everything sits in one closed ptap ring. The tiler refuses an odd number of pair rows and any pattern that the design source's check refuses.

| port | net |
|---|---|
| INP, INN | gates of M1 and M2 (Metal3, left and right of the ring) |
| O1, X | drains of M3 and M4 (Metal2 buses over the cascode row) |
| VCASC | gates of M3 and M4 (Metal1 line along the cascode row) |
| TAIL | the pair's common source (Metal3, both sides, labelled on the right) |
| VSS | guard ring, tie rails, dummies and substrate (Metal1) |

### nmos_bank

The bank's six rows of 0.5/10 fingers stand in facing pairs, so each pair's gate lines border one routing channel. The gate line of every row is a Metal2 bus on IBIAS over the gate strips. Each drain reaches its net's bus in the channel on a Metal1 stub, and each source and dummy is strapped to its own tie strip. OUT's bus in each channel serves both rows and keeps 1.2 µm from its neighbours, which halved OUT's wiring against the minimum spacing (130.6 fF with 75.7 fF of it to t1 at 0.3 µm, 62.0 fF at 1.2 µm, 58.9 fF at 2.0 µm). The cascode row of M12 and M14 lies below the bank, with its buses over its fingers. IBIAS, t1, r1 and OUT are joined on Metal3 columns outside the ring. The width is set by 14 fingers of 11.8 µm.

| port | net |
|---|---|
| IBIAS | gate lines and M14's drains (Metal3, left of the ring) |
| VCN | gates of M12 and M14 (Metal2, out on the left) |
| OUT | M10's drains, three channel buses joined on Metal3 right of the ring |
| TAIL | M12's drains (Metal2, out on the left) |
| VBPC | M18's drain (Metal2, out on the right) |
| VSS | ring, tie strips, sources and dummies (Metal1) |

### Figures

| cell | size with the Metal3 joins (µm) | area (µm²) | wiring (fF) | devices matched by lvs |
|---|---|---|---|---|
| `pair_cascode` | 65.8 × 42.5 | 2799 | 221.2 | 44, with 7 ports |
| `nmos_bank` | 170.1 × 37.7 | 6420 | 577.1 | 99, with 6 ports |

The area and wiring are signoff's figures (area_um2 and wiring_fF, every net of the cell) in the `make test` run of `.ci/run` on a fresh clone at commit 0cf429d, where both cells passed drc, lvs and pex. Together they take 0.0092 mm², under a quarter of the 0.04 mm² stretch row, but the bank is 4.5 times as wide as it is tall, because six rows of 11.8 µm fingers set its width. The top cell must place it along one side.

The wiring of the sensitive nets was read from Magic's extraction of each built cell with every capacitance kept, in `tests/pair_cascode.test` (pair-cascode-alike) and `tests/nmos_bank.test` (nmos_bank-out-wiring), run on the same commit.

| net | wiring (fF) | largest parts (fF) |
|---|---|---|
| d1, d2 | 37.58, 36.77 | TAIL 14.8 and 15.2, the substrate 6.9 and 6.3 |
| O1, X | 11.25, 11.31 | each other 4.35, d1 and d2 4.3 and 4.5 |
| OUT inside the bank | 62.02 | the substrate 27.63, t1 19.66, IBIAS 7.54, r1 3.95, VBPC 3.23 |

d1 and d2 differ by 2.2 % and O1 and X by 0.6 %. The rest of the d1 to d2 difference comes from the single cascode row, where d1's bus runs on the gate side and d2's on the tie side. OUT's 62 fF lies below the 80 fF that one long row would have put there, and the extraction holds every finger where the design source puts it (`tests/groups_extracted.test`).

The mirror ratios of the extracted bank at tt were measured with 100 nA into IBIAS and VCN, OUT, TAIL and VBPC held at 0.857, 1.650, 0.914 and 2.444 V, the amplifier's operating voltages as a follower (`tests/nmos_bank.test`, same run).

| output | current (nA) | finger ratio × 100 nA | ratio |
|---|---|---|---|
| OUT (M10, 46/4) | 1199.61 | 1150.00 | 1.0431 |
| TAIL (M11 through M12, 21/4) | 525.08 | 525.00 | 1.0001 |
| VBPC (M18, 1/4) | 26.39 | 25.00 | 1.0555 |

The schematic gives the same currents to 0.01 nA, so the layout adds nothing. The tail is within 2 %, but M10 and M18 miss it (listed misses nmos_bank-ratio-out and nmos_bank-ratio-vbpc). They have no cascode, so their drains sit at 1.65 V and 2.44 V while the reference's drain sits at 0.26 V under M14, and the current rises about 3 % per volt of drain. Held at 0.26 V, both read 1.0000. The second stage therefore carries 1.20 µA where the design source says 1.15 µA, and the schematic draws 1.878 µA from VDD against the design's 1.825 µA. Vouch's search simulates the real mirror, so its figures already hold this current.

## PMOS device groups

The PMOS devices are laid out as three more cells from the same design source and by the same route: `design/groups.tcl` deals the rows, `cells/gen_groups.tcl` writes `cells/pmos_load.spice`, `cells/second_stage.spice` and `cells/pmos_bias.spice`, and `layout/tile_pmos_load.tcl`, `layout/tile_second_stage.tcl` and `layout/tile_pmos_bias.tcl` tile them. Each group sits in one NWell inside a closed ntap ring. The dummies of a group are tied to its bulk, which is VDD everywhere except beside M19.

| cell | group | rows (without the end dummies) | roles |
|---|---|---|---|
| `pmos_load` | load | ABABBA | A = M5 (3), B = M6 (3), 2/5 |
| | cascode_p | ABBA | A = M7 (2), B = M8 (2), 5/0.5 |
| `second_stage` | m9 | MMM | M = M9 (3), 5/1 |
| `pmos_bias` | bias_vdd | CFPS | C = M15, F = M16, P = M17, S = M20, one finger each, 0.3/10 |
| | bias_vcn | N | N = M19, 0.3/10, in a well of its own on VCN |

Three fingers a side cannot share one centre in a row, so each side of the load sits 1/6 pitch off the centre, inside the half-pitch check. The cascodes of the load are exactly centred. The bias devices are single fingers of different roles, so their group is a row in a fixed order with no centroid to hold. M15 stands next to M16, whose drain is M15's source, and the diode M17 stands between the two devices that mirror it. The generator refuses a role of more than one finger in such a row, and a group whose devices have different bulks.

### pmos_load

The cascode row of M7 and M8 stands at the left of the cell with its tie strip against the top of the ring. The load row of M5 and M6 is flipped beside it on the right, so the load's gate line lies at the height of X's bus over the cascodes. p1, p2 and X then run as straight Metal2 buses from one row into the other, and X drops onto the load's Metal1 gate line at its first finger. O1's bus serves M7's two drains only and leaves over the ring on the left, beside X for two fingers at 1 µm. Every source of the load and every dummy is strapped to its row's tie rail, the rails meet the ring, and one NWell fills the ring's inside. The tiler refuses another leaf, a group of more than one row, filler dummies in a row, and cascodes that are not wired to the load as it draws them.

| port | net |
|---|---|
| O1 | M7's drains (Metal2, out over the ring's left side) |
| X | the load's gate line (Metal1 along the load row), joined to M8's drains on Metal2 |
| VBPC | gates of M7 and M8 (Metal1 line along the cascode row) |
| VDD | ring, tie rails, the load's sources, dummies and every bulk (Metal1) |

### second_stage

M9's three fingers stand in one row with a dummy at each end, in one NWell inside a ring of 12.0 by 7.2 µm. The ring is wider than the row needs because the end dummies' P+ must keep 0.21 µm (Act.b) from the ring's N+. The gate strips join on Metal1 and leave on Metal2 past the ring on the right, where the load's O1 will face them in the top cell. OUT's Metal2 bus runs over the fingers, away from the gate line, and leaves on the left towards the capacitor array.

| port | net |
|---|---|
| O1 | M9's gates (Metal2, out on the right) |
| OUT | M9's drains (Metal2, out on the left) |
| VDD | ntap ring, sources, dummies and NWell (Metal1) |

### pmos_bias

M15, M16, M17 and M20 stand in one row under the top of the cell's ntap ring on VDD, with their NWell filled out to the ring. M19's bulk is VCN, so it sits with a dummy at each end in an NWell of its own below the VDD row, with its own closed ntap ring on VCN. The island lies inside the outer ring because our guard-ring rule names a group by its leaf cells, and all five devices use `hvp_unit_10u`. Between the island's well and the VDD well lie 2.26 µm of PWell, and 2.25 µm to the outer ring's well, against the 1.80 µm of NW.b1. The other terminals reach Metal3 buses between the rows on Metal2 stubs, and VCN's bus drops onto the island's ring at its top left corner. The tiler refuses another leaf, a group of more than one row, and groups that are not one on VDD and one in a well of its own.

| port | net |
|---|---|
| TAIL, VCASC, VBPC, VCN, VSS | Metal3 buses across the whole cell, in this order from the top |
| VDD | the outer ntap ring (Metal1, labelled at its lower left corner) |

The planted fault bias_well_merged paints the island's NWell across the gap into the VDD well, and signoff's lvs then fails the cell with "the ports VCN and VDD are shorted".

### Figures

| cell | size to the ring's outer edge (µm) | area (µm²) | wiring (fF) | devices matched by lvs |
|---|---|---|---|---|
| `pmos_load` | 58.8 × 8.4 | 578.8 | 37.27 | 14, with 4 ports |
| `second_stage` | 13.2 × 8.4 | 139.2 | 8.33 | 5, with 3 ports |
| `pmos_bias` | 68.4 × 13.2 | 1005.6 | 74.16 | 9, with 6 ports |

The area and wiring are signoff's figures (area_um2 over every layer, so with the NWell, and wiring_fF over every net of the cell) in the `make test` run of `.ci/run` on a fresh clone at commit 8a60279, where each cell passed drc, lvs and pex. The O1 and OUT stubs of `second_stage` reach 0.3 µm past its ring on either side. The three cells take 0.0017 mm².

`make wiring` extracts the group cells with `signoff extract` and prints the first-stage outputs through `layout/wiring.tcl`. The script sums every capacitor between a piece of the net and another net, so a net split into pieces by the RC extraction counts as one. Capacitors between two pieces of one net load nothing and are left out.

| cell | net | wiring (fF) | largest parts (fF) |
|---|---|---|---|
| `pair_cascode` | O1 | 13.32 | d1 4.57, X 4.35, VCASC 1.87 |
| | X | 13.33 | d2 4.73, O1 4.35, VCASC 1.87 |
| `pmos_load` | O1 | 3.46 | VDD 1.24, p2 0.90, p1 0.66 |
| | X | 20.63 | VDD 14.63, p2 3.23, p1 1.88 |
| `second_stage` | O1 (M9's gate) | 4.20 | VDD 3.39, OUT 0.61 |

These were printed by `make wiring` in the same run. Inside the cells o1 carries 21.0 fF and x 34.0 fF, which leaves 29 fF and 16 fF of the design source's 50 fF allowances for the routes of the top cell. Most of X's load in `pmos_load` is the load's own gate line, 14.63 fF of it to VDD. The 4.20 fF on M9's gate cost about 0.2° of phase margin at 4° for each 0.1 pF, and 0.61 fF of it couples to OUT, against the 10 fF that the wiring check allows from o1 to OUT. `pair_cascode`'s O1 reads 13.32 fF here and 11.25 fF in Magic's extraction with every capacitance kept (NMOS device groups), because signoff's RC extraction is a different run of Magic with its own settings.

The hand sum of O1's capacitor lines in `second_stage`'s extraction agrees with the script to 1e-9 (`tests/wiring.test`). An estimate from area alone falls 13.9 times short (0.302 fF from 2.94 µm² of field poly, 0.54 µm² of Metal1 and 1.45 µm² of Metal2 at the nominal area capacitances of the kit's Magic extraction rules), so that case is a listed miss, wiring-second-stage-area. The extracted leaf `hvp_unit_1u` alone gives its gate 1.08 fF against 0.086 fF by area, so fringe and sidewall coupling of the finger itself make up the rest.

## Capacitor array and R1

`layout/tile_cap_array.tcl` and `layout/tile_r1_string.tcl` tile the compensation network from the amplifier's design source, and `cells/gen_passives.tcl` writes their schematics from the same source. `design/passives.tcl` holds the array's grid, which both read. signoff compares the committed schematics with those rebuilt in `build/cells/`.

The array holds C3's 51 units in a core 8 units wide, six full rows and a last row of three at its centre, split in two halves about a middle row. The middle row holds C1 and C2 side by side at the array's centre, so they are mirror images about its axis. A ring of dummy units closes the whole, 10 rows by 10 columns at a pitch of 7.0 µm by 10.0 µm. Each C3 row has a TopMetal1 bus for its top plates in the channel above it, and these buses join on one TopMetal2 strap down the axis to NZ. The bottom plates reach Metal4 buses in the channel below each row through Via4, and these join on Metal4 straps at both sides to OUT. C3's top plate is therefore on NZ and its bottom plate, with the larger parasitic, on OUT, as the schematic has it. The dummies tie both plates to VDD, the bottom plate of C1 and C2. R1's 54 segments of 1 µm stand in six rows of nine at a 2.8 µm pitch, joined end to end by Metal2 straps in a serpentine, with every body terminal on one Metal1 rail (SUB).

| cell | ports | size (µm) | area (µm²) |
|---|---|---|---|
| `cap_array` | NZ (TopMetal2), OUT (Metal4), O1, X (TopMetal2), VDD (Metal5) | 77.0 × 100.2 | 7715 |
| `r1_string` | A, B (Metal2), SUB (Metal1) | 24.8 × 21.4 | 530 |

The areas are signoff's, from `make test` at commit 0d44081, where both cells passed drc, lvs, pex and the rebuilt check. `tests/compensation.test` reads both cells from Magic's flat extraction of the built GDS, with every wiring capacitance kept, and runs them in ngspice at tt. The figures below were printed from its decks at that commit.

| figure | extracted | by hand |
|---|---|---|
| C3, NZ to OUT at 1 MHz | 2008.7 fF | 1953.3 fF, 51 units of 38.30 fF |
| R1, A to B | 88 466.1 Ω | 88 466.1 Ω, 54 segments of 1638.26 Ω |
| NZ (C3's top plate) to the substrate | 17.3 fF | |
| OUT (C3's bottom plate) to the substrate | 67.0 fF | |
| O1 and X, all wiring | 7.26 fF each (1.94 fF to the substrate) | |

C3 reads 2.8 % above its units by hand, which is 55.4 fF of wiring between NZ and OUT in the extraction. About 26 fF of that is the 0.50 fF that each unit's TopMetal1 tab adds over its own Metal5 plate. The rest is the buses. The test holds C3 within 3 % of the hand value, so a missing row of units (16 %) fails. A single unit on the wrong net (2.0 %) does not fail that window. It is caught by the unit count, which requires 51 units on NZ and OUT, one on O1 and VDD, one on X and VDD, and 47 dummies on VDD. A copy of the tiler that swaps C3's plates (`tests/faults/cap_plates_swapped.patch`) makes NZ the heavier plate and fails the plate test (compensation-planted-plates).

## Layout rules of our own

`make rules` runs `rules/layout_rules.py` on every layout that `make layout` builds, through `rules/run.tcl`. The layer numbers come from the kit's layer table (`sg13g2.lyp` under `$PDK_ROOT`). Each violation is printed on one line with its rule and its place in µm, and each rule then prints its count and the number of shapes it measured. A rule that finds none of its layers prints "not applicable" with the reason. A violation, a GDS that is missing or unreadable, or a top cell that is not there fails the target with the file and rule named.

| rule | what it measures |
|---|---|
| latchup (LU.b) | The N+ active outside an NWell that is left uncovered when every contacted substrate tie (p+ active outside an NWell with a contact under Metal1) is grown by 20 µm with round corners. Any area left over is a violation. The grow is a Minkowski sum with a 256-sided polygon, because KLayout's default grow still reaches 28 µm on the diagonal, and a test of whether an N+ area touches the grown tie passes a long strip. |
| wide_metal | The space beside the wide part of each metal (the shape opened by half the width), over a parallel run: 0.22 µm on Metal1 beside a line wider than 0.3 µm and 0.24 µm on Metal2 to Metal5 beside a line wider than 0.39 µm, over a run above 1 µm; 0.6 µm where width and run pass 10 µm; 5 µm on TopMetal2 beside a line wider than 5 µm over a run above 50 µm. The check is not shielded, so a notch between two wide arms of one shape counts too. |
| guard_ring | Each device group of a tiled layout, named in its design source, must lie inside one closed ring of ties (ptap for a group outside an NWell, ntap inside one). The merged tie diffusion has its holes filled, and one filled shape must cover every gate of the group. A tie row across the ring splits its hole but leaves the filled shape whole, and a ring with a piece missing has no hole, so its gates stay uncovered. |

In the `make rules` run at commit e300763 (`build/rules.log`) all three rules ran on the five built layouts: `hvn_dummy_3u`, `hvn_unit_3u`, `input_pair`, `ptap_corner` and `ptap_piece`. Every rule that applied found no violation. The input pair measured 16 N+ areas outside an NWell against one merged substrate tie, 37 Metal1, 8 Metal2 and 4 Metal3 shapes, and its 16 gates (`input_pair` = `hvn_unit_3u` and `hvn_dummy_3u`) inside the ring. Metal4, Metal5 and TopMetal2 were not applicable there. The tie pieces hold no N+, and no leaf has a device group, so on those the latch-up and guard-ring rules were not applicable. With the whole leaf set at commit d5bcc9e, `tclsh rules/run.tcl` passed on all 19 built layouts, and at commit b050dc4 on 21 with the capacitor array and R1. The input pair of those runs was the old six-finger `input_pair` cell, which `pair_cascode` has replaced. In the `make test` run of `.ci/run` on a fresh clone at commit 0cf429d, all three rules passed on the 22 built layouts. `pair_cascode` measured 44 N+ areas against 2 merged substrate ties, 94 Metal1, 20 Metal2 and 6 Metal3 shapes, and its 44 gates inside one ring. `nmos_bank` measured 99 N+ areas against one merged tie, 170 Metal1, 25 Metal2 and 4 Metal3 shapes, and its 99 gates of both leaf lengths inside one ring. In the `make test` run of `.ci/run` at commit 8a60279, all three rules passed on the 25 built layouts. `pmos_load` held its 14 gates in one merged ntap ring, `second_stage` its 5 and `pmos_bias` its 9, the last with two merged ties, its outer ring and M19's island ring inside it. None of the three holds N+ outside an NWell, so latch-up was not applicable there. `rules/run.tcl` reads each cell's leaves from the design source as one group, because each cell must sit in one ring, and it fails a layout in `build/gds/` whose device groups it does not know. The cases of `tests/rules.test` are drawn by `tests/rule_cases.py` into the test's temporary folder.

The kit's DRC deck does not catch a missing ring piece, because every finger has its own tie and so the N+ stays within 20 µm of one. We ran the deck by hand, outside CI, on the pair with and without the guard_ring_gap patch, as tiled at commit e300763, with the three sets of options that signoff uses (front end, back end and the maximal deck). No run reported a violation on either pair, and LU.b ran in the front-end runs.

## Input pair figures

The testbench `benches/pair_dc.sp` holds the input pair and its cascodes (`pair_cascode`) at the amplifier's first-stage operating point at tt: 500 nA into TAIL, both gates at a 1.65 V common mode, and VCASC, O1 and X at 2.224, 2.639 and 2.554 V, the amplifier's own op as a follower. It runs on the extracted netlist. The offset is the input that balances the currents into O1 and X, found over a ±10 mV sweep. signoff judges two rows of the pair's own beside the specification's. The tail node at a 1.15 V common mode must stay at 0.30 V or above, which is the 0.25 V of the wide-swing tail plus 50 mV of margin. The offset sigma over 40 mismatch samples must stay at or below 1.4 mV, the pair's share of the offset budget.

| figure | tt | ss_hot_rcmax | ff_cold_rcmin |
|---|---|---|---|
| tail node at 1.65 V common mode (V) | 0.914 | 0.963 | 0.904 |
| tail node at 1.15 V common mode (V) | 0.514 | 0.571 | 0.499 |
| gm of one side (µS) | 7.35 | 5.52 | 9.37 |

These come from `signoff sim signoff/baseband_amp.toml pair_dc --corner NAME --samples 0` on the extracted cell at commit 0cf429d. The offset sigma of 40 samples at tt is 0.666 mV in the `make test` run of `.ci/run` at the same commit (row pair_offset_sigma), and 0.680 mV on the schematic in `signoff sim signoff/baseband_amp.toml pair_dc --corner tt --schematic --samples 40`. The hand figure is √2·7 mV/√(W·L) = 0.74 mV for W·L = 180 µm², twelve fingers of 5/3 a side. Each finger gets its own mismatch draw, and the twelve draws of a side average to the sigma of one device of the whole area. The kit draws them in netlist order, so the extracted cell and the schematic get different deals of the same seeds.

The hand gm at tt is 6.74 µS, from the pair's IC of 0.052 and n of 1.366 in the I0 table at L = 3 µm. The simulated pair has its sources at 0.91 V, where the body effect lowers n, so its gm is 1.09 times the hand figure.

## Planted faults

Each fault is a patch in `tests/faults/` applied to a copy of the project. signoff applies pair_two_fingers, guard_ring_gap, bias_well_merged and comp_cap_quarter and redoes the build before the named check or command must fail. The tcltest suite applies the others to a copy of `bin/` and `vouch/`, of `benches/hand.tcl` with `design/` and `vouch/`, of `benches/`, or of `rules/`.

| fault | patch | must fail |
|---|---|---|
| pair_two_fingers | the design source cuts the pair to two fingers a side (AB over BA, W·L = 30 µm²), and the build regenerates the schematics and the layout | spec:pair_offset_sigma, which read 1.439 in the `make test` run of `.ci/run` at commit 0cf429d mV under the fault (1.81 mV by hand); a third of today's pair, four fingers a side, would read about 1.28 mV by hand and pass the row, so the fault cuts the pair to the old fault's 30 µm². The extracted fault reads only 2.8 % past the row, while a 40-sample sigma has a spread of about 11 %, so a layout change that deals the seeds anew could let it pass |
| guard_ring_gap | the ring drawer of `layout/draw.tcl` leaves the middle piece of the left side out of every tie ring, which opens pair_cascode's ring beside the pair rows | the guard-ring rule (`tclsh rules/run.tcl --rule guard_ring pair_cascode`), which printed a gate outside every closed ptap ring for the 32 gates of the pair rows in a copy built at commit 0cf429d; the cascode row's tie rail spans the ring, so its 12 gates stay in a closed part. The kit's DRC deck passed the faulted input pair of the old cell |
| bias_well_merged | the bias tiler paints M19's NWell across the PWell gap into the VDD well | lvs:pmos_bias, which printed "the ports VCN and VDD are shorted" in a copy built at commit 93b837d |
| comp_cap_quarter | C3 falls from 65 cmim units to 16 in the amplifier's design source, and the build regenerates the schematic | spec:phase_margin, judged on the schematic item while the amplifier has no layout; in `make test` at commit b98fbdf it read 22.1° at ss_hot_rcmin |
| i0_double | the I0 extraction returns twice the current at IC = 1 | the IC = 1 check of `bin/vouch i0`, which read 0.499 to 0.502 for hv NMOS at tt under the fault (test i0-planted-double) |
| hand_gain_swap | equation 2.11 takes gds where gm belongs and gm where gds belongs | the hand-gain check of `bin/vouch sweep` on the short sweep (test sweep-planted-swap) |
| i0_nearer_row | a look-up between two rows of the I0 table returns the row nearer in log L | the direct extraction at 0.6 µm within 5 % (test i0-planted-nearer-row) |
| i0_linear_length | a look-up between two rows interpolates linearly in L | not the direct extraction, which it passes at 3.6 % (a listed miss, i0-planted-linear-direct), but the log-L arithmetic (test i0-planted-linear-formula) |
| hand_pair_current | the hand noise figure takes the pair as if it carried twice its current (gm1 and its white density doubled, its flicker density four times) | the 25 % comparison with vn_10k_nv, at 47.6 against 68.1 nV/√Hz (test noise-hand-planted-pair-current) |
| hand_offset_fingers | the hand offset takes the W·L of one finger and leaves the finger count out | the 0.7 to 1.4 window, at 0.32 (test offset-hand-planted-fingers) |
| hand_offset_avt_swapped | the hand offset swaps the NMOS and PMOS AVT | not the window, which it passes at 0.96 (a listed miss, offset-hand-planted-avt-swapped), because the pair's and the load's terms are close, but the comparison with the kit's values (test offset-hand-planted-avt-kit) |
| slew_greatest_slope | the slew bench reads the greatest slope of each step | the clipped case's 0.3 and 0.5 V/µs within 3 %, at 0.80 and 1.00 V/µs under the fault (test slew-planted-greatest-slope) |
| thd_fft_bins | the THD bench's FFT takes harmonic k at bin k, where the two-period window puts it at bin 2k | thd_fft_pct of the static-nonlinearity case within 2 % of the hand THD (test thd-planted-fft-bins) |
| latchup_square_grow | the latch-up rule grows each tie as a square | the diagonal case at 14.2 µm in x and y (test rules-planted-square-grow) |
| latchup_touching | the latch-up rule passes every N+ area that touches a tie's reach | the strip from 5 to 45 µm off the tie (test rules-planted-touching) |
| guard_ring_one_hole | the guard-ring rule asks one hole of the ring to hold every gate | the correct ring split by a tie row (test rules-planted-one-hole) |
| headroom_no_magnitude | the headroom post script takes VDS − VDSAT with their printed signs instead of their magnitudes | a PMOS printed with negative values (test headroom-planted-no-magnitude) |
| deck_reads_device | the offset bench reads gm of an input finger by its schematic name | the test that no signed-off deck names a device (`tests/decks.test`) |
| cmrr_output_ratio | the CMRR bench takes the ratio of its two runs' outputs instead of solving them for Ad and Acm | not the 0.2 dB window, which it passes (a listed miss, cmrr-planted-output-ratio), because the common-mode source under the loop's capacitor leaves a residue of about 2.5e-15 of the output across the pins at 100 Hz |

## Checks of our own

| check | command | what it does |
|---|---|---|
| layout rules | `make rules` | LU.b, wide-metal spacing and guard-ring closure on every built layout (Layout rules of our own), with cases just inside and just outside each value in `tests/rules.test` |
| tie-piece LVS | `make tie-lvs` | extracts each tie piece with Magic and requires no device, the schematic's ports and the substrate or the piece's NWell on one of them, because signoff's lvs refuses a schematic without a device |
| I0 extraction | `make i0` | n and I0 per type, corner and length, with the IC = 1 check of a 24 µm wide device at each length and at 0.6 µm between two rows, against EKV curves of known n and I0 in `tests/i0.test` |
| hand gain | `make sweep` | every ranked point's gain from equation 2.11 with its op values lies within 10 % of the `.ac` gain |
| hand noise and offset | `tclsh benches/hand.tcl noise BENCH_LOG PROBE_LOG`, `offset PROBE_LOG` | the white input-referred density and its group shares, and the offset sigma, from the op values that the noise probe prints; compared with the benches in `tests/noise.test` |
| headroom post script | signoff's headroom bench (`post`) | the least \|VDS\| − \|VDSAT\| over the judged MOS devices at 11 steps, with the judged and off counts against the simulated netlist's MOS devices and dummies; cases just past 1 nA, unequal margins in both orders, rhigh blocks, RC-piece dummies, hierarchy and broken logs in `tests/headroom.test`, and the second reading against `probe/headroom` within 1 mV at tt and ss_hot_rcmax |
| role table | `vouch::templates::baseband_amp::gm_ratio`, in `tests/sizing.test` | the pair's gm/ID from the noise probe's role table within 10 % of 2/(n·UT·(1 + √(1 + 4·IC))) at its built IC and the I0 table's n at tt (1.092 at commit 08d4cf3), and its ID within 2 % of its current a finger (sizing-role-*), where every other role's gm and the pair's gm doubled or halved fail |
| cascode study | `make sweep-full` | each point of the four runs stands once in the results or the failed log, the counts agree with the run record, and each compared table gets its verdict; the readers and ranking are tested in `tests/study.test` |
| PSRR against the open loop | `make psrr-study` | the open-loop gain and the open-loop supply-to-output gain at 1 mHz and 100 Hz beside psrr_100_db at the five corners; psrr-open-loop in `tests/rejection.test` compares them at tt |
| centroid check | `groups::check_centroid`, run by the tilers and by `cells/gen_groups.tcl` | each role's centroid within half a finger pitch of its group's centre in x and in y, naming the role farthest off; cases at 0.5 and 0.6 pitch in both axes and both senses, two roles off by unequal amounts in both orders, and garbled rows in `tests/groups.test` |
| finger read-back | `tests/groups_extracted.test` with `tests/extracted.tcl` | every MOS finger of Magic's extraction of each of the five group cells, dummies (drain, gate and source on one net) dropped, mapped to its role by its nets, with each role's count, W and L against the design source; a finger on no role, a count one off either way, a W 0.2 % off, a garbled L, a resistor and a missing netlist fail |
| wiring capacitance | `make wiring` with `layout/wiring.tcl` | the capacitance on a net summed over its RC pieces from signoff's extracted netlist, to the substrate and to each other net, with the largest net named; cases in `tests/wiring.test` for two nets in both orders, pieces, same-net capacitors, a missing file, cell or net and a garbled line, and a hand sum of the built `second_stage`'s O1 |
| mirror ratios | `tests/nmos_bank.test` | the extracted bank's currents into OUT, TAIL and VBPC at the amplifier's tt operating point against 100 nA into IBIAS times the finger ratios within 2 %, and against the schematic within 0.1 % |
| pending guard | `make guard` | fails when a row of `signoff/pending` covers a passing item of the last report, as a whole-check row (NAME:CHECK) does wherever its check has one |

## Repository

| path | content |
|---|---|
| `bin/vouch`, `vouch/` | the sizing tool, its stage templates in `vouch/templates/` and its committed I0 table in `vouch/data/` |
| `sweeps/` | sweep files |
| `design/` | the amplifier's design source, written by Vouch, its reader and the device groups of its layout cells (`design/groups.tcl`) |
| `cells/` | schematics, the generated ones beside their generators |
| `benches/` | ngspice testbenches that signoff runs with the headroom bench's post script, the probe decks of named devices in `benches/probe/`, the amplifier's generated device list, and the hand noise and offset script |
| `layout/` | leaf cells, the tilers of the five device-group cells, the capacitor array and R1 with their drawing helpers, the wiring-capacitance script (`layout/wiring.tcl`), the leaf GDS writer and the GDS finisher for rhigh |
| `rules/` | the project's own layout checks |
| `signoff/` | sign-off configuration, the copied limits, the pending list and its guard |
| `studies/` | short single-device runs and their reports (`studies/review`), the cascode study's generator and the thesis's rows (`studies/cascode`), the speed benchmark of the bias search (`studies/speed`) and the open-loop supply gain beside the PSRR (`studies/psrr`) |
| `tests/` | tcltest suite (`tests/all.tcl`), with its inputs in `tests/cases/`, the planted patches in `tests/faults/`, the failing cases that stay in, `tests/known_misses`, the script that renames the schematic as an extraction would (`tests/rename_netlist.tcl`), the reader of extracted fingers (`tests/extracted.tcl`) and the helpers of the tiler tests (`tests/tiles.tcl`) |
| `doc/` | the project's table of the design review, and the cascode study (generated) |
