"""Command line: python3 -m maulden_trim FILE.csv [--verbose]

Prints one line `t = <int>` on stdout and nothing else. On a rejected file it prints the reason on stderr,
prints nothing on stdout and exits with status 2. --verbose adds fc and the unrounded code on stderr.
"""

from __future__ import annotations

import argparse
import sys

from .trim import TrimError, trim_code_details


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m maulden_trim",
        description="Maulden 27 C trim code from the gains at 1 kHz and 78 kHz (CSV: frequency,gain_dB).",
    )
    parser.add_argument("file", help="measurement CSV, rows frequency,gain_dB (Hz, dB)")
    parser.add_argument("--verbose", action="store_true", help="print fc and the unrounded code on stderr")
    args = parser.parse_args(argv)
    try:
        t, fc_hz, t_exact, g = trim_code_details(args.file)
    except TrimError as e:
        print(f"maulden_trim: error: {e}", file=sys.stderr)
        return 2
    if args.verbose:
        print(
            f"gain({g.ref_hz:g} Hz) = {g.ref_db:g} dB, gain({g.tone_hz:g} Hz) = {g.tone_db:g} dB, "
            f"fc = {fc_hz:.1f} Hz, t_exact = {t_exact:+.4f}",
            file=sys.stderr,
        )
    print(f"t = {t}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
