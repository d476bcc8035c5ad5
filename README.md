# Maulden

Maulden is a trimmed, band-selectable sixth-order Butterworth anti-aliasing low-pass filter for IHP
SG13G2, for the ADC of an industrial vibration and condition-monitoring chip. Two band pins select
22, 32, 42 or 52 kHz; six static trim pins set the frequency after one trim at 27 C (on the tester, at
3.3 V). Three unity-gain Sallen-Key biquads, in the order Q = 0.518, 1.932, 0.707, are built around
two-stage Miller op-amps in sg13_hv MOS, with rppd resistors and cap_cmim capacitor banks. The peaking
Q = 1.932 stage sits in the middle, so that the last stage filters its resistor noise, the largest of
the filter's. One code word scales all six capacitors alike, and always-selected units in every bank
give each stage's capacitors one common offset, Cu (N + N_OFF), so every stage keeps its Q and its f0
sits with the others', and the response keeps its shape, at every band and trim code.
Two modes: power-down (pin pd) and an offset trim (pins ofs[5:0]), a current DAC into the last stage's
inverting input, closed through a resistor from the stage's output, so the correction is a current
times a resistor.

```
            VDDD (1.08-1.32 V)               VDD 3.0-3.6 V
 band[1:0] -+  +---------+ n[8:0]  +-----------+ c[8:0] (VDD levels, to all six banks; each bank makes its own cb)
 trim[5:0] -+->| capcode |-------->| levelup x9|--------------+--------------+--------------+
 pd -------+-->|         | p, d[5:0] levelup x7 -> pdv (bias, op-amps, DAC), e[5:0] (DAC)   |
 ofs[5:0] -+   +---------+                                    v              v              v
  in -(1 kohm src)-------------> [biquad_q052] --> [biquad_q193] --> [biquad_q071] --> out (1 pF)
                                     ^ vbp             ^ vbp             ^ vbp  ^ inn
  ibias (10 uA in) --> [bias] -------+-----------------+-----------------+------[ofsdac] <- e[5:0]
```

## Pins

| Pin | Kind | Function |
|---|---|---|
| in | analog input | about 1.0 V common mode, from a 1 kohm source |
| out | analog output | into the ADC's sampling load (1 pF on the bench); held low in power-down |
| ibias | analog input | 10 uA from the host, into an NMOS diode (about 0.8 V), also in power-down |
| band1, band0 | VDDD logic | 00 = 22 kHz (reset state), 01 = 32, 10 = 42, 11 = 52 kHz |
| trim5..trim0 | VDDD logic | frequency trim t, two's complement, -32..31 (the table holds -24..+24 and saturates beyond) |
| pd | VDDD logic | power-down, 1 = off; 0 (running) when VDDD is absent or late |
| ofs5..ofs0 | VDDD logic | offset trim, two's complement, -32..+31, about 0.7 mV a code (a positive code raises out); 0 when VDDD is absent or late |
| vdd | supply | 3.0-3.6 V: analog and the level shifters' high side |
| vddd | supply | 1.08-1.32 V: the code logic only |
| vss | supply | ground |

## Modes

Both modes are the project's own rows (signoff/maulden.toml), judged in the whole CI run named under
Results (commit c7da5ae): whole IP, transistors, the three stages extracted, the rest schematic, at
tt, ss_cold and ff_hot unless the row says otherwise.

