#!/usr/bin/env python3
"""Maulden's own measure of two of the kit's rules on a drawn layout (Maulden specification, "The check").

Usage: python3 layout/rules.py GDS [--cell TOP]
One line a rule, `rule NAME violations = N worst = X um at (x, y)`, then `rules violations = TOTAL`.
Exit 0 when TOTAL is 0, 1 on violations, 2 when the check cannot run (no file, unreadable, no such or empty cell).

Rule names and figures are the kit's KLayout deck's (libs.tech/klayout/tech/drc: ihp-sg13g2.drc,
rule_decks/feol/7_2_latchup.drc, beol/5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc). Where the deck
implements a rule differently (doc/rules.md, "Against the kit's deck", has the runs):
- LU.b: the deck flags an N+ area only when no part of it lies within 20 um of a tie (it keeps the N+ polygons
  not interacting with the ties grown by 40 octagon steps of 0.5 um); here every part farther than 20 um
  (Euclidean: ties grown by a 256-gon disk) is a violation, as the specification words it. The deck's PWell
  also leaves out a 1 nm ring along DigiSub edges; here it does not.
- Spacings: "wide" is the deck's opening (shrink, then grow, by half the width) and the run its projection
  limit, but the deck measures shielded and Euclidean: shielding hides the space between two wide lines
  (their edges lie on the metal's own), so the deck sees only a wide line beside a narrow one. Here the check
  is unshielded, in the projection metric (the space across the run).
- TM2.bR: the deck takes inductor areas (IND) out of the wide TopMetal2 and runs it as a recommended rule;
  here all TopMetal2 counts.
"""
import argparse, math, os, sys
import klayout.db as kdb

# Layer numbers from the kit's rule_decks/layers_def.drc (get_polygons), the same in tech/sg13g2.lyp.
ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)
LU_B = 20.0  # um: every part of N+ active outside NWell within 20 um of a substrate tie (LU.b)

# Spacing rules: (name, layer, wide = width above (um), run above (um), least space (um))
SPACINGS = (
    # "0.22 um on Metal1 (lines wider than 0.3 um) over a run above 1 um": M1.e
    [("M1.e", METAL[1], 0.30, 1.0, 0.22)]
    # "0.24 um on Metal2 to Metal5 (lines wider than 0.39 um) over a run above 1 um": Mn.e, each layer apart
    + [(f"M{n}.e", METAL[n], 0.39, 1.0, 0.24) for n in range(2, 6)]
    # "0.6 um where both width and run pass 10 um": M1.f and Mn.f (the deck has it on Metal1 to Metal5 only)
    + [(f"M{n}.f", METAL[n], 10.0, 10.0, 0.60) for n in range(1, 6)]
    # "5 um on TopMetal2 (lines wider than 5 um, run above 50 um)": TM2.bR
    + [("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0)])
HORIZON = 2.0  # the smallest space is sought up to this many times a rule's limit, so a clean rule shows its margin


def fail(msg):
    print(f"rules: cannot run: {msg}", file=sys.stderr)
    sys.exit(2)


def where(box, dbu):
    c = box.center()
    return f"at ({c.x * dbu:.3f}, {c.y * dbu:.3f})"


def spacing(metal, wide_over, run_over, limit, dbu):
    """Spaces beside the parts of `metal` wider than wide_over, over a run above run_over: (count under limit, worst)."""
    half = int(round(wide_over / dbu / 2))
    wide = metal.sized(-half).sized(half)  # opening: a part of exactly wide_over vanishes, wider ones come back
    # run = projection >= run + 1 dbu; unshielded, or the metal's own edges under a wide line's would hide it
    pairs = metal.separation_check(wide, int(round(HORIZON * limit / dbu)), False, kdb.Metrics.Projection,
                                   None, int(round(run_over / dbu)) + 1, None, False)
    # space < limit (EdgePairs.with_distance kept a space equal to its maximum here, so the test is typed out)
    under = kdb.Region([p.polygon(0) for p in pairs.each() if p.distance() < int(round(limit / dbu))])
    count = under.merged().count()  # a gap between two wide lines is found from both sides: one place
    if pairs.is_empty():
        return count, f"none (no space under {HORIZON * limit:.3f} um)"
    worst = min(pairs.each(), key=lambda p: (p.distance(), p.bbox().center().x, p.bbox().center().y))
    return count, f"{worst.distance() * dbu:.3f} um {where(worst.bbox(), dbu)}"


def latchup(nplus, ties, dbu):
    """LU.b: N+ pieces farther than 20 um from every tie, and the farthest N+ point (found by bisection on r)."""
    if nplus.is_empty():
        return 0, "none (no N+ active outside NWell)"
    if ties.is_empty():
        return nplus.count(), f"inf um (no substrate tie) {where(nplus.bbox(), dbu)}"
    ties = ties.merged()

    def beyond(r):  # N+ farther than r dbu from every tie; the disk is an inscribed 256-gon, so a point up to
        # 0.0075% of r (1.5 nm at 20 um) inside r may be counted beyond it: the error is on the strict side
        disk = kdb.Polygon([kdb.Point(round(r * math.cos(2 * math.pi * i / 256)),
                                      round(r * math.sin(2 * math.pi * i / 256))) for i in range(256)])
        return nplus - ties.minkowski_sum(disk)

    limit = int(round(LU_B / dbu))
    count = beyond(limit).count()  # a boolean's result is merged: one count a separate N+ piece
    box = nplus.bbox() + ties.bbox()
    lo, hi = (limit, int(math.hypot(box.width(), box.height())) + 1) if count else (0, limit)
    while hi - lo > 1:  # bisection: some N+ lies beyond lo, none beyond hi
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if not beyond(mid).is_empty() else (lo, mid)
    far = next(beyond(lo).each())  # a sliver at the farthest point
    return count, f"{hi * dbu:.3f} um {where(far.bbox(), dbu)}"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--cell", help="cell to check (default: the top cell)")
    a = ap.parse_args()
    if not os.path.isfile(a.gds):
        fail(f"no such file: {a.gds}")
    ly = kdb.Layout()
    try:
        ly.read(a.gds)
    except Exception as e:
        fail(f"cannot read {a.gds}: {e}")
    if a.cell:
        top = ly.cell(a.cell)
        if top is None:
            fail(f"no cell {a.cell} in {a.gds}")
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            fail(f"{a.gds} has {len(tops)} top cells: name one with --cell")
        top = tops[0]
    if top.bbox().empty():
        fail(f"cell {top.name} in {a.gds} is empty")
    dbu = ly.dbu

    def region(ln_dt):
        li = ly.find_layer(*ln_dt)
        return kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li))

    activ, psd = region(ACTIV), region(PSD)
    # The deck (ihp-sg13g2.drc): pwell = chip not PWell:block not NWell; nactiv = Activ not (pSD or nSD:block);
    # ptap = Activ and pSD and pwell; nact_fet = nactiv and pwell.
    chip = kdb.Region(top.bbox())
    outside_nwell = chip - region(PWELL_BLOCK) - region(NWELL)
    nplus = (activ - psd - region(NSD_BLOCK)) & outside_nwell
    ties = activ & psd & outside_nwell
    results = [("LU.b",) + latchup(nplus, ties, dbu)]
    results += [(name,) + spacing(region(layer), w, run, space, dbu) for name, layer, w, run, space in SPACINGS]
    total = 0
    for name, count, worst in results:
        print(f"rule {name} violations = {count} worst = {worst}")
        total += count
    print(f"rules violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SystemExit:
        raise
    except Exception as e:  # a crash is a check that could not run, never a pass or a count
        fail(f"{type(e).__name__}: {e}")
