# Mixer core on SKY130

The mixer core is the switch-and-Rp part of rfcore: eight nfet_01v8 switches from RF to the baseband nodes BB0 to BB7, one MIM capacitor from each BB node to VSS, and the match resistor Rp from RF to VSS. The LO drivers and the Gm units are not part of it; until rfcore exists, benches drive LO0 to LO7 with ideal pulses.

## Ports

| Port | Direction | Description |
|---|---|---|
| RF | input | RF input, 50 ohm source |
| LO0 to LO7 | input | switch gates, switch k on during the k-th eighth of the LO period |
| BB0 to BB7 | output | baseband nodes, labelled on metal 4 so that benches can probe them |
| VSS | supply | ground, substrate taps, capacitor bottom plates and Rp |

## Sizes

A size N gives each switch N fingers of 3 um at L 0.15 um. We build the smallest size, `mixcore_s1`, and the largest, `mixcore_s5`. The largest size keeps Rsw just above 50 ohm at tt. Switches of more than 50 ohm save LO power ("Scalable RF Receivers for Large Antenna Arrays", section 3.1.1), and the input impedance of the 8-phase mixer is then in the kilo-ohm range, so Rp close to the source resistance sets the match (section 3.1.3, equation 3.5).

| Figure | s1 | s5 | Run |
|---|---|---|---|
| switch width | 3 um | 15 um | |
| Rsw at tt, ss_hot, ff_cold | 256.1, 373.7, 173.3 ohm | 51.2, 74.7, 34.7 ohm | `benches/probes/rsw.sh` |
| Rp at tt, ss_hot, ff_cold | 54.0, 63.0, 45.3 ohm | same | `benches/probes/rsw.sh` |
| RF to BB0 with wire resistance, tt, ss_hot, ff_cold | | 73.0, 96.6, 56.3 ohm | `rsw_dc` |
| Rp with wire resistance, tt, ss_hot, ff_cold | | 55.6, 64.5, 46.8 ohm | `rp_dc` |
| C_BB per node | 5.45 pF | 5.45 pF | `benches/probes/cbb.sp` at tt |
| area | 37610 um2 | 37610 um2 | `signoff run`, figure area_um2 |

The figures with wire resistance come from `signoff sim signoff/frontend_sky130.toml rp_dc --corner C` (and rsw_dc) on the core extracted with resistance, and are discussed under Wire resistance below. We note two differences from the plan. A single 15 um finger reads 50.3 ohm at tt in the same run, not the 41.6 ohm that the plan quotes, so the largest size needs five fingers of 3 um. Rp rises 16.5 % from tt to ss_hot in the kit's high-resistance corner, not 11 %.

The gate charge of one 15 um switch is 38.9 fC at ff_cold (`benches/probes/rsw.sh`), so the eight switch gates take 0.25 mW at 400 MHz; the drivers that feed them are counted with rfcore.

## Rp

Rp is 54 ohm at tt, built from six segments of sky130_fd_pr__res_high_po_5p73 (l 4.44 um) in parallel. The value sits in the 50 to 58 ohm window of the plan, so that halving it still fails S11 (see the fault below). The choice of resistor is argued in `doc/rp_resistor.md`.

## Layout

The eight switches stand in a row above their capacitors, one switch a column, at the capacitor pitch of 34 um. Each switch is a `pip::switch_array` with two shorted dummy fingers at each end, inside its own closed p ring (tap, li and metal 1) tied to VSS. The rings are separate cells so that the guard-ring check and its planted fault can see each one.

- RF runs on a 4 um strip of metal 3 across the top of the row. Each switch's A strap reaches it through a via array and a metal 3 plate of the strap's width, and Rp's upper terminal through a plate of the array's width.
- LO k leaves the gate bar on metal 2 straight up to the top edge, under the RF bus.
- BB k leaves the B strap through via arrays up to metal 4 and lands on the top-plate stub of its capacitor.
- Each capacitor is three 30 by 30 um units of cap_mim_m3_1 with the top plate on BB. The bottom plates reach the VSS bus on metal 4 along the bottom edge through the generator's own metal 4 strip, and the switch rings join that strip from above.
- Rp sits left of the first capacitor in its own p ring. Its lower terminal goes down to the VSS bus, a 5 um strip of metal 4, on a metal 4 plate of the array's width, and its ring joins the bus beside it.

Every cell of the core passes drc, lvs, pex and lef in `signoff run signoff/frontend_sky130.toml`. The extracted wiring is 2047 fF for s1 and 2084 fF for s5, most of it the bottom-plate capacitance of the BB capacitors to the substrate, which sits on VSS.

## Input match and gain

The benches `rf_max_250` and `rf_max_400` hold `mixcore_s5` with bench LO pulses until mixer8 exists. Each LO pulse is an eighth of the period wide at half VDD less a 20 ps gap, with 40 ps edges and the corner's VDD. The source is 50 ohm with a 10 mV tone one baseband bin above f_LO. Every BB node is loaded with 1.12 pF, our estimate of the Gm input. That is 56 fF a Gm unit (10 um nfet and pfet at L 0.5 um, a probe at tt), two units a weight unit at the largest size and 10 weight units a node (see Gm load below). S11 is 2 V_in/V_s - 1 from the complex FFT of the RF node and the source at the RF bin, and the gain is the BB0 tone over the source EMF. The core is extracted with wire resistance for these rows, because capacitance alone moves S11 by up to 1.74 dB (`doc/budget.md`).

