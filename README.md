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
Results (commit 2216d79): whole IP, transistors, every analog block extracted, at tt, ss_cold and
ff_hot unless the row says otherwise.

| Mode | What it does | Row: figure at tt (worst, corner) | Limit |
|---|---|---|---|
| power-down, pd = 1 | the bias block keeps absorbing the host's 10 uA in its input diode (ibias does not move), cuts the NMOS mirror's gate from it and pulls it to vss, pulls vbp to VDD; the offset DAC's own mirror line goes to vss; every op-amp's tail, d1, x and output go to vss, so out is held low | pd_current: 0.32 nA (38 nA, ff_hot) at the IP's vdd pin | at most 1 uA |
| wake-up, pd falling | the bias and op-amps return; the filter settles from the held-low output (22 kHz band, the slowest) | pd_wake: 142.6 us (169.6 us, ss_cold); pd_wake_code 0 wrong bits; pd_wake_dc 0.22 mV (1.39 mV, ff_hot) | 200 us; 0; 15 mV |
| offset trim, ofs[5:0] | a current DAC (cells/ofsdac.spice) sinks ofs x Iu (Iu = 10 uA / 30) from the last stage's inverting input, closed through 2.0 kohm of rppd (Ro) from the stage's out: out moves by ofs x Iu Ro | ofs_step: 0.705 mV (0.650 ff_hot to 0.758 ss_cold, 27 C); ofs_range: 21.8 mV each way (20.1 mV, ff_hot); ofs_monotonic: least step 0.702 mV (0.649 mV, ff_hot; 0.582 mV over 30 mismatch samples) | 0.5 to 0.9 mV; at least 15 mV; at least 0.25 mV |
| offset trim, after the trim procedure's DC step | each of 30 fixed-seed mismatch samples trimmed at 27 C and 3.3 V by python/maulden_trim (readings at ofs = 0 and -32), then read at 27, -40 and 125 C | ofs_resid_27c: -0.56..+0.65 mV (mean +- 3 sigma); ofs_resid_cold: -0.82..+0.83 mV at -40 C; ofs_resid_hot: -0.74..+0.62 mV at 125 C | within 1 mV; within 3 mV; within 3 mV |

Untrimmed (ofs = 0) the output offset is -8.4..+9.3 mV (row offset, mean +- 3 sigma of 30 samples, the
same run; the offset bench reads it as the trim's first tester reading).  What the modes cost the other
rows was measured when they were built (the CI run of commit 787a58c against that of 4bbbc1f): the supply
current 235.1 uA at the IP's pin (211.6 uA before, which held the host's 10 uA; the offset DAC draws about
31 uA), phase margin -0.9 deg at worst, THD at 2 kHz +0.5 dB at worst, noise +0.3 uV (Ro 8.0 and the DAC
5.5 uV of it now), supply rejection +0.3 dB.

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
after the Python packages installed by hand were removed from the machine, on commit 2216d79
(2026-12-26, 01:10 to 01:35 UTC, 1,514 s on 8 cores, 148.5 CPU-minutes, exit 0):
- `signoff run signoff/maulden.toml`: spec check 39 of 40 items, every locked row met at every corner;
  the one item missed is the project's own row core_area (0.4804 mm2 against 0.40, listed in
  signoff/pending); the stretch row psrr missed at ss_cold, 48.36 dB (listed); faults 5 of 5 caught.
  Verdict SIGNOFF OPEN: all that failed is in signoff/pending.
- Each drawn block's own configuration ended SIGNOFF PASS (KLayout DRC clean, netgen LVS matched, its row
  on its extraction met at every corner, its planted layout fault caught): signoff/biquad_q052.toml,
  biquad_q193.toml, biquad_q071.toml, bias.toml, ofsdac.toml, levelup.toml.
- pytest 503 passed, 1 xfailed (the listed trim miss).

Corners: tt (27 C, 3.3 V), ss_cold (-40 C, 3.0 V, high R and C), ff_hot (125 C, 3.6 V, low R and C);
every trimmed bench trims at the tester's 27 C and 3.3 V first.  Source, for every whole-IP row: every
analog block drawn and extracted by Magic (capacitance): the three stages, the bias block, the offset
DAC and the sixteen level shifters; the code logic as synthesised kit cells (signoff labels such a mixed
netlist "schematic"); the op-amp range row is the op-amp alone, schematic; the logic and flow rows the RTL
and the routed logic; the rows named after a configuration are that block alone, extracted.
doc/datasheet.md (made by `make datasheet`) gives min, typ and max of every row.

