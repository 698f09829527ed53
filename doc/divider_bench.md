# Divider bench

The divider bench clocks lo8 from ideal differential sources at its stated maximum clock, releases RSTB and reads the eight LO phases at the switch threshold. Until rfcore exists each output carries a 20 fF capacitor, the stated input of the rfcore LO driver. Once rfcore exists the same measurement reads the switch gates behind the extracted drivers (case S3).

## Deck

`benches/divider.sp` instantiates `xdut ckp ckn rstb lo0 ... lo7 vdd 0 lo8`. signoff supplies the models, VDD and the temperature. After each `tran` the deck includes `benches/divider_wave.inc`, which writes two files into the run folder: `divider.wave` (time and v(lo0) to v(lo7)) and `divider.window` (period, vswitch, settle, periods). The deck renames them after the transient and lists the transients in `divider.runs`, and `benches/divider_measure.tcl` then reads each and prints the four figures for each.

| Parameter | Default | Sets |
|---|---|---|
| fclock | 1.76 GHz | clock at 4 f_LO, lo8's stated maximum (1.6 GHz plus 10 %) |
| clockedge | 30 ps | edges of CKP, CKN and RSTB |
| release1 to release5 | 6 clock periods minus and plus 10 ps, 6.5 periods minus and plus 10 ps, 6.25 periods | RSTB release in each of the five reset runs: 10 ps either side of a CKP rise and of a CKP fall, and a quarter period after a rise |
| powerup | 0 | 1 in the power-up run, which holds RSTB high and starts every node at 0 V (`uic`) |
| mismatch | MC_MM_SWITCH of the kit's header | 1 in a mismatch sample, which runs release 1 alone |
| cload | 20 fF | load on each LO output |
| vswitch | 0.6 V | switch threshold |
| settle | release plus 5 clock periods | earliest start of the window |
| periods | 4 | LO periods in the window |
| maxstep | 15 ps | largest time step |

## Corner runs and mismatch samples

The bench is two benches in one deck. The locked rows divider_corners and divider_yield both read `divider.phases_ok`, so both must be the bench named divider, and the deck picks its transients from the kit's header. signoff sets `MC_MM_SWITCH` to 0 at a corner and to 1 in a mismatch sample, and the deck reads it as `mismatch`.

- A corner run (row divider_corners, three corners) releases RSTB five times and powers up once, six transients.
- A mismatch sample (row divider_yield, 40 samples at tt) runs one transient, release 1 followed by the steady run that the window reads.

A header without `MC_MM_SWITCH` stops the run in ngspice (test divider-18). In steady running every transient of a corner run reads the same order, gap and skew, so the five releases and the power-up differ only in their start-up. We took the first LO0 rise after each release from the 2 ps runs of the earlier bench (release 8 clock periods after the start), in clock periods after the release:

| Corner, 1.62 V | release 1 | release 2 | release 3 | release 4 | release 5 | power-up |
|---|---|---|---|---|---|---|
| tt | 4.33 | 4.29 | 3.83 | 3.79 | 4.06 | 4.31 |
| ss_hot | 5.45 | 5.42 | 4.95 | 4.91 | 5.18 | 4.48 |
| ff_cold | 4.19 | 4.16 | 3.69 | 3.66 | 3.93 | 4.18 |

Release 1, 10 ps before a CKP rise, brings LO0 last at every corner and leaves the least time before the window opens, so a mismatch sample runs it. The release 6 clock periods after the start gave the same first LO0 within 0.005 clock periods at every corner. The last LO pulse of the ring emptying under reset ends 4.4 clock periods after the start at ss_hot, so the release comes 1.5 periods after it.

At ss_hot the first LO0 after releases 1, 2 and 5 comes after the window has opened. The window then anchors on that first pulse, and its predecessor in the gap check is LO7's last pulse under reset. The first pulse does not wait for LO7 and could rise early, which would shift every later edge against the anchor. Its effect on the figures is small here: the skew of release 1 and of release 3, whose window anchors one period later, differ by 0.04 ps.

## Time step and run length

