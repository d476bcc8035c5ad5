#!/usr/bin/env python3
"""Capacitor code table of Maulden: the reference model of the code logic (capcode).

Every capacitor of the filter is C = Cu * N with its own unit Cu and one shared count N (Maulden architecture,
"The code: one word for all six capacitors"):

    N(band, t) = round((N52 + N_OFF) * 52 kHz / fband * 2^(ts/64) - N_OFF) + ADJ[band]
    N52        = 116, the count at 52 kHz, t = 0
    N_OFF      = the stages' common offset: each stage's capacitors are Cu * (N + N_OFF), N_OFF units of
                 always-selected units and fixed parasitics on a and b together, so f0 goes as
                 1 / (N + N_OFF) and the frequency scales by 2^(ts/64) and 52 kHz / fband exactly
    ts         = t saturated to -24..+24 (codes -32..-25 and +25..+31 give the end values)

round() is round-half-up (floor(x + 0.5)); no value of the table lies on a half.

Each capacitor bank holds groups of 1, 2, 4, 8, 16, 32, 64, 128 units and a ninth group of 137 units
(392 units in all). n[8:0] are the group selects:
    N <= 255: n[8] = 0, n[7:0] = N
    N >= 256: n[8] = 1, n[7:0] = N - 137      (119..255)
so that 1*n0 + 2*n1 + ... + 128*n7 + 137*n8 = N at every code (asserted below).

Usage:
    python3 rtl/gen_capcode_table.py                 write rtl/capcode_table.svh
    python3 rtl/gen_capcode_table.py --out FILE      write the SystemVerilog table to FILE
    python3 rtl/gen_capcode_table.py --csv           print band,band_khz,trim,N,n (n as 9 binary digits) on stdout
    python3 rtl/gen_capcode_table.py --vams FILE     write the same table as a Verilog-A function (the model's
                                                     models/capcode_table.vams: {band, trim} -> n[8:0])
Standard library only.
"""

import argparse
import math
import os
import sys

# The stages' common offset in units (Maulden architecture, "Fixed units"; design review C4, F2): each
# stage's always-selected units (cells/gen_biquads.py, FIXED) bring its C1 and C2 to Cu1 * (N + N_OFF) and
# Cu2 * (N + N_OFF) with what sits fixed on a and b, so every stage's f0 goes as 1 / (N + N_OFF).  Fitted
# with the stageq bench (signoff sim signoff/maulden.toml stageq --corner tt, the drawn stage extracted):
# each stage's effective offsets in C1 and C2, solved from its f0 and Q at N = 96 and 392, before the
# fixed units: 3.5 and 4.4 (Q = 0.518), 3.3 and 15.7 (Q = 1.932: its 15 fF C2 unit against about 230 fF
# fixed on b), 1.9 and 4.7 units (Q = 0.707); the largest sets the common offset.  With the fixed units
# (cells/gen_biquads.py, FIXED) the same solve gave 16.8 and 16.3, 16.6 and 15.8, 16.1 and 16.6 units;
# with the drawn stage's C2 switches' NMOS 3 times (cells/gen_biquads.py, XN) its C2 offset was 15.6 units
# before fixed units, and the common offset is 17 (cells/gen_biquads.py, FIXED).
N_OFF = 17.0

# Per-band correction of N in whole units, found in simulation of the whole filter (the op-amps' shift
# and what the common offset leaves): the fc bench at tt, 27 C (signoff sim signoff/maulden.toml fc
# --corner tt --samples 0).  Earlier tables, with no fixed units and no offset in the rule, carried
# +9, +4, +1, 0 units here (22, 32, 42, 52 kHz), which took an offset of about 6.6 units at t = 0 only.
# With the common offset and no residue the same bench trimmed to t = -1 and gave -0.11%, +0.04%, -0.59%
# and -0.86% (22, 32, 42, 52 kHz; the 52 kHz band's error is the trim's own): every band within a unit
# (0.3-0.6% at these counts) of the others and each nearer 0 than the 52 kHz band, so no residue is
# added; at 125 C the bands read -2.2% to -3.0% (rppd's temperature coefficient), which a residue
# toward the 52 kHz band would only widen.
ADJ = {0: 0, 1: 0, 2: 0, 3: 0}

# Units selected at 52 kHz, t = 0.  With the common offset, the 22 kHz band at t = +24 asks for
# 3.065 (N52 + N_OFF) - N_OFF units, which must fit the bank's 392: N52 = 116 gives 391 (the old 125 would
# need 418).  The stages are designed for 52 kHz at N52 + N_OFF effective units (cells/gen_biquads.py
# reads both from here).
N52 = 116

BAND_KHZ = {0: 22, 1: 32, 2: 42, 3: 52}   # band[1:0] -> fc in kHz
T_SAT = 24                                # the table covers t = -24..+24; codes beyond saturate
GROUPS = (1, 2, 4, 8, 16, 32, 64, 128, 137)  # units in groups n0..n8 of each bank
N_MIN, N_MAX = 80, 392                    # N must stay within these (a bank holds 392 units; the table's
                                          # least is 86, at 52 kHz, t = -24)

SVH_NAME = "capcode_table.svh"
VAMS_PATH = os.path.join("models", "capcode_table.vams")   # from the repository root
COMMAND = "python3 rtl/gen_capcode_table.py"


