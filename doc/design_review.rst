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
     - row phase_margin (pm bench, the table's least and greatest N, 96 and 390, every corner); row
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
     - tests/test_capcode_table.py (sum at every code, N = 96..390 within the bank's 392); capbank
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