The earlier bench ran six transients a run at a 2 ps maximum step, about 70 s of analysis each, with the release 8 clock periods after the start. Without a maximum step, the sources' breakpoints and the error control set the step, and one transient took 10 to 20 s, but min_gap_ps moved by 2.1 ps at ss_hot and skew_ps by 1.9 ps at ff_cold. Crossings are interpolated linearly, and a cubic through four points moved them by 0.8 ps at most, so most of that error lies in the waveform itself and not in the interpolation. Single transients of release 1 at ss_hot and ff_cold, with the release 8 clock periods after the start, read:

| Maximum step or option | ss_hot min_gap_ps, skew_ps | ff_cold min_gap_ps, skew_ps | ss_hot, ff_cold accepted steps |
|---|---|---|---|
| 2 ps (earlier bench) | 64.436, 33.697 | 36.417, 31.652 | |
| 10 ps | 64.274, 33.698 | 36.603, 31.302 | 2258, 2262 |
| 15 ps | 64.065, 33.748 | 36.926, 30.911 | 1666, 1700 |
| 20 ps | 63.470, 33.633 | 37.111, 30.384 | 1340, 1450 |
| none (1 ns) | 62.356, 32.913 | 36.334, 29.783 | 1109, 1265 |
| none, trtol 1 | 63.964, 33.265 | 36.484, 31.538 | 1982, 2687 |
| none, reltol 1e-4 | 64.174, 33.640 | 36.480, 31.580 | 2228, 3036 |
| none, chgtol 1e-15 | 63.756, 33.629 | 36.513, 31.532 | 1737, 2221 |

These ran in `ngspice -b` on copies of the deck with the netlist of `signoff run --only pex`, without the kit's `spinit` (signoff's runs select ngspice's hsa compatibility mode), so their figures differ from signoff's by up to 0.34 ps (skew at ff_cold). The 15 ps step was the cheapest of those within 1 ps at both corners, so the deck takes it, and the release moved from 8 to 6 clock periods after the start.

We ran the earlier deck (commit 450b152) and the present one through `signoff sim` at the three corners and in the first five mismatch samples, on the same extraction, the earlier from a copy of the configuration that names its deck (`signoff sim build/compare/old.toml divider --samples 5 -j 8` and `signoff sim signoff/frontend_sky130.toml divider --samples 5 -j 8`). Every transient of both read phases_ok 1 and order_ok 1. The samples compare the earlier bench's release 1 with the present one.

| Run, 1.62 V | min_gap_ps, earlier | min_gap_ps, present | skew_ps, earlier | skew_ps, present |
|---|---|---|---|---|
| tt | 54.959 | 54.957 | 34.227 | 33.844 |
| ss_hot | 64.442 to 64.650 | 64.091 to 64.279 | 33.658 to 33.695 | 33.708 to 33.743 |
| ff_cold | 36.419 | 36.927 | 31.429 | 30.575 |
| sample 1 | 54.437 | 54.493 | 35.026 | 34.723 |
| sample 2 | 54.199 | 54.141 | 31.073 | 30.780 |
| sample 3 | 53.499 | 53.553 | 33.458 | 33.280 |
| sample 4 | 54.246 | 54.282 | 34.264 | 34.048 |
| sample 5 | 55.146 | 55.199 | 36.589 | 36.154 |

The largest moves are 0.51 ps of gap and 0.85 ps of skew, both at ff_cold. The same two commands, each alone on the 8 cores, took 7 min 56 s of wall time and 57.5 CPU minutes for the earlier bench and 1 min 42 s and 5.8 CPU minutes for the present one. A run's analysis time, summed over its transients:

| Bench | Corner run | Mismatch sample |
|---|---|---|
| earlier, six transients at 2 ps | 416 to 428 s | 414 to 461 s |
| present | 70 to 83 s | 15.5 to 19.9 s |

The eight runs shared the machine. With two runs at once, a corner run took 58.7 s at tt and 63.2 s at ss_hot (`signoff sim ... divider --corner tt --samples 2` and `--corner ss_hot --samples 0`). In the two clean-clone CI runs of `doc/budget.md` a corner run took 82.9 to 93.3 s and 49.0 to 57.8 s. The mismatch sample meets the 60 s that the plan gives a run, and the corner run has no margin on a loaded machine. Its window is four LO periods, and we kept it so that the rows judge the same stretch of steady running as before.

