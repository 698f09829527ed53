# Wide-metal space check (SG13G2)

SG13G2 asks for more space beside wide metal than between narrow lines. Metals 2 to 5 keep 0.24 um beside a line wider than 0.39 um where the two lines run side by side for more than 1.0 um (Mn.e), and 0.60 um beside a line wider than 10 um over more than 10 um (Mn.f). Metal 1 keeps 0.22 um beside a line wider than 0.3 um over more than 1.0 um (M1.e), and 0.60 um beside one wider than 10 um over more than 10 um (M1.f). The figures are those of the kit's KLayout deck (`sg13g2_tech_default.json`: `M1_e`, `M1_f`, `Mn_e`, `Mn_f`).

`make wide KIT=ihp` runs `checks/wide_space.py` on the GDS of every cell in the `[library]` list of `signoff/frontend_ihp.toml`, after `make ihp`. It prints one line a cell and a verdict line, and exits non-zero when any cell fails. `make check` runs it beside the tests, the ring checks and the sign-off. It has rules for SG13G2 only; `KIT=sky130` stops with an error, since the sign-off checks SKY130 in Magic's full rule set as well as the kit's deck.

## Why the project checks this itself

The kit's deck checks each of these rules as a separation between the metal and its own wide part (`sized` down and up by half the width). Both layers then hold every wide line, so where both lines of a gap are wide, each line's edge lies on both layers and shields the pair, and the deck reports nothing. What was seen:

- In the CI run of commit df96e29, `signoff run signoff/frontend_ihp.toml` passed DRC on `pip_cc_pair_*` and `pip_mirror_1to4`, whose metal 2 strap bands, 0.445 to 0.78 um wide, lay 0.22 um apart over runs of 3.7 to 12.5 um. The sign-off runs the kit's `ihp-sg13g2.drc` with its full rule set, and its log (`build/signoff/frontend_ihp/drc/back.log`) shows M2.e executed.
- The deck's own `run_drc.py`, with every rule but density, found no error on `pip_cc_pair_abab_u2` as built from df96e29, in deep and in flat mode (runs of 2026-12-24).
- A KLayout DRC script with the deck's M2.e on that cell found 0 pairs as the deck writes it, 4 with the separation made `transparent` (two gaps, each seen from both sides) and 2 with a plain space check over the same run (a run of 2026-12-24; the script is not kept).

The sign-off command runs the kit's deck as given, so a miss of the deck is a miss of the sign-off. This check stands in for those four rules until the deck reports them.

## What it checks

For each rule, the metal of the flattened cell is merged, and its wide part is what survives sizing down and up by half the rule's width, so a line of exactly the width is not wide. The check looks for any edge of the metal facing an edge of the wide part at less than the space, over a projected run longer than the rule's run, with no shielding. Each gap is reported once. A failing cell's line names the rule, the space, the centre of the gap, the run and the width; the smallest space comes first, and `and N more` counts the rest. A passing cell's line names the rule that comes closest to its space within ten times that space, with the space found.

A missing, unreadable or garbled layout fails, as do a layout with more than one top cell and one with no metal on any layer of the rules. A configuration without a cell list, an unreadable configuration and a kit without rules stop the check.

Not checked: TopMetal1 and TopMetal2 (the deck's recommended rule TM2.bR has the same construction; no cell draws TopMetal2), and any other rule of the deck.

## Tests

`tests/wide_space.test` runs the check on the cases in `tests/cases/wide_space/`, written to GDS by `tests/gds_case.py`:

- one grid step past each limit: 0.235 um beside wide metal 2 fails and 0.24 um passes (`wide-1`, `wide-2`); lines of exactly 0.39 um are not wide and one of 0.395 um is (`wide-3`, `wide-4`); a run of exactly 1.0 um passes and one of 1.005 um fails (`wide-5`, `wide-6`); metal 1 at 0.215 um beside a 0.35 um line fails and lines of exactly 0.3 um are not wide (`wide-9`, `wide-10`); beside metal 2 wider than 10 um, 0.595 um fails and 0.6 um passes (`wide-12`);
- metals 3 and 5 read from their own layers (`wide-11`);
- the least space first among two short gaps, and the closest space of a passing cell, each in both orders (`wide-7`, `wide-8`);
- against a hand reading of the drawing: the two metal 2 bands of `pip_mirror_1to4` as drawn at df96e29 (OUT from -0.89 to -0.11 um, VSS from 0.11 to 0.89 um, the OUT band 7.24 um long) give 0.220 um at the origin over a run of 7.240 um (`wide-13`);
- a failing cell among passing ones, a layout without metal, two top cells, a missing and a garbled layout, a kit without rules and an unreadable configuration (`wide-14` to `wide-20`).

## The strap bands

`pip::strap_bands` (`lib/pip/unit_row.tcl`) keeps the kit's `m2_wide_s` between bands wider than `m2_wide` (on SG13G2 0.24 um beside bands wider than 0.3 um, which meets Mn.e at any run). Where that wider gap would leave the bands no wider than `m2_wide`, they are `m2_wide` high and the rest of the room goes into the gaps. SKY130's bands stay under its 3 um `m2_wide` at the sizes built. Tests `bands-1` to `bands-6` in `tests/pairs.test` compare the bands with hand figures on both kits.

`checks/wide_space.py` on the cells built from commit df96e29 failed `pip_cc_pair_abab_u2`, `_abab_u4`, `_abba_u2`, `_abba_u4` (two gaps of 0.220 um each) and `pip_mirror_1to4` (one gap of 0.220 um). With the bands as above, `make wide KIT=ihp` passes all 15 SG13G2 cells, the closest being 0.240 um of 0.24 um on M2.e (run of 2026-12-24).
