"""ofs_trim bench: the output offset after the production offset trim (rows ofs_resid_27c, ofs_resid_temp).

Maulden architecture, "Modes": offset trim.  One run is one mismatch sample of the whole IP (the sign-off
run's seed, kept across this bench's two ngspice runs).  As the tester does, at 27 C and 3.3 V (the pins
at 1.2 V; band 00, t = 0, pd = 0) with the input at 1.0 V (through 1 kohm), out - in is read at the offset
codes 0 and -32 (the end of the range with the longer span from 0) and written to a CSV
(trim_dc.csv in the bench's folder); the trim procedure's DC step (python/maulden_trim, offset_code_details)
gives the code ofs.  Then, at the row's temperature (SIGNOFF_TEMP) and the corner's supplies, the part
runs with that code and out - in is read again.
Prints r0_mv and rend_mv (the two tester readings), ofs_code and step_mv (the procedure's), and resid_mv,
v(out) - v(in) in mV with the trimmed code: the rows take |mean| + 3 sigma of it over the samples.
"""
import sys

from mauldenbench import (ROOT, TESTER_TEMP, TESTER_VDD, TESTER_VDDD, BenchError, deck, env, main, need, run,
                          trim_bits)

sys.path.insert(0, str(ROOT / "python"))
from maulden_trim import TrimError, offset_code_details  # noqa: E402  the trim procedure, product code

END = -32   # the second tester reading's code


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
    body = "\n".join([".control", "op", "let resid_mv = 1e3*(v(out) - v(in))", "print resid_mv", ".endc"])
    (resid,) = need(run("resid", deck(body, band=0, t=0, temp=float(env("SIGNOFF_TEMP")), source="dc 1.0",
                                      ofs=code)), "resid_mv")
    return [("r0_mv", r0), ("rend_mv", rend), ("ofs_code", code), ("step_mv", step_mv), ("resid_mv", resid)]


if __name__ == "__main__":
    main(measure)
