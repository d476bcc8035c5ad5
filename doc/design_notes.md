# Design notes

Each design failure met while building Maulden: what failed, its cause, its fix. Figures name the run
that made them (scratch runs are hand-run ngspice decks outside the repository; `signoff sim` runs
are the project's benches).

## opamp: follower with the inputs swapped
- Failed: the first op-amp netlist, as a follower, sat with its output at VDD and the first stage
  off (scratch open-loop run, tt).
- Cause: the PMOS pair was wired with inp on the mirror's diode side; with a PMOS pair, the gate on
  the output side (x) is the non-inverting one (its rise takes current from x, x falls, out rises).
- Fix: inn on the diode side, inp on x (cells/opamp.spice header says why).

## opamp: phase margin at the fast, hot corner
- Failed: with a 12-square rppd nulling resistor (3.1 kohm) the open-loop follower had 54 deg of
  phase margin at ff, 125 C, 3.6 V with 4 pF of load (scratch open-loop runs).
- Cause: Rz near 1/gm6 only removes the right-half-plane zero; the output pole stays close to the
  unity-gain frequency when gm6 drops hot.
- Fix: Rz = 20 squares (5.2 kohm, about (1 + CL/Cc)/gm6): the zero moves into the left half plane
  near the output pole: 65 deg at ff, 125 C, 3.6 V; 74 deg at tt; 83 deg at ss, -40 C.

## biquads: every stage's Q low, most of all the Q = 1.932 stage
- Failed: in the filter core at N = 128 the stages' Q came out at 0.5136, 0.6905 and 1.8183 against
  0.5176, 0.7071 and 1.9319 (stageq bench, tt); the whole IP's -3 dB frequency sat 7.5% low at N = 128
  and fc * N moved by 4.8% from N = 99 to N = 392 (scratch runs of the filter core).
- Cause: capacitance from a to ground (the selected units' top-plate leads and the switches'
  junctions), which adds to the damping term C2 (R1 + R2) + R1 Ca and not to C1; it weighs most where
  C2 is small against C1 (the Q = 1.932 stage, C1/C2 = 16.8).  The rppd bodies and the op-amp's finite
  bandwidth add to it (scratch runs with an ideal op-amp and ideal resistors each took away about a
  third of the spread).
- Fix: each stage's capacitor ratio is raised by QFIX^2 (cells/gen_biquads.py), found from two runs of
  the stageq bench; after it the stages' Q at N = 128 are 0.5185, 0.7081, 1.9268 and the Q = 1.932
  stage moves from 1.908 (N = 99) to 1.966 (N = 392).  What is left moves with the code (the fixed
  parasitic part); the shape_dev row measures it.

## capbank: the worst corner of the switches is hot
- Failed: R*C of the groups sized at ss, -40 C understated the worst case by about 2x.
- Cause: at 125 C the channel mobility falls faster than the threshold.
- Fix: switch widths sized at ss, 125 C, 3.0 V and a 1.55 V signal: every group at most 8.2 ns
  (scratch per-group runs).

## capbank: fixed parasitic on hot from wide switches
- Failed: the 384 fF-unit bank showed 90.3 fF on hot at N = 0.
- Cause: with an even number of fingers the kit's MOS wrapper gives the larger outer diffusion to the
  source, which was on hot.
- Fix: drains on hot: 86.4 fF.

## levelup: power-up state without VDDD
- Failed: a plain cross-coupled level shifter powered up with o = 3.37 V at ff, 125 C, 3.6 V (2.36 V
  at fs, 125 C) with VDDD absent (scratch levelup runs).
- Cause: with both input NMOS off, the symmetric latch settles on whichever side the PMOS drain
  junctions couple up first as VDD ramps.
- Fix: a MOS capacitor couples xb to VDD and a weak keeper holds x at 0, so o = 0 is held by
  conducting devices without VDDD: at most 9 mV at every corner run, 20.5 mV for ramps of 0.5 to 90 us.

## capcode: undriven outputs after mapping
- Failed: yosys `check -assert` reported n[k] used but not driven after `abc -liberty`.
- Cause: yosys did not know the kit cells' pin directions.
- Fix: `read_liberty -lib` of the typical Liberty before synthesis (synth/capcode.tcl).

## capcode: netlist2spice refused every plain assign
- Failed: a test netlist for the mode pins' port order, with `assign d[3] = _07_;` (an internal net to an
  output bit), stopped synth/netlist2spice.py with "assign not understood (constant or concatenation?)"
  (tests/test_netlist2spice.py, first run).
- Cause: the assign pattern was matched against the statement with a trailing space added, and only an
  escaped name took that space; a plain name on the right never matched.  The netlist that `make
  capcode` writes holds no assign (build/capcode/capcode_syn.v with the mode pins), so it had not shown.
- Fix: the pattern ends in optional white space; the test keeps a known answer for an internal-net
  assign and the refusal of a port-to-port one ("joined by an assign").

## trim procedure: rounding
- Failed: the first test set did not notice round-half-to-even in place of half away from zero.
- Cause: synthetic gains never gave an exact .5.
- Fix: a test that fixes t_exact at exact halves.