## Measurement

Every crossing of vswitch is interpolated linearly between the two time points around it. The window holds `periods` whole LO periods and opens a sixteenth of a period before the first LO0 rise at or after `settle`. Its ends then lie half a slot away from every nominal rising edge, so a numerical shift of an edge cannot move it in or out of the window.

| Figure | Definition |
|---|---|
| order_ok | 1 when the window holds exactly 8 rising edges a period and each is followed by a rising edge of the next phase (LO7 by LO0), else 0 |
| phases_ok | 1 when order_ok is 1 and no two adjacent outputs (LO7 and LO0 included) are above vswitch at the same time within the window, else 0 |
| min_gap_ps | least of (rise of phase k+1 minus fall of phase k) over every rise of phase k+1 in the window, taking the fall that ends the last pulse of phase k to rise before it, negative for an overlap |
| skew_ps | spread (max minus min) of the eight mean rising-edge errors, each edge taken against k T/8 after the first LO0 rise and folded into one period |
| rise_error_ps | largest systematic error of a rising edge: each phase's mean rising-edge error as for skew_ps, less the mean of the eight, the largest magnitude |
| fall_error_ps | the same for the falling edges, each phase's mean fall being its mean rise plus its mean width |
| width_spread_ps | spread of the eight mean pulse widths at the threshold |
| hrr_lo_db | the worse of HRR3 and HRR5, on I and on Q, that rectangular pulses with each phase's mean rise and width allow with the weights a:b:a of the counts (weight_a 5, weight_b 7 in the deck) |

The spread is the same before and after the common offset (the mean of the eight errors) is taken out. A zero gap counts as no overlap.

The threshold is 0.6 V. One finger of the mixer switch (nfet_01v8, W 3 um, L 0.15 um, 50 mV across it) carries 100 nA W/L at 0.672 V at tt, 0.659 V at ss_hot and 0.693 V at ff_cold (`bash benches/probes/switch_threshold.sh`). At 0.6 V the bench therefore flags an overlap before either switch conducts, with some room for the RF swing on the switch sources. VDD/2 would be too high. With 30 ps edges from 0 to 1.8 V a gap of 20 ps at 0.6 V is 30 ps at 0.9 V, so a gap read at mid-supply looks 10 ps wider than the one the switches see.

The measurement prints no figure and exits with 1 when a file or an LO column is missing, when LO0 does not rise after `settle`, when the run ends before the window does, when an output does not cross vswitch both ways in the window, or when no pulse of phase k ends before a rise of phase k+1. signoff fails the run on that exit. A deck without an LO net already fails in ngspice (`no such vector`) and writes no waveform. A phase missing in some periods but not in all is measured, and reads order_ok 0 and phases_ok 0.

For hrr_lo_db the I output takes phase 0 with weight b, phases 1 and 7 with a, phases 3 and 5 with -a and phase 4 with -b, and Q the same weights two phases later. Each phase is a rectangular pulse from its rise for its width, and the harmonic h of the sum is the weighted sum of (exp(-j 2 pi h t1/T) - exp(-j 2 pi h t2/T)) / (j 2 pi h). The figure is the least of 20 log(|c1| / |ch|) for h = 3 and 5 on I and Q. A run fails when a phase's rise in the window has no fall after it, or when the window file lacks the weights.

On today's extracted lo8, `signoff sim signoff/frontend_sky130.toml divider --samples 5 -j 8` read:

| Run, 1.62 V | rise_error_ps | fall_error_ps | width_spread_ps | hrr_lo_db |
|---|---|---|---|---|
| tt | 20.38 | 17.39 | 52.82 | 26.52 |
| ss_hot | 17.54 to 18.87 | 16.59 to 19.81 | 55.31 to 69.67 | 21.72 to 23.25 |
| ff_cold | 18.37 | 15.48 | 42.20 | 28.75 |
| samples 1 to 5, release 1 | 19.33 to 21.81 | 15.30 to 18.85 | 44.83 to 61.03 | 24.41 to 27.85 |