| Mode | What it does | Row: figure at tt (worst, corner) | Limit |
|---|---|---|---|
| power-down, pd = 1 | the bias block keeps absorbing the host's 10 uA in its input diode (ibias does not move), cuts the NMOS mirror's gate from it and pulls it to vss, pulls vbp to VDD; the offset DAC's own mirror line goes to vss; every op-amp's tail, d1, x and output go to vss, so out is held low (-0.014 mV at tt) | pd_current: 0.16 nA (39 nA, ff_hot) at the IP's vdd pin | at most 1 uA |
| wake-up, pd falling | the bias and op-amps return; the filter settles from the held-low output (22 kHz band, the slowest) | pd_wake: 142.4 us (169.4 us, ss_cold); pd_wake_code 0 wrong bits; pd_wake_dc 0.21 mV (1.42 mV, ff_hot) | 200 us; 0; 15 mV |
| offset trim, ofs[5:0] | a current DAC (cells/ofsdac.spice) sinks ofs x Iu (Iu = 10 uA / 30) from the last stage's inverting input, closed through 2.0 kohm of rppd (Ro) from the stage's out: out moves by ofs x Iu Ro | ofs_step: 0.705 mV (0.650 ff_hot to 0.758 ss_cold, 27 C); ofs_range: 21.8 mV each way (20.1 mV, ff_hot); ofs_monotonic: least step 0.703 mV (0.650 mV, ff_hot; 0.613 mV over 30 mismatch samples) | 0.5 to 0.9 mV; at least 15 mV; at least 0.25 mV |
| offset trim, after the trim procedure's DC step | each of 30 fixed-seed mismatch samples trimmed at 27 C and 3.3 V by python/maulden_trim (readings at ofs = 0 and -32) | ofs_resid_27c: -0.55..+0.53 mV (mean +- 3 sigma); ofs_resid_temp: -0.73..+0.67 mV at -40 and 125 C | within 1 mV; within 3 mV |

Untrimmed (ofs = 0) the output offset is -8.5..+6.9 mV (row offset, mean +- 3 sigma of 30 samples, the
same run).  What the modes cost the other rows was measured when they were built (the CI run of commit
787a58c against that of 4bbbc1f): the supply current 235.1 uA at the IP's pin (211.6 uA before, which
held the host's 10 uA; the offset DAC draws about 31 uA), phase margin -0.9 deg at worst, THD at 2 kHz
+0.5 dB at worst, noise +0.3 uV (Ro 8.0 and the DAC 5.5 uV of it now), supply rejection +0.3 dB.

## Trim procedure

python/maulden_trim, product code, run on the tester at 27 C and 3.3 V:
- Frequency: at band 52 kHz and t = 0, the gains at 1 kHz and 78 kHz (a CSV of `frequency,gain_dB`)
  give fc = f2 (10^(-dB/10) - 1)^(-1/12) and t = round(64 log2(fc / 52 kHz)).
- Offset (the DC step): with the input at 1.0 V the tester reads out - in (mV) at two offset codes, 0 and
  one end of the range (-32 or +31); it reads the difference, not the output alone, so that its own DC
  error cancels.  The step is (r_end - r_0) / end, in mV a code, and the offset code ofs =
  round(-r_0 / step), halves away from zero, so the trimmed offset is within half a step.  A DC file
  (`ofs_code,out_minus_in_mV` rows, matched by code, never by order) is rejected, and no code at all is
  written (neither t nor ofs), when it can't be read or parsed or has no rows; a reading is missing,
  doubled or not finite; a row is at a code other than 0, -32 or +31, or it holds both ends or none; the
  step is zero, negative or outside 0.5-0.9 mV a code (a broken DAC); or the rounded code lies outside
  -32..+31.
- Command line: `python3 -m maulden_trim TONES.csv [--dc DC.csv] [--verbose]` prints `t = N` and, with
  `--dc`, a second line `ofs = M`; if either file is rejected it prints the reason on stderr, nothing on
  stdout, and exits 2.

## Results