## Whole IP: operating point lost at -40 C
- Failed: the fc bench at tt, -40 C ran for over 14 minutes on one band sweep; the filter core alone
  at -40 C with N = 197 (c7, c6, c2, c0) ended its operating point at v(out) = 0.109 V after dynamic
  and true gmin stepping both failed (scratch runs of the bench's own decks).
- Cause: every one of the banks' 2,352 cap_cmim units carries the kit's 55 mohm series resistor, so
  the matrix holds conductances from about 18 S down to the femtosiemens of off switches; with the
  default pivot thresholds the factorisation lost the solution.
- Fix: pivrel = 1e-5 and pivtol = 1e-18 in the sign-off configuration's spice options: the same core
  converged in 6.6 s to v(out) = 1.00001 V, and the whole IP at band 32 kHz, -40 C in 21 s.

## Code table: the 22 kHz band ran out of units
- Failed: with the plan's Nb = 128 * 52 / fband, the fc bench at tt, 27 C trimmed to t = -4 and left
  the bands at +2.31% (22 kHz), +1.46%, +0.31%, -0.96% (52 kHz); correcting 22 kHz by +7 units would
  have asked for 399 units at t = +24, beyond the bank's 392.
- Cause: the fixed parasitics (switch junctions, rppd bodies, wire estimates) and the op-amps' shift
  weigh more at small counts, so the high bands come out low against the low bands.
- Fix: the stages are designed for 52 kHz at 125 units (R up by 128/125) and the table adds
  +7 (22 kHz) and +3 (32 kHz) units; the 22 kHz band needs 390 at t = +24.

## Phase-margin probe at the op-amp's inverting input read the wrong loop
- Failed: with the probe between the stage output and the op-amp's inverting input, the pm bench
  printed phase margins of 336..364 deg at tt; the loop gain at 100 Hz was 46.5 dB with +90 deg of
  phase, falling 20 dB a decade (scratch debug run of the bench's own deck).
- Cause: a Sallen-Key stage has a second, positive feedback path from the output through C1 to a and
  b, the op-amp's non-inverting input; broken at the inverting input, the measured gain is about
  -1/beta of that path (1/(w R1 C1)), not the stage's loop gain.
- Fix: the biquads bring the op-amp's output pin out as port oa (tied to out by the parent) and the
  bench breaks the loop there, where both paths start, with Middlebrook's double injection; phase
  counted from its value at 1 Hz.  Now 78.8 deg at tt, 85.7 at ss_cold, 70.3 at ff_hot (least of the
  six loops each, at N = 96 and 390, pm bench, signoff sim).

## Whole-IP THD transient too long for CI
- Failed: the thd bench with 4 periods on a 0.5 us grid after 1 ms took about 7 minutes a band at tt
  (signoff sim thd --corner tt; -68.6 dBc at 22 kHz, -71.3 dBc at 32 kHz before it was stopped).
- Cause: the whole IP (logic included) integrated over 3 ms at 0.5 us steps.
- Fix: 2 periods from 0.5 ms on a 1 us grid (the slowest pole's time constant is 28 us, so the start
  has decayed by e^-18 at 0.5 ms).

## shape_dev: the response's shape moves with the code (three attempts)
- Failed: the deviation from the ideal Butterworth up to fc reads 0.194 dB at 22 kHz, t = +24
  (N = 390) against the row's 0.1 dB, and 0.011 dB at 52 kHz, t = -24 (N = 96) (shape bench, tt,
  whole sign-off run).
- Cause: capacitance on a and b that does not scale with N (switch junctions, rppd bodies, wire
  estimates, the op-amp's input) weighs most against C2 of the Q = 1.932 stage; its share falls as N
  grows, so each Q rises with N (Q = 1.932 stage: 1.908 at N = 99, 1.927 at 128, 1.966 at 392,
  stageq bench).
- Attempts: 1. switches at R*C <= 10 ns with minimum switches in the small groups, which keeps the
  fixed part at 0.39% of N*Cu at N = 99 for the smallest unit (capbank bench); 2. capacitor ratios
  centred at N = 128 (QFIX); 3. every Q lowered a little (0.3%, 0.6%, 0.9%) to balance the deviation
  over the codes: 0.101 dB at N = 96 and 0.090 dB at N = 390 (0.102 dB with 0.95 of that step),
  shape bench at tt on a scratch copy.
- Not adopted: attempt 3 is at the limit at best, and lowering every Q grew the two-tone trim's error
  at ss_cold, 27 C from 2.02% to 2.51% against fc_27c's 3% (fc bench, signoff sim).  The row stays
  pending; the next step is at the cause: less fixed capacitance on a and b (smaller selecting
  switches on the C1 bank, shorter rppd), or a Q = 1.932 stage with a larger C2.
- Fourth attempt, at the cause (design review C4, F2; Maulden architecture, "Fixed units"): always-
  selected units in C1 and C2 of every stage, sized by a solve of each stage's offsets in C1 and C2
  from its f0 and Q at N = 96 and 392 (stageq bench), and the code table with one common offset,
  N + N_OFF (rtl/gen_capcode_table.py).  The drawn stage's Q now reads 1.931, 1.927 and 1.924 at
  N = 96, 128 and 392 (stageq, tt), and the row is met: 0.059 dB at tt (shape bench, make signoff on
  the tree of commit c8dfa77), out of signoff/pending.

## psrr: where VDD reached the output (design review C3)
- Failed: supply rejection 35.6 dB at 10 kHz at tt against the stretch row's 50 (psrr bench, whole
  sign-off run of 2026-12-24).
- Split, one run each (scratch copies of the psrr bench's deck at tt, band 52 kHz, t = 0, each VDD
  path given its own supply node and the AC on that one alone): op-amps and bias 39.4 dB; level
  shifters (the selecting gates' drive) 46.8 dB; the switches' PMOS wells on a and b 60.4 dB; the banks'
  cb inverters 69.5 dB.  All four in phase (within 5 degrees), so they add.  Inside the op-amps the
  tails, the bias diode and the second stage's sources cancel each other (vbp follows VDD); what is
  left is the input pair's body: with its well on VDD, its gate-to-body capacitance (large near weak
  inversion) couples VDD onto inp, which is node b of each stage, and R1 + R2 of hundreds of kohm turn
  that current into output (48.2 dB at stage 1's output, 39.4 dB after stage 3).
- Cause 1: the input pair's well on VDD.  Fix: the pair in its own NWell tied to tail (cells/opamp.spice;
  drawn so in the Q = 1.932 stage): that path fell to 81 dB.
- Cause 2: the selected NMOS gates sit at VDD (the level shifters' output), and their gate-to-channel
  capacitance lies on a and b.  Fix at the cause: a third of the switch width (kw = 0.33 um per pF, R*C
  at most about 25 ns against the plan's 10 ns), which is a third of that capacitance and of the fixed
  junction on a and b: 54.5 dB.  A filtered switch drive was not used (design review D5).
- After both: 51.6 dB at tt on the schematic (signoff sim psrr --corner tt, scratch copy of the tree
  with both fixes).  Phase margin at ff_hot rose from 70.3 to 73.0 deg (body effect gone); the stages'
  Q rose by about 1.5% (less fixed capacitance, more series R), re-centred through QFIX.

## Noise shares (design review C2)
- The noise bench now prints each block's share.  ngspice's integrated per-device figures (noise2
  plot) came out wrong for the kit's OSDI devices (a 393 kohm rppd at 125 C read 25.9 "V"), while its
  per-device densities (noise1 plot) add up in squares to the total density within 0.01% (scratch run
  at 40 kHz, tt, 125 C); so the bench integrates the densities itself (10 points a decade: their root
  sum of squares reads 151.4 against 153.7 uV from the row's 50 points a decade, tt, 125 C).
- First run on the extracted stage failed: the extraction's floating-net resistors (Rfloat1, Rfloat10,
  ...) sort so that a device's parts do not follow it (Rfloat1_1overf after Rfloat10).  Fix: a part is
  told from its device by the whole name set, not by order (a test holds both orders).
- Shares at ss_cold, 125 C with the drawn stage extracted (signoff sim noise --corner ss_cold, 153.7 uV
  in all): stage 3 R2 113.4, stage 3 op-amp 54.3, stage 2 R2 48.1, stage 2 R1 33.4, stage 2 op-amp
  30.6, stage 1 R2 27.9, stage 3 R1 26.3, stage 1 op-amp 24.3, stage 1 R1 23.9, stage 3 banks 11.3 uV.

## Drawn Q = 1.932 stage: layout failures met while drawing
- The kit's 1 x 1 via stack leaves its Metal2, 3 and 4 islands below the least area (253 errors of
  M2.d): pads of 0.52 x 0.29 um on each thin metal a stack passes.
- A Via1 landing on a drain strip was 0.087 um2 (M1.d): 0.32 x 0.32 um pads.
- The thick-gate oxide came within 0.05 um of a guard ring's active (TGO.b): the oxide stops 0.35 um
  away.
- The resistor ring was off the 5 nm grid, sized from the unrounded segment length (96.5296 um): the
  length as the schematic types it (96.53 um).
- LVS: 27 PMOS bodies on a floating well (the NWell tie's Metal1 did not reach the tie's lane): the tie
  bar extended.  The Miller capacitor and the C2 bottom plane were not reached by their vias: Metal5
  tabs to the lanes.
- NBL.c: the kit's ntap1 draws buried N layer, so the pair's own well tie (tail) and the vdd tie need
  3.2 um between them: a 4.8 um spacer.
- Metal4 runs crossed in the bus channel (found by the script's own clash check): the 137 group's bus
  farthest from the strip, each array placed clear of the switch lines.

## Drawn Q = 1.932 stage: its Q moves more with the code than the schematic's estimate (D7)
- Failed: extracted, the stage's Q ran from 1.905 (N = 99) to 1.987 (N = 392) and f0 at N = 128 fell
  3.8% against the schematic stage with estimates (stageq bench at tt, extracted block); the drawn
  schematic without estimates gives 2.020 to 2.043.
- Cause: the extracted wiring: about 20 fF from a and 25 fF from b to ground and static nets, and the
  group nets' coupling to a and b, against C2 of 2 pF at N = 99.
- Fix (D7): QFIX of the drawn stage and the table's residues re-fitted on the extracted block through
  their generators: Q = 1.897 / 1.934 / 1.977 at N = 99 / 128 / 392; after the trim at tt, 27 C the four
  bands read -0.03%, +0.23%, -0.16%, -0.11% (fc bench, signoff sim at tt, 27 C) against +0.58%, +0.61%,
  +0.37%, -0.11% before the residues (+9, +4, +1, 0 units now).  The spread of Q with the code is what
  row shape_dev measures; it stays pending.

## thd: the figure is the circuit's, not the integrator's (design review C1)
- Question: the thd bench read -68.1 dBc at ff_hot, 3.0 V from a 1 us-step transient of two periods;
  nothing showed that the figure was the circuit's and not the integrator's.
- Run: band 0 (22 kHz) at 3.0 V on two scratch copies of benches/thd.sp cut to that band (same source,
  fixture and record from 0.5 to 1.5 ms, benches/thd_post.py's functions), through a scratch
  configuration including signoff/maulden.toml (signoff sim, --corner tt --at vdd=3.0, and --corner
  ff_hot), one core each.  The fine copy steps at 0.25 us (tran 0.25u 1.5m 0.5m 0.25u) with reltol 1e-5;
  the other keeps the bench's 1 us step and reltol 1e-4.

  | Tree | Corner | 1 us, reltol 1e-4 | 0.25 us, reltol 1e-5 | Run times |
  |---|---|---|---|---|
  | drawn stage extracted, input pair on its own well | tt | -78.397 dBc | -78.397 dBc | 77 s / 246 s |
  | the same | ff_hot | -77.967 dBc | -77.975 dBc | 81 s / 254 s |
  | all schematic, before the psrr repairs | tt | -68.630 dBc | -68.630 dBc | 100 s / 338 s |
  | the same | ff_hot | -68.134 dBc | -68.134 dBc | 91 s / 262 s |

- Result: the finer step and tolerance move the figure by at most 0.01 dB (each harmonic above
  -100 dBc by at most 0.1 dB), far inside the review's 2 dB: the CI bench stays as it is.  Which change
  moved THD from -68 to -78 dBc (the input pair's body on tail removes its body effect; the smaller
  switches) was not run apart.  Not run: the finer step at bands 1 to 3, and at ss_cold.

## Crossings: the switches' R*C over the plan's 10 ns
- Found: at the crossings (doc/crossings.md, make crossings) every row held is met, but the capacitor
  switches' R*C (capbank bench, N = 392, a 1.55 V signal) reads up to 21.5 ns at ss, 125 C, 3.0 V
  against the plan's 10 ns budget (Maulden architecture, capbank), at 7 of 13 crossings.
- Cause: the switches were made three times narrower for supply rejection (section "psrr"); before,
  the same crossings gave at most 7.2 ns.
- Not mended: the budget served Q's steadiness and the op-amps' load (design review R4), and what it
  protects holds at the crossings: fc after the trim (at most 2.21% at 27 C, 3.38% hot), phase
  margin (at least 80.0 deg), THD (-76.9 dBc at worst).  The cell states its own bound, about 25 ns; the
  plan's figure stays listed in signoff/pending until the plan is revised.

## Drawn Q = 1.932 stage: code lines coupled VDD onto a and b
- Failed: supply rejection read 48.3 dB at tt with the stage extracted against 51.6 dB with it as a
  schematic (psrr bench, signoff sim at tt).  A split of the VDD paths on the extracted netlist
  (scratch copy of the bench's deck, each path on its own supply node) put the level shifters' path at
  51.0 dB against 54.5 on the schematic: in the extraction, b coupled to the code lines by about 6.5 fF
  (c0 2.09 fF) and to vdd by 1.45 fF, a by 9.1 fF to codes, cb and vdd together.
- Cause: the a and b drops crossed and ran beside the code tracks and the switches' gate drops.
- Fix: out (which b follows) as a shield plane and tracks under and beside the a and b lanes; the code,
  vbp and vdd tracks on Metal5 above the shield; a and b bridge over the few code drops that still
  cross; the selecting gates placed so that the hot drop does not cross its own gate.  a: 9.06 -> 3.19 fF,
  b: 9.31 -> 1.39 fF to codes, cb and vdd (what is left on a is inside the kit's multi-finger switches
  and the PMOS drains in their well); supply rejection 51.1 dB at tt (psrr bench, signoff sim), phase
  margin of the stage alone 73.2 deg at ff_hot (was 75.1).
- Failures met on the way: a Metal2 strip under a PMOS plate drop ran into a 3-finger switch's drain bar
  (LVS: a shorted to out), fixed by stopping the strips 0.3 um short; two via pads of one net 0.6 um
  apart on one track (M4.b), joined; a wide Metal2 strip 0.05-0.19 um from a neighbour (M2.b, and the
  project's rule script's wide-line Metal2 rule), started 0.3 um further left; a shield's pad past the
  end of its out track (M4.d), the track extended; floating shield islands past b's end (seen in the
  extraction), the shields cover every drop.

## Drawn Q = 1.932 stage: its f0 below the other two stages' (D7, second part)
- Failed: row shape_dev read 0.25 to 0.37 dB at tt (shape bench, signoff sim) after the first re-fit,
  worse than on schematics (0.194).
- Cause: the re-fit centred the drawn stage's Q but not its f0: extracted, it sat 4% below the two
  schematic stages at N = 128 (47.3 against 49.2 kHz), and a Butterworth response needs its stages at one
  f0 (the trim moves all three together).
- Fix: F0FIX in cells/gen_biquads.py scales the drawn stage's R1 and R2 by its f0 over the others'
  mean at N = 128: then 49.30 kHz against 49.26 and 49.17 kHz, Q = 1.910 / 1.936 / 1.976 at N = 99 / 128 /
  392 (stageq bench at tt); the fc bench at tt, 27 C then reads -0.70%, -0.79%, -0.59%, -0.62% at 22, 32,
  42, 52 kHz, so the table's residues stay.

## Drawn Q = 1.932 stage: a Via1 off the grid after the re-fit
- Failed: KLayout DRC found three Via1 of 0.19 x 0.195 um (V1.a) in the whole CI run after the
  re-fit of QFIX and F0FIX (signoff run signoff/biquad_q193.toml in .ci/run, fresh clone).
- Cause: the re-fit changed the unit capacitance and so the switch widths; a switch whose Activ has
  an odd number of 5 nm steps has its middle between grid points, and the drain pads were drawn about
  that middle, each edge rounded to the grid on its own.
- Fix: the drain strips' middles are put on the 5 nm grid before the pads are drawn about them:
  DRC clean again (signoff run signoff/biquad_q193.toml: SIGNOFF PASS).  Any re-fit of the generator
  is followed by the drawn block's sign-off run, not only by the benches.

## startup bench: the integrator stopped during the late VDDD ramp
- Failed: in the whole CI run after the drain pads were put on the grid, the startup bench's third
  case (VDD first, VDDD from 150 us) at ss_cold stopped with "Timestep too small; time = 153.9 us ...
  trouble with node ibias" and gave no value (signoff run in .ci/run, fresh clone); the run before, on a
  layout that differed by at most 2.5 nm, had passed (163.2 us).
- Cause: the integrator, free to grow its step on the flat stretch before the ramp, met the level
  shifters' switching as VDDD passes about 0.4 V with too long a step and could not recover (the same
  deck with rshunt = 1e12, trtol = 1, gmin = 1e-11 or maxord = 2 stopped at the same point; scratch runs
  of the CI run's own deck).
- Fix: the bench holds each transient's step at or below 0.1 us (tran 0.2u 400u 0 0.1u): the same case
  then settles in 163.2 us (scratch run of the CI run's deck with that step).

## Model: a fit of each stage's capacitances to its f0 and Q would not hold
- Failed: a first model bench fitted four capacitances a stage (cu1, cu2, cb, ca0; ka from the bank)
  so that the model stage gave the transistors' f0 and Q at N = 96 and 392.  At tt it came out with
  unphysical fixed parts (stage 2: cb = -188 fF, ca0 = +481 fF) and at ff_hot Newton's method left the
  region where the stage's phase crosses -90 degrees and stopped (signoff sim signoff/maulden.toml model,
  tt and ff_hot).
- Cause: f0 and Q at two codes fix the products (C1 + Ca) C2 and the damping C2 (R1 + R2) + R1 Ca, not
  the split of the fixed capacitance between a and b: the system is nearly singular.
- Fix: no fit.  The bench measures each stage's capacitances on the netlist the whole IP uses, with a,
  b and the stage's output held by sources at 1.0 V and driven apart (ngspice joins a top-level node
  named xs3.a to the instance's inner node a): C1 from a alone less a and output together, Ca from a and
  output together, everything on b from b and output together (the op-amp's input pair bootstrapped as
  in the stage).  Only gm6 is fitted, to the op-amp's closed-loop output impedance at 1 MHz.

## Model: the drawn bank's capacitance is no line in N
- Failed: with the capacitances measured at N = 96 and 392 and a line drawn through them, model_fc
  read 1.27% (tt), 1.39% (ss_cold), 1.26% (ff_hot), and the drawn stage's model f0 was 1.2% above the
  transistors' at N = 207 (signoff sim ... model, each corner).
- Cause: each of the drawn bank's groups brings its own strap and lead.  With one group selected at a
  time (scratch run of the bench's capacitance deck at tt on the extracted stage, N = 0 and each group
  alone), a's capacitance per unit is 435 fF for the 1-unit group, 419 (2), 404 (4), 398 (8), 394.5
  (16), 393.1 (32), 392.1 (64), 391.3 (128), 390.9 (137) and 388.6 fF with all 392 selected: 45 to 166
  fF a group beyond the units, and less with all selected than the groups' sum, since a selected strap
  next to a parked one (on out) adds to C1 and two selected ones do not.  The schematic banks are within
  0.6 fF a group.
- Fix: the model keeps C = cu N + c0 (Maulden architecture, "Model"), and the bench draws the line by
  least squares through the four bands' counts at t = 0 (125, 156, 207, 304), where the bands work:
  model_fc 0.39% (tt), 0.35% (ss_cold), 0.55% (ff_hot); the stages' f0 at the table's ends (96, 392) are
  then up to 1.7% off (ff_hot), within the bench's 2% gate.  Not done: a model with each group's own
  capacitance (27 parameters a stage), or a layout whose straps scale with their groups.

## Planted fault: a Miller capacitor at half its area does not fail
- Failed: the fault that design review D4 names, the op-amp's Miller capacitor at half size (32.5 x
  32.5 um), left the phase margin at 82.3 deg (tt) and 73.3 deg (ff_hot): no row failed (pm bench on a
  patched copy, signoff sim ... pm).
- Cause: the nulling resistor's zero moves with Cc and keeps cancelling the output pole; doubling the
  GBW to about 12 MHz still leaves the output pole well above it.
- Fix: the planted slip is the capacitor drawn with half its side (23 x 23 um, a quarter of the area):
  GBW about four times, phase margin 57.9 deg at tt and 51.4 deg at ff_hot (pm bench on a patched copy):
  row phase_margin fails (tests/faults/opamp_miller_quarter.patch).

## Planted fault: the model bench on the quarter-area copy with the old drawing
- Failed: on a copy of the tree with tests/faults/opamp_miller_quarter.patch applied and the layout
  built before the patch, the model bench stopped at its stage gate: the model's Q = 1.932 stage (stage
  2) 2.05% below the transistors' at N = 96 (signoff sim signoff/maulden.toml model --corner tt on the
  copy), so it printed no figure for the goal on the op-amp's gain-bandwidth.
- Cause: the layout script takes the Miller capacitor from cells/opamp.spice, so the drawn stage's
  op-amp kept 46 x 46 um while the op-amp block, and with it the model's GBW of 28.2 MHz, had 23 x 23
  um: the model's stage 2 ran an op-amp four times faster than the extracted stage it is compared with.
- Fix: the fault entry that judges the model's figure remakes the layout (build = "make layout"), as
  the slip would be drawn; then the bench passes its gate (0.85% in Q), prints opamp_gbw_hz = 28.2 MHz
  against the goal's 5 to 8 MHz and model_fc = 0.39% (same run on the copy after make layout).

## Crossings, revision 4: the range's ends (0.35-1.65 V) at 3.0 V
Runs: `python3 crossings/run.py --corner x_ss_125_3v0 -j 2` (445 s) and `signoff sim
crossings/maulden_crossings.toml opamp_range --corner C` at each 3.0 V crossing, on the tree of commit
3976bc1 with the drawn stage extracted; the op-amp and the banks are as they were.
- Failed: row opamp_range_gain, 55.0 dB at 0.35 V at x_sf_125_3v0 (sf, 125 C) against 60 dB; 63.9 dB at
  x_ss_125_3v0, 64.0 at x_ff_125_3v0, 69.2 at x_fs_125_3v0, 77.8 to 79.5 cold; at 1.65 V 83.9 dB or more.
  Cause (operating point of that run): the input pair leaves saturation at the bottom of the range:
  tail at 0.92 V, its drains at the mirror's gate voltage, 0.76 V, so |Vds| = 0.16 V (0.30 V at
  x_ss_m40_3v0); hot and fast PMOS shrink Vsg, slow NMOS keeps the mirror's Vgs.  Fix: open (a lower
  mirror Vgs, or a first-stage load that sets the pair's drains lower).
