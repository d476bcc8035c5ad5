"""fc bench: -3 dB frequency of the whole IP at each band code after the production trim.

Trim at 27 C (band 52 kHz, t = 0, tones at 1 kHz and 78 kHz, python/maulden_trim), then, at the row's
temperature (SIGNOFF_TEMP), an AC sweep of the whole IP at each band code with that t.  The -3 dB
frequency is where the gain falls 3 dB below its 1 kHz value.  Prints each band's signed error and
err_pct, the worst |error| over the four bands.
"""
from mauldenbench import BANDS_HZ, alter_pins, main, need, run_trimmed


def sweep_body(t):
    """One ngspice session: the four band codes in turn, each an operating point and an AC sweep."""
    lines = [".control"]
    for band, fband in BANDS_HZ.items():
        k = int(fband / 1e3)
        lines += [alter_pins(band, t),
                  "ac dec 100 500 300k",
                  "let g = db(v(out))",
                  "meas ac g1k_%d find g at=1k" % k,
                  "let gr = g - g1k_%d" % k,
                  "meas ac fc_%d when gr=-3 fall=1" % k,
                  "print g1k_%d fc_%d" % (k, k)]
    return "\n".join(lines + [".endc"])


def measure():
    t, found = run_trimmed("bands", sweep_body, band=0)
    figures = [("trim_t", t)]
    errors = []
    for band, fband in BANDS_HZ.items():
        k = int(fband / 1e3)
        (fc,) = need(found, f"fc_{k}")
        err = 100.0 * (fc / fband - 1.0)
        errors.append(err)
        figures += [(f"fc_{k}k_hz", fc), (f"err_{k}k_pct", err)]
    figures.append(("err_pct", max(abs(e) for e in errors)))
    return figures


if __name__ == "__main__":
    main(measure)
