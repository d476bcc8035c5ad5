"""startup bench: the whole IP powered up in three orders, the cases side by side (rows startup,
startup_code, startup_dc).

Each case is one run of the plain deck benches/startup_case.sp (its comments define the figures), with
the case's supply timing given by a .csparam line: design review R5's three orders,
  vdd_first   VDD at 0, VDDD at 50 us, run to 400 us;
  vddd_first  VDDD at 0, VDD at 50 us, run to 400 us;
  vddd_late   VDD at 0, VDDD absent until 150 us, run to 500 us.
The three runs are independent simulations of the same circuit at the same corner, so they run at once
(three ngspice processes, in the bench's folder, one deck and log each); the bench's time is that of the
longest case, not the sum (design review H3).
Prints, case by case in the order above, what the deck printed when it ran the three in series:
settle_us, c_word, n_word, wrong_bits and dc_err_mv (each settle_us is judged by the row startup), each
also under the case's name (settle_<case>_us, wrong_bits_<case>, dc_err_<case>_mv); then
code_wrong_bits, the most wrong bits of any case, and dc_mv, the largest |dc_err_mv| of the three.
A case that fails or prints no finite value fails the bench.
"""
from concurrent.futures import ThreadPoolExecutor

from mauldenbench import ROOT, BenchError, env, need, run
from mauldenbench import main as bench_main

DECK = ROOT / "benches" / "startup_case.sp"
# name, VDD's ramp start, VDDD's ramp start, end of the run (s)
CASES = (("vdd_first", 0.0, 50e-6, 400e-6),
         ("vddd_first", 50e-6, 0.0, 400e-6),
         ("vddd_late", 0.0, 150e-6, 500e-6))
FIGURES = ("settle_us", "c_word", "n_word", "wrong_bits", "dc_err_mv")


def case_deck(text, tvdd, tvddd, tend, header, netlist):
    """The case deck's text for a run through the sign-off configuration: its title, the corner's header
    and the listed cells' netlist, then the deck with $ROOT made the project's root and its .csparam line
    set to this case (the deck must hold exactly one)."""
    lines = text.splitlines()
    at = [k for k, line in enumerate(lines) if line.lower().startswith(".csparam")]
    if len(at) != 1:
        raise BenchError(f"{DECK.name}: expected one .csparam line, found {len(at)}")
    if not 0 <= tvdd < tend or not 0 <= tvddd < tend:
        raise BenchError(f"case timing outside the run: VDD at {tvdd:g} s, VDDD at {tvddd:g} s, end {tend:g} s")
    lines[at[0]] = (f".csparam case_tvdd={tvdd:g} case_tvddd={tvddd:g} case_tlast={max(tvdd, tvddd):g} "
                    f"case_tend={tend:g}")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ".end", ""])


def worst(per_case):
    """(code_wrong_bits, dc_mv) over the cases' figures: the most wrong bits and the largest |dc_err_mv|."""
    if not per_case:
        raise BenchError("no case ran")
    return (max(case["wrong_bits"] for case in per_case.values()),
            max(abs(case["dc_err_mv"]) for case in per_case.values()))


def run_case(case):
    name, tvdd, tvddd, tend = case
    text = case_deck(DECK.read_text(), tvdd, tvddd, tend, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"))
    found = run(f"startup_{name}", text)
    return dict(zip(FIGURES, need(found, *FIGURES)))


def measure():
    env("SIGNOFF_DIR")
    with ThreadPoolExecutor(len(CASES)) as pool:
        futures = [pool.submit(run_case, case) for case in CASES]
    failed = [f"{case[0]}: {future.exception()}" for case, future in zip(CASES, futures) if future.exception()]
    if failed:
        raise BenchError("; ".join(failed))
    per_case = {case[0]: future.result() for case, future in zip(CASES, futures)}
    figures = []
    for name, found in per_case.items():
        figures += [(figure, found[figure]) for figure in FIGURES]
        figures += [(f"settle_{name}_us", found["settle_us"]), (f"wrong_bits_{name}", found["wrong_bits"]),
                    (f"dc_err_{name}_mv", found["dc_err_mv"])]
    code_wrong_bits, dc_mv = worst(per_case)
    return figures + [("code_wrong_bits", code_wrong_bits), ("dc_mv", dc_mv)]


def main():
    """Print the figures to ten significant digits, as the deck's own print did (so that two cases that
    differ in the sixth digit stay two values), or exit 1 with the reason."""
    bench_main(measure, digits=10)


if __name__ == "__main__":
    main()
