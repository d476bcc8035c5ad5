Design review of the plan
=========================

The plan (architecture, revision 2) was reviewed before design work by readers who had only the
requirements and the plan; they worked concrete cases through it by hand.  A second reading of the
plan and the specification added cases S1 and S2.  Each row: the failing case, its severity, the fix
(or the reason for none), and the test or run that covers it now.  Figures in this table name the
run that made them; "pending" names an item of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Unselected units parked on the switched node leave their plate and switch capacitance on the
       high-impedance nodes a and b, growing with the number of idle units; on a it goes to ground,
       not into C1, so the Q = 1.932 stage's Q and the band-to-band fc move with the code.
     - serious
     - Bottom plates on the bank's low-impedance node (out for C1, vss for C2); top plates switched
       onto a or b when selected, shorted to the common node when not.  Estimated plate capacitance
       per unit in the schematic.  What remains on a grows with N (top-plate leads) or is fixed
       (switch junctions); the stage's capacitor ratio is centred for it (cells/gen_biquads.py, QFIX),
       and the fixed part's band-to-band residue is in the table (+7 units at 22 kHz, +3 at 32 kHz;
       52 kHz at 125 units so that 22 kHz still fits 392 at t = +24).
     - capbank bench (capacitance at hot at N = 0, 99, 128, 302, 392 against N*Cu); stageq bench (each
       stage's Q at N = 99, 128, 392); fc rows at every band; row shape_dev; later the extracted
       Q = 1.932 biquad (pending drawn_q193).
   * - R2
     - A second trim tone at 52 kHz sits below fc at the fast end, where the gain barely moves with fc
       and the op-amp's lift of Q reads as a higher fc.
     - serious
     - Second tone at 78 kHz, above every untrimmed fc.
     - tests/test_trim.py: ideal Butterworth at known codes; three Sallen-Key stages with a one-pole
       op-amp of 4 and 8 MHz at T = 0.77, 0.80, 1.00, 1.27, 1.30.  GBW 4 MHz at T = 0.77 trims to
       +1.08% (listed miss, xfail).  fc rows after the transistor-level trim.
   * - R3
     - Measured data clamped into the trim range ship a part far off; a bad reference crashes the
       formula.
     - serious
     - Nothing is clamped: the file is rejected with its own message and no code is written.
     - tests/test_trim.py with tests/cases/trim/: garbled, missing, doubled, non-finite, unknown tone,
       reference 6 dB off, 78 kHz above the reference, out of range, empty; swapped order gives the
       same code.
   * - R4
     - Switches sized for equal, very short R*C put about 11 pF of channel and junction on the
       Q = 1.932 op-amp's output and break its current budget.
     - moderate
     - Group R*C at most 10 ns, sized at the worst corner (ss, 125 C, 3.0 V, 1.55 V signal): at most
       8.2 ns; not equal across groups (see S2).
     - row phase_margin (pm bench, the table's least and greatest N, 96 and 392, every corner); row
       supply_current; capbank bench
       (rc_n392).
   * - R5
     - With VDDD absent or late the level shifters' latches power up undefined, and a separately
       shifted complement can turn both switches of a unit on.
     - moderate
     - cb made from c inside each bank by a VDD inverter; the level shifter powers up with o = 0
       without VDDD (coupling capacitor and keeper).
     - row startup (VDD first, VDDD first, VDDD absent until 150 us); levelup bench (power-up without
       VDDD).
   * - R6
     - Full banks need more MIM than the kit's recommended chip-wide maximum (MIM.gR).
     - moderate
     - Capacitors at 0.8 of the first estimate, resistors at 1.25.
     - row noise (125 C, after the trim); the MIM area line of the datasheet (pending datasheet).
   * - R7
     - The trim range -21..+22 is too narrow for the slow end with a finite-bandwidth op-amp.
     - moderate
     - Table range -24..+24, codes beyond saturate.  The range spans T = 0.771..1.297: at T = 1.30 the
       unrounded code is below -24 even with an ideal op-amp, so such a part is rejected (R3), not
       trimmed.
     - tests/test_trim.py (T = 0.77 and 1.30); tests/test_capcode_table.py (saturation); fc rows at
       ss_cold and ff_hot.
   * - S1
     - Groups of 1, 2, ... 128 and a second 128 hold 383 units, not 392: the 22 kHz band at t = +22..24
       asks for 384..392 and lands up to 2.4% high; bit 8 read as 2^8 by the logic and as 128 by the
       banks.
     - serious
     - Ninth group of 137 units; c[8:0] are group selects: c[7:0] = N up to 255, above that c8 = 1 and
       c[7:0] = N - 137.  The generator checks the selected sum at every code.
     - tests/test_capcode_table.py (sum at every code, N = 96..392 within the bank's 392); capbank
       bench at N = 302 and 392.
   * - S2
     - Switches in proportion to the group keep their junctions on b at every code: about 9% of C2 at
       N = 99 in the Q = 1.932 stage, so its Q moves with the code while no row looks at Q or flatness.
     - serious
     - Group R*C at most 10 ns rather than equal: the small groups keep minimum switches (fixed
       parasitic on hot 0.39% of N*Cu at N = 99 for the smallest unit, capbank bench).  A row on the
       shape.
     - row shape_dev (deviation from the ideal Butterworth up to fc, every band at t = -24 and +24,
       at most 0.1 dB); stageq bench.

Review of the first circuit, and of the plan for the drawn block, the model and the logic
-------------------------------------------------------------------------------------------

A reading of the first circuit as built (cells, benches, the sign-off configuration, a whole CI run)
gave rows C1-C6; a reading of plan revision 3 against the built cells gave rows D1-D8.  "Not built
yet" names an item of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - THD of -68.1 dBc from a 1 us-step transient: nothing shows it is the circuit, not the integrator.
     - moderate
     - One run outside CI at a 4x finer step and reltol 1e-5; the CI bench changes if they differ by more
       than 2 dB.
     - doc/design_notes.md, "THD: the circuit, not the integrator" (both figures and their runs).
   * - C2
     - Noise 154.1 uVrms at ss_cold against 160, with no figure saying which block makes it.
     - moderate
     - The noise bench prints each stage's R1, R2, op-amp and bank share (and the bias's and the rest's),
       summed by terminal nets (see D6).
     - row noise and its printed share_* figures; tests/test_benches.py (shares, integration, raw reader).
   * - C3
     - Supply rejection 34.9 dB at 10 kHz against the stretch row's 50.
     - moderate (stretch)
     - Split by path (design notes, "psrr"): the input pair's well on VDD coupled VDD onto b; the
       selected NMOS gates at VDD onto a and b.  The pair in its own well on tail; the switches at a third
       of the width (R*C about 25 ns).  51.6 dB on schematics at tt; with the drawn stage extracted,
       48.3 dB until its a and b lanes were shielded from the code lines, then 51.2 dB at tt and
       50.6 dB at ss_cold (whole CI run).
     - row psrr (stretch, met at every corner); design notes "psrr" and "code lines coupled VDD onto a
       and b"; signoff/pending capbank_rc_budget (the switches' R*C against the plan's 10 ns).
   * - C4
     - The passband's shape moves with the code (Q of the Q = 1.932 stage rises with N).
     - moderate
     - After the specification is built: always-selected units in C1 against the fixed term, the
       residues found again.  Not spent on here.
     - row shape_dev (pending after three attempts); stageq bench.
   * - C5
     - The drawn block's LVS reference would carry wire loads and estimated plate capacitors.
     - serious
     - The drawn stage's schematic (cells/biquad_q193.spice, typed out by cells/gen_biquads.py) has no
       estimates; its banks are capbank_d (cells/capbank_d.spice), named apart from the estimated capbank.
     - signoff/biquad_q193.toml: DRC, LVS and phase_margin_q193 on the extracted block.
   * - C6
     - The rppd body capacitance counted twice on a and b after extraction.
     - moderate
     - Counted once, in the kit's model (postsim unset): Magic puts each segment's poly-to-substrate
       capacitance on a body node of its own, joined to the segment's ends by about 20 aF only; stated in
       the drawn stage's schematic header.
     - stageq and pm benches on the extracted block.
   * - D1
     - A model with node a's capacitance inside C1 misses the Q = 1.932 stage's Q by 1.7-4% of fc.
     - serious
     - The model (models/maulden.va) carries a's capacitance to ground apart (Ca = ka N + ca0) and
       each rppd's body at its ends; the model bench measures C1, Ca and C2 of each stage with a, b and
       the output driven apart, on the netlist the whole IP uses (the drawn stage extracted), and
       prints the model's stage f0 and Q beside the transistors' at N = 96, 207 and 392, refusing to
       give model_fc if any differs by more than 2%.
     - Row model_fc (benches/model.py): 0.39% tt, 0.35% ss_cold, 0.55% ff_hot (signoff sim, each
       corner); the stages' Q within 0.92% (design notes, "Model").
   * - D2
     - Once drawn, the block could be loaded twice (extracted and schematic) and "extracted" figures come
       from the schematic.
     - serious
     - The fixture and the decks no longer include the drawn stage; the command benches list it in cell;
       the command benches refuse a deck that defines a subcircuit twice.
     - tests/test_benches.py (a subcircuit defined twice, both orders; a missing include); every whole-IP
       bench, whose stage-3 f0 and Q differ from the schematic's (stageq bench).
   * - D3
     - Full-size dummy rings take the IP's MIM to 111% of the kit's recommended chip-wide maximum.
     - serious
     - Narrow MIM strips around the C1 array, full dummy units only around the small C2 array; the layout
       script prints the MIM total.
     - layout/biquad_q193.py's MIM lines (make layout): the IP at 98.9% of MIM.gR; README.
   * - D4
     - A planted unit-capacitor slip is trimmed away and fails no row.
     - serious
     - Faults aimed at rows the trim does not absorb: the nulling resistor left out (phase_margin); a
       layout slip caught by DRC; the Miller capacitor with half its side, which moves the model's
       GBW (7.18 to 28.2 MHz) and fails phase_margin (51.4 deg at ff_hot; at half the area it did not
       fail: design notes); the code logic's ninth group read as 128 (logic bench, 60 codes).
     - [[fault]] entries of signoff/maulden.toml and signoff/biquad_q193.toml, each seen to flip its
       item.
   * - D5
     - A filtered switch drive for PSRR holds the switches half on for 180 us after VDD.
     - serious
     - Not used: the PSRR paths were split first and cured at their causes (C3).
     - rows psrr (stretch) and startup.
   * - D6
     - Noise shares read by device name fail on the extracted stage.
     - moderate
     - Devices sorted into blocks by their nets in the stage's netlist (op-amp nets, the R1 and R2
       chains), not by name.
     - tests/test_benches.py (an extracted stage with renumbered devices and a split R2); row noise.
   * - D7
     - QFIX and the residues fitted to estimated parasitics.
     - moderate
     - Re-fitted on the extracted stage through cells/gen_biquads.py and rtl/gen_capcode_table.py.
     - fc rows; stageq bench on the extracted block (design notes, "D7").
   * - D8
     - A model op-amp output resistance taken at DC misses the stopband by tens of dB.
     - moderate
     - The model's op-amp is a two-stage Miller macromodel (gm1 from GBW and Cc, gm6, ro); gm6 is
       fitted to the transistors' closed-loop output impedance at 1 MHz (414 ohm at tt), which puts
       the model's at 52 kHz at 25.7 ohm against the transistors' 25.8 (model bench, tt).
     - The model's stopband beside the transistors' in doc/datasheet.md (58.2 dB model, tt, 27 C,
       make model-sweep).

Review of the whole specification as built (E1-E7) and of plan revision 4's rebalance (F1, F2)
-----------------------------------------------------------------------------------------------

The rows of Maulden design review, "Review of the whole specification as built" and "Review of plan
revision 4" (F1 and F2; F3-F5, the modes, in the next table), with what covers each now, and the
findings of the work that followed (G1-G4).  Figures name their runs; "pending" names an item of
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The start-up row timed settling to whatever the output read at the end: a level shifter that
       failed to flip, or an op-amp stuck, would still settle.
     - serious
     - At the end of each case the start-up bench compares c[8:0] with the logic's own word n[8:0]
       and the output with the input; the level shifter's bench gets rows.
     - Rows startup_code (0 wrong bits), startup_dc (|out - in| at most 15 mV), levelup_powerup,
       levelup_vddd_on (at most 100 mV) and levelup_delay (at most 100 ns), every corner.
   * - E2
     - The 27 C trim ran at the corner's supply, not at the tester's 3.3 V.
     - moderate
     - Every trimmed bench trims at 27 C, 3.3 V and 1.2 V (benches/mauldenbench.py, trim and header);
       the band sweeps run at the row's supply and temperature; the model's own trim likewise.
     - Rows fc_*, stopband, noise, model_fc; the response bench.
   * - E3
     - The model bench typed the Miller capacitor in; CI saw the model's figure move by hand only.
     - moderate
     - Cc read from cells/opamp.spice (cells/cap_cmim.py, with its tests); a goal on the model bench's
       op-amp gain-bandwidth, 5 to 8 MHz (the budget's 5 MHz; 8 MHz the top of the range the trim's
       estimate was computed for); a second fault entry on the quarter-area patch names that goal.
     - Goal model.opamp_gbw_hz; fault opamp_miller_quarter_gbw (28.2 MHz on the patched copy, model
       bench at tt).
   * - E4
     - The MIM line counted the two schematic stages as bare plates.
     - moderate
     - The layout script counts them by the drawn stage's rule: units, fixed units, fixed-column dummies,
       strips round C1, a ring of dummy units round C2; then the capacitance came down (E7).
     - The layout script's MIM line (make layout): 77.6% of MIM.gR with every dummy counted.
   * - E5
     - The crossings ran on an older tree and skipped fc where the switches are worst.
     - moderate
     - crossings/run.py runs fc and stopband at ss and ff, 125 C, 3.0 V, the headroom bench at ss,
       125 C, 3.0 V, the op-amp range bench at every 3.0 V crossing, and holds the switches' R*C to
       revision 4's 25 ns at 1.65 V; the bank rule's kw is 0.40 um per pF for that budget.
     - doc/crossings.md (make crossings on the final tree).
   * - E6
     - Generated headers, the capbank bench's unit, the op-amp's current, untested worst-of-bands picks.
     - minor
     - Each mended: gen_biquads' stage number and QFIX note, the capbank bench at the drawn stage's
       units (a test holds them equal), 60 uA in opamp.spice's header, tests of both picks with a
       negative and a positive worst in both orders.
     - tests/test_benches.py, tests/test_model.py; make biquads-check.
   * - E7
     - Noise 152.3 uV of 160 with the MIM at the chip's recommended maximum; the peaking stage last.
     - serious (performance)
     - Order 0.518 -> 1.932 -> 0.707; capacitance traded down by each stage's noise share and area
       (cells/gen_biquads.py, STAGES: 9.5, 34.7 and 12.0 pF).
     - Row noise (126.4 uV at ss_cold, 125 C, after the trade and before the last re-fit, noise bench;
       the final figure in the README); the MIM line; row headroom_thd for the inner peak.
   * - F1
     - The new order's inner peak beyond the op-amp's range and the switches' budget point.
     - serious
     - Range and budget point 0.35-1.65 V; the headroom row; the op-amp range bench; the switches'
       R*C at 1.65 V (G1).
     - Rows headroom_thd and opamp_range_gain, every corner; crossings (G3).
   * - F2
     - A fixed C1 part alone cannot hold Q and align f0: each stage has its own n0.
     - serious
     - Always-selected units in C1 and C2 of every stage, sized by a solve of each stage's offsets from
       stageq; the code table takes one common offset, N = round((N52 + N_OFF) 52/fband 2^(t/64) -
       N_OFF) + adj (N52 = 116, N_OFF = 17).
     - Rows shape_dev and stage_f0_spread (tt); stageq bench (G2).
   * - G1
     - With the peaking stage in the middle, a 1.0 Vpp tone at its peak read -59.9 dBc at its output
       (tt, 52 kHz band) and -55.8 dBc at ss, 125 C, 3.0 V: the selecting NMOS of its banks, with its
       channel at a or b, runs out of gate drive at the top of the swing.
     - serious
     - The drawn stage's selecting NMOS three times the bank rule's width in C2 (xn); the bank rule's kw
       0.40 um per pF.  Tried and not kept: a 1.8 um NMOS in every C2 (psrr 46 dB), the drawn C2
       switched at its bottom plates (its groups' plate coupling moved Q with the code), a wider C1
       NMOS in the drawn stage (DRC in the switch strip; psrr), the schematic stages' C2 banks switched
       at their bottom plates (0.9 dB of psrr, but the start-up transient four times slower).
     - Row headroom_thd; row psrr (stretch); design notes, "Stage order ...: THD at the middle stage's
       output".
   * - G2
     - The drawn stage's f0 at N = 128 (group 7 alone) sits about 0.5% below its f0 at N = 96 and 392
       relative to the other stages: its banks' group straps are not in proportion to the groups.
     - moderate
     - Not mended: F0FIX centres it; the shape holds (row shape_dev).
     - Row stage_f0_spread (pending, with its figure).
   * - G3
     - At sf, 125 C, 3.0 V the op-amp's input pair leaves saturation at 0.35 V (55.0 dB of gain).
     - moderate
     - Not mended: a lower mirror Vgs or another first-stage load would be the fix.
     - Crossings; pending (opamp_range at x_sf_125_3v0).
   * - G4
     - A bank switched at its bottom plates puts the idle units' bottom plates on b: (392 - N) plates'
       capacitance, a fixed offset and a smaller unit, but also the coupling between neighbouring
       groups' plates, which depends on the code (the drawn C2 as tried: Q 1.836 at N = 96, 1.945 at
       392).
     - minor
     - Not used: every bank keeps its top plates switched and its bottom plates on com.
     - stageq bench; design notes, "Stage order ...: THD at the middle stage's output".

The modes: power-down and offset trim
-------------------------------------

The rows of Maulden design review, "Review of plan revision 4" that belong to the modes (F3-F5), the two
rows of "Review of the rebalance as built, and of plan revision 5" that touch them (H4, H5), and the
findings of building them (I1-I3).  H1-H3, H6 and H7 belong to the drawing of the Q = 0.518 and 0.707
stages: see "The whole filter drawn" below, which also brings H4's LVS.  Figures name their runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F3
     - Five offset bits with a step of at most 1 mV and a range of 15 mV need exactly 1.000 mV at every
       corner.
     - serious
     - Six bits, two's complement (-32..+31); a current DAC whose unit is 10 uA / 30 by device count,
       through 2.0 kohm of rppd: 0.70 mV at tt, 0.5-0.9 mV asked at every process corner; range at
       least 15 mV each way; monotonic (binary sinks of one unit device).
     - Rows ofs_step and ofs_range at 27 C, every corner (benches/ofs.sp, through the pins);
       ofs_monotonic, every corner and over 30 mismatch samples (benches/ofsdac.sp).
   * - F4
     - A correction current against the input pair's gm drifts as I/gm (about T^0.8): 2.5-3.3 mV of a
       10 mV correction by 125 C.
     - serious
     - The correction is a current times a resistor: the DAC sinks ofs x Iu from the last stage's
       inverting input, closed through Ro from the stage's out, so the output moves by I Ro, which
       drifts with the host's bias current and rppd's 170 ppm/K only (design notes, "Offset trim: the
       correction's drift law": the step within 0.6% from -40 to 125 C at tt, scratch runs).
     - Rows ofs_resid_27c (trimmed by the trim procedure's DC step on each of 30 samples) and
       ofs_resid_temp (the same parts at -40 and 125 C).
   * - F5
     - Power-down by pulling vbp to VDD leaves the NMOS mirror sinking the host's 10 uA from VDD through
       the pull-up.
     - serious
     - The bias block's input diode keeps absorbing the host's 10 uA; the NMOS mirror's gate (vbn) is cut
       from it by a pass switch and pulled to vss; vbp to VDD; the offset DAC's own diode line pulled to
       vss; every op-amp's tail, d1, x and output to vss (cells/bias.spice, cells/opamp.spice,
       cells/ofsdac.spice).
     - Row pd_current (the current at the IP's vdd pin with the 10 uA forced from a source of its own,
       every corner); the pd bench prints the host's current beside it (10 uA).
   * - H4
     - The offset trim's resistor on the op-amp's pin oa would keep the follower's loop closed while the
       phase-margin bench breaks it there.
     - serious
     - Ro hangs from the stage's out (the far side of the break) to the op-amp's inverting input, the
       stage's port inn, which holds only the op-amp, Ro and the DAC's output (cells/gen_biquads.py,
       OFFSET).
     - Row phase_margin: benches/pm.sp (and pm_q193.sp) run the Q = 0.707 stage with the offset DAC on
       inn at ofs = 0.  The stage's LVS comes with its drawing (next work).
   * - H5
     - The bench's 10 uA was fed from the VDD source whose current the supply bench reads: supply_current
       held the host's 10 uA, and pd_current would read 10 uA whatever the circuit.
     - serious
     - The fixture feeds the 10 uA from a source of its own (Vhost, benches/fixture_ip.spice), so i(vdd)
       is the IP's own current at its pin; block benches feed it from ground.
     - Rows supply_current and pd_current.
   * - I1
     - The DAC's standing 32-unit half, first taken from the op-amps' vbp, missed its NMOS half by 4%
       (0.91 mV at ofs = 0) and drifted -2.4 to +0.5 mV from -40 to 125 C: up to the whole 3 mV of
       ofs_resid_temp from the DAC alone.
     - serious
     - The standing half is a copy of the sinks' own 32-unit device, through a 1:1 PMOS mirror.
     - Row ofs_resid_temp; design notes, "Offset DAC ...".
   * - I2
     - The step drifted -4.8% and +5.6% from -40 to 125 C with unit sinks (1 x 6 um) mirrored from the
       bias block's 10 x 2 um diode: a ratio of two lengths.
     - moderate
     - A reference of the DAC's own: a copy of the PMOS diode into a diode of 30 unit fingers.
     - Row ofs_resid_temp; design notes, "Offset DAC ...".
   * - I3
     - Holding the output low by taking x to VDD in power-down forward-biases the input pair's well
       (tail, pulled to vss) at M2's drain.
     - serious (caught on paper)
     - Tail, d1, x and the output all to vss.
     - Row pd_current; design notes, "Power-down: where the op-amp's inner nodes go".

The whole filter drawn (plan revision 5)
----------------------------------------

The rows of Maulden design review, "Review of the rebalance as built, and of plan revision 5" that belong
to drawing the Q = 0.518 and 0.707 stages (H1-H3, H6, H7; H4's LVS), and the findings of drawing them
(J1-J3).  Figures name their runs; "the CI run" is the whole CI run named in the README's Results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Op-amp input range: 55.0 dB of gain at 0.35 V at sf, 125 C, 3.0 V; the pair's drains at the NMOS
       mirror's gate left it 0.16 V of |Vds|.
     - serious
     - The mirror at W/L = 10 (20 / 2 um) and M6 at W/L = 40 (80 / 2 um), so the systematic offset stays
       zero (cells/opamp.spice, whose header now gives 0.35-1.65 V).  An L = 1 um mirror held the range
       too but raised the noise by 5 uV (design notes, "Op-amp range").
     - Row opamp_range_gain at every corner; the op-amp range bench at the seven 3.0 V crossings
       (doc/crossings.md): least end 71.5 dB at sf, 125 C.
   * - H2
     - A drawn bank's capacitance is no line in N: its group wiring and the coupling of neighbouring
       buses follow the code's bit pattern; stage_f0_spread was judged at three codes only.
     - serious
     - The stageq bench judges N = 86, 127, 128, 255, 256 and 391.  A com shield on each side of every
       group bus (layout/biquad.py) removes the neighbour coupling, but measured on the extracted stages
       each group's wiring adds a nearly constant 15-60 fF when selected, which the shields enlarge (J1);
       the re-fit (J2) aligns the three stages' offsets and f0 so that they wander by code alike.
     - Row stage_f0_spread at the six codes on the three extracted stages (0.19% worst at tt, stageq on
       the tree of commit 101be2d); rows shape_dev and model_fc.
   * - H3
     - .ci/run near or over the 30 minutes it aims at, with three extracted stages to come.
     - serious (cost)
     - The start-up bench's three power-up orders run side by side (benches/startup.py), the thd and
       headroom benches' settled windows cut to the settling they show, headroom's points per period
       halved, shape's redundant operating points dropped; every row, corner and sample kept.
     - The README's CI time table, from the CI run.
   * - H4
     - (LVS of the drawn stage.)
     - serious
     - The Q = 0.707 stage is drawn with Ro from out to inn; its inverting input's net holds the op-amp's
       gate, Ro and the port inn only.
     - LVS of signoff/biquad_q071.toml (952 devices, 17 ports), and its row phase_margin_q071 (pm_q071
       bench: the offset DAC on inn, one unity crossing in every run).
   * - H6
     - Plan figures older than the build.
     - minor
     - The cells' headers and the benches' comments state the figures as built with their runs
       (cells/opamp.spice, cells/gen_biquads.py, benches/capbank.sp, benches/shape.sp).
     - This file, the README and the cells' headers.
   * - H7
     - In-band linearity near fc not shown (the thd row sits at 2 kHz).
     - moderate (performance)
     - `make thd-sweep`: THD against frequency, 52 kHz band, 1.0 Vpp, 3.0 V, at 2, 10, 20, 30 and
       41.5 kHz, at tt, ss_cold, ff_hot and ss_cold at 125 C (doc/thd_sweep.csv).  No row; the
       switches' linearity is the next lever.
     - The datasheet's THD curve with its run.
   * - J1
     - Each selected group's wiring (its switch cell, line, bus and landings) adds a nearly constant
       15-60 fF; the com shields between buses add to that constant (the Q = 1.932 stage's C at b,
       N = 127: +2.73% off the line without them, +4.19% with them).
     - serious
     - Not removed: bus shields on hot with com shields between columns measured 0.1-1.3% but took the
       blocks to 0.72 mm2.  A switch per column beside the array is linear by construction (later work).
     - Row stage_f0_spread (met by the re-fit); design notes, "Bank capacitance not a line in N".
   * - J2
     - The first re-fit's offsets, a line through six codes, took up the wiring's wander and moved from
       one drawing to the next (stage_f0_spread 0.84%); fixed C2 units in the Q = 1.932 stage bring a bus
       of their own.
     - moderate
     - Offsets read at N = 86 and 391 only; fixed units (5, 7), (13, 0), (9, 7) against N_OFF = 17.
     - Rows stage_f0_spread, shape_dev, fc_27c; design notes, "Re-fit on three extracted stages".
   * - J3
     - The op-amp's planted faults patched cells/opamp.spice, which no longer reached the simulated IP
       once every stage was drawn: both went uncaught (a whole sign-off run of commit 97d4fa3's tree).
     - serious (test)
     - Their entries rebuild the layouts (build = "make layout"), and the stage script draws the op-amp
       as the cell says (a left-out nulling resistor drawn as a Metal1 bar).
     - Faults opamp_no_nulling_resistor and opamp_miller_quarter (phase_margin 51.6 and 33.2 deg on
       patched copies).


The peripheral blocks drawn and CI on any machine (plan revision 6), and what waits for the switches' redraw
-------------------------------------------------------------------------------------------------------------

The rows of Maulden design review, "Review of the whole filter drawn and the modes as built, and of plan
revision 6".  K4, K5, K9 and K10 belong to drawing the peripheral blocks, and are covered here; K1-K3 and
K6-K8 belong to the banks' switches' redraw, the next step, and point there.  Figures name their runs;
"the CI run" is the whole CI run named in the README's Results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - In-band THD rises 20 dB a decade to -59.3 dBc at 30 kHz (ss_cold at 125 C, t = 0); the banks'
       switches' channel charge and junctions on a and b are a nonlinear capacitor (the selecting PMOS
       turns on inside the swing), traded against their changing on-resistance.
     - serious (performance)
     - Not yet: the next step (Maulden architecture, "Linearity and supply rejection, revision 6"): C2
       switched at its bottom plates, C1 through an NMOS-alone gate or a switch per column, benches at
       each corner's trim code.
     - The next step's row thd_0p8fc and `make thd-sweep` at trimmed codes.  Today's curve:
       doc/thd_sweep.csv (make thd-sweep on the tree of commit c54f0b2).
   * - K2
     - Bottom-plate switching of C2, tried once, slowed the start-up transient fourfold, cause unknown.
     - serious
     - Not yet: the cause is to be found before the C2 banks are switched at their bottom plates (next
       step).
     - The next step: rows startup and pd_wake on the new banks.
   * - K3
     - psrr 48.3 dB at ss_cold against the 50 dB stretch row; judged at N = 116 only.
     - serious (stretch)
     - Not yet: bottom-plate switching takes the selected gates off b; shielded gate lines (next step).
     - Stretch row psrr, printed every run and listed in signoff/pending (psrr_stretch) with the CI run's
       figures; the next step judges it at N = 116 and 128.
   * - K4
     - A fresh machine failed .ci/run: a test imports matplotlib, which .ci/run did not install.
     - serious
     - .ci/run installs every Python package that a test, bench or target it runs imports (pytest,
       matplotlib, klayout's module), and `make` by apt.
     - The whole CI run named in the README's CI time, in a fresh clone with an empty HOME, after the
       hand-installed packages were removed from the machine (pip uninstall).
   * - K5
     - CI's CPU time about 240 minutes: over 120 minutes on a two-core machine.
     - serious (cost)
     - Levers that keep every row, corner and sample, each shown on the figures in its commit message:
       the tester's two tones in one AC analysis; the offset trim's readings at 27, -40 and 125 C in one
       process a sample, and the untrimmed offset taken from its first tester reading; the offset DAC's
       64 codes in one DC sweep; the transients' steps held at 2 us (thd) and 0.5 us (startup, pd)
       instead of 1 and 0.1 us.
     - The README's CI time: `time bash .ci/run` in a fresh clone, wall and CPU, and the five benches
       that cost the most.
   * - K6
     - Bottom-plate switching of C1 would park its unselected plates on a: Q would go as (N + 17)/(N + 49)
       in the Q = 1.932 stage.
     - serious
     - Not yet: C1 is made linear through its gate, never switched at its bottom plates (next step).
     - The next step: stageq's Q at the six codes, shape_dev, the capbank bench with a, b and out apart.
   * - K7
     - A transmission gate as the parking switch of a bottom-plate-switched C2 puts a PMOS that turns on
       inside the swing on b for every unselected group.
     - serious
     - Not yet: the parking switch an NMOS alone at minimum size (next step).
     - The next step: the scratch split, thd_0p8fc, psrr at N = 116 and 128.
   * - K8
     - The core about 0.47 mm2 against the plan's 0.40.
     - moderate
     - Measured now, not estimated: the row core_area sums every drawn block's GDS (sixteen level
       shifters) and the code logic's synthesis over its flow's utilisation (layout/plot_layout.py
       --core): 0.4804 mm2, listed in signoff/pending.  The area step comes with the switches' redraw.
     - Row core_area (listed); row mim_budget (77.6% of MIM.gR from the drawn blocks' GDS).
   * - K9
     - The level shifter's own worst case (sf, vddd 1.08 V against VDD 3.6 V) never run; a drawn row of
       sixteen could not LVS against the five-port leaf.
     - moderate
     - One shifter drawn and signed off as the listed leaf (signoff/levelup.toml: DRC, LVS, its delay and
       power-up rows extracted); the crossings run it at sf, vddd 1.08 V, VDD 3.6 V, -40 and 125 C.
     - doc/crossings.md (x_sf_m40_3v6_vddd1v08, x_sf_125_3v6_vddd1v08); signoff/levelup.toml.
   * - K10
     - model_fc 1.99% against 2% at ff_hot: the model's banks were lines in N, the drawn banks carry a
       nearly constant capacitance per selected group.
     - serious (margin)
     - The model builds each bank group by group: its fixed part, each group's value and the couplings of
       the two largest groups' straps with the others, all measured by the model bench at the corner on
       the extracted stages; the selects come from the logic's own table (capcode_sel).
     - Row model_fc: 0.63% tt, 0.66% ss_cold, 0.63% ff_hot (signoff sim of the model bench at each
       corner, commit 4e22e15); the CI run's figure in the README.