Figures from the whole CI run, `bash .ci/run` in a fresh clone with an empty HOME and shared/ beside it,
on commit c7da5ae (2026-12-25, 19:55 to 20:25 UTC, 1,792 s on 8 cores, shared for its first quarter
hour with a two-core outside-CI run): `signoff run signoff/maulden.toml` passed its spec check, 37 of
37 items (every locked row met at every corner; the stretch row psrr missed at ss_cold, 48.30 dB, listed
in signoff/pending), and its fault check caught 4 of 5, one fault's build stopping on a temporary file of
the kit's PCell library that two builds shared (mended in commit 0a01dc3, design notes); each drawn
stage's own configuration, signoff/biquad_q052.toml, biquad_q193.toml and biquad_q071.toml, ended
SIGNOFF PASS (KLayout DRC clean, netgen LVS matched, its phase-margin row met, the planted via-pads fault
caught); pytest 489 passed, 1 xfailed (the listed trim miss).  The whole CI run of commit 0a01dc3, which
differs from c7da5ae in that mend alone, is under CI time below.
Corners: tt (27 C, 3.3 V), ss_cold (-40 C, 3.0 V, high R and C), ff_hot (125 C, 3.6 V, low R and C);
every trimmed bench trims at the tester's 27 C and 3.3 V first.  Source, for every whole-IP row: the
three stages drawn (layout/biquad.py) and extracted by Magic (capacitance), the bias block, the offset DAC
and the level shifters transistor-level schematics of cells/ (signoff labels such a mixed netlist
"schematic"), the code logic as synthesised kit cells; the level shifter and op-amp rows are the block
alone, schematic; the logic and flow rows the RTL and the routed logic.  doc/datasheet.md (made by `make
datasheet`) gives min, typ and max of every row.

