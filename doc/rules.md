# The project's own rule script (layout/rules.py)

The specification ("The check", last paragraphs) asks the project to measure two of the kit's rules in a
script of its own, beside the kit's DRC that sign-off runs: LU.b and the wide-line spacings. This is that
script, its tests and how it compares with the kit's KLayout deck.

    python3 layout/rules.py GDS [--cell TOP]     # or: make rules (on the three build/layout/biquad_*.gds)

One line a rule, `rule NAME violations = N worst = X um at (x, y)`, then `rules violations = TOTAL`; exit 0
when TOTAL is 0, 1 on violations, 2 (with a message, no counts) when it can't run: no file, an unreadable
file, no such cell, more than one top cell without --cell, an empty cell, or a crash.

## Rules and how they are measured

| Rule (kit's name) | Specification's words | Layers | Wide: width above | Run above | Least space |
|---|---|---|---|---|---|
| LU.b | every part of an N+ area outside a well within 20 um of a substrate tie | Activ, pSD, NWell | | | 20 um (farthest) |
| M1.e | 0.22 um on Metal1 (wider than 0.3 um), run above 1 um | Metal1 | 0.30 um | 1 um | 0.22 um |
| M2.e .. M5.e | 0.24 um on Metal2 to 5 (wider than 0.39 um), run above 1 um | each of Metal2..Metal5 apart | 0.39 um | 1 um | 0.24 um |
| M1.f, M2.f .. M5.f | 0.6 um where width and run pass 10 um | Metal1..Metal5, each apart | 10 um | 10 um | 0.6 um |
| TM2.bR | 5 um on TopMetal2 (wider than 5 um, run above 50 um) | TopMetal2 | 5 um | 50 um | 5 um |

Figures and names are those of the kit's deck (libs.tech/klayout/tech/drc: ihp-sg13g2.drc, rule_decks/
feol/7_2_latchup.drc, beol/5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc, and the values in
sg13g2_tech_default.json and python/sg13g2_pycell_lib/sg13g2_tech_mod.json, which agree). The 0.6 um rule is
in the deck on Metal1 to Metal5 only (M1.f, Mn.f); TopMetal1 has no wide-line rule there. TM2.bR is a
recommended rule, run by the deck unless --no_recommended. Layer numbers are from rule_decks/layers_def.drc and
agree with tech/sg13g2.lyp: Activ 1/0, nSD.block 7/21, pSD 14/0, NWell 31/0, PWell.block 46/21, Metal1 8/0,
Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal2 134/0.

N+ and ties as the deck derives them (ihp-sg13g2.drc, "COMMON DERIVATIONS", read): pwell = chip not
PWell.block not NWell (less a 1 nm ring along DigiSub edges); nactiv = Activ not (pSD or nSD.block); ptap =
Activ and pSD and pwell; LU.b judges nact_fet = nactiv and pwell. So N+ is Activ outside pSD (nSD drawing
plays no part), and a substrate tie is Activ inside pSD outside NWell (and outside PWell.block). Neither the
deck nor this script asks for a contact on the tie. The script leaves out the DigiSub ring.

- Spacings: wide = the opening of the merged layer (shrink, then grow, by half the width), so a line of
  exactly the width is not wide; `separation_check` of the layer against its wide part in the projection
  metric with min_projection = run + 1 dbu (run above the figure), unshielded. Violations are the separate
  marker areas with space below the figure (a gap between two wide lines is found from both sides and counts
  once). The worst is the smallest space found up to twice the figure, so a clean rule shows its margin
  ("none" when there is no such space).
- LU.b: N+ less the ties grown by a disk of 20 um (Minkowski sum with an inscribed 256-gon, short of the
  circle by at most 1.5 nm at 20 um, on the strict side); each remaining piece is a violation. The worst is the
  farthest N+ point, by bisection on the disk radius to 1 dbu; with no tie at all it prints `inf`.

## Tests