- Failed: row headroom_thd, -55.8 dBc at x_ss_125_3v0 (52 kHz band, t = 0; the 22 kHz case -63.2 dBc);
  the middle stage's output swung 0.43-1.57 V (peak gain 1.14x).  Cause: the banks' switches, not the
  op-amp (see "Stage order ...: THD at the middle stage's output").  Fix: the drawn stage's C2 NMOS 3x
  and kw 0.40 um per pF: -60.8 dBc there (make crossings on the tree of commit 787a58c).
- Failed: the capacitor switches' R*C of the C1-type bank at N = 392, hot at 1.65 V: 25.8 ns at
  x_ss_125_3v0 against revision 4's 25 ns (smallest bank 24.3 ns; at 1.0 V 11.2 and 11.4 ns).
  Cause: the selecting NMOS's gate drive at the new top of the range (1.35 V at VDD = 3.0 V).  Fix: the
  bank rule's kw from 0.33 to 0.40 um per pF: 21.3 and 19.6 ns at 1.65 V there (the same crossing run).

## Stage order 0.518 -> 1.932 -> 0.707: THD at the middle stage's output (row headroom_thd)
- Failed: the first run of the headroom bench (signoff sim ... headroom --corner tt: the whole IP at 3.0 V,
  the drawn stage extracted, before the capacitance trade) read -59.9 dBc at the 52 kHz band (a 1.0 Vpp
  tone at the middle stage's peak, 41.5 kHz; the second harmonic) and -66.6 dBc at 22 kHz, t = +24; the
  crossing x_ss_125_3v0 read -55.8 dBc after the trade (see "Crossings, revision 4").
- Cause, split by scratch runs of the filter core outside the project (N = 116, tt, 3.0 V, 41.5 kHz,
  THD of the middle stage's output; the drawn stage's schematic, capacitance traded): as built -59.4 dBc;
  an ideal op-amp in every stage -58.9; ideal resistors -59.0; the first stage's banks with no switches
  -59.6; the middle stage's C1 bank with no switches -64.1, its C2 bank with no switches -66.4; the code
  lines at 3.3 V with VDD at 3.0 V -62.5; every switch 3x wider -60.8; the middle stage's C2 selecting
  NMOS 3x -62.5 and 6x -64.4, its whole transmission gate 3x -57.7, its selecting PMOS left out -59.7, its
  parking gates left out -59.4.  The selecting NMOS of the C2 bank, with its channel at b, runs out of gate
  drive at the top of b's swing (about 1.6 V at VDD = 3.0 V): its on-resistance, changing with the signal
  in series with C2, makes the second harmonic; a wider PMOS only adds junction to the VDD well on b.
- Tried, not kept: the C2 banks' selecting NMOS at least 1.8 um: -64.4 dBc at tt and -60.9 at ss, 125 C
  (scratch), but psrr fell from 52.2 to 45.9 dB at tt (signoff sim ... psrr, drawn stage extracted): the
  wide NMOS's gate, at VDD, with its channel on b.
- Tried, not kept: C2 switched at its bottom plates with the idle bottom plates parked at the op-amp's
  output: -65.9 and -62.0 dBc (tt; ss, 125 C), but the stage's Q rose 10% from N = 392 to N = 96 (the idle
  units between b and the follower's output load b with a negative conductance as the op-amp's loop gain
  falls), and with fixed C2 units a non-monotonic 1.7% was left, too much for the response's shape.