| Corner | s11_250 | gain_250 | s11_400 | gain_400 |
|---|---|---|---|---|
| tt | -19.4 dB | -6.62 dB | -17.0 dB | -7.74 dB |
| ss_hot | -17.9 dB | -6.67 dB | -17.8 dB | -8.42 dB |
| ff_cold | -19.1 dB | -6.99 dB | -16.0 dB | -7.67 dB |

These come from `make check` on the committed layout (`signoff run signoff/frontend_sky130.toml`, spec). Both s11 rows are met at every corner with at least 6.0 dB of margin.

The method is held against the LTI model of "Scalable RF Receivers for Large Antenna Arrays" (figure 3.2, equations 3.1 and 3.5) in test `rf-1`. The model is Rp in parallel with Rsw + (gamma Z_B || R_sh), with R_sh = 19.8 (Ra + Rsw) and Z_B the BB capacitance at the 12.5 MHz offset. On the schematic at tt the bench reads S11 = -0.0014 - j0.1036 and a gain of -6.34 dB, against -0.0061 - j0.0987 and -6.23 dB from the model, evaluated by the test with the Rsw and Rp that ngspice reads for the schematic. Test `rf-2` shows that the same tolerances (0.02 on the complex reflection, 0.3 dB on the gain) reject the model with Rp halved or doubled, the reflection with its sign swapped and a gain off by a factor of 2. Without Z_B, at zero offset, equation 3.5 alone gives -31.7 dB. The BB capacitance at the bench's offset is what brings S11 up to about -19 dB, so the offset has to be in the comparison.

## Rp-halved fault

`tests/faults/rp_halved.patch` draws twelve segments in place of six in both cores and their schematics (and four rsil segments in place of two in the SG13G2 cores, `doc/mixcore_ihp.md`). The two `[[fault]]` entries rerun the s11 rows on the patched copy, extracted with wire resistance as the rows are.

| Corner | s11_250 | s11_400 |
|---|---|---|
| tt | -10.35 dB, passes | -9.68 dB, fails |
| ss_hot | -12.04 dB, passes | -11.13 dB, passes |
| ff_cold | -8.68 dB, fails | -8.29 dB, fails |

These come from the faults check of the same `make check`. The fault is caught at ff_cold on both rows, by 1.32 and 1.71 dB, and at tt on the 400 MHz row by 0.32 dB. At ss_hot the high resistor corner keeps the halved Rp at 31.5 ohm and it escapes there. Low resistance in the Rp path is what keeps the fault caught. Our first layout joined Rp through single vias and a 1 um RF bus, which added 21 ohm in series, and the halved Rp then passed S11 at every corner (-14.2 dB at ff_cold, 250 MHz).

## Baseband pole

The BB node sees the source and Rp through the switch only an eighth of the time, so the baseband pole sits far below 1/(2 pi Rsw C). `benches/probes/bb_pole.sp` puts six RF tones on one long window (320 ns, bins of 3.125 MHz) and fits one pole to the gain at 3.125 and 25 MHz. A second fit from 3.125 and 12.5 MHz agrees within 0.4 %, so the response is one pole to that accuracy. The smallest core is loaded with half the largest core's Gm load (one Gm unit a weight unit).

| Pole | tt | ss_hot | ff_cold |
|---|---|---|---|
| mixcore_s5 | 27.4 MHz | 19.8 MHz | 37.5 MHz |
| mixcore_s1 | 9.0 MHz | 5.9 MHz | 13.6 MHz |

These come from `signoff sim signoff/frontend_sky130.toml bb_pole --corner C` on the cores extracted with wire resistance, which adds to the switch path and lowers the pole. The configuration now extracts `mixcore_s1` with capacitance only, because no row reads it, so the s1 column needs `parasitics = "rc"` in a copy of the configuration to be made again. Test `pole-1` compares the schematic at tt with the same LTI model, where the pole lies at |Z_B| = ((Rsw + Ra || Rp) || R_sh) / gamma. The schematic reads 36.7 and 11.0 MHz against 38.6 and 11.6 MHz from the model.

## Windows, settling and droop

The window holds 20 LO periods at the largest size, with the three tones on bins 1 to 3 of the baseband. The baseband droop between bins is taken out by a second core in the same run that takes three fundamental tones on the same bins. The settling time is at least seven time constants of the pole at ss_hot, which leaves under 0.1 % of the start-up step in the window.

| Bench | Core | f_LO | Window | Bins | Settle |
|---|---|---|---|---|---|
| rf_max_250 | s5 | 250 MHz | 80 ns | 12.5, 25, 37.5 MHz | 60 ns |
| rf_max_400 | s5 | 400 MHz | 50 ns | 20, 40, 60 MHz | 60 ns |
| hrr_min_250 | s1 | 250 MHz | 160 ns | 6.25, 12.5, 18.75 MHz | 190 ns |
| hrr_min_400 | s1 | 400 MHz | 100 ns | 10, 20, 30 MHz | 190 ns |

