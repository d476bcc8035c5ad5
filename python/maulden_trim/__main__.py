"""Command line: python3 -m maulden_trim TONES.csv [--dc DC.csv] [--verbose]

TONES.csv holds `frequency,gain_dB` rows (the two tones, see maulden_trim.trim); DC.csv holds
`ofs_code,out_minus_in_mV` rows (the DC step, see maulden_trim.dc).

Prints `t = <int>` on stdout and, with --dc, a second line `ofs = <int>`; nothing else. Both files are read
before anything is printed: when either is rejected, the reason for each rejected file goes to stderr, nothing
goes to stdout (no code, neither t nor ofs), and the exit status is 2. --verbose adds fc and the unrounded t on
stderr, and with --dc the offset at code 0, the step and the unrounded ofs.
"""

from __future__ import annotations

import argparse
import sys

from .dc import offset_code_details
from .trim import TrimError, trim_code_details


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m maulden_trim",
        description="Maulden 27 C trim codes: t from the gains at 1 kHz and 78 kHz (CSV: frequency,gain_dB) "
        "and, with --dc, ofs from out - in at offset codes 0 and -32 or +31 (CSV: ofs_code,out_minus_in_mV).",
    )
    parser.add_argument("file", help="tone CSV, rows frequency,gain_dB (Hz, dB)")
    parser.add_argument(
        "--dc", metavar="DC.csv", help="DC CSV, rows ofs_code,out_minus_in_mV (code 0 and one end; mV)"
    )
    parser.add_argument(
        "--verbose", action="store_true", help="print fc, the step and the unrounded codes on stderr"
    )
    args = parser.parse_args(argv)

    errors: list[str] = []
    try:
        t, fc_hz, t_exact, g = trim_code_details(args.file)
    except TrimError as e:
        errors.append(str(e))
    if args.dc is not None:
        try:
            ofs, step_mv, offset_mv, ofs_exact = offset_code_details(args.dc)
        except TrimError as e:
            errors.append(str(e))
    if errors:
        for e in errors:
            print(f"maulden_trim: error: {e}", file=sys.stderr)
        return 2

    if args.verbose:
        print(
            f"gain({g.ref_hz:g} Hz) = {g.ref_db:g} dB, gain({g.tone_hz:g} Hz) = {g.tone_db:g} dB, "
            f"fc = {fc_hz:.1f} Hz, t_exact = {t_exact:+.4f}",
            file=sys.stderr,
        )
        if args.dc is not None:
            print(
                f"out - in at code 0 = {offset_mv:g} mV, step = {step_mv:.4f} mV per code, "
                f"ofs_exact = {ofs_exact:+.4f}",
                file=sys.stderr,
            )
    print(f"t = {t}")
    if args.dc is not None:
        print(f"ofs = {ofs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