| Row | Limit | Figure at tt | Worst over what was run | Corners run |
|---|---|---|---|---|
| fc_27c_tt: -3 dB frequency error after the 27 C trim (at 3.3 V), every band | at most 3 % | 1.306 % | 1.306 % (tt temp=27) | tt |
| fc_27c: the same at every corner | at most 3 % | 1.306 % | 1.855 % (ff_hot temp=27) | tt, ss_cold, ff_hot |
| fc_temp: the same at -40 C and 125 C | at most 8 % | 2.021..2.358 % | 2.888 % (ff_hot temp=-40) | tt, ss_cold, ff_hot |
| fc_27c_mismatch: the same over 8 mismatch samples | at most 3 % | 1.223..1.347 % | 1.347 % (tt temp=27 sample 5) | tt |
| gain_1k: passband gain at 1 kHz, every band | -0.1 to 0.1 dB | 0.0007188..0.000762 dB | -0.007342 dB (ff_hot) | tt, ss_cold, ff_hot |
| stopband: 156 kHz-2 MHz, 52 kHz code, trimmed | at least 50 dB | 57.95 dB | 56.94 dB (ss_cold) | tt, ss_cold, ff_hot |
| noise: 10 Hz-1 MHz, 52 kHz code, 125 C, trimmed (.noise) | at most 160 uV | 123 uV | 129.4 uV (ss_cold temp=125) | tt, ss_cold, ff_hot |
| thd: 2 kHz, 1.0 Vpp at 3.0 V, every band | at most -60 dBc | -86.23..-81.44 dBc | -80.47 dBc (ff_hot vdd=3.0) | tt, ss_cold, ff_hot |
| phase_margin: each op-amp in its stage, least and greatest code (N = 86, 392) | at least 55 deg | 88.31..99.77 deg | 79.09 deg (ff_hot) | tt, ss_cold, ff_hot |
| supply_current: current at the IP's vdd pin, 3.3 V, 27 C, from a transient (the bench's 10 uA from a source of its own, design review H5) | at most 400 uA | 235.1 uA | 235.1 uA (tt) | tt |
| startup: settling after power-up, either supply first, VDDD late | at most 200 us | 91.21..133 us | 158.7 us (ss_cold) | tt, ss_cold, ff_hot |
| offset (stretch): mean +- 3 sigma, 30 samples | -15 to 15 mV | -8.415..9.269 mV | 9.269 mV (tt, 3sigma of 30 samples) | tt |
| psrr (stretch): VDD at 10 kHz | at least 50 dB | 48.97 dB | 48.36 dB (ss_cold) | tt, ss_cold, ff_hot |
| model_fc: the model's -3 dB frequency against the transistors', every band | at most 2 % | 0.6287 % | 0.6598 % (ss_cold) | tt, ss_cold, ff_hot |
| logic_bench: 256 band and trim codes and 128 pd and ofs codes (n, p, d) against the bench's own reference | 0 | 0 | 0 (tt) | tt |
| logic_reset: unknown output bits from time zero | 0 | 0 | 0 (tt) | tt |
| flow_setup: setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 5.729 ns | 5.729 ns (tt) | tt |
| flow_hold: hold slack, the same | at least 0 ns | 0.2501 ns | 0.2501 ns (tt) | tt |
| flow_violations: routing DRC, antenna, slew, capacitance, fanout | 0 | 0 | 0 (tt) | tt |
| shape_dev (own): deviation from ideal Butterworth up to fc, every band at t = +-24 | at most 0.1 dB | 0.02764..0.09035 dB | 0.09035 dB (tt) | tt |
| startup_code (own): the sixteen level-shifted lines (c[8:0], pd, ofs[5:0]) against the logic's outputs after power-up | 0 | 0 | 0 (tt) | tt, ss_cold, ff_hot |
| startup_dc (own): abs(out - in) after power-up | at most 15 mV | 0.1644 mV | 1.381 mV (ff_hot) | tt, ss_cold, ff_hot |
| stage_f0_spread (own): the three stages' f0 spread at N = 86, 127, 128, 255, 256, 391 | at most 0.3 % | 0.09613..0.2008 % | 0.2008 % (tt) | tt |
| headroom_thd (own): THD at the middle stage's output, tone at its peak, 3.0 V, 22 kHz t = +24 and 52 kHz | at most -60 dBc | -64.39 dBc | -62.27 dBc (ff_hot vdd=3.0) | tt, ss_cold, ff_hot |
| opamp_range_gain (own): op-amp gain at 0.35 and 1.65 V, 3.0 V | at least 60 dB | 79.2 dB | 74.46 dB (ff_hot vdd=3.0) | tt, ss_cold, ff_hot |
| levelup_powerup (own): shifter output, VDDD absent (the shifter extracted) | at most 100 mV | 4.01 mV | 16.39 mV (ff_hot) | tt, ss_cold, ff_hot |
| levelup_vddd_on (own): shifter output as VDDD arrives, input 0 (extracted) | at most 100 mV | 8.048e-07 mV | 0.0004047 mV (ff_hot) | tt, ss_cold, ff_hot |
| levelup_delay (own): shifter switching delay into 0.5 pF (extracted) | at most 100 ns | 4.17 ns | 4.51 ns (ff_hot) | tt, ss_cold, ff_hot |
| pd_current (own): current into the IP's vdd pin in power-down, the bench's 10 uA forced from a source of its own | at most 1 uA | 0.0003195 uA | 0.03839 uA (ff_hot) | tt, ss_cold, ff_hot |
| pd_wake (own): from pd falling to the output within 10 mV of its final value, 22 kHz band, out held low before | at most 200 us | 142.6 us | 169.6 us (ss_cold) | tt, ss_cold, ff_hot |
| pd_wake_code (own): level-shifted lines against the logic's outputs after wake-up | 0 | 0 | 0 (tt) | tt, ss_cold, ff_hot |
| pd_wake_dc (own): abs(out - in) after wake-up | at most 15 mV | 0.2207 mV | 1.386 mV (ff_hot) | tt, ss_cold, ff_hot |
| ofs_step (own): the output's mean step per code of ofs, 27 C, every process corner | 0.5 to 0.9 mV | 0.7046 mV | 0.7582 mV (ss_cold temp=27) | tt, ss_cold, ff_hot |
| ofs_range (own): correction each way from code 0, 27 C, every process corner | at least 15 mV | 21.83 mV | 20.13 mV (ff_hot temp=27) | tt, ss_cold, ff_hot |
| ofs_monotonic (own): least step between neighbouring codes, every code (the DAC extracted) | at least 0.25 mV | 0.7024 mV | 0.6494 mV (ff_hot) | tt, ss_cold, ff_hot |
| ofs_monotonic_mismatch (own): the same, 30 mismatch samples | at least 0.25 mV | 0.5824..0.7256 mV | 0.5824 mV (tt sample 4) | tt |
| ofs_resid_27c (own): offset after the trim procedure's DC step, 27 C, mean +- 3 sigma, 30 samples | -1 to 1 mV | -0.5589..0.6482 mV | 0.6482 mV (tt, 3sigma of 30 samples) | tt |
| ofs_resid_cold (own): the same parts read at -40 C | -3 to 3 mV | -0.8206..0.8256 mV | 0.8256 mV (tt, 3sigma of 30 samples) | tt |
| ofs_resid_hot (own): the same parts read at 125 C | -3 to 3 mV | -0.7376..0.6196 mV | -0.7376 mV (tt, 3sigma of 30 samples) | tt |
| model_gbw (own): the model bench's op-amp gain-bandwidth | 5e+06 to 8e+06 Hz | 7.169e+06 Hz | 7.487e+06 Hz (ss_cold) | tt, ss_cold, ff_hot |
| core_area (own): the drawn blocks' areas as the top holds them and the code logic's estimate | at most 0.4 mm2 | 0.4804 mm2 | 0.4804 mm2 (tt) | tt |
| mim_budget (own): the IP's MIM from the drawn blocks' GDS, share of MIM.gR | at most 80 % | 77.58 % | 77.58 % (tt) | tt |
| phase_margin_q193: the Q = 1.932 stage, extracted, in its place (after the Q = 0.518 stage, into the Q = 0.707 stage, both their drawn schematics), N = 86 and 392 | at least 55 deg | 94.37..95.41 deg | 84.7 deg (ff_hot) | tt, ss_cold, ff_hot |
| phase_margin_q052: the Q = 0.518 stage, extracted, from the 1 kohm source into the Q = 1.932 stage, N = 86 and 392 | at least 55 deg | 99.7..99.78 deg | 89.71 deg (ff_hot) | tt, ss_cold, ff_hot |
| phase_margin_q071: the Q = 0.707 stage, extracted, from the Q = 1.932 stage into 1 pF, the offset DAC on its inverting input, N = 86 and 392 | at least 55 deg | 91.46..91.78 deg | 81.77 deg (ff_hot) | tt, ss_cold, ff_hot |
| tail_current (bias.toml): a copy of the op-amp's tail unit on vbp, drain at 1.71 V, the host's 10 uA in; the block extracted | 8.3 to 13.3 uA | 10.6 uA | 10.46 uA (ss_cold) | tt, ss_cold, ff_hot |
| ofs_monotonic (ofsdac.toml): the drawn DAC extracted, the bias block and the last stage schematic | at least 0.25 mV | 0.7025 mV | 0.6494 mV (ff_hot) | tt, ss_cold, ff_hot |
| levelup_powerup (levelup.toml): the same, VDDD absent | at most 100 mV | 4.01 mV | 16.39 mV (ff_hot) | tt, ss_cold, ff_hot |
| levelup_vddd_on (levelup.toml): the same, VDDD arriving | at most 100 mV | 8.048e-07 mV | 0.0004047 mV (ff_hot) | tt, ss_cold, ff_hot |
| levelup_delay (levelup.toml): one shifter alone, extracted | at most 100 ns | 4.17 ns | 4.51 ns (ff_hot) | tt, ss_cold, ff_hot |