The smallest core's pole is 5.9 MHz at ss_hot, so its settling sets the run length. Its window is doubled, which puts bin 3 at 3.2 and 5.1 times the pole at ss_hot. The hrr_min figures are a choice for the bench that will hold mixer8_s1 and are not run yet.

`benches/probes/hrr_window.sp` compares the short window with one eight times longer on the extracted `mixcore_s5` at 250 MHz and tt, with ideal 5:7:5 weights applied to the BB phasors after the FFT. The droop is taken out in both, and the worse of I and Q is given.

| Extraction | Window | HRR3 | HRR5 | Path spread |
|---|---|---|---|---|
| capacitance | 80 ns | 47.06 dB | 51.65 dB | 0.14 % |
| capacitance | 640 ns | 46.66 dB | 51.32 dB | 0.02 % |
| with resistance | 80 ns | 51.87 dB | 42.40 dB | 0.47 % |
| with resistance | 640 ns | 47.19 dB | 40.29 dB | 0.15 % |

These come from `signoff sim signoff/frontend_sky130.toml hrr_window --corner tt`, and from the same command on a copy of the configuration without the `parasitics = "rc"` lines. The path spread is the spread of the eight BB0 to BB7 gains at bin 1, against their mean. With capacitance only, the two windows agree within 0.4 dB on HRR3 and 0.3 dB on HRR5. With wire resistance they differ by 4.7 and 2.1 dB, and HRR5 falls to about 40 dB in both. The droop run takes out a droop common to all paths, not a difference between them, so the short window is only as good as the paths match (see Wire resistance). The short run took 11.5 s of CPU with capacitance only and 76 s with resistance, the long one 55 and 432 s, in runs that shared the machine with others.

## Gm load

The Gm units load the BB nodes unequally by weight. An even node feeds one b group (7 weight units) and an odd node an a group on I and one on Q (10 weight units). With that load `hrr_window` read HRR3 and HRR5 of 38.1 and 38.8 dB in the short window, against 47.6 and 51.2 dB once every node carried the same load (capacitance-only extraction of our first layout). The long window read 44.3 and 44.7 dB with the unequal load, so the error grows with the offset. An even node has a slightly higher pole, so its phase at the baseband offset differs from an odd node's. The droop correction cannot take that out, because it is a difference between paths and not a common droop. Every BB node must therefore carry the same Gm input capacitance, so rfcore must place 3 weight units of dummy Gm gates on each even node. The benches load every node with 10 weight units.

## Wire resistance

With wire resistance extracted, Rp reads 55.6 ohm at tt against 54.0 ohm, and the path from RF to BB0 with LO0 on reads 73.0 ohm against 51.3 ohm. Our first layout read 74.9 and 86.2 ohm. Single vias in the risers, a 1 um RF bus, a 2 um VSS bus and a 0.6 um metal 4 riser from Rp to the VSS bus made most of the difference. The via arrays, plates and wider buses of the present layout took Rp's wiring from 20.9 to 1.5 ohm.

What is left in the switch path is mostly the switch's own diffusion contacts. A separate study split the 21.7 ohm that extraction adds into 18.4 ohm of diffusion contacts and sheet, 0.2 ohm of local interconnect and 3.1 ohm of metal. The nfet_01v8 model already holds 8.8 ohm of source and drain resistance for five 3 um fingers (nrd = nrs = 0.14/w with a sheet of 443.5 ohm plus 89.1 nf/w), so about 8.8 ohm is counted twice. Our best estimate of the real path at tt is therefore about 64 ohm. That is still above the 50 ohm floor, but the noise budget of the plan assumes 51.2 ohm, so the NF rows will need it taken into account.

The eight paths also no longer match. RF enters at the left end of its bus beside Rp, and VSS at the left end of the VSS bus, so each path sees a different share of both buses, at the harmonic frequencies as well as at the fundamental. Moving the RF port to the middle made the spread worse (3.8 % at bin 1), because the Rp current then runs along the bus. Tying every piece of VSS together in the netlist of the hrr_window run with resistance, and running that deck again in ngspice, gave HRR3 and HRR5 of 45.6 and 51.2 dB in the short window and 44.5 and 49.5 dB in the long one, so the VSS return is the larger part. mixer8 has to feed RF and VSS so that the paths match (`todo:rule:mixer_feed`), and the hrr rows of mixer8 will judge it.

## Open points

- rfcore must balance the Gm input load on the BB nodes (`todo:rule:bb_equal_load`).
- mixer8 must feed RF and VSS so that the eight paths match with wire resistance (`todo:rule:mixer_feed`).
- Rsw stays above 50 ohm at tt at every size, as the specification's description of the front end asks (a passive mixer with switch resistance above 50 ohm). The largest size reads 51.2 ohm, and tests `rsw-2` and `rsw-3` hold the floor. A 30 um switch would leave more room for the Gm units but breaks the floor, so the second review's case S2 is not a way out of the NF and power conflict (`doc/design_review.rst`).