- Tried, not kept: the drawn stage's C2 bank switched at its bottom plates with the idle plates parked at
  b (drawn and signed off, DRC and LVS clean): -62.4 dBc at tt and -60.7 at ss, 125 C (scratch), but as
  drawn the idle plates' capacitance and the coupling between neighbouring groups' bottom plates (68 fF
  between the two largest groups at 0.6 um spacing) put a C2 offset of 37 units on b and moved its Q from
  1.836 (N = 96) to 1.945 (N = 392) (stageq at tt on that layout), a code-dependent part of about 0.7%
  that no fixed unit follows.
- Tried, not kept: the drawn C1 bank's NMOS twice the rule's width: -61.8 dBc at ff, 125 C, 3.0 V
  (scratch; C1 set the THD there: with no C1 switches -66.1), but psrr fell by about 1.6 dB (51.2 dB at
  tt, schematic run) and the wider switch cells broke M4.b and V3.b in the strip.
- Tried, not kept: the two schematic stages' C2 banks switched at their bottom plates (a bank of their
  own, idle bottom plates parked at b), for supply rejection: psrr 51.4, 50.7 and 52.0 dB at tt, ss_cold
  and ff_hot (whole sign-off run, drawn stage extracted) against about 0.9 dB less without; but their C2
  offsets rose to about 20 units (the idle bottom plates on b), the common offset to 22, and the start-up
  bench ran past its 30 minutes: a start-up transient of the whole IP to 120 us took 63 s with capbank in
  those two banks and over 4 minutes with the bottom-switched bank (scratch copies of the bench's deck,
  tt), so it was taken out again.
