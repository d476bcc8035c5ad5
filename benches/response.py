"""response bench (for the datasheet, no row): the whole IP's frequency response at every band code
after the production trim, at the corner's temperature.

Trim at 27 C (mauldenbench.trim), then an AC sweep of each band code with that t, 100 Hz to 2 MHz, 50
points a decade; each band's gain in dB is written to response_<khz>k.txt in the bench's folder
(ngspice wrdata: frequency, gain) for doc/datasheet.py, and its -3 dB frequency is printed.
"""
from mauldenbench import BANDS_HZ, alter_pins, main, need, run_trimmed


def body(t):
    lines = [".control", "set wr_singlescale"]
    for band, fband in BANDS_HZ.items():
        k = int(fband / 1e3)
        lines += [alter_pins(band, t), "ac dec 50 100 2meg", "let g = db(v(out))",
                  f"wrdata response_{k}k.txt g", "meas ac g1k find g at=1k", "let gr = g - g1k",
                  f"meas ac fc_{k} when gr=-3 fall=1", f"print fc_{k}"]
    return "\n".join(lines + [".endc"])


def measure():
    t, found = run_trimmed("response", body, band=0)
    return [("trim_t", t)] + [(f"fc_{int(f / 1e3)}k_hz", need(found, f"fc_{int(f / 1e3)}")[0]) for f in BANDS_HZ.values()]


if __name__ == "__main__":
    main(measure)
