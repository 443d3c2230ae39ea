# Vouch

Vouch sizes weak- and moderate-inversion amplifiers on IHP SG13G2 from the inversion coefficient, IC = ID·L/(I0·W). We prove it on one real block, the baseband gain amplifier of a wake-up receiver (`baseband_amp`), which runs from 3.3 V on the kit's thick-oxide devices sg13_hv_nmos and sg13_hv_pmos and must add as little noise as we can reach.

So far the repository holds the physical path that the amplifier will land on: leaf cells drawn directly in Magic, the common-centroid input pair tiled from them, and a sign-off run of both in CI. The sizing tool itself is not written yet.

## Two commands on a fresh machine

| command | what it does |
|---|---|
| `make` | the main job: builds every layout into `build/gds/` and runs the whole sign-off |
| `make test` | the tcltest suite, the layout build, the tie-piece check, the whole sign-off and the pending guard |

`.ci/run` installs the Debian packages it needs, checks every tool and then calls `make test`. It sets `PDK=ihp-sg13g2` and `PDK_ROOT` itself and runs with any HOME.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (`signoff run signoff/baseband_amp.toml`): DRC with the kit's KLayout deck, LVS and extraction with Magic and netgen, the specification's rows over the locked corners |
| Magic | leaf cells (`layout/leaf/*.mag`), the tiler (`layout/tile.tcl`) and GDS output |
| ngspice, netgen, KLayout | called by signoff |
| tclsh 8.6 with tcltest and tcllib | the tests, the generators and the project's own checks |

The last line of `signoff run` decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints at the end of every run. SIGNOFF FAIL or ERROR fails CI.

## Layout

Every leaf is a Magic cell drawn rectangle by rectangle, not generated, and has its own SPICE schematic in `cells/leaf/`.

| leaf | content | ports |
|---|---|---|
| `hvn_unit_3u` | one sg13_hv_nmos finger, W = 5 µm, L = 3 µm, with a substrate-tie strip along its top edge | D, G, S, B |
| `hvn_dummy_3u` | the same finger with gate, source and drain joined | T, B |
| `ptap_piece` | straight substrate-tie piece, 2.4 µm by 0.6 µm | VSS |
| `ptap_corner` | corner substrate-tie piece, 0.6 µm by 0.6 µm | VSS |

Each finger carries its own tie because the kit's LU.b rule wants every N+ area within 20 µm of a substrate tie, and a lone finger would fail it. The tie strips of a row abut into one rail, which meets the guard ring at both ends. The finger pitch is 4.8 µm.

The input pair (`input_pair`) is tiled by `layout/tile.tcl` from the design source `design/input_pair.tcl`, which holds the finger count and the pattern. The same source gives the schematic `cells/input_pair.spice` through `cells/gen_input_pair.tcl`. Run `make schematics` after changing the design source, because signoff compares the committed schematic with the one rebuilt in `build/cells/`.

| port | net |
|---|---|
| INP, INN | gates of side A and side B (Metal2 buses between the rows) |
| D1, D2 | drains of side A and side B (Metal3, D1 left of the ring and D2 right of it) |
| TAIL | the common source (Metal3, on both sides of the ring, labelled on the right) |
| VSS | guard ring, dummies and substrate (Metal1) |

The current pattern is ABBAAB over BAABBA with six fingers a side (W·L = 90 µm² a device) and a dummy at each row end. The bottom row is flipped about the horizontal axis, so both gate strips face the channel between the rows, and every finger keeps its source on the left. Each row carries three Metal2 buses over its fingers with the source bus in the middle. The two drain buses swap places between the rows, so each drain runs once beside the gate strips and once beside the tie rail, and D1 and D2 see the same wiring load. The whole pair sits in a closed ring of ptap pieces.

## Input pair figures

The testbench `benches/pair_dc.sp` holds the pair at its planned operating point: 175 nA a side from a 350 nA tail, both drains at 1.65 V and both gates at a 1.65 V common mode. It runs on the extracted netlist. signoff judges two rows of the pair's own beside the specification's. The tail node at a 1.15 V common mode must stay at 0.30 V or above, which is the 0.25 V of the wide-swing tail plus 50 mV of margin. The offset sigma over 40 mismatch samples must stay at or below 1.4 mV, the pair's share of the offset budget.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tail node at 1.65 V common mode (V) | 0.905 | 0.951 | 0.897 |
| tail node at 1.15 V common mode (V) | 0.505 | 0.559 | 0.492 |
| gm of one side (µS) | 5.06 | 3.81 | 6.42 |

These come from `signoff sim signoff/baseband_amp.toml pair_dc --corner NAME`, and the rcmax and rcmin corners gave the same values. The offset sigma of 40 samples at tt is 1.03 mV in `make signoff` (row pair_offset_sigma). The hand figure is √2·7 mV/√(W·L) = 1.04 mV for W·L = 90 µm². Each finger gets its own mismatch draw, and the six draws of a side average to the sigma of one device of the whole area.

The hand gm at tt is 4.64 µS, from IC = 0.073 with the I0 of 240 nA and n of 1.37 at L = 3 µm that `studies/review` found at VSB = 0. The simulated pair has its sources at 0.9 V, where the body effect lowers n, so its gm/ID is about 9 % higher.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, whose build is redone before the named check must fail.

| fault | patch | must fail |
|---|---|---|
| pair_third_area | the input pair shrinks to two fingers a side (W·L = 30 µm²) | spec:pair_offset_sigma, which read 2.13 mV under the fault in `make signoff` |

## Checks of our own

| check | command | what it does |
|---|---|---|
| tie-piece LVS | `make tie-lvs` | extracts each tie piece with Magic and requires no device, the schematic's ports and the substrate on one of them, because signoff's lvs refuses a schematic without a device |
| pending guard | `make guard` | fails when a row of `signoff/pending` covers a passing item of the last report, as a whole-check row (NAME:CHECK) does wherever its check has one |

## Repository

| path | content |
|---|---|
| `design/` | the input pair's design source and its reader |
| `cells/` | schematics, the generated one beside its generator |
| `benches/` | ngspice testbenches that signoff runs |
| `layout/` | leaf cells, the tiler and the leaf GDS writer |
| `rules/` | the project's own layout checks |
| `signoff/` | sign-off configuration, the copied limits, the pending list and its guard |
| `studies/` | short single-device runs and their reports |
| `tests/` | tcltest suite (`tests/all.tcl`), with its inputs in `tests/cases/` |
| `doc/` | the project's table of the design review |