def nb(band):
    """Nominal effective count at t = 0, N + N_OFF: N52 + N_OFF units at 52 kHz, inversely proportional
    to the band frequency."""
    return (N52 + N_OFF) * 52.0 / BAND_KHZ[band]


def saturate(t):
    return max(-T_SAT, min(T_SAT, t))


def count(band, t):
    """N(band, t) for a trim code t in -32..31."""
    if band not in BAND_KHZ:
        raise ValueError(f"band {band} is not one of {sorted(BAND_KHZ)}")
    if not -32 <= t <= 31:
        raise ValueError(f"trim {t} is outside -32..31")
    x = nb(band) * 2.0 ** (saturate(t) / 64.0) - N_OFF
    if abs(x - math.floor(x) - 0.5) < 1e-9:
        raise AssertionError(f"band {band} t {t}: {x} lies on a half, rounding is ambiguous")
    n = int(math.floor(x + 0.5)) + ADJ[band]
    assert N_MIN <= n <= N_MAX, f"band {band} t {t}: N = {n} outside {N_MIN}..{N_MAX}"
    return n


def selects(n):
    """Group selects n[8:0] as an integer (bit k selects group k) for a count N."""
    if n <= 255:
        word = n
    else:
        word = (1 << 8) | (n - GROUPS[8])
    assert 0 <= word < (1 << 9)
    total = sum(g for k, g in enumerate(GROUPS) if (word >> k) & 1)
    assert total == n, f"selects {word:09b} sum to {total}, not N = {n}"
    return word


def table():
    """Rows (band, t, N, word) for every band and every trim code -32..31."""
    rows = []
    for band in sorted(BAND_KHZ):
        for t in range(-32, 32):
            n = count(band, t)
            rows.append((band, t, n, selects(n)))
    return rows


def case_function(head, intro, begin, entry, end):
    """A generated case table over every {band, trim} code: the head comment lines, then begin, one
    entry(code, band, t, N, word) a code, then end."""
    rule = [f"// N = round((N52 + N_OFF) * 52/fband * 2^(ts/64) - N_OFF) + adj(band), ts = trim saturated to -24..+24,",
            f"// N52 = {N52}, N_OFF = {N_OFF:g}; adj = " + ", ".join(f"{BAND_KHZ[b]} kHz: {ADJ[b]}" for b in sorted(ADJ)) + "."]
    lines = head + rule + intro + [""] + begin
    lines += [entry((band << 6) | (t & 0x3F), band, t, n, word) for band, t, n, word in table()]
    return "\n".join(lines + end + [""])


def svh_text():
    return case_function(
        [f"// Generated by the command `{COMMAND}`; do not edit by hand.",
         "// Capacitor code table of capcode: {band, trim} -> group selects n[8:0] (groups 1,2,4..128,137)."],
        ["// Included inside module capcode (rtl/capcode.sv)."],
        ["function automatic logic [8:0] capcode_lookup(input logic [1:0] band, input logic [5:0] trim);",
         "  case ({band, trim})"],
        lambda code, band, t, n, word:
            f"    8'b{code:08b}: capcode_lookup = 9'b{word:09b};  // {BAND_KHZ[band]} kHz, t = {t:+d}, N = {n}",
        ["    default: capcode_lookup = 9'b000000000;  // not reached: all 256 codes are listed",
         "  endcase", "endfunction"])


def vams_text():
    """The table as a Verilog-A analog function for the model (models/maulden.va): the code
    {band, trim} as an integer 0..255 (band * 64 + the trim's six bits) -> the group selects n[8:0] as an
    integer (bit k selects group k), the logic's own word (capcode_lookup), so that the model's banks
    switch the groups the logic switches."""
    return case_function(
        [f"// Generated by the command `{COMMAND} --vams {VAMS_PATH}`; do not edit by hand.",
         "// The capacitor code table of capcode (rtl/capcode_table.svh, the same generator and rule) for the",
         "// model: {band, trim} -> the group selects n[8:0] (groups 1,2,4..128,137), the count N in comments:"],
        ["// Included inside module maulden_model (models/maulden.va)."],
        ["analog function integer capcode_sel;", "  input code;      // band * 64 + trim[5:0]", "  integer code;",
         "  begin", "    case (code)"],
        lambda code, band, t, n, word:
            f"      {code}: capcode_sel = {word};  // {BAND_KHZ[band]} kHz, t = {t:+d}, N = {n}, n = 9'b{word:09b}",
        ["      default: capcode_sel = 0;  // not reached: all 256 codes are listed", "    endcase", "  end",
         "endfunction"])


def csv_text():
    out = ["band,band_khz,trim,N,n"]
    for band, t, n, word in table():
        out.append(f"{band:02b},{BAND_KHZ[band]},{t},{n},{word:09b}")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="Generate the capcode table (SystemVerilog or CSV).")
    ap.add_argument("--csv", action="store_true", help="print the table as CSV on stdout")
    ap.add_argument("--vams", metavar="FILE", help="write the table as the model's Verilog-A function to FILE")
    ap.add_argument("--out", help="SystemVerilog output file (default rtl/capcode_table.svh beside this script)")
    args = ap.parse_args(argv)
    if args.csv:
        sys.stdout.write(csv_text())
        return 0
    if args.vams:
        with open(args.vams, "w", newline="\n") as f:
            f.write(vams_text())
        return 0
    out = args.out or os.path.join(os.path.dirname(os.path.abspath(__file__)), SVH_NAME)
    with open(out, "w", newline="\n") as f:
        f.write(svh_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