- Fix: the drawn stage's C2 selecting NMOS three times the bank rule's width (cells/gen_biquads.py, XN;
  cells/capbank.spice, xn) and the bank rule's kw 0.40 um per pF (R*C at most 25 ns at 1.65 V, revision
  4).  Scratch figure with C2's NMOS 3x: -62.5 dBc at tt; the headroom bench's figures at every corner
  are in the README (whole sign-off run).

## headroom bench: the peak's frequency not found
- Failed: `meas ac fpk when h=peak` at the maximum of |v(s2)/v(in)| found no crossing at the 52 kHz band
  (out of interval): the maximum is a sample, and the curve touches it without crossing.
- Fix: the frequency where the slope (deriv) first falls through zero.

## stageq bench: the f0 spread lost between AC runs
- Failed: the largest spread over the three codes, kept in one vector across the deck's three AC runs,
  was not there at the end ("vector f0_spread_pct is not available").
- Cause: each AC run makes a new plot, and a vector made in the last plot is not seen from the next.
- Fix: the spread is printed at each code and each figure is judged (row stage_f0_spread).

## Fixed units: the drawn stage's smaller units and its fixed columns
- Failed (while drawing the fixed units at 36-40 pF): TM1.b in 103 places, where the kit's cmim puts the
  top plate 0.07 um from the MIM edge at 14 um units (0.43 um at 16 um), so the C1 edge strips' TopMetal1
  ring came within 1.42 um of the outer plates.  Fix: the strips' gap follows the plate offset.
- Failed: at 40 pF a landing fell 0.15-0.55 um from its own group's switch line: an M4.b notch, then V3.a
  from two overlapping vias.  Fix: one Metal4 piece and one via where they are nearer than 0.8 um.
- Cost noted: the fixed units sit in two columns beside the centre column (four past 16 units: the drawn
  C1 bank held 18 while the common offset was 22 units, 13 now), and their free slots hold dummy units,
  counted in the MIM line (77.6% of MIM.gR as built).

