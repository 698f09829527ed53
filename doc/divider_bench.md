# Divider bench

The divider bench clocks lo8 from ideal differential sources at its stated maximum clock, releases RSTB and reads the eight LO phases at the switch threshold. Until rfcore exists each output carries a 20 fF capacitor, the stated input of the rfcore LO driver. Once rfcore exists the same measurement reads the switch gates behind the extracted drivers (case S3).

## Deck

`benches/divider.sp` instantiates `xdut ckp ckn rstb lo0 ... lo7 vdd 0 lo8`. signoff supplies the models, VDD and the temperature. After `tran` the deck includes `benches/divider_wave.inc`, which writes two files into the run folder: `divider.wave` (time and v(lo0) to v(lo7)) and `divider.window` (period, vswitch, settle, periods). `benches/divider_measure.tcl` then reads them and prints the four figures.

| Parameter | Default | Sets |
|---|---|---|
| fclock | 1.76 GHz | clock at 4 f_LO, lo8's stated maximum (1.6 GHz plus 10 %) |
| clockedge | 30 ps | edges of CKP, CKN and RSTB |
| release1 to release5 | 8 clock periods minus and plus 10 ps, 8.5 periods minus and plus 10 ps, 8.25 periods | RSTB release in each of the five reset runs: 10 ps either side of a CKP rise and of a CKP fall, and a quarter period after a rise |
| powerup | 0 | 1 in the last run, which holds RSTB high and starts every node at 0 V (`uic`) |
| cload | 20 fF | load on each LO output |
| vswitch | 0.6 V | switch threshold |
| settle | release plus 5 clock periods | earliest start of the window, after the extracted lo8's first LO0 pulse, which comes up to 4.5 clock periods after a release or power-up |
| periods | 4 | LO periods in the window |
| maxstep | 2 ps | largest time step |

## Measurement

Every crossing of vswitch is interpolated linearly between the two time points around it. The window holds `periods` whole LO periods and opens a sixteenth of a period before the first LO0 rise at or after `settle`. Its ends then lie half a slot away from every nominal rising edge, so a numerical shift of an edge cannot move it in or out of the window.

| Figure | Definition |
|---|---|
| order_ok | 1 when the window holds exactly 8 rising edges a period and each is followed by a rising edge of the next phase (LO7 by LO0), else 0 |
| phases_ok | 1 when order_ok is 1 and no two adjacent outputs (LO7 and LO0 included) are above vswitch at the same time within the window, else 0 |
| min_gap_ps | least of (rise of phase k+1 minus fall of phase k) over every rise of phase k+1 in the window, taking the fall that ends the last pulse of phase k to rise before it, negative for an overlap |
| skew_ps | spread (max minus min) of the eight mean rising-edge errors, each edge taken against k T/8 after the first LO0 rise and folded into one period |

The spread is the same before and after the common offset (the mean of the eight errors) is taken out. A zero gap counts as no overlap.

The threshold is 0.6 V. One finger of the mixer switch (nfet_01v8, W 3 um, L 0.15 um, 50 mV across it) carries 100 nA W/L at 0.672 V at tt, 0.659 V at ss_hot and 0.693 V at ff_cold (`bash benches/probes/switch_threshold.sh`). At 0.6 V the bench therefore flags an overlap before either switch conducts, with some room for the RF swing on the switch sources. VDD/2 would be too high. With 30 ps edges from 0 to 1.8 V a gap of 20 ps at 0.6 V is 30 ps at 0.9 V, so a gap read at mid-supply looks 10 ps wider than the one the switches see.

The measurement prints no figure and exits with 1 when a file or an LO column is missing, when LO0 does not rise after `settle`, when the run ends before the window does, when an output does not cross vswitch both ways in the window, or when no pulse of phase k ends before a rise of phase k+1. signoff fails the run on that exit. A deck without an LO net already fails in ngspice (`no such vector`) and writes no waveform. A phase missing in some periods but not in all is measured, and reads order_ok 0 and phases_ok 0.

## Tests

`tests/divider.test` runs each deck of `tests/cases/divider/` in a folder of its own and then the post script on what the deck wrote, as signoff does. The cases are eight PULSE sources at f_LO 400 MHz (slot 312.5 ps) with 30 ps edges from 0 to 1.8 V, read at 0.6 V. A rise passes 0.6 V 10 ps after it starts and a fall 20 ps after, so the gap is slot minus width minus 40 ps, and the nominal width of 252.5 ps gives 20 ps. For skew, LO5 10 ps late gives errors of 0 and 10 ps, less their mean of 1.25 ps, a spread of 10 ps.