| Row | Limit | Figure at tt | Worst over what was run | Corners run |
|---|---|---|---|---|
| fc_27c_tt: -3 dB frequency error after the 27 C trim (at 3.3 V), every band | at most 3 % | 1.306 % | 1.306 % (tt temp=27) | tt |
| fc_27c: the same at every corner | at most 3 % | 1.306 % | 1.855 % (ff_hot temp=27) | tt, ss_cold, ff_hot |
| fc_temp: the same at -40 C and 125 C | at most 8 % | 2.021..2.358 % | 2.888 % (ff_hot temp=-40) | tt, ss_cold, ff_hot |
| fc_27c_mismatch: the same over 8 mismatch samples | at most 3 % | 1.223..1.336 % | 1.336 % (tt temp=27 sample 3) | tt |
| gain_1k: passband gain at 1 kHz, every band | -0.1 to 0.1 dB | 0.0007138..0.0007658 dB | -0.007339 dB (ff_hot) | tt, ss_cold, ff_hot |
| stopband: 156 kHz-2 MHz, 52 kHz code, trimmed | at least 50 dB | 57.95 dB | 56.94 dB (ss_cold) | tt, ss_cold, ff_hot |
| noise: 10 Hz-1 MHz, 52 kHz code, 125 C, trimmed (.noise) | at most 160 uV | 123 uV | 129.4 uV (ss_cold temp=125) | tt, ss_cold, ff_hot |
| thd: 2 kHz, 1.0 Vpp at 3.0 V, every band | at most -60 dBc | -86.26..-81.47 dBc | -80.48 dBc (ff_hot vdd=3.0) | tt, ss_cold, ff_hot |
| phase_margin: each op-amp in its stage, least and greatest code (N = 86, 392) | at least 55 deg | 91.46..99.77 deg | 81.77 deg (ff_hot) | tt, ss_cold, ff_hot |
| supply_current: current at the IP's vdd pin, 3.3 V, 27 C, from a transient (the bench's 10 uA from a source of its own, design review H5) | at most 400 uA | 235.1 uA | 235.1 uA (tt) | tt |
| startup: settling after power-up, either supply first, VDDD late | at most 200 us | 91.09..132.4 us | 158.4 us (ss_cold) | tt, ss_cold, ff_hot |
| offset (stretch): mean +- 3 sigma, 30 samples | -15 to 15 mV | -8.495..6.93 mV | -8.495 mV (tt, 3sigma of 30 samples) | tt |
| psrr (stretch): VDD at 10 kHz | at least 50 dB | 48.91 dB | 48.3 dB (ss_cold) | tt, ss_cold, ff_hot |
| model_fc: the model's -3 dB frequency against the transistors', every band | at most 2 % | 0.7528 % | 1.991 % (ff_hot) | tt, ss_cold, ff_hot |
| logic_bench: 256 band and trim codes and 128 pd and ofs codes (n, p, d) against the bench's own reference | 0 | 0 | 0 (tt) | tt |
| logic_reset: unknown output bits from time zero | 0 | 0 | 0 (tt) | tt |
| flow_setup: setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 5.729 ns | 5.729 ns (tt) | tt |
| flow_hold: hold slack, the same | at least 0 ns | 0.2501 ns | 0.2501 ns (tt) | tt |
| flow_violations: routing DRC, antenna, slew, capacitance, fanout | 0 | 0 | 0 (tt) | tt |
| shape_dev (own): deviation from ideal Butterworth up to fc, every band at t = +-24 | at most 0.1 dB | 0.02776..0.08992 dB | 0.08992 dB (tt) | tt |
| startup_code (own): the sixteen level-shifted lines (c[8:0], pd, ofs[5:0]) against the logic's outputs after power-up | 0 | 0 | 0 (tt) | tt, ss_cold, ff_hot |
| startup_dc (own): abs(out - in) after power-up | at most 15 mV | 0.1543 mV | 1.42 mV (ff_hot) | tt, ss_cold, ff_hot |
| stage_f0_spread (own): the three stages' f0 spread at N = 86, 127, 128, 255, 256, 391 | at most 0.3 % | 0.1162..0.189 % | 0.189 % (tt) | tt |
| headroom_thd (own): THD at the middle stage's output, tone at its peak, 3.0 V, 22 kHz t = +24 and 52 kHz | at most -60 dBc | -64.35 dBc | -62.24 dBc (ff_hot vdd=3.0) | tt, ss_cold, ff_hot |
| opamp_range_gain (own): op-amp gain at 0.35 and 1.65 V, 3.0 V | at least 60 dB | 79.2 dB | 74.46 dB (ff_hot vdd=3.0) | tt, ss_cold, ff_hot |
| levelup_powerup (own): shifter output, VDDD absent | at most 100 mV | 3.09 mV | 7.201 mV (ff_hot) | tt, ss_cold, ff_hot |
| levelup_vddd_on (own): shifter output as VDDD arrives, input 0 | at most 100 mV | 7.499e-07 mV | 0.0004493 mV (ff_hot) | tt, ss_cold, ff_hot |
| levelup_delay (own): shifter switching delay into 0.5 pF | at most 100 ns | 3.936 ns | 4.311 ns (ff_hot) | tt, ss_cold, ff_hot |
| pd_current (own): current into the IP's vdd pin in power-down, the bench's 10 uA forced from a source of its own | at most 1 uA | 0.0001619 uA | 0.03949 uA (ff_hot) | tt, ss_cold, ff_hot |
| pd_wake (own): from pd falling to the output within 10 mV of its final value, 22 kHz band, out held low before | at most 200 us | 142.4 us | 169.4 us (ss_cold) | tt, ss_cold, ff_hot |
| pd_wake_code (own): level-shifted lines against the logic's outputs after wake-up | 0 | 0 | 0 (tt) | tt, ss_cold, ff_hot |
| pd_wake_dc (own): abs(out - in) after wake-up | at most 15 mV | 0.2097 mV | 1.425 mV (ff_hot) | tt, ss_cold, ff_hot |
| ofs_step (own): the output's mean step per code of ofs, 27 C, every process corner | 0.5 to 0.9 mV | 0.7046 mV | 0.7582 mV (ss_cold temp=27) | tt, ss_cold, ff_hot |
| ofs_range (own): correction each way from code 0, 27 C, every process corner | at least 15 mV | 21.83 mV | 20.13 mV (ff_hot temp=27) | tt, ss_cold, ff_hot |
| ofs_monotonic (own): least step between neighbouring codes, every code | at least 0.25 mV | 0.7026 mV | 0.6498 mV (ff_hot) | tt, ss_cold, ff_hot |
| ofs_monotonic_mismatch (own): the same, 30 mismatch samples | at least 0.25 mV | 0.6134..0.7382 mV | 0.6134 mV (tt sample 2) | tt |
| ofs_resid_27c (own): offset after the trim procedure's DC step, 27 C, mean +- 3 sigma, 30 samples | -1 to 1 mV | -0.5453..0.5342 mV | -0.5453 mV (tt temp=27, 3sigma of 30 samples) | tt |
| ofs_resid_temp (own): the same parts read at -40 and 125 C | -3 to 3 mV | -0.7323..0.6662 mV | -0.7323 mV (tt temp=125, 3sigma of 30 samples) | tt |
| model_gbw (own): the model bench's op-amp gain-bandwidth | 5e+06 to 8e+06 Hz | 7.169e+06 Hz | 7.487e+06 Hz (ss_cold) | tt, ss_cold, ff_hot |
| phase_margin_q193: the Q = 1.932 stage, extracted, in its place (after the Q = 0.518 stage, into the Q = 0.707 stage, both their drawn schematics), N = 86 and 392 | at least 55 deg | 94.37..95.41 deg | 84.7 deg (ff_hot) | tt, ss_cold, ff_hot |
| phase_margin_q052: the Q = 0.518 stage, extracted, from the 1 kohm source into the Q = 1.932 stage, N = 86 and 392 | at least 55 deg | 99.7..99.78 deg | 89.71 deg (ff_hot) | tt, ss_cold, ff_hot |
| phase_margin_q071: the Q = 0.707 stage, extracted, from the Q = 1.932 stage into 1 pF, the offset DAC on its inverting input, N = 86 and 392 | at least 55 deg | 91.46..91.78 deg | 81.77 deg (ff_hot) | tt, ss_cold, ff_hot |

