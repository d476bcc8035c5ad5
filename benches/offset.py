"""offset bench: the output offset untrimmed (stretch row offset) and after the production offset trim
(rows ofs_resid_27c, ofs_resid_cold, ofs_resid_hot).

Maulden architecture, "Modes": offset trim.  One run is one mismatch sample of the whole IP (the sign-off
run's seed, kept across this bench's two ngspice runs).  As the tester does, at 27 C and 3.3 V (the pins
at 1.2 V; band 00, t = 0, pd = 0) with the input at 1.0 V (through 1 kohm), out - in is read at the offset
codes 0 and -32 (the end of the range with the longer span from 0) and written to a CSV
(trim_dc.csv in the bench's folder); the trim procedure's DC step (python/maulden_trim, offset_code_details)
gives the code ofs.  Then, at the corner's supplies, the part runs with that code and out - in is read
again at 27 C, -40 C and 125 C, in one ngspice process: the temperature is set in its control block
(option temp) before each operating point, which gives the same operating point as a deck at that .temp
(the same figures to ten digits), and the circuit is read once for the three readings.
The untrimmed offset, vos_mv, is v(out) - v(in) at ofs = 0 at the corner's supplies and temperature (band
00, t = 0, the input at 1.0 V).  Where the corner runs at the tester's 27 C, 3.3 V and 1.2 V (tt), that is
the very deck of the first tester reading, and r0_mv is taken; elsewhere the second process reads it first,
before the trimmed code is set.  (Until this bench took it over, a deck of its own, benches/offset.sp, read
it in a run of its own on every sample.)
Prints vos_mv, r0_mv and rend_mv (the two tester readings), ofs_code and step_mv (the procedure's), and
resid_mv, resid_cold_mv and resid_hot_mv, v(out) - v(in) in mV with the trimmed code at 27, -40 and 125 C:
the rows take |mean| + 3 sigma of each over the samples.
"""
import sys

from mauldenbench import (ROOT, TESTER_TEMP, TESTER_VDD, TESTER_VDDD, BenchError, deck, env, main, need, run,
                          trim_bits)

sys.path.insert(0, str(ROOT / "python"))
from maulden_trim import TrimError, offset_code_details  # noqa: E402  the trim procedure, product code

END = -32   # the second tester reading's code
# the trimmed part's readings: at the tester's 27 C (row ofs_resid_27c), then at both ends of the
# temperature range (rows ofs_resid_cold and ofs_resid_hot)
READ_AT = [("resid_mv", 27.0), ("resid_cold_mv", -40.0), ("resid_hot_mv", 125.0)]


def tester_readings(folder):
    """out - in (mV) at ofs = 0 and at END, on the tester (27 C, 3.3 V and 1.2 V)."""
    to_end = [f"alter vofs{5 - k} dc = {TESTER_VDDD * bit:g}" for k, bit in enumerate(trim_bits(END))]
    body = "\n".join([".control", "op", "let r0_mv = 1e3*(v(out) - v(in))", "print r0_mv"] + to_end +
                     ["op", "let rend_mv = 1e3*(v(out) - v(in))", "print rend_mv", ".endc"])
    found = run("trim_dc", deck(body, band=0, t=0, temp=TESTER_TEMP, source="dc 1.0",
                                supply=(TESTER_VDD, TESTER_VDDD), folder=folder), folder)
    return need(found, "r0_mv", "rend_mv")


def measure():
    folder = env("SIGNOFF_DIR")
    r0, rend = tester_readings(folder)
    csv = f"{folder}/trim_dc.csv"
    with open(csv, "w") as f:
        f.write(f"ofs_code,out_minus_in_mV\n0,{r0:.6f}\n{END},{rend:.6f}\n")
    try:
        code, step_mv, _, _ = offset_code_details(csv)
    except TrimError as error:
        raise BenchError(f"trim procedure refused {csv}: {error}") from error
    on_tester = (float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDDD")), float(env("SIGNOFF_TEMP"))) == \
        (TESTER_VDD, TESTER_VDDD, TESTER_TEMP)
    lines = [".control"]
    if not on_tester:
        # the untrimmed offset at the corner's own supplies and temperature, before the code is set
        lines += ["op", "let vos_mv = 1e3*(v(out) - v(in))", "print vos_mv"]
        lines += [f"alter vofs{5 - k} dc = {float(env('SIGNOFF_VDDD')) * bit:g}"
                  for k, bit in enumerate(trim_bits(code))]
    for name, temp in READ_AT:
        lines += [f"option temp = {temp:g}", "op", f"let {name} = 1e3*(v(out) - v(in))", f"print {name}"]
    body = "\n".join(lines + [".endc"])
    found = run("resid", deck(body, band=0, t=0, temp=None if not on_tester else READ_AT[0][1], source="dc 1.0",
                              ofs=0 if not on_tester else code))
    resid = need(found, *[name for name, _ in READ_AT])
    (vos,) = (r0,) if on_tester else need(found, "vos_mv")
    return [("vos_mv", vos), ("r0_mv", r0), ("rend_mv", rend), ("ofs_code", code), ("step_mv", step_mv)] + \
        list(zip([name for name, _ in READ_AT], resid))


if __name__ == "__main__":
    main(measure)
