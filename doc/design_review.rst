Design review
=============

This table follows the findings of the plan's design review (R1 to R9), the cases of the second review of the plan (S1 to S3), the review of the noise-first budget (T1 to T5), the rows of the review of the remaining benches, the own rules and the leaves (U1 to U5), rows of the review of the layout step and the crossings (V1, W1 to W5), and a row on the openloop bench's gain figure (X1). Each row gives the case that fails, how bad it is, what was done, and the test or run that covers it. Where that test belongs to a later part, the row names the part and the row of ``signoff/pending`` that holds it open until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The hand product gm1/(2π·C3) gave 307 kHz at ss_hot_rcmax, and the unity-gain frequency that the gbw row measures lies lower, so no R1 met both gbw and phase_margin at every corner.
     - high
     - Budget the simulated unity-gain frequency at 360 kHz at ss_hot_rcmax, with a 2 × 175 nA tail and a 700 nA second stage.
     - The openloop bench at every corner on the schematic, in ``make signoff``: the item gbw/schematic passes at all five corners, with 404 kHz at ss_hot_rcmax as the least in the sign-off run at commit a57c537 (README, The amplifier). The gbw row after extraction waits for the layout, held by ``baseband_amp:spec:gbw`` and ``layout:baseband_amp``.
   * - R2
     - rhigh moves from 0.60 to 1.45 times its tt value over the corners, so at ss_hot_rcmin R1 falls to within 10 kΩ of 1/gm9 and the lead zero leaves for 15 MHz.
     - high
     - R1·gm9 ≥ 2.3 at tt, R1 above 1/gm9 at ss_hot_rcmin, and CI small enough that the first-stage-output pole stays above twice the unity-gain frequency at ff_cold_rcmax.
     - The architecture's compensation rule replaced the R1·gm9 bound with rules on simulated figures, and Vouch's amplifier search keeps a point only where the first crossing lies within 1.5 times gm1/(2π·C3), the pole 1/(2π·R1·CI) above twice the crossing and the phase margin at 60° or more at every corner (``vouch/search.tcl``). The sizing report ``doc/sizing.md`` prints R1, gm9, R1·gm9, the zero with its sign, both poles and the crossing at all five corners. For the chosen design R1·gm9 is 1.56 at tt, and the zero lies in the right half plane at ss_hot_rcmin, at 3.85 MHz against a crossing of 486 kHz, where the phase margin is the least (60.5°).
   * - R3
     - A strap across the output-side cascode leaves the amplifier at 105 to 112 dB, so the fault never fails the 90 dB dc_gain row.
     - high
     - Plant the strap on the output-side cascode and judge it by LVS and by a goal on stage1_gain_db, which the openloop bench prints from the labelled first-stage output. The design is not weakened.
     - The cascode_short fault. Part: the first-stage layout, held by ``fault:cascode_short``.
   * - R4
     - Reading v(out)/v(inp) through the LC loop gave 92.0 dB for a true 130 dB on an ideal amplifier.
     - high
     - Take the gain as v(out)/(v(inp) − v(inn)).
     - ``tests/openloop.test`` openloop-two-pole runs ``benches/openloop.sp`` on an ideal 130 dB two-pole amplifier and wants the gain within 0.1 dB, the crossing within 2 % and the phase margin within 1° of the analytic values; openloop-three-crossings wants three crossings and the least margin.
   * - R5
     - Vouch could size any length, while the leaves and the I0 table hold a few, and LVS compares sizes within 1 %.
     - high
     - One list of lengths serves the I0 table and the leaves, and W is rounded to whole fingers before a point is simulated. The first leaf, ``hvn_unit_3u``, is drawn at L = 3 µm, a length of that list.
     - The LVS of ``pair_cascode`` and ``nmos_bank`` in ``make test`` at commit 0cf429d, which matches 44 fingers of w = 5 µm and l = 3 µm and 99 fingers of 0.5/10 and 5/3, and ``tests/groups_extracted.test``, which reads each role's finger count, W and L back from Magic's extraction of both cells. The LVS of the retired ``input_pair`` matched 16 fingers of 5/3 before. ``vouch size`` refuses a length off the list and rounds W to whole fingers of a given width, choosing the count whose IC lies nearer the target (``tests/size.test``). In the sweep engine, ``tests/sweep.test`` checks that the sized netlist of the first ranked point holds whole fingers of one width and one length that add up to the ranked W and L (sweep-short-netlist), and that a role simulated as the kit device's own m gives the same bias, op and gain as the same count of finger instances (sweep-device-form). The cascode sweeps use the thesis's length rule, whose L is off the leaf list on purpose; the amplifier's template keeps to listed lengths, which its sweep file checks.
   * - R6
     - With the bulk at VSS the input device's source sits at 0.91 V (tt) and falls to 0.50 V at the trough of the THD sine, below what a plain cascode sink needs.
     - medium
     - A wide-swing cascode tail of about 0.25 V.
     - For the pair alone, the row pair_tail_headroom in ``make signoff``: the extracted pair's tail node at a 1.15 V common mode stays at 0.49 V or above at the five corners, against 0.30 V needed. For the amplifier, ``benches/headroom.sp`` sweeps the input common mode over the range that the follower benches drive, 1.15 to 2.15 V, and the own row headroom_margin wants every device 50 mV out of triode at every corner; its schematic item passes in ``make signoff`` (least 64 mV, the PMOS load cascodes at ss_hot, at commit a57c537). The group minimum is tested in ``tests/amp.test`` (amp-headroom-least-saturated-first, amp-headroom-least-low-first, amp-headroom-alone).
   * - R7
     - n comes from the same gm/ID curve, so at IC = 0.01 the weak-inversion check passes an I0 off by 2 or 6 times.
     - medium
     - Gate on an IC = 1 device of another geometry (24/3) within ±10 % of 0.618.
     - ``make i0`` runs the check for both types at the five corners and at every listed length. In ``tests/i0.test`` a copy of Vouch with I0 doubled by ``tests/faults/i0_double.patch`` reads 0.50 and fails, and drawn EKV curves place a check device just inside and just past each edge of the window.
   * - R8
     - A whole-check pending row such as ``baseband_amp:spec`` hides a met row that later fails.
     - medium
     - In the commit where a check first runs, its row is replaced by its unmet items. ``signoff/pending`` holds item rows for drc, lvs, pex, lef and spec since the first sign-off run.
     - ``make guard`` (``signoff/pending_guard.tcl``) after every sign-off run, and ``tests/guard.test``.
   * - R9
     - With L ≤ 10 µm and W ≥ 0.3 µm, 17 of the 20 rows of the reference thesis's Table 3.1 cannot be drawn, and an exponential VBDIFF range never reaches 0 V.
     - medium
     - The cascode study says which tables it compares, compares Table 3.1 at ID ≥ 3.16 µA and adds one run at VBDIFF = 0 V.
     - The cascode study report ``doc/cascode_study.md``, written by ``studies/cascode/study.tcl`` as the last step of ``make sweep-full`` from the full grid on hv NMOS and hv PMOS and the two fixed runs at VBDIFF = 0 V (``sweeps/cascode_zero.tcl``, ``sweeps/cascode_zero_p.tcl``). It counts the failures by reason, names each thesis row that has no counterpart with the role the model cannot draw, and takes Table 3.1's verdict from the ranking at ID ≥ 3.16 µA. Its readers and ranking are tested in ``tests/study.test``, and the sweep engine fails a point the model cannot draw with ``out of model range`` (``tests/sweep.test`` sweep-out-of-range).
   * - S1
     - Hot fast silicon is tried only in the crossing study, with the shortest bench. The probe gives a 20/2 hv PMOS at 500 nA a VSG of 0.459 V at ff and 125 °C, against 0.557 V at ss and 125 °C, which leaves about 60 mV for the two devices of the 0.4 V PMOS cascode load, under the 50 mV each that the headroom rule asks.
     - high
     - Every crossing, ff at 125 °C among them, runs openloop, noise and supply on the extracted netlist and the headroom sweep, and is judged by the binding rows.
     - ``./run.sh bias`` in ``studies/review`` for the device figures. Part: the crossing study, held by ``study:crossings:benches``.
   * - S2
     - The I0 table starts at 1 µm, yet the thesis's rule sizes from 0.45 µm (NMOS) and 0.4 µm (PMOS). The probe gives hv NMOS I0 of 410 nA at 0.45 µm, 371 nA at 0.5 µm and 302 nA at 0.7 µm against 280 nA at 1 µm, so a held or extrapolated value is wrong by up to 46 %.
     - high
     - Extract I0 also at each type's minimum L and at 0.5 and 0.7 µm, fail any look-up outside the table, and run the IC = 1 check at minimum L and at an unlisted length.
     - ``make i0`` extracts both types at their minimum L, 0.5 and 0.7 µm as well as 1 to 10 µm at the five corners (``vouch/data/i0.tsv``: hv NMOS at tt gives 410, 371 and 302 nA, as the probe did), and runs the IC = 1 check at every listed length and at 0.6 µm with interpolated I0 and n. In ``tests/i0.test``: i0-table-rows, i0-at-minimum, i0-at-below, i0-at-below-pmos and i0-at-above for the look-ups, i0-check-minimum-length and i0-check-unlisted for the check on drawn curves, i0-planted-double for a doubled I0 at all nine check lengths. In ``tests/size.test``: size-thesis-minimum, size-thesis-settles and size-thesis-out-of-range for the thesis rule from the minimum length.
   * - S3
     - Nothing ranks by noise, and the fixed 30 % margin under the 2 µA supply row keeps a quieter design out. Scaling the 24/3 input device and its 125 nA by 1.4 lowers its white input-referred density from 58.8 to 49.7 nV/√Hz (0.845, which is 1/√1.4).
     - high
     - Input-referred noise becomes a figure and a rank key of Vouch, the current margin covers only corner and mismatch spread below 2 µA, and the quietest sizing that meets every binding row is chosen.
     - ``./run.sh noise`` in ``studies/review`` for the device figures. The amplifier's noise bench (``benches/noise.sp``) gives the input-referred density and its split by device group at every corner. Vouch's amplifier search ranks its kept points by the worst-corner density at 10 kHz and spends the supply margin: a budget of 1.825 µA from VDD, 1.873 µA measured at ff_cold. The chosen design gives 66.2 nV/√Hz at tt and 88.2 nV/√Hz at ss_hot_rcmax, against 68.1 and 90.9 for the first cut, in the run of ``doc/sizing.md``. Ranking and the search are tested in ``tests/sizing.test``.
   * - T1
     - With 2 × 375 nA and 800 nA in M9 the window of R1 that keeps the phase margin was at most 1.5 times wide, and that of C3 2 times, while a grid of two points per decade steps by 3.16 times.
     - high
     - Two phases: the grid sets C3 and R1 from hand rules, then C3 by bisection on the simulated crossing and R1 by a golden-section search on the least phase margin.
     - Vouch's amplifier search (``vouch/search.tcl``). Its C3 bisection and R1 golden-section search stop at their counts and fail on a bracket with no valid point (``tests/sizing.test`` sizing-bisect-*, sizing-golden-*). In the full search of ``doc/sizing.md`` the chosen point kept one R1 alone, 18 segments: 17 give 59.5° at ss_hot_rcmin, and 19 put the crossing at ff_cold_rcmax at 1.58 times gm1/(2π·C3).
   * - T2
     - Where gm1·(R1 − 1/gm9) nears 1, the magnitude flattens near 0 dB and the crossing at ff_cold_rcmax runs to several MHz, where only extraction bounds the phase.
     - high
     - Keep the first crossing within 1.5 times gm1/(2π·C3) at every corner, and move current to M9.
     - The openloop bench prints the first crossing, the number of crossings and gm1, gm9 and C3 from its own op at every corner (``make signoff``). Vouch's amplifier search gates on the ratio at every corner. In the chosen design the crossing at ff_cold_rcmax is 1008 kHz against 704 kHz for gm1/(2π·C3), 1.43 times, with one crossing at every corner (sign-off run at commit a57c537, and the run of ``doc/sizing.md``).
   * - T3
     - The review's model put the crossing at 414 to 427 kHz where the probe gave 592 kHz, and blamed typical passives.
     - medium
     - Compare the bench's crossing with gm1/(2π·C3) from its own op values at tt, tightly enough to catch a factor of 2.
     - ``tests/openloop.test`` openloop-hand-gbw: at tt the crossing is 601 kHz against 610 kHz from gm1 and C3 of the same run (commit a57c537), inside 0.5 to 1.5 times; C3 read twice or half, or gm1 read twice, falls outside. openloop-hand-gbw-bounds tests the window at 0.499, 0.501, 1.499 and 1.501.
   * - T4
     - The ±10 % window of the IC = 1 check accepts I0 from 0.69 to 1.44 times the true value, so it cannot see a wrong interpolation between two rows.
     - medium
     - Test the interpolation on I0 itself at 0.6 µm against a direct extraction, within 5 %, where both neighbouring rows are 7 to 14 % off.
     - ``tests/i0.test`` i0-interpolation-direct: the direct extraction of hv NMOS at tt gives 325.1 nA, the table 333.9 nA (2.7 % off), and the 0.5 and 0.7 µm rows are 14.2 % and 7.0 % off. i0-planted-nearer-row applies ``tests/faults/i0_nearer_row.patch`` and fails the 5 % window. A copy that interpolates linearly in L (``tests/faults/i0_linear_length.patch``) is 3.6 % off and passes the window; that case, i0-planted-linear-direct, is a listed miss in ``tests/known_misses``, and i0-planted-linear-formula catches the same copy by the log-L arithmetic.
   * - T5
     - A role rounded only to whole fingers can need a count that the pair's common-centroid pattern cannot hold.
     - medium
     - Round each role to the finger multiple of its layout pattern before it is simulated.
     - The generator refuses a pair whose fingers do not fill whole patterns (``tests/amp.test`` amp-generator-refuses-pattern-count), and the design source holds two whole patterns a side. Vouch's template rounds the pair to whole patterns of six fingers a side and builds every mirror role from whole unit fingers before a point is simulated; ``tests/sizing.test`` sizing-template-grid checks every point of both sweep files, and sizing-multiple the rounding.
   * - U1
     - On a kit-device follower a 10 ns input edge lifted the output by 7.9 mV within 12 ns, so the greatest slope read 1.60 and 1.69 V/µs against a slew near 0.29 V/µs. The greatest slope between 10 % and 90 % still read 0.52 to 0.80 V/µs, because just past the 10 % point the tail node charges through the input device and adds its current to the tail's.
     - high
     - Take the mean slope between the 20 % and 80 % points of each step, and test the bench on a case with input feedthrough and on one whose slope changes partway.
     - ``benches/slew.sp`` prints slew_rise_vus and slew_fall_vus as 0.6 V over the time between the 20 % and 80 % points. ``tests/transient.test`` slew-clipped reads 0.3 and 0.5 V/µs within 3 % with 10 fF from the input to the output, and slew-planted-greatest-slope runs a copy of the bench that reads the greatest slope (``tests/faults/slew_greatest_slope.patch``), which reads 0.80 and 1.00 V/µs there and fails; slew-two-rates reads the 20 % to 80 % mean (0.267 V/µs) and not the 10 % to 90 % mean (0.234 V/µs) or the greatest slope (0.6 V/µs); slew-hand holds the amplifier's slews at tt within 0.5 to 1.5 times the pair's current over C3 from the same run's op. In the sign-off run at commit d2c885d the rising slew lies within 3 % of that hand figure at every corner.
   * - U2
     - A rule that counted no shapes of a layer it needs failed correct layouts: cmim_unit and rhigh_segment hold no active area, and the pair holds no TopMetal2.
     - medium
     - Print such a rule as not applicable with its reason, never as a pass, and require the built input pair, which holds N+ outside an NWell, ties, Metal1 and Metal2, to count each of them non-zero, so a wrong layer number still fails.
     - ``rules/layout_rules.py`` prints "not applicable" with the missing layer or group. ``tests/rules.test`` rules-latchup-not-applicable, rules-wide-not-applicable and rules-ring-not-applicable read those lines. rules-pair-counts requires non-zero counts of the four layers on the built pair, and rules-pair-moved-Activ, -pSD, -Cont, -Metal1 and -Metal2 run the pair with a copy of the kit's layer table in which that layer is moved to 99/0, and each finds a count of zero. In the ``make rules`` run at commit e300763 the latch-up and guard-ring rules were not applicable on the two tie pieces, and Metal4, Metal5 and TopMetal2 on every built layout.
   * - U3
     - KLayout's default grow of a tie by 20 µm is a square, which covers N+ 28.3 µm away on the diagonal, and a test of whether an N+ area touches the grown tie passes a 40 µm strip that starts 5 µm from the tie. A gap of 19.9 against 20.1 µm along an axis passes both wrong scripts.
     - high
     - Measure LU.b as the N+ left uncovered by the ties grown with round corners, and draw cases measured to the farthest point of the N+: a strip that straddles 20 µm and diagonal squares at 19.8 and 20.1 µm.
     - ``rules/layout_rules.py`` grows the ties by a Minkowski sum with a 256-sided polygon of 20 µm radius. ``tests/rules.test`` holds the axis cases at 19.9 and 20.1 µm, the diagonal squares at 14.0 and 14.2 µm in x and y, the strip, N+ between two ties whose middle is 20.1 µm from both (with either tie the farther), N+ in the middle of a 60 µm ring of ties, N+ inside an NWell and an uncontacted tie. rules-planted-square-grow and rules-planted-touching run copies of the rule with each wrong grow (``tests/faults/latchup_square_grow.patch``, ``tests/faults/latchup_touching.patch``), and the diagonal and strip cases fail them.
   * - U4
     - A tie row between the pair's two rows, joined to the ring at both ends, is a correct guard but splits the ring's hole in two, so a rule that asks one hole to hold every gate fails it.
     - medium
     - Merge the ring's diffusion, fill its holes, and require one filled shape to cover every gate of the group. A ring with a piece missing has no hole, so the gap is still caught.
     - ``tests/rules.test`` rules-ring-split passes a ring split by a tie row, and rules-planted-one-hole runs a copy that asks one hole for every gate (``tests/faults/guard_ring_one_hole.patch``), which fails the split ring. rules-ring-gap, rules-ring-part, rules-ring-two and rules-ring-none fail a ring with a piece out, a ring around part of the group, two rings each around part of it and no ring. The guard_ring_gap fault leaves one piece out of the input pair's ring, and in ``make signoff`` at commit e300763 the guard-ring rule caught it on all 16 gates. The kit's DRC deck reported no violation on that faulted pair.
   * - U5
     - In the common-mode run the L and C loop leaves a residue across the pins, and the differential gain times that residue adds to a true common-mode gain near 1e-3, which read about 112 dB where the truth was 134 dB.
     - high
     - Solve both AC runs together for Ad and Acm from v(out) = Ad·vd + Acm·vcm with each run's pin voltages, and test on a common-mode gain of 1e-3 against 130 dB.
     - ``benches/cmrr.sp`` solves the two runs at every frequency and puts the common-mode source under the loop's capacitor, so the same DC point serves both runs. ``tests/rejection.test`` cmrr-small reads 150.0 dB at 100 Hz for 130 dB with a pole at 1 Hz against a flat 1e-3, and cmrr-40db reads 40.0 dB, each within 0.2 dB of the hand value; cmrr-no-point fails a grid with no point at 100 Hz. With the common-mode source under the loop's capacitor the residue is about 2.5e-15 of the output at 100 Hz, so a copy that takes the plain ratio of the two outputs (``tests/faults/cmrr_output_ratio.patch``) still reads within 0.2 dB; that case, cmrr-planted-output-ratio, is a listed miss in ``tests/known_misses``. The amplifier reads 130.0 to 134.5 dB at 100 Hz over the five corners in the sign-off run at commit d2c885d.
   * - V1
     - The locked corners never put a fast device at 125 °C. At the crossings the design of the first search put the load cascode M7 into triode (−44.5 mV of VDS − VDSAT at ff, 125 °C and 3.0 V, −18.3 mV at sf and 125 °C), and the reference cascode M14 (33.5 mV at fs and 125 °C) and the input pair (48.3 mV at ss, 125 °C and 3.0 V) under 50 mV, while every specification row still held.
     - high
     - Hold the search's headroom condition at the crossings too, move M9 toward moderate inversion so that VSG9 rises hot, and keep the cases as rows of their own at 125 °C and −40 °C with VDD at 3.0 and 3.6 V.
     - The search runs the headroom bench at 20 crossing corners (every process at −40 and 125 °C, 3.0 and 3.6 V). ``tests/sizing.test`` sizing-crossing-margin (49.9 against 50.1 mV), sizing-crossing-limiting in both orders, sizing-crossing-names and the refusals, and sizing-search-crossing-miss, which drops a point for one crossing corner on the stand-in. The full search at commit d6ff9f6 (``doc/sizing.md``) kept point 9, whose least crossing margin is 55 mV (sf, 125 °C, 3.0 V), with M9 at IC 0.64, the load cascodes at IC 0.11, the NMOS mirror unit at 0.5/10 and the NMOS cascodes near IC 0.12. ``doc/crossings.md`` holds the 18 crossings before and after the mend, and after it every crossing meets every row it is judged on. ``tests/crossings.test`` tests the report's reader at 49.9 and 50.1 mV, the gain and phase margin just past their limits, the least device in both orders and failed, missing and garbled runs, and checks M7's VDS against VSG9 + VSG7 − VSG17 at ff and 125 °C. The rows headroom_hot and headroom_cold of ``signoff/baseband_amp.toml`` hold the schematic. The mend cost noise: 98.4 nV/√Hz worst and 73.6 at tt at 10 kHz, against 88.2 and 66.2 before, because the pair now runs at 250 nA a side to give M9 the current that its phase margin needs.
   * - W1
     - The kit's rhigh is an OSDI device (r3_cmc), so ``show n`` lists R1's segments beside the MOS devices with ``?????????`` for their VDS, VDSAT and current. Read literally, a healthy design has unreadable values or an off count far above its dummies at every corner.
     - high
     - The headroom post script judges only the blocks of the MOS model PSP103VA, fails on any other unreadable value and checks that judged plus off equals the MOS devices of the simulated netlist.
     - ``benches/headroom_margin.tcl``. ``tests/headroom.test`` headroom-rhigh-skipped passes over a block of rhigh segments and gives the same figure without it, headroom-unreadable-in-mos-block fails ``?????????`` in a PSP103VA block, and headroom-mos-count fails a netlist with one MOS device more or less than the log. On the schematic ``signoff sim ... headroom --corner tt --schematic`` judged 137 devices and passed over the 8 dummies at every condition, with margin_mv 80.441 at tt (README, Benches on the extracted netlist).
   * - W2
     - The first search's point held its 60° keep limit by 0.47°, and 15 fF on each of ``o1`` and ``x`` already took it under, while one R1 segment of 2.5 µm was 5.6 % of R1, coarser than the phase-margin window.
     - high
     - Carry a wiring allowance in the design source and in Vouch's decks only (50 fF on ``o1`` and ``x``, 100 fF on ``nz`` and OUT), and make R1's step 3 % or finer.
     - ``tests/sizing.test`` sizing-wiring-decks finds the four capacitors with the design source's values in every deck of a point and none in the schematic, sizing-wiring-ci finds those on ``o1`` and ``x`` in CI and CX, sizing-wiring-missing and sizing-wiring-negative refuse a sweep without one or with a negative one, and ``tests/amp.test`` amp-generator-refuses-wiring-* refuse a design source whose allowance names VSS, an unknown net, a negative value or is garbled. sizing-second-simulation requires the search's phase margin with the allowance to lie under the same deck's figure without it. The rhigh segment is now 1 µm long, 1638 Ω at tt, so R1's 54 segments step by 1.9 %. With the allowance no point kept 60° at a 400 kHz crossing at ss_hot_rcmax (best 59.6°, in a full search at commit 9b30335), so the crossing target is 390 kHz. Inside the group cells ``make wiring`` read 21.0 fF on o1 (``pair_cascode``, ``pmos_load`` and M9's gate in ``second_stage``) and 34.0 fF on x in the ``make test`` run of ``.ci/run`` at commit 8a60279, which leaves 29 fF and 16 fF of the allowances for the top cell's routes. The check of the extracted wiring against the allowance waits for the amplifier's layout.
   * - W3
     - The schematic holds 8 dummies, all from the pair, and the layout adds end dummies to other rows, so an off count taken from the design fails one of the two netlists.
     - medium
     - The expected off count is the simulated netlist's dummies, its MOS devices whose four terminals lie on one net once the RC-piece suffix ``__…`` is stripped.
     - ``tests/headroom.test`` headroom-dummy-count fails an off count other than the netlist's dummies, headroom-dummy-pieces counts a dummy on ``VSS__a``, ``VSS__b`` and ``VSS__c``, headroom-off-current-counted fails a dummy that carries 1.1 nA, and headroom-netlist-hierarchy counts devices inside subcircuits with their ports mapped. ``tests/renamed.test`` runs the headroom deck and its post script on a renamed netlist whose dummy sits on ``VSS__1`` to ``VSS__4``, with the same 137 judged and 8 off. The extracted netlist itself waits for the amplifier's layout (``layout:baseband_amp``).
   * - W4
     - Renaming every instance to X0, X1 and so on in a shuffled order moved stage1_gain_db from 104.283 to 104.282 at tt, so the same figures to the printed digit fail a correct netlist.
     - low
     - Compare the renamed netlist's figures within 1e-5 relative, and rename the unlabelled nets too.
     - ``tests/renamed.test`` runs every signed-off deck of the amplifier at tt on the schematic and on ``tests/rename_netlist.tcl``'s copy (instances shuffled with seed 24, nets other than the pins, ``o1`` and ``x`` renamed, one dummy on RC pieces) and wants every figure within 1e-5. All agree except the nominal offset, 0.000419 against 0.000405 mV, the op solve's residue under ngspice's vntol of 1 µV, so renamed-bench-offset is a listed miss and renamed-offset-vntol holds it to 1 µV. renamed-bench-planted moves one pair finger's gate to INN and finds psrr_100_db 8.5e-3 relative off. ``tests/decks.test`` fails a signed-off deck that names a device or an inner net other than ``o1`` and ``x``.
   * - W5
     - One row of the mirror bank's fingers of 1/10 (74 in the design that the review read, 72 today) would be about 870 µm long, leave 46 µm of height inside the 0.04 mm² stretch row, and spread M10's drains over about 80 fF on OUT, which cost 0.75° at ss_hot_rcmin.
     - medium
     - The bank is folded into six interdigitated rows in facing pairs (``nmos_bank``), with OUT's bus in each channel 1.2 µm from its neighbours, and OUT is a net of the wiring allowance.
     - ``nmos_bank`` is 170.1 × 37.7 µm (6,420 µm²) and passes drc, lvs and pex in ``make test`` at commit 0cf429d. ``tests/nmos_bank.test`` (nmos_bank-out-wiring) reads 62.02 fF of wiring on OUT inside the bank from Magic's extraction, 27.63 fF of it to the substrate and 19.66 fF to t1, and holds it under the design source's 100 fF allowance. At tt the extracted bank's ratios read 1.0431 on OUT, 1.0001 on TAIL and 1.0555 on VBPC, the same as the schematic's. M10 and M18 have no cascode, so the OUT and VBPC ratios miss 2 % and stay as listed misses. The wiring check of the whole top cell waits for that cell (``layout:baseband_amp``).
   * - X1
     - At 1 mHz LLOOP's 6.3 MΩ loads OUT: gain_db reads 147.5 dB at tt, 160.1 unloaded (LLOOP 1e15 H, commit 35587b4), and gain × f3 1.41 times too high.
     - low
     - The README names that load.
     - Documents only.