Where the noise comes from (the noise bench's shares, ss_cold, 125 C, 129.4 uVrms, the CI run of c7da5ae):
the Q = 1.932 stage's R2 87.4 uV, the Q = 0.707 stage's R2 45.8 and op-amp 37.1, the Q = 1.932 stage's
op-amp 34.4, the Q = 0.518 stage's R2 32.6, R1 27.7 and op-amp 23.1, the Q = 0.707 stage's R1 26.9, the
Q = 1.932 stage's R1 25.3, the offset trim's Ro 8.0, the Q = 0.707 stage's banks 7.8, the offset DAC 5.5,
the rest under 4 uV.  With the three stages extracted the worst corner stays under the 130 uV that the
plan set for the capacitance traded down for MIM (127.6 uV with two stages schematic).

The model (models/maulden.va, OpenVAF) takes every parameter from the model bench's block simulations
at the corner (benches/model.py): the op-amp's A0, GBW (with Cc read from cells/opamp.spice) and
closed-loop output impedance, each stage's rppd R(T) and body capacitance, and each stage's C1, a's own
capacitance and C2 with a, b and the output driven apart, on the netlist the whole IP uses, in the
top's stage order.  It carries the mode pins: pd turns every stage's op-amp off and holds the output at
vss through the op-amp's output pull (rpd, the model bench's opamp_rpd_ohm), and ofs[5:0] adds ofs x
ofs_step at the output, where ofs_step is the step the model bench measures on the bias block, the
offset DAC and the last stage (figures ofs_step_mv and, the model's own, model_ofs_step_mv; the bench
fails if they differ by more than 1%).  It carries the long sweeps (`make model-sweep`, doc/model_sweep.csv,
doc/model_fc_temp.png), run on the same commit as the datasheet (doc/datasheet.md names it).

Planted faults, each run by the sign-off runs and each seen to fail its item (the op-amp's with the
three stages redrawn from the patched cell, since every stage is drawn): the op-amp's nulling
resistor left out (tests/faults/opamp_no_nulling_resistor.patch, phase_margin); the op-amp's Miller
capacitor with half its side (tests/faults/opamp_miller_quarter.patch), twice: phase_margin, and the
model bench's op-amp gain-bandwidth leaving its window (row model_gbw, 28.2 MHz at tt on a patched copy);
the code logic's ninth group read as 128 (tests/faults/capcode_group137_as_128.patch, logic_bench);
the offset trim's lines taking ofs's bits in reversed order (tests/faults/capcode_ofs_bits_reversed.patch,
logic_bench: 336 of its 384 samples wrong on a patched copy); Metal4 left out of the via stacks' least-area pads (tests/faults/layout_via_pads.patch, DRC, in each
stage's own configuration).  The
corner crossings (doc/crossings.md) are run once, outside CI, by `make crossings`, on the tree that
doc/crossings.md names.