## stage_f0_spread: the drawn stage's f0 at N = 128
- Failed: the three stages' f0 spread 0.47% at N = 128 against the row's 0.3% (0.26% at N = 96, 0.32% at
  N = 392; stageq at tt, commit c8dfa77's tree).  Before the fixed units the spread was 2.9%; with them and
  the common offset 1.3%; with F0FIX on every stage 0.53%; re-centred, 0.4-0.6% (three recorded
  attempts, cells/gen_biquads.py, F0FIX's note).
- Cause: the drawn stage alone dips at N = 128, where its group 7 is the only group selected: against
  the Q = 0.518 stage it reads +0.26%, -0.47% and +0.14% at N = 96, 128 and 392, while its Q is flat
  (1.931, 1.927, 1.924).  Its banks' group straps are not in proportion to their groups (extracted: the
  C2 groups' straps 6 fF to ground for one unit, 76 fF for 128 units), so the drawn banks' capacitance
  is no line in N at one code.
- Fix: open; the next attempt is in the layout (straps in proportion to their groups).  The response's
  shape holds (row shape_dev).

## Drawn Q = 1.932 stage: the op-amp's power-down pulls (Maulden architecture, "Modes")
- Failed: with the four pulls MPt, MPd, MPx, MPo drawn beside M6 in the op-amp's NMOS row, their gates
  joined and taken by one drop to a new pd track among the codes (Metal5), KLayout's DRC found one M5.d
  (Metal5 under 0.144 um2) on that track (signoff run signoff/biquad_q193.toml).
- Cause: a track reaches 0.3 um past its outermost drops; pd's has one drop, so its narrow line (0.2 um,
  as the codes') was 0.6 x 0.2 um = 0.12 um2.
- Fix: a narrow track of one drop is drawn 0.8 um long.  Then `make layout && signoff run
  signoff/biquad_q193.toml`: DRC zero, LVS 934 devices and 16 ports match, phase_margin_q193 80.9 to
  99.5 deg over tt, ss_cold, ff_hot, the planted fault layout_via_pads caught (M4.d), SIGNOFF PASS;
  `make rules` 0 violations.  Cost: the strip is one
  track (0.9 um) taller, the block 754.2 x 254.2 um = 191,728 um2 (was 754.2 x 253.3 um); in the
  extraction pd couples 10 aF to b and none to a (b crosses the pd drop on a Metal5 bridge, as it
  crosses a code drop).

## Offset DAC: the standing half taken from the op-amps' vbp drifted (Maulden architecture, "Modes")
- Failed: the DAC's standing 32-unit PMOS source, taken from the op-amps' vbp (32 fingers of 1 x 6 um
  against the bias block's PMOS diode of 10 x 2 um), missed its 32-unit NMOS sink (from vbn, 1 x 6 um
  fingers against the NMOS diode of 10 x 2 um) by about 4%: at ofs = 0 the last stage's output sat
  0.91 mV below its input at 27 C (tt, ss and ff alike), and the imbalance moved with temperature:
  -2.42, -0.91 and +0.52 mV at -40, 27 and 125 C at tt (-2.44, -0.85, +0.74 mV at ss; -2.33, -0.92,
  +0.04 mV at ff; scratch operating points of the bias block, the DAC and the Q = 0.707 stage, each
  corner's models).  A trimmed part would have drifted by up to 3 mV, the ofs_resid_temp row's whole
  bound, from the DAC alone.
- Cause: the two halves were copies of two different mirrors, PMOS and NMOS, each with its units at
  L = 6 um against a diode at L = 2 um: their ratios differ, and their threshold and mobility move
  differently with temperature.
- Fix: the standing half is a copy of the sinks' own 32-unit device: a third 32-unit NMOS on vbn feeds a
  PMOS diode, mirrored 1:1 (one geometry, 8 x 4 um) into io, so both halves carry the same NMOS current
  at every temperature and corner.  Then at ofs = 0: -0.47, -0.44, -0.46 mV at -40, 27, 125 C at tt;
  -0.36, -0.33, -0.29 mV at ss; -0.56, -0.52, -0.91 mV at ff (the same scratch runs).  The DAC no longer
  no longer takes vbp for its standing half; it costs one more 10.7 uA branch from VDD.
- Failed next: the step itself drifted: 0.669, 0.703 and 0.742 mV at -40, 27 and 125 C (ofs bench at
  tt, `signoff sim signoff/maulden.toml ofs --corner tt --at temp=-40,125`, and at 27 C), -4.8% and +5.6%,
  where rppd alone moves Ro by -0.96% and +2.05%.
- Cause: the unit sinks (1 x 6 um) were mirrored from the bias block's NMOS diode (10 x 2 um): a ratio of
  two lengths, whose threshold and mobility terms move apart with temperature (about -3.9% and +3.5%).
- Fix: the DAC takes its 10 uA from a copy of the bias block's PMOS diode (one geometry, 10 x 2 um) into a
  diode of its own made of 30 unit fingers (1 x 6 um), so every sink is a count of one device: the unit
  current is 10 uA / 30 by construction.  Its power-down line pulls that diode's gate to vss.  The unit
  current came out about 5% higher (the copy's drain at 2.5 V against the diode's 1 V), so Ro went from
  2.1 to 2.0 kohm (cells/gen_biquads.py, OFFSET).  Scratch operating points of the bias block, the DAC and
  the Q = 0.707 stage with 2.0 kohm: the step 0.7066, 0.7062 and 0.7100 mV at -40, 27 and 125 C at tt
  (0.758, 0.759, 0.766 at ss; 0.654, 0.652, 0.653 at ff), within 0.6% over the range.

## Offset trim: the correction's drift law
- The correction is ofs x step with step = Iu Ro: Iu = Ibias / 30 (the host's current through two
  mirrors of one geometry each, so Iu moves only with Ibias and the PMOS copy's output conductance), and
  Ro = R0 (1 + 170e-6 dT + 0.4e-6 dT^2) (rppd: -0.96% at -40 C, +2.05% at 125 C).  On the bench Ibias is
  fixed (10 uA, no temperature coefficient), so the law predicts -0.96% and +2.05%; measured (the scratch
  runs above, tt) +0.07% and +0.54%: the copy's current falls about 1.5% at 125 C and rises about 1% at
  -40 C against its 27 C value, partly cancelling rppd's rise.  A host whose 10 uA moves with temperature
  moves the step with it, one for one.  For a correction of 15 mV (the offset row's bound) the step's
  drift at tt is 0.08 mV at 125 C; the residual rows are judged on the whole IP (ofs_resid_temp).

## Power-down: where the op-amp's inner nodes go (caught on paper, before simulation)
- Failed (in the first sketch, not built): holding the output low by taking x to VDD (M6 on) while tail
  and d1 went to vss.  The input pair's own well is tail (its bodies, for supply rejection): with tail at
  vss and x at VDD, M2's drain junction to its well is forward biased by VDD, and M2 itself conducts from
  x into tail.
- Fix: all four inner nodes that a pull touches go to vss, together with the pair's well: tail, d1, x
  and the output, each by a minimum hv NMOS with its gate on pd (cells/opamp.spice).  The pair then has
  every junction at or below zero bias and its gates at or above its source; M6 is off, M5 and M7 off with
  vbp at VDD, and the output is held low by its own pull.

## ofs and ofsdac benches: figures lost between operating points
- Failed: the ofs bench's first run printed no step ("RHS ... invalid"): ofs_0_mv, made after the first
  `op`, was not there after the second (signoff sim ... ofs --corner tt).
- Cause: each operating point makes a plot of its own, and a vector made in one is not seen from the next
  (the stageq bench met the same between AC runs).
- Fix: every figure is made before the first analysis, in the constant plot, where later `let` lines
  update it (benches/ofs.sp, benches/ofsdac.sp).

## The model's mode pins (pd, ofs[5:0]; Maulden architecture, "Modes")
- Failed: the model's first mode test (tests/test_model.py, ideal-ish op-amp at a0 = 1e6) expected out - in
  = ofs x ofs_step at input 1 V and read -22.403 mV at ofs = -32 against -22.400 mV.
- Cause: each of the three followers keeps a0 / (1 + a0) of its input, so out - in holds -3/a0 of the 1 V
  input besides the offset; in the model bench at tt (a0 91.3 dB) that is -0.08 mV at every code.
- Fix: the test expects k^3 - 1 + k ofs ofs_step, k = a0 / (1 + a0), at a0 = 1e4 where the term shows.
  The model's step then reads as the transistors' to 0.003% (model_ofs_step_mv 0.702531 against
  ofs_step_mv 0.70255, `signoff sim signoff/maulden.toml model --corner tt`).  Not carried: the
  transistors' own offset at code 0 (about -0.45 mV at tt, read off the same run's two ends, not run at
  code 0); the model's output at code 0 has only its -3/a0.

## Offset DAC: its sinks' output conductance in the THD row (whole CI run)
- Failed: the thd row (2 kHz, 1.0 Vpp, 3.0 V) read -77.9 to -81.6 dBc at tt and -77.6 dBc at worst
  (ff_hot) in the whole CI run of commit deac8e4 (.ci/run in a fresh clone), against -80.3 to -84.9 and
  -79.8 dBc before the modes: the DAC moved a row it was to leave where it was.  Still 17 dB inside the
  limit (-60 dBc).
- Cause: io, the last op-amp's inverting input, swings with the output, and the DAC's standing current
  (10.7 uA sunk by the 32-unit half at ofs = 0, 10.7 uA sourced by the PMOS half) moves with io through
  the devices' output conductance g; that current through Ro moves the output by g Ro of the swing, and g
  itself moves with the voltage.  For a given step (Iu Ro) g Ro does not depend on the current, only on
  the devices' channel-length modulation.  Scratch runs of the Q = 0.707 stage alone (2 kHz, 1.0 Vpp,
  tt, 3.0 V, fourier of the second period on): -97.7 dBc without the DAC, -83.8 dBc with it (sinks 1 x 6
  um); the PMOS half at 12 um instead of 4 um: -83.6 dBc (no change); both standing halves taken off io:
  -97.7 dBc.  The sinks set it.
- Fix: sinks, the standing half's reference and the DAC's diode at 3 x 18 um a unit (W/L 1/6 kept, so the
  step is the same: 0.7047, 0.7041, 0.7076 mV at -40, 27, 125 C at tt, scratch): -93.5 dBc in the same
  stage run.  Cost: about 6,750 um2 of NMOS gate (about 30 pF on vbd, 0.3 us with the diode's gm); the
  units' mismatch falls by 3x in area.  A cascode would go further but needs about 0.3 V more at io,
  whose range reaches 0.35 V.  The whole CI run of commit 4bbbc1f: thd -84.6 to -79.9 dBc at tt, -79.3 dBc
  at worst (ff_hot), against -79.8 dBc before the modes; the stretch row psrr moved from 50.34 dB (sinks
  of 1 x 6 um, the CI run of deac8e4) to 49.87 dB at ss_cold (49.59 dB before the modes), listed in
  signoff/pending.

## Op-amp range: the input pair out of saturation at 0.35 V (design review H1)
- Failed: the op-amp range bench (benches/opamp_range.sp) read 55.0 dB of open-loop gain with the input
  at 0.35 V at sf, 125 C, 3.0 V (crossings), against 60 dB.
- Cause: hot, fast PMOS shrink the pair's Vsg (tail at about 0.92 V) while slow NMOS keep the mirror's
  Vgs (its gate, the pair's drain, at 0.76 V): the pair had 0.16 V of |Vds| and left saturation.
- First try, not kept: the mirror at L = 1 um and W/L = 20 (M6 alike, same gate areas): 69.5 dB at
  sf, 125 C, but the filter's noise rose from 127.6 to 133.0 uV at ss_cold, 125 C (noise bench, signoff
  sim, this tree with the drawn stage's GDS of commit ea7aeb3): the op-amps' shares grew with the mirror's
  gm and its shorter channel's 1/f noise.
- Fix: the mirror at W/L = 10 (20 um / 2 um), M6 at W/L = 40 (80 um / 2 um) so the systematic offset
  stays zero.  Range bench at the seven 3.0 V crossings: least end 71.5 dB (sf, 125 C); at the sign-off
  corners 79.2 / 74.5 dB at 0.35 V (tt / ff_hot), mid-range 85.4 / 83.6 dB.  On the same tree (signoff sim,
  the old drawing redrawn with this op-amp): phase margin worst 83.8 deg at ff_hot (was 78.9), noise
  126.9 uV at ss_cold (was 127.6), psrr 49.89 dB at ss_cold (was 49.87), thd -79.9 dBc at tt (was
  -79.9); the untrimmed offset's 3 sigma over 30 samples at tt 8.6 / 7.1 mV with seeds 1 / 2, against
  6.6 / 8.2 mV for the old op-amp with the same seeds: no change beyond the samples' spread.

## Bank capacitance not a line in N (design review H2; fourth attempt at stage_f0_spread)
- Failed: with the three stages drawn by layout/biquad.py and a com shield on each side of every group
  bus (as H2 asked), a scratch capacitance bench on the extracted stages (signoff sim, tt, pd = 1, the
  capacitance at a and at b at 100 kHz, the other nodes at AC ground) read the Q = 1.932 stage's
  capacitance at b 4.2% above the line through N = 86 and 391 at N = 127 and 1.5% below it at N = 128;
  the other banks 0.7-2.5%.  stageq on the whole core (tt, before the re-fit): stage_f0_spread 2.6-7.5%.
- Cause: each group's wiring (its switch cell in the strip, its line, its bus across the interleaved
  array, its landings) adds a nearly constant 15-60 fF whenever the group is selected (a fit of the
  extracted group nets of the Q = 1.932 stage's C2: 26.8 fF + 1.49 fF a unit); the small groups' least
  wiring alone is about 15 fF, against units of 15.5 fF (Q = 1.932, C2) to 261 fF (Q = 1.932, C1), so no
  length in proportion to the units cancels it.  The com shields took away the bus-to-bus coupling but
  added to that constant (the same bank at N = 127: +2.73% without them, +4.19% with them).  Neighbouring
  columns' TopMetal1 straps couple 2-3 fF a pair, which counts only when one is selected and the other
  parked.
- Tried, not kept: bus shields on hot with com shields between the array's columns: 0.1-1.3% off the
  line, but 0.72 mm2 of blocks (0.475 mm2 as built).
- What holds the row: the stages' f0 wander by code alike (the wiring's share of a unit is of the same
  order in the three stages), so the re-fit (cells/gen_biquads.py: FIXED, QFIX, F0FIX) aligns each
  stage's offset with N_OFF and places each stage's f0 where the largest spread over the six codes is
  least: stage_f0_spread 0.24% worst at tt (stageq on the tree of commit 97d4fa3).  The linear fix is a
  switch per column beside the array (linear by construction), at the cost of switch gate area on a
  and b (supply rejection) and a redraw of capbank_d: later work.

## Re-fit on three extracted stages: fixed units that bring their own wiring
- Failed: the first re-fit moved the fixed units from the line through the earlier offsets ((13, 12),
  (13, 0), (14, 12) to (8, 10), (15, 5), (12, 10)): stage_f0_spread 0.84% (stageq, tt), and the
  Q = 1.932 stage's offset rose from 16.9 to 21.3 units instead of to 19.
- Cause: offsets fitted by a line through six codes take up the wiring's wander by code, so they moved
  from one drawing to the next; and fixed units in the Q = 1.932 stage's C2 bring a bus and a column of
  their own, worth several of its 15.5 fF units.
- Fix: each stage's offset read from f0 at N = 86 and 391 only (the table's ends) with no fixed units,
  then 0.55 units of offset per fixed unit: (5, 7), (13, 0), (9, 7), offsets 17.1, 17.2 and 17.4 against
  N_OFF = 17; the Q = 1.932 stage keeps no fixed C2 unit.

## Drawn stages: layout trials
- oa shorted to vss in a trial (LVS): a wider C2 column pitch put the mixed column's jogged leads and
  the bus shields under the op-amp slice's oa, x and Ro drops.  Fix: the C2 array's first column is kept
  a pitch plus 12.3 um right of the slice (commit 6e395fd).
- The Q = 1.932 phase-margin bench stopped with "unknown subckt capbank_d" once its neighbours'
  schematics became the drawn ones.  Fix: benches/pm_q193.sp includes cells/capbank_d.spice.
- Ro did not fit: the 2 kohm rppd's PCell, with its implant and marker layers, is 4.9 um tall against
  4.8 um free between the nulling resistor and the Miller capacitor.  Fix: in a stage that has Ro the
  Miller capacitor moves down by what Ro needs.

## Compact floorplan of the Q = 0.518 and 0.707 stages
- Failed: with the C2 array moved below the resistor chain and the Miller capacitor, the small groups'
  C2 buses grew from 2.9, 21.2 and 37.4 um to 167.8, 190.7 and 206.9 um (sign-off still passed).
- Cause: the column plan puts the small groups' column at the array's left end, about 180 um from their
  switch lines at the C2 slice's left end.
- Fix: the array mirrored and the C2 slice's cells reversed (largest group first), so that column lies
  4 um from the 1-unit group's line; every bus within 1.7 um of its old length (commit 94e44e7).  What
  remains: the C2 switch lines run about 56 um further down, 2.5-3.8 fF more per selected group
  (extracted); stageq at tt read stage_f0_spread 0.276% worst before the Q = 1.932 stage's f0 was
  re-centred (0.19% after).  Blocks 0.475 -> 0.447 mm2.

## The op-amp's planted faults uncaught once every stage was drawn
- Failed: a whole sign-off run of signoff/maulden.toml (the tree of commit 97d4fa3) read "no item of
  spec:phase_margin went from pass to fail" for opamp_no_nulling_resistor and opamp_miller_quarter.
- Cause: both patch cells/opamp.spice; with the three stages drawn, the simulated op-amps are the
  extracted drawings, which the fault run did not redraw.
- Fix: both entries rebuild the layouts (build = "make layout"); the stage script draws the op-amp as
  the cell says, a Metal1 bar where a left-out nulling resistor would lie (the normal drawings unchanged,
  XOR empty).  On patched copies, redrawn: 51.6 deg at ss_cold and 33.2 deg at ff_hot.

## Planted fault's build stopped: the kit's PCell library and a shared temporary file
- Failed: in the whole CI run of commit c7da5ae the fault opamp_miller_quarter_gbw read "the fault's
  build failed" (make layout: FileNotFoundError, /tmp/via_stack_code_pre.py), while opamp_miller_quarter,
  with the same patch and build, passed.
- Cause: the kit's PCell library writes its preprocessed modules into the temporary folder under fixed
  names and removes them after import; two fault builds drawing at the same time removed each other's file.
- Fix: layout/biquad.py gives each run a temporary folder of its own before it imports the library; three
  drawings at once then gave the same three GDS (XOR empty).

## Bias block drawn: the drawing script's own slips (layout/bias.py)
- Failed: the first runs refused every device, first reading `.ends` as a device, then every device's
  body as on the wrong net.
- Cause: the subcircuit's matched text held its `.ends` line; the device's kind was read from the wrong
  character of `sg13_hv_nmos`.
- Fix: `.ends` skipped; the kind read from the model name's right character.  No failure in the circuit:
  the row tail_current read 10.60, 10.46 and 10.70 uA at tt, ss_cold and ff_hot on the extracted block
  (signoff run signoff/bias.toml, commit d2c855d).

## Level shifter drawn: thin-oxide gates, notches and the two wells (layout/levelup.py)
- Failed: DRC Cnt.g, Cnt.h, M1.c and M1.c1 on the input inverter's thin-oxide gates.  Cause: a 0.16 um
  contact on a 0.13 um poly finger, its Metal1 strap cut to the poly's edges.  Fix: a 0.30 um poly pad
  round each contact where the finger is narrower, the strap over the pad.
- Failed: DRC M2.b, a 0.15 um notch between two via pads on a 0.2 um Metal2 lane.  Fix: lanes 0.3 um wide,
  as wide as the pads.
- Failed, and not seen by the kit's deck as signoff runs it: the vddd and vdd NWells 1.59 um apart (NW.b1
  asks 1.8 um between wells of different nets) and their tie bars' buried layers 2.11 um apart (NBL.c asks
  3.2).  Cause: the deck, run with connectivity, does not split active areas at the gates, so every net
  that passes a transistor is one net to it and the different-net rules are never judged (signoff/pending,
  kit_drc_diff_net_wells).  Fix: 2.0 um between the wells and the vdd tie bar inset, kept by the script
  (WELL_SPACE), and a test on the GDS (tests/test_levelup_layout.py).
- Failed: the first planted fault (the input inverter's PMOS in the vdd well) failed LVS on a missing
  vddd label instead of on the short, since the supply labels sat on the wells.  Fix: the labels moved to
  the source straps; the fault now fails on the shorted supplies themselves.

## Offset DAC drawn: select-implant spacing, centroids and islands (layout/ofsdac.py)
- Failed: DRC pSD.j1, 182 markers: the ptap rails 0.35 um from the fingers put their pSD 0.32 um from the
  thick-oxide gates (0.40 asked).  Fix: 0.36 um rails with 0.45 um gaps, the gate zone made the same
  1.26 um high.
- Failed: the groups' y centroids off the array's centre by up to 0.12 um.  Cause: unequal gate and tie
  zones (0.96 and 1.2 um), so mirror rows were not at the same distance from the centre.  Fix: one zone
  height; every group's centroid now prints 0.000, 0.000 um.
- Failed: DRC M3.d, two Metal3 islands under the least area between drain bars and tracks 0.1 um apart.
  Fix: every Metal3 line at least 0.5 um long.
- Failed: the first planted fault (two MN5 fingers on the 16-unit sink) changed only the via's line slot,
  so the drains floated instead of landing on s4, unlike the patch's comment.  Fix: one function decides a
  finger's drain net for both the vias and the lines.

## CI's CPU time: operating points that would not get cheaper (design review K5)
Scratch runs on the whole IP's tester deck (ofs_trim's trim_dc deck, tt, the three stages extracted), each
one ngspice process, `rusage` after each operating point; 830 Newton iterations and about 12 s an
operating point as built (15 ms an iteration; the code logic's 1,800 thin-oxide PSP devices alone cost
about 10 ms of it, the analog blocks about 4 ms).
- Failed: KLU as the linear solver.  "singular matrix: check node xdut.xs2.xc1_t3", then gmin and source
  stepping failed and the operating point was lost.  Cause: KLU honours only a relative pivot tolerance,
  and the banks' 55 mohm series resistors make the matrix ill-conditioned (the reason for pivtol=1e-18).
  Not used.
- Failed: nodesets from the circuit's own solution.  The logic's and the level shifters' nets alone (829
  nodesets): still dynamic gmin stepping, 765 iterations; every net (3,960): 12 iterations but 28 s, the
  nodesets' own handling costing more than the stepping.  The logic alone converges in 4 iterations from
  its nodesets and the analog blocks alone in 10: it is the analog blocks in the whole circuit that ask for
  the stepping.  Not used.