| Test | Case | Hand value | Read (phases_ok, order_ok, min_gap_ps, skew_ps) |
|---|---|---|---|
| divider-1 | correct set | 1, 1, 20, 0 | 1, 1, 20.000, 0.000 |
| divider-2 | LO2 and LO3 exchanged | 0, 0, skew 625 | 0, 0, 20.000, 625.000 |
| divider-3 | LO3 40 ps longer, 20 ps over LO4 | 0, gap -20 | 0, 1, -20.000, 0.000 |
| divider-4 | LO5 10 ps late | 1, gap 10, skew 10 | 1, 1, 10.000, 10.000 |
| divider-5 | LO1 +10 and LO6 -4 ps, then LO1 -4 and LO6 +10 ps | gap 10, skew 14 in both | 1, 1, 10.000, 14.000 in both |
| divider-6 | every phase 100 ps late, LO0 10 ps more | gap 10, skew 10 | 1, 1, 10.000, 10.000 |
| divider-7 | LO3 missing in one period of the window | 0, 0 | 0, 0, 20.000, 0.000 |
| divider-8 | LO5 held low | run fails | fails, lo5 does not cross 0.6 V both ways |
| divider-9 | no LO7 source | run fails | ngspice `no such vector lo7`, no waveform |
| divider-10 | run stops at 15 ns, inside the window | run fails | fails, the run ends before the window |
| divider-11 | LO3 19 ps longer, 1 ps gap | 1, gap 1 | 1, 1, 1.000, 0.000 |
| divider-12 | LO3 21 ps longer, 1 ps overlap | 0, gap -1 | 0, 1, -1.000, 0.000 |
| divider-13 | `benches/divider.sp` at tt and 1.8 V with ideal phases in place of lo8 | 1, 1, 20, 0 | 1, 1, 20.000, 0.000 |

The tests allow 1 ps on a gap (0.1 ps for divider-11 and -12) and 0.5 ps on a skew (0.1 ps about zero). Every case read its hand value to the printed 0.001 ps, because the ideal edges are straight and ngspice places time points on their corners. We also broke the measurement six ways in turn (order check off, overlap check off, overlap tolerance of 2 ps, threshold at 0.9 V, skew against LO0 alone, a window half a period short), and each time at least one test failed.

divider-13 shows only that the deck, its include and the post script work together. The same deck with the stand-in lo8 also ran through `signoff sim --schematic` from a scratch configuration outside the repository, at tt and 1.62 V, and read 1, 1, 22.222 and 0 ps (the stand-in swings to VDD, so its 0.6 V crossings sit at 11.1 and 18.9 ps of each edge).

## Sign-off entry

The bench is in `signoff/frontend_sky130.toml` with `post = "tclsh benches/divider_measure.tcl $SIGNOFF_DIR"`. One run of the deck is six transients (five reset releases and the power-up), which the deck lists in `divider.runs`, and the post script measures each in turn and prints the four figures for each. A listed run whose files are missing fails the measurement before anything is printed (test divider-15), and a failing run among good ones shows as its own phases_ok (divider-14). Before lo8 had a layout, `layout = ""` in its `[[cell]]` entry let the rows divider_yield and divider_corners run on the schematic as items divider_yield/schematic and divider_corners/schematic. With the layout in the library the rows hold the extracted lo8. Its first layout failed them; the present one works (`doc/lo8_sky130.md`, Timing of the extracted lo8).

On the schematic, `signoff run signoff/frontend_sky130.toml --only spec` read phases_ok 1 in every transient of the 40 samples at tt and of the three corners, all at 1.62 V. One run at tt (`signoff sim ... divider --corner tt --schematic --samples 0`) read a least gap of 45.8 ps at 0.6 V and a skew of 1.2 ps in all six transients, and took 5.0 to 7.3 s of analysis a transient, 41 s a run. These runs held an earlier schematic (commit 73ff676).

On the extracted lo8 (doc/lo8_sky130.md, Timing of the extracted lo8), `signoff sim signoff/frontend_sky130.toml divider --corner C --samples 0` read phases_ok 1 in the five releases at tt, ss_hot and ff_cold, with least gaps of 54.8, 64.4 and 36.4 ps and skews up to 35.7, 33.7 and 32.4 ps. Its power-up run failed the measurement at every corner while the window opened four clock periods after power-up: the first LO0 came 4.18 to 4.48 clock periods after power-up, with no LO pulse before it and in order after it, and the window anchored on it. In the 40-sample yield run (the first `.ci/run` on commit 8be609d), sample 17 failed the same way in releases 1, 2 and 5: its first LO0 came 2455 ps (4.32 clock periods) after release 1, at the same time for all five releases, and then ran in order. The window of every run now opens five clock periods after the release or power-up. We made this change after seeing these failures. It lengthens the stated start-up time and moves the window by one clock period; it does not touch the phase order or overlap that the rows judge. The extracted netlist is slower to simulate: 50 to 90 s of analysis a transient on a loaded machine, about 8 min a run.

## Not yet covered

- The error of the linear interpolation on lo8's own edges at a 2 ps step is not measured. It should be checked once against a run with a much finer step.
- The deck releases RSTB at five times a run. The 28-point sweep and the starts from every stored ring state are in lo8's own runs (`doc/lo8_sky130.md`), not in this bench.
- skew_ps averages each phase over the window, so a difference from one period to the next is not in it.