## Area and MIM

Every analog block is drawn by a short klayout.db script of its own, every size read from its cell file:
the three stages by `layout/biquad.py STAGE`, the bias block by `layout/bias.py`, the offset DAC by
`layout/ofsdac.py` and one level shifter by `layout/levelup.py` (`make layout` draws them all into
build/layout/; the pictures are made by layout/plot_layout.py).  As drawn (bounding boxes and the MIM
layer of each GDS, `python3 layout/plot_layout.py --core` on the submitted tree):

| Block | Drawn | MIM (its GDS) | In the top | Its picture |
|---|---|---|---|---|
| Q = 0.518 stage (first) | 366.7 x 290.1 um = 106,378 um2 | 25,649 um2 | 1 | ![](doc/biquad_q052_layout.png) |
| Q = 1.932 stage (middle) | 754.2 x 279.4 um = 210,694 um2 | 78,029 um2 | 1 | ![](doc/biquad_q193_layout.png) |
| Q = 0.707 stage (last, with the offset trim's Ro) | 432.9 x 300.5 um = 130,073 um2 | 30,699 um2 | 1 | ![](doc/biquad_q071_layout.png) |
| bias block (with its vbp decoupling) | 89.0 x 36.2 um = 3,226 um2 | 1,225 um2 | 1 | ![](doc/bias_layout.png) |
| offset DAC | 135.5 x 128.1 um = 17,359 um2 | none | 1 | ![](doc/ofsdac_layout.png) |
| level shifter | 25.2 x 14.5 um = 364 um2 | none | 16 | ![](doc/levelup_layout.png) |

- Stages: banks, fixed units and the dummies of their columns, the narrow strips round C1, the dummy units
  round C2, the Miller capacitor; op-amp input pairs A B B A with dummies, mirrors interdigitated, guard
  rings round the op-amp and the switch strips.
- Bias block: the NMOS input diode and the mirror as D A B B A D by finger, the PMOS diode as D P P D, a
  substrate guard ring and NWell ties, the 35 x 35 um decoupling cap_cmim beside (top plate on vbp).
- Offset DAC: the 125 unit fingers (3 x 18 um: the reference diode's 30, the standing half's 32 and the
  binary sinks' 32 + 16 + ... + 1) in one 25 x 5 array, every group's centroid on the array's centre (the
  two 32-unit halves whose balance is code 0 interleaved), a dummy finger at each row's end and a dummy
  row top and bottom; the switches and the PMOS (the standing half's mirror A B B A with dummies) in a
  strip above, all in one substrate ring.
- Level shifter: the input inverter's thin-oxide PMOS in a vddd well of its own, 2.0 um from the vdd well
  of the latch and output (NW.b1 1.8 um, measured by tests/test_levelup_layout.py, since the kit's deck
  as signoff runs it does not judge rules between nets: signoff/pending), MN1/MN2 and MP1/MP2 side by
  side with dummies, in a substrate ring.

Each block signs off on its own configuration (KLayout DRC, netgen LVS, its row on its extraction and a
planted layout fault): signoff/biquad_q052.toml, biquad_q193.toml, biquad_q071.toml (phase margin),
signoff/bias.toml (row tail_current: the current of a copy of the op-amp's tail unit from vbp, 8.3 to
13.3 uA), signoff/ofsdac.toml (ofs_monotonic on the drawn DAC) and signoff/levelup.toml (its delay and
power-up rows); the whole IP simulates every one of them extracted.

The IP's MIM, every cap_cmim of the drawn blocks' GDS (row mim_budget, the area bench): 135,602 um2,
77.6% of the kit's recommended chip-wide maximum (MIM.gR, 174,800 um2): the integrator has 39,198 um2 left
for its own MIM.  No other block holds MIM.

The core (row core_area, the area bench: each drawn block's bounding box times its instances in the top,
plus the code logic's estimate, its synthesised cell area, 2,380 um2, over the 35% utilisation its flow
is set to, before the top's own wiring): 0.4804 mm2 against the plan's 0.40 mm2 (Maulden architecture,
"Budgets"), listed in signoff/pending; the area step comes with the switches' redraw (design review K8).

## CI time

From the whole CI run of commit 0a01dc3 (`bash .ci/run` in a fresh clone with an empty HOME, 8 cores, nothing
else running): 1,800 s, 20:35:34 to 21:05:34 UTC, exit 0, the 30 minutes the check aims at (33 minutes
for commit 4bbbc1f with one stage extracted).  Every configuration ended SIGNOFF PASS: signoff/maulden.toml
(spec 37 of 37 items, faults 5 of 5; the stretch row psrr missed, listed), and the three stages'
configurations; pytest 489 passed, 1 xfailed.  Its figures equal those of the run named under Results.
Times of each configuration as signoff's report gives them, and of the slowest benches from the file times
of their run folders (the first deck written to the last log line):

| What | Time |
|---|---|
| signoff/maulden.toml: spec check (every bench, corner and sample, run side by side) | 1,400 s |
| signoff/maulden.toml: faults (5 patched copies; the op-amp's two redraw the stages) | 282 s |
| signoff/biquad_q052.toml, biquad_q193.toml, biquad_q071.toml: DRC, LVS, extraction, spec, fault | about 40 s each |
| ofs_trim bench: 90 runs (30 samples at 27, -40 and 125 C) | 3,451 s of run time in all, 45 s at most a run |
| fc bench: 17 runs (three corners at 27, -40 and 125 C, 8 mismatch samples) | 1,315 s in all, 93 s at most a run |
| thd bench, one corner | 383-415 s |
| startup bench, one corner (its three power-up cases side by side) | 347-399 s |
| headroom bench, one corner | 236-247 s |
| pd bench, one corner | 170-175 s |

What keeps it there with three extracted stages (design review H3), every row, corner and sample kept:
the start-up bench's three power-up orders run side by side (benches/startup.py; 504 s in series before),
the thd and headroom benches' settled windows cut to the settling they show and headroom's points per
period halved, the shape bench's redundant operating points dropped (their figures unchanged: design
review H3, the commits' messages).  Each whole-IP operating point costs about 12 s (parsing the three
extracted stages and dynamic gmin stepping); nodesets on the signal path and the level shifters did not
shorten it (tried on one ofs_trim run).

## Two commands on a fresh machine

    make sim          # the main job: the whole IP at the typical corner (trim, then fc at every band; gain)
    bash .ci/run      # the tests: installs what it uses, builds everything, runs `make test`

`make test` builds the code logic from rtl/, checks the generated files against their generators, runs
the Python tests (pytest), draws every analog block (`make layout`, build/layout/BLOCK.gds), measures
LU.b and the wide-line spacings on them with the project's own rule script (`make rules`), and runs the
whole sign-off of every configuration: `signoff run signoff/maulden.toml` (the whole IP, with every drawn
block extracted) and `signoff run` of each drawn block's own configuration, signoff/biquad_q052.toml,
biquad_q193.toml, biquad_q071.toml, bias.toml, ofsdac.toml and levelup.toml (the block alone: KLayout DRC,
netgen LVS, its row on its extraction, and a planted layout fault).  `make crossings` runs each block's shortest
bench at the corner crossings, once, outside CI (doc/crossings.md).  Outside `make test` too: `make
model` (the model bench at one corner), `make model-sweep` (the model's long temperature sweeps), `make
logic` (the Icarus benches), `make flow` (the stock OpenROAD flow on the code logic), `make thd-sweep`
(THD against frequency, doc/thd_sweep.csv and .png) and `make datasheet` (doc/datasheet.md and its
plots, after `make signoff` and `make model-sweep`).

## Tools it needs

- `signoff`, the project's sign-off command (on every machine of this project). Only a run whose last
  line is SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is in signoff/pending.
- ngspice (45, with OSDI), yosys (with read_slang), python3 (3.11) with pytest, matplotlib and klayout's
  module (`klayout.db`), KLayout, Magic and netgen (used by signoff for DRC, extraction and LVS), GNU
  make.  .ci/run installs pytest and matplotlib (pip), klayout's module where it is missing, and make
  (apt); the rest comes with the machine.
- OpenVAF (the model), Icarus Verilog 13 (iverilog, vvp: the logic bench), OpenROAD with the stock
  OpenROAD flow under `FLOW_HOME` (the flow bench; .ci/run defaults it to /opt/orfs/flow).
- The IHP SG13G2 kit under `PDK_ROOT` (ihp-sg13g2: sg13_hv and sg13_lv MOS, rppd, cap_cmim, the
  sg13g2_stdcell library).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: opamp (with its power-down pulls), bias (with power-down), ofsdac (the offset DAC), capbank (with estimated plate parasitics; its selecting NMOS a multiple xn of the rule's width where a stage asks), capbank_d (the drawn banks, cap_cmim only), levelup; cap_cmim.py (reads a cap_cmim line's size, for the model bench and the layout); biquad_q052, biquad_q193, biquad_q071 (the drawn stages' schematics, no estimates, R1 and R2 in equal segments; the Q = 0.707 stage with the offset trim's Ro) typed out by cells/gen_biquads.py from the Sallen-Key equations; maulden (the top, included by the benches) |
| layout/ | biquad.py, the klayout.db script that draws any of the three stages from its schematic (`python3 layout/biquad.py STAGE`); bias.py, ofsdac.py and levelup.py, one script for each peripheral block, every size from its cell file; plot_layout.py (the blocks' pictures, the IP's MIM and the core's area, the area bench's figures); rules.py, the project's own measure of LU.b and the wide-line spacings (doc/rules.md) |
| crossings/ | maulden_crossings.toml (the crossing corners, outside signoff/ so CI does not run it) and run.py, which writes doc/crossings.md |
| rtl/ | capcode.sv (combinational code logic), its table capcode_table.svh generated by gen_capcode_table.py |
| synth/ | yosys script for capcode, and netlist2spice.py, which types the mapped netlist out as SPICE |
| models/ | maulden.va, the Verilog-A model (OpenVAF); capcode_table.vams, its code table, generated by rtl/gen_capcode_table.py; sweep.py, the long temperature sweeps on the model (make model-sweep) |
| flow/ | the kit's stock OpenROAD flow for capcode: capcode/config.mk and constraint.sdc, and run.py, the flow bench |
| mk/ | make rules for the code logic |
| benches/ | plain ngspice decks and command benches (Python) for every row; fixture_ip.spice is the whole-IP fixture |
| python/maulden_trim/ | the trim procedure (product code): two tones in a CSV -> trim code t; with --dc, two DC readings -> offset code ofs |
| tests/ | pytest tests of the trim procedure, the code table, the benches' measurement code (model, logic and flow benches too) and the rule script; tests/cases/ holds the inputs the project writes; tests/faults/ the planted faults (patches, each a deliberate test bug) |
| signoff/ | maulden.toml (benches, cells, own rows, faults) and one configuration of kind analog for each drawn block, biquad_q052.toml, biquad_q193.toml, biquad_q071.toml, bias.toml, ofsdac.toml and levelup.toml, each including its equal copy of the lock (maulden.limits.toml, biquad_q0xx.limits.toml, bias.limits.toml, ofsdac.limits.toml, levelup.limits.toml); pending |
| doc/ | datasheet.md with its generator datasheet.py and plots (response_tt.png, noise_125c.png, model_fc_temp.png, the three stages' layout pictures); model_sweep.csv and model_stopband.csv (from make model-sweep); thd_sweep.csv, thd_sweep.png and their generator thd_curve.py (from make thd-sweep); design_review.rst (findings and what covers them), design_notes.md (design failures, causes, fixes), crossings.md (generated), rules.md |