- Failed: a DC sweep of the offset code's source for the second tester reading (continuation from the
  first): the new point stepped gmin again (1,529 iterations for both, against 1,499 for two operating
  points).  Not used.
- Not used, though faster: dynamic gmin stepping with a smaller factor (gminfactor 3: 356 against 833
  iterations at tt, but 556 against 528 at ss_cold) and more iterations a step (itl2 100: 543); both move
  the readings by about 1 uV, a path-dependent change at every corner for a saving that does not hold at
  every corner.
- What was used instead: fewer operating points and fewer processes with the same figures (the tester's
  two tones in one AC analysis; the trimmed part read at three temperatures in one process, `option
  temp`, which gives the same operating point to ten digits as a deck at that .temp; the untrimmed offset
  taken from the tester's first reading at tt, the same deck), a DC sweep where a bench steps one input
  through codes that change little between neighbours (the offset DAC: 24 s against 41 s a run, within
  0.5 uV), and the transients' step caps loosened where the figures move by less than their own
  resolution (thd 2 us, startup and pd 0.5 us).  The commits' messages give each lever's figures before
  and after.

## Model: the drawn banks group by group (design review K10)
- Failed: the model's banks as lines in N read model_fc 1.99% at ff_hot (32 kHz band, 125 C) against the
  row's 2%.  Cause: each selected group's wiring adds a nearly constant 15-60 fF (J1), so C is no line in N.
  Fix: each bank is its fixed part plus each selected group's value, measured by the model bench at the
  corner with that group alone selected (two AC runs a select word, the three stages at once).
- Failed: summing each group's lone value read the banks up to 3.8% high (the Q = 1.932 stage's C2 at
  N = 297; 1.8% for the first stage's C1).  Cause: the straps of groups 7 and 8 couple to every other
  group's strap (57 fF between 7 and 8 in that bank, up to 140 fF in its C1); a coupling counts in each
  group's lone value while the other is parked, and not while both are selected.  Fix: the couplings of
  groups 7 and 8 with the others measured and taken off twice for each selected pair; the banks then agree
  with the direct measurement within 0.18% at the four band counts.
- Failed: C1's fixed part read 8 fF high in the first stage and 16.5 fF in the second when every stage's
  node a was driven at once.  Cause: a stage's output is the next stage's input, and the next stage's R1
  carries current into the held output.  Fix: one more run at word 0 driving node a of the first and last
  stages only, whose share is taken off; the group values are unaffected (the error is the same at every
  word).  Result: model_fc 0.63% tt, 0.66% ss_cold, 0.63% ff_hot (signoff sim of the model bench at each
  corner, commit 4e22e15).  What remains: the model's stage f0 0.88-0.99% above the transistors' at N = 86,
  falling with f0, which points at the op-amp or the resistors' spread capacitance, not the banks.

## A fresh clone's make test stopped before the logic was built
- Failed: the first whole CI run after the area bench came in (commit 159af0d) stopped in `make layout`,
  48 s in: "no logic estimate: ... build/capcode/capcode_stat.txt (run make capcode)".
- Cause: layout/plot_layout.py --mim, run by `make layout`, summed the core's area with the code logic's
  estimate, which needs the synthesis report; `make test` draws the layouts (for `make rules`) before
  `make signoff` builds the logic, and a working tree that had built the logic before hid the order.
- Fix: `make layout` prints the MIM and the drawn blocks' area only; the core with the logic's estimate
  comes from --core, the area bench, which runs after the logic is built (commit bcd53b2).