tests/test_rules.py draws its own layouts with klayout.db into pytest's tmp folder and runs the script as a
subprocess: each bound just inside and outside (space 0.22/0.219 um, width 0.30/0.31, run 1.0/1.01 um on
Metal1; 0.24/0.239, 0.39/0.40 and run 1.0/1.01 on Metal2..5; 0.6/0.59 um at width 10.0/10.01 and run
10.0/10.01 on Metal1..5; TopMetal2 5.0/4.99 um, width 5.0/5.01, run 50.0/50.01; LU.b at 19.9/20.1 um along
a strip, inside a tie ring and diagonally at 19.80/20.22 um), two unequal spaces in both drawing orders and
both placements, two wide lines on Metal1, Metal3 and TopMetal2, two N+ areas at 25 and 30 um in both orders, a tie at 10 against 30 um, wells (N+ in NWell
not judged, P+ in NWell no tie), --cell, and exit 2 for a missing file, garbage bytes, an empty top cell and
an unknown cell.

`python3 -m pytest -q tests/test_rules.py` (2026-12-25, one core): 86 passed in 35 s.

A mutation run (scratch, not kept: each slip applied to a copy of the script, the tests run against it) had
11 of 12 slips fail a test: width opening by the whole width, LU.b radius 10 um, disk radius halved, run at
or above instead of above, space at or below, worst as the largest, N+ and P+ swapped, ties inside NWell,
LU.b place at the near edge, LU.b distance halved, shielded check. The Euclidean metric in place of the
projection metric passed every test: on these layouts (rectangles, parallel runs) both give the same spaces.

## Against the kit's deck

Run once (2026-12-25), one thread, on every layout the tests draw (`python3 -m pytest -q tests/test_rules.py
--basetemp=DIR`, 84 GDS files, the garbage and empty ones left out), each with

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=GDS --table=metal1 \
        --table=metaln --table=topmetal2 --table=latchup --mp=1 --density_thr=1 --no_density --run_dir=DIR

(--density_thr sets the deck's `threads`; KLayout 0.30.8), and the deck's item counts by rule read from each
.lyrdb against the script's counts (a scratch comparison, not kept).

- Agree on 64 layouts: 38 clean in both, 26 flagged by both with equal counts (every bound of a wide line
  beside a narrower one on Metal1..5 and TopMetal2; LU.b with N+ wholly beyond 20 um, and with no tie).
- Disagree on 20, always the script flagging and the deck not:
  - 17 spacings between two wide lines (M1.e at 0.219 and both orders of 0.20/0.21 um, M2.e..M5.e at 0.239
    and 0.23 um, M1.f and M3.f at 0.59 um, TM2.bR at 4.99 um, and the --cell layout). The deck checks
    `metal.sep(wide, ...)` shielded (the DRC default). Under a wide line its edges coincide with the metal's
    own edges; in a Region API rerun of that check (Euclidean, 0.22 um, projection from 1.001 um; shielded, then
    unshielded) on the 0.219 um layout, the shielded check returned no pair and the unshielded one the
    0.219 um space from both sides. So the deck
    sees a wide line only beside a narrow one, and misses the space between two wide lines; the script
    measures unshielded.
  - 3 LU.b layouts (a strip 4..20.1 um from the tie, N+ at the centre of a ring 20.1 um from it, N+ at
    20.22 um diagonally): the deck keeps an N+ polygon only when no part of it comes within the grown tie
    (`nact_fet.not_interacting(...)`), so an area partly within 20 um passes, where the specification asks for
    every part. The deck also grows the tie by 40 octagon steps of 0.5 um (its reach on a diagonal is longer
    than 20 um); the script by a 256-gon disk.
- Not compared: IND (the deck leaves inductor areas out of the wide TopMetal2; no test draws one), DigiSub.

On the drawn biquad as built at the time (build/layout/biquad_q193.gds of 01:04:30 UTC, md5 703418fd..., a
work in progress of layout/biquad_q193.py, since renamed layout/biquad.py), the same deck command and
`python3 layout/rules.py` both found no violation; the script's worst LU.b figure there was 11.250 um at
(12.239, 12.049), and it found no space beside a wide line under twice any figure.