The plan holds every edge within 4 ps of its place and asks for hrr_lo_db of at least 36 dB, so today's lo8 fails both by a wide margin (pending rows `todo:goal:hrr_lo_db` and `todo:goal:lo8_power`). At ss_hot the figures move between the five releases by 1.5 dB, because releases 1, 2 and 5 anchor the window on the first LO0 pulse after the release (section Corner runs and mismatch samples).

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
| divider-16 | the same under the kit's tt section | releases 1 to 5 and the power-up listed, each measured | as expected, phases_ok 1 in each |
| divider-17 | the same under tt_mm | release 1 alone | as expected |
| divider-18 | the same without any library section | run fails | ngspice stops on the unknown MC_MM_SWITCH |
| divider-19 | eight pulses exactly T/8 wide at the threshold | hrr_lo_db 47.82, no edge error | as expected |
| divider-20 | the same with the odd pulses 10 ps late | hrr_lo_db 30.28, rise and fall error 5 ps | as expected |
| divider-21 | odd rises 30 ps late, falls on time | hrr_lo_db 25.65 (HRR5), rise error 15 ps, fall error 0, width spread 30 ps | as expected |
| divider-22 | LO6 rises in the last period and stays high | run fails | fails on lo6 |
| divider-23 | the window file of divider-1 without the weights | run fails | fails, no weight_a |

The tests allow 1 ps on a gap (0.1 ps for divider-11 and -12) and 0.5 ps on a skew (0.1 ps about zero). Every case read its hand value to the printed 0.001 ps, because the ideal edges are straight and ngspice places time points on their corners. We also broke the measurement six ways in turn (order check off, overlap check off, overlap tolerance of 2 ps, threshold at 0.9 V, skew against LO0 alone, a window half a period short), and each time at least one test failed. The edge tests allow 0.1 ps on an edge error and 0.05 dB on hrr_lo_db, whose hand values come from the same Fourier sum worked outside the project. Two broken versions of the edge code, pulses half as wide in the Fourier sum and falls taken at the rises, each failed at least one of divider-19 to -21.

divider-13 shows only that the deck, its include and the post script work together. The same deck with the stand-in lo8 also ran through `signoff sim --schematic` from a scratch configuration outside the repository, at tt and 1.62 V, and read 1, 1, 22.222 and 0 ps (the stand-in swings to VDD, so its 0.6 V crossings sit at 11.1 and 18.9 ps of each edge).

## Sign-off entry

The bench is in `signoff/frontend_sky130.toml` with `post = "tclsh benches/divider_measure.tcl $SIGNOFF_DIR"`. The post script measures every transient listed in `divider.runs` and prints the four figures for each. A listed run whose files are missing fails the measurement before anything is printed (test divider-15), and a failing run among good ones shows as its own phases_ok (divider-14). The rows hold the extracted lo8 (`doc/lo8_sky130.md`, Timing of the extracted lo8). On the schematic the same deck ran as the items divider_yield/schematic and divider_corners/schematic while lo8 had no layout.

Earlier windows opened four clock periods after the release or power-up. The first LO0 after power-up came 4.18 to 4.48 clock periods after it, and in mismatch sample 17 of the first clean-clone run 4.32 periods after release 1, so the window anchored on that first pulse, found no LO7 before it and failed the measurement. The window has opened five clock periods after the release or power-up since then. We made that change after seeing these failures, and it does not touch the order and overlap that the rows judge.

## Not yet covered

- The figures at 15 ps are held against 2 ps runs, not against a finer step. The error of the 2 ps runs themselves is not measured.
- The deck releases RSTB at five times a corner run and once a mismatch sample. The 28-point sweep and the starts from every stored ring state are in lo8's own runs (`doc/lo8_sky130.md`), not in this bench.
- A mismatch sample runs release 1 alone, so a sample whose start-up fails after another release only is not seen.
- skew_ps averages each phase over the window, so a difference from one period to the next is not in it.