What moved from the review's run (design review K4-K10: a fresh-clone run of the landed head, commit
7df1f14, whose figures equal this README's previous edition, the CI run of commit c7da5ae), and why:
- model_fc 1.99% -> 0.66%: the model builds each bank group by group from the model bench's block
  simulations (design review K10).
- phase_margin 81.8 -> 79.1 deg at ff_hot, in the whole IP's pm bench: the offset DAC is extracted now,
  and its drains and wiring add capacitance on the Q = 0.707 stage's inverting input (that stage's own
  configuration, with the DAC schematic there, still reads 81.8 deg).
- levelup_powerup 7.2 -> 16.4 mV and levelup_delay 4.31 -> 4.51 ns at ff_hot: the shifter extracted (its
  wiring's coupling and capacitance); far from their 100 mV and 100 ns.
- offset -8.50..+6.93 -> -8.42..+9.27 mV, ofs_monotonic_mismatch 0.613 -> 0.582 mV, ofs_resid_27c
  -0.55..+0.53 -> -0.56..+0.65 mV, and fc_27c_mismatch 1.336 -> 1.347%: the mismatch samples draw anew.
  Magic extracts each finger of the offset DAC, the bias block and the level shifters as a device of its
  own with its own draw (a schematic device of 32 fingers had one), and the draws follow the extracted
  netlist's order; the 30 samples are another set of the same population.
- ofs_resid_temp is now two rows, ofs_resid_cold (-0.82..+0.83 mV at -40 C) and ofs_resid_hot
  (-0.74..+0.62 mV at 125 C): one run a sample reads both ends (design review K5).
- startup (158.4 -> 158.7 us at ss_cold), pd_wake (169.4 -> 169.6 us) and thd (0.01-0.02 dB): the
  transients' step caps loosened (design review K5; each commit gives the figures before and after).
- stage_f0_spread 0.189 -> 0.201% and shape_dev 0.0899 -> 0.0904 dB: the bias block and the DAC
  extracted move the op-amps' bias slightly.
- psrr 48.30 -> 48.36 dB at ss_cold (stretch, listed).
- New rows: core_area and mim_budget (the area bench on the drawn blocks' GDS), and each peripheral
  block's own (tail_current, ofs_monotonic on the drawn DAC, the shifter's three rows).

Where the noise comes from (the noise bench's shares, ss_cold, 125 C, 129.4 uVrms, the CI run named above):
the Q = 1.932 stage's R2 87.4 uV, the Q = 0.707 stage's R2 45.8 and op-amp 37.1, the Q = 1.932 stage's
op-amp 34.4, the Q = 0.518 stage's R2 32.6, R1 27.7 and op-amp 23.1, the Q = 0.707 stage's R1 26.9, the
Q = 1.932 stage's R1 25.3, the offset trim's Ro 8.0, the Q = 0.707 stage's banks 7.8, the offset DAC 5.5,
the bias block 3.1, the rest under 4 uV.  With every block extracted the worst corner stays under the
130 uV that the plan set for the capacitance traded down for MIM.

The model (models/maulden.va, OpenVAF) takes every parameter from the model bench's block simulations
at the corner (benches/model.py): the op-amp's A0, GBW (with Cc read from cells/opamp.spice) and
closed-loop output impedance, each stage's rppd R(T) and body capacitance, and each stage's C1, a's own
capacitance and C2 group by group (each bank's fixed part, each of its nine groups' value with that group
alone selected, and the couplings of the two largest groups' straps with the others), with a, b and the
output driven apart, on the netlist the whole IP uses, in the top's stage order; the model takes the
groups' selects from the logic's own table (models/capcode_table.vams, capcode_sel), so its banks carry
the drawn banks' constant per selected group (design review K10).  It carries the mode pins: pd turns every stage's op-amp off and holds the output at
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
logic_bench: 336 of its 384 samples wrong on a patched copy); Metal4 left out of the via stacks' least-area
pads (tests/faults/layout_via_pads.patch, DRC, in each stage's own configuration); the bias block's
decoupling capacitor with its plates swapped (tests/faults/bias_decap_plates_swapped.patch, LVS); two
fingers of the offset DAC's 32-unit sink on the 16-unit sink's drain (tests/faults/ofsdac_mn5_fingers_on_s4.patch,
LVS); the level shifter's input inverter PMOS drawn in the vdd well (tests/faults/levelup_inverter_pmos_in_vdd_well.patch,
LVS: vddd and vdd shorted).  The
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

From the whole CI run named under Results: `time bash .ci/run` (GNU time, which counts every process it
starts) in a fresh clone of commit 2216d79 with an empty HOME and shared/ beside it, after the Python
packages installed by hand were removed (pip uninstall), 8 cores, nothing else running, exit 0:

| What | Time |
|---|---|
| .ci/run, wall | 1,514 s (25.2 minutes; the aim is at most 30) |
| .ci/run, CPU (user + sys of every process) | 8,909 s (148.5 minutes; at most 160, so that a two-core machine ends within about 90 minutes) |
| the same on commit 51bbc05 (the docs of this run added; 2026-12-26, 02:00 to 02:25 UTC) | 1,510 s wall, 8,848 s CPU (147.5 minutes); every configuration's values.csv equal to 2216d79's |
| signoff/maulden.toml: spec check (every bench, corner and sample, side by side) | 1,013 s |
| signoff/maulden.toml: faults (5 patched copies; the op-amp's three redraw the blocks) | 315 s |
| each drawn block's own configuration (DRC, LVS, extraction, its row, its fault) | 40-45 s a stage, 5-30 s a peripheral block |

The benches that cost the most: the run folders' times (first deck written to last log line) summed over
their runs, startup's three times over since each of its runs starts three ngspice processes.  They are
wall times of runs that shared the 8 cores, so they overstate each run's own CPU by that sharing.

| Bench | Runs | Time summed | Longest run |
|---|---|---|---|
| offset (untrimmed offset and the offset trim, 30 mismatch samples, 7 operating points each) | 30 | 35.8 min | 123 s |
| startup (three power-up orders side by side, three corners) | 3 x 3 | 23.7 min | 178 s |
| fc (three corners at 27, -40 and 125 C, 8 mismatch samples) | 17 | 21.4 min | 87 s |
| headroom (two cases of a trim, an AC and a transient) | 3 | 15.3 min | 314 s |
| ofsdac (every code in one DC sweep, 3 corners and 30 mismatch samples) | 33 | 12.2 min | 26 s |

What brought it from about 240 CPU-minutes (design review K5) to this, every row, corner and sample kept,
each lever's figures before and after in its commit's message:
- the tester's two tones in one AC analysis (one operating point less in every trimmed run);
- the offset trim's readings at 27, -40 and 125 C in one process a sample, the temperature set in the
  control block (the same figures to ten digits), instead of a run a temperature that trimmed again, and
  the untrimmed offset read as the trim's first tester reading at tt (the very deck, the same figure to
  ten digits), not in a run of its own;
- the offset DAC's 64 codes in one DC sweep, each from its neighbour's operating point (within 0.5 uV);
- the transients' step caps where the figures move by less than their resolution: thd 2 us (0.015 dB),
  startup and pd 0.5 us (settling read up to 0.45 us later).
Each whole-IP operating point still costs about 12 s (dynamic gmin stepping, which the analog blocks in
the whole circuit ask for); KLU, nodesets and continuation were tried and not kept (design notes, "CI's
CPU time").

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
