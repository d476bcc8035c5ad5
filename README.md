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

```
            VDDD (1.08-1.32 V)               VDD 3.0-3.6 V
 band[1:0] -+  +---------+ n[8:0]  +-----------+ c[8:0] (VDD levels, to all six banks; each bank makes its own cb)
 trim[5:0] -+->| capcode |-------->| levelup x9|--------------+--------------+--------------+
               +---------+         +-----------+              v              v              v
  in -(1 kohm src)-------------> [biquad_q052] --> [biquad_q193] --> [biquad_q071] --> out (1 pF)
                                     ^ vbp             ^ vbp             ^ vbp
  ibias (10 uA in) --> [bias] -------+-----------------+-----------------+
```

## Results

Figures from one whole sign-off run of both configurations, `make signoff` on this machine on
2026-12-25 (04:46 to 05:07 UTC, 8 cores), on the working tree of commit 6663e62 before its last edits.
The whole CI run on that commit (`bash .ci/run` in a fresh clone with an empty HOME, 05:14 to 05:35 UTC)
exited 0 and gave values.csv files equal, figure for figure, to that run's for both configurations.
`signoff run signoff/maulden.toml` ended SIGNOFF OPEN (every
locked row met; only the project's own row shape_dev missed, listed in signoff/pending) and `signoff run
signoff/biquad_q193.toml` ended SIGNOFF PASS (KLayout DRC clean, netgen LVS matched, phase_margin_q193
met).  Corners: tt (27 C, 3.3 V), ss_cold (-40 C, 3.0 V, high R and C), ff_hot (125 C, 3.6 V, low R and
C).  Source, for every whole-IP row: the Q = 1.932 stage drawn (layout/biquad_q193.py) and extracted by
Magic (capacitance), the rest transistor-level schematics of cells/ (signoff labels such a mixed netlist
"schematic"), the code logic as synthesised kit cells.  doc/datasheet.md (made by `make datasheet` from
this run) gives min, typ and max of every row.

| Row | Limit | Figure at tt | Worst over what was run | Corners run | Source |
|---|---|---|---|---|---|
| fc_27c_tt: -3 dB frequency error after the 27 C trim, every band | at most 3% | 0.79% | 0.79% | tt | stage 3 extracted, rest schematic |
| fc_27c: the same at every corner | at most 3% | 0.79% | 1.98% (ss_cold) | tt, ss_cold, ff_hot | stage 3 extracted, rest schematic |
| fc_temp: the same at -40 C and 125 C | at most 8% | 0.49% (-40 C), 2.91% (125 C) | 4.12% (ss_cold, 125 C) | all three, each at -40 and 125 C | stage 3 extracted, rest schematic |
| fc_27c_mismatch: the same over 8 mismatch samples | at most 3% | 0.77..0.87% | 0.87% | tt, 8 samples | stage 3 extracted, rest schematic |
| gain_1k: passband gain at 1 kHz, every band | 0 +- 0.1 dB | -0.0013..-0.0007 dB | -0.0072 dB (ff_hot) | all three | stage 3 extracted, rest schematic |
| stopband: 156 kHz-2 MHz, 52 kHz code, trimmed, with the extracted Q = 1.932 stage in place | at least 50 dB | 58.2 dB | 58.2 dB (ss_cold) | all three | stage 3 extracted, rest schematic |
| noise: 10 Hz-1 MHz, 52 kHz code, 125 C, trimmed (.noise) | at most 160 uVrms | 146.3 uV | 152.3 uV (ss_cold) | all three at 125 C | stage 3 extracted, rest schematic |
| thd: 2 kHz, 1.0 Vpp at 3.0 V, every band | at most -60 dBc | -78.6 dBc | -78.1 dBc (ff_hot) | all three at 3.0 V | stage 3 extracted, rest schematic |
| phase_margin: each op-amp in its stage, least and greatest code (N = 96, 392) | at least 55 deg | 82.3 deg | 73.3 deg (ff_hot) | all three | stage 3 extracted, rest schematic |
| phase_margin_q193: the drawn stage alone, fed by a schematic Q = 0.707 stage, into 1 pF, N = 96 and 392 | at least 55 deg | 82.3 deg | 73.3 deg (ff_hot) | all three | extracted (signoff/biquad_q193.toml) |
| supply_current: VDD, 3.3 V, 27 C, from a transient | at most 400 uA | 211.6 uA | 211.6 uA | tt | stage 3 extracted, rest schematic |
| startup: settling after power-up, either supply first, VDDD late | at most 200 us | 137.4 us | 163.2 us (ss_cold) | all three | stage 3 extracted, rest schematic |
| offset (stretch): mean +- 3 sigma, 30 samples | within +-15 mV | -10.0..+9.9 mV | 10.0 mV | tt, 30 samples | stage 3 extracted, rest schematic |
| psrr (stretch): VDD at 10 kHz | at least 50 dB | 51.2 dB | 50.6 dB (ss_cold) | all three | stage 3 extracted, rest schematic |
| model_fc: the Verilog-A model's -3 dB frequency against the transistors', every band, after the model's own trim | at most 2% | 0.39% | 0.55% (ff_hot) | all three | model against stage 3 extracted, rest schematic |
| logic_bench: the self-checking Icarus bench, 256 codes against its own reference | 0 mismatches | 0 | 0 | no corner (Icarus) | RTL |
| logic_reset: the reset state from time zero, unknown output bits | 0 | 0 | 0 | no corner (Icarus) | RTL |
| flow_setup: setup slack of the routed logic, slow and fast Liberty, 5% derate | at least 0 ns | 5.73 ns (slow) | 5.73 ns | the flow's slow and fast | routed logic (OpenROAD) |
| flow_hold: hold slack, the same | at least 0 ns | 0.23 ns (fast) | 0.23 ns | the flow's slow and fast | routed logic (OpenROAD) |
| flow_violations: routing DRC, antenna, slew, capacitance and fanout violations | 0 | 0 | 0 | the flow's platform | routed logic (OpenROAD) |
| shape_dev (the project's own row): deviation from ideal Butterworth up to fc, every band at t = +-24 | at most 0.1 dB | 0.176 dB (missed; pending) | 0.176 dB | tt | stage 3 extracted, rest schematic |

Where the noise comes from (the noise bench's shares, ss_cold, 125 C, 152.3 uVrms, in the previous
whole CI run; the circuit has not changed since): stage 3 R2 111.7 uV, stage 3 op-amp 54.8, stage 2 R2
48.3, stage 2 R1 33.0, stage 2 op-amp 30.9, stage 1 R2 27.4, stage 3 R1 26.0, stage 1 op-amp 24.2,
stage 1 R1 23.3, stage 3 banks 11.1, the rest under 5 uV.

The model (models/maulden.va, OpenVAF) takes every parameter from the model bench's block simulations
at the corner (benches/model.py): the op-amp's A0, GBW and closed-loop output impedance, each stage's
rppd R(T) and body capacitance, and each stage's C1, a's own capacitance and C2 with a, b and the
output driven apart, on the netlist the whole IP uses.  It carries the long sweeps (`make model-sweep`,
doc/model_sweep.csv, doc/model_fc_temp.png): after the model's own 27 C trim, the worst fc error from
-40 to 125 C over the four bands is 2.53% with the tt parameters, 3.58% with ss_cold's and 2.60% with
ff_hot's (run 2026-12-25 05:08 UTC).

Planted faults, each run by the same sign-off runs and each seen to fail its item: the op-amp's
nulling resistor left out (tests/faults/opamp_no_nulling_resistor.patch, phase_margin); the op-amp's
Miller capacitor with half its side, which moves the GBW the model bench prints from 7.18 to 28.2 MHz
(tests/faults/opamp_miller_quarter.patch, phase_margin); the code logic's ninth group read as 128
(tests/faults/capcode_group137_as_128.patch, logic_bench); Metal4 left out of the via stacks'
least-area pads (tests/faults/layout_via_pads.patch, DRC).  The corner crossings (doc/crossings.md)
were run once, outside CI, by `make crossings`, before the last layout changes (shielding of a and b,
the stage's f0 alignment); they are not run again here.

## Area and MIM

The drawn Q = 1.932 biquad (layout/biquad_q193.py, `make layout`, picture doc/biquad_q193_layout.png
made by layout/plot_layout.py) is 754.2 x 253.3 um = 191,049 um2.  Its MIM: the C1 bank, the C2 bank,
the fixed units (two fixed columns in C1, with dummy units in their free slots), the Miller capacitor and
the dummies (narrow MIM strips around C1, full units around C2), 78,062 um2 in all, as the layout
script prints.  Every MIM device of the IP, with every dummy counted by the drawn stage's own rule (the
three stages' banks, fixed units and fixed-column dummies, strips round each C1 and a ring of dummy units
round each C2, the three Miller capacitors, the bias decoupling) comes to 135,608 um2, 77.6% of the kit's
recommended chip-wide maximum (MIM.gR, 174,800 um2), as the layout script prints: the integrator has
39,192 um2 left for its own MIM.

## Two commands on a fresh machine

    make sim          # the main job: the whole IP at the typical corner (trim, then fc at every band; gain)
    bash .ci/run      # the tests: installs what it uses, builds everything, runs `make test`

`make test` builds the code logic from rtl/, checks the generated files against their generators, runs
the Python tests (pytest), draws the Q = 1.932 biquad (`make layout`, build/layout/biquad_q193.gds),
measures LU.b and the wide-line spacings on it with the project's own rule script (`make rules`), and
runs the whole sign-off of both configurations: `signoff run signoff/maulden.toml` (the whole IP, with
the drawn stage extracted) and `signoff run signoff/biquad_q193.toml` (the drawn stage alone: KLayout
DRC, netgen LVS, phase_margin_q193 on its extraction).  `make crossings` runs each block's shortest
bench at the corner crossings, once, outside CI (doc/crossings.md).  Outside `make test` too: `make
model` (the model bench at one corner), `make model-sweep` (the model's long temperature sweeps), `make
logic` (the Icarus benches), `make flow` (the stock OpenROAD flow on the code logic) and `make
datasheet` (doc/datasheet.md and its plots, after `make signoff` and `make model-sweep`).

## Tools it needs

- `signoff`, the project's sign-off command (on every machine of this project). Only a run whose last
  line is SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is in signoff/pending.
- ngspice (45, with OSDI), yosys (with read_slang), python3 (3.11) with pytest and klayout's module
  (`klayout.db`), KLayout, Magic and netgen (used by signoff for DRC, extraction and LVS), GNU make.
- OpenVAF (the model), Icarus Verilog 13 (iverilog, vvp: the logic bench), OpenROAD with the stock
  OpenROAD flow under `FLOW_HOME` (the flow bench; .ci/run defaults it to /opt/orfs/flow).
- For `make model-sweep` and `make datasheet` only: python3's matplotlib (`pip install matplotlib`).
- The IHP SG13G2 kit under `PDK_ROOT` (ihp-sg13g2: sg13_hv and sg13_lv MOS, rppd, cap_cmim, the
  sg13g2_stdcell library).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: opamp, bias, capbank (with estimated plate parasitics; its selecting NMOS a multiple xn of the rule's width where a stage asks), capbank_d (the drawn banks, cap_cmim only), levelup; cap_cmim.py (reads a cap_cmim line's size, for the model bench and the layout); biquad_q052/q071 (schematic, with estimates) and biquad_q193 (the drawn stage's schematic, no estimates, R1 and R2 in equal segments) typed out by cells/gen_biquads.py from the Sallen-Key equations; maulden (the top, included by the benches) |
| layout/ | biquad_q193.py, the klayout.db script that draws the Q = 1.932 stage; plot_layout.py (doc/biquad_q193_layout.png); rules.py, the project's own measure of LU.b and the wide-line spacings (doc/rules.md) |
| crossings/ | maulden_crossings.toml (the crossing corners, outside signoff/ so CI does not run it) and run.py, which writes doc/crossings.md |
| rtl/ | capcode.sv (combinational code logic), its table capcode_table.svh generated by gen_capcode_table.py |
| synth/ | yosys script for capcode, and netlist2spice.py, which types the mapped netlist out as SPICE |
| models/ | maulden.va, the Verilog-A model (OpenVAF); capcode_table.vams, its code table, generated by rtl/gen_capcode_table.py; sweep.py, the long temperature sweeps on the model (make model-sweep) |
| flow/ | the kit's stock OpenROAD flow for capcode: capcode/config.mk and constraint.sdc, and run.py, the flow bench |
| mk/ | make rules for the code logic |
| benches/ | plain ngspice decks and command benches (Python) for every row; fixture_ip.spice is the whole-IP fixture |
| python/maulden_trim/ | the trim procedure (product code): two tones in a CSV -> trim code |
| tests/ | pytest tests of the trim procedure, the code table, the benches' measurement code (model, logic and flow benches too) and the rule script; tests/cases/ holds the inputs the project writes; tests/faults/ the planted faults (patches, each a deliberate test bug) |
| signoff/ | maulden.toml (benches, cells, own rows, faults) and biquad_q193.toml (the drawn stage, kind analog), each including its equal copy of the lock (maulden.limits.toml, biquad_q193.limits.toml); pending |
| doc/ | datasheet.md with its generator datasheet.py and plots (response_tt.png, noise_125c.png, model_fc_temp.png, biquad_q193_layout.png); model_sweep.csv and model_stopband.csv (from make model-sweep); design_review.rst (findings and what covers them), design_notes.md (design failures, causes, fixes), crossings.md (generated), rules.md |
