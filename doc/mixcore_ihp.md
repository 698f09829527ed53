# Mixer core on SG13G2

The SG13G2 mixer core is the same circuit as on SKY130: eight sg13_lv_nmos switches from RF to the baseband nodes BB0 to BB7, one cap_cmim from each BB node to VSS, and the match resistor Rp from RF to VSS, here in rsil. `pip::mixcore` draws it as `mixcore_s1` and `mixcore_s5` (section Layout), and the schematics are `cells/ihp/mixcore_s1.spice` and `cells/ihp/mixcore_s5.spice`. Both cells pass drc, lvs, pex and lef in `signoff run signoff/frontend_ihp.toml`, and `mixcore_s5` is extracted with wire resistance for the s11 rows. The sections Sizes to Baseband capacitor and pole give the schematic study that chose the parts, with a stand-in for the wiring. The section Extracted core gives the figures of the drawn core, which the rows hold, and Rp was chosen again there.

The probes are run from the project's root and print `name_corner = value` lines. Each takes a run folder as its first argument (a fresh folder in /tmp without one).

| Probe | Gives |
|---|---|
| `bash benches/probes/ihp_rsw.sh` | Rsw, the finger width, the model's series resistance, gate charge |
| `bash benches/probes/ihp_rsil.sh` | rsil against rppd and rhigh, mismatch |
| `bash benches/probes/ihp_parts.sh` | C_BB and the estimated Gm unit |
| `bash benches/probes/ihp_s11.sh [run] [sweep, load or rppd]` | S11 and gain of mixcore_s5, the Rp sweep, the Rp-halved fault |
| `bash benches/probes/ihp_pole.sh` | baseband pole of both sizes |
| `bash benches/probes/ihp_signoff.sh [scratch] [wired]` | the same benches under `signoff sim --schematic` |
| `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc benches/probes/ihp_extract.tcl` | the device lines that Magic extracts from the kit's generators |

All of them use `benches/probes/ihp_corners.sh`, which writes the same header that signoff puts in run.sp and one ngspice thread.

## Ports

| Port | Direction | Description |
|---|---|---|
| RF | input | RF input, 50 ohm source |
| LO0 to LO7 | input | switch gates, switch k on during the k-th eighth of the LO period |
| BB0 to BB7 | output | baseband nodes |
| VSS | supply | ground, substrate, capacitor bottom plates and Rp |

## Schematics

The schematics use the device names and parameters that Magic's extraction writes (`ihp_extract.tcl`), which the kit's netgen set-up compares.

| Device | Extracted line | Netgen compares |
|---|---|---|
| sg13_lv_nmos | d g s b, w and l of one finger, as, ad, ps, pd | w and l after adding w over parallel devices, ng and the areas dropped |
| rsil | both ends and the substrate, w and l | w and l after parallel (w added) and series (l added) merging, b dropped |
| cap_cmim | top plate first, w and l | area and perimeter from w and l, added over parallel units |

Each switch is a group of N units with two shorted dummy fingers at each end (one pair on RF, one on the BB node), each BB node has one cap_cmim with its top plate on BB, and Rp is two rsil segments in parallel, one a line, with their third pin on VSS.

## Sizes

A size N gives each switch N fingers of 2.55 um at L 0.13 um.

| Figure | s1 | s5 | Run |
|---|---|---|---|
| switch width | 2.55 um | 12.75 um | |
| Rsw at tt, ss_hot, ff_cold | 254.6, 354.7, 203.6 ohm | 50.92, 70.93, 40.73 ohm | `ihp_rsw.sh` |
| Rp, two segments of 2 by 34.5 um, at tt | 62.03 ohm | same | sheet and heads of `ihp_rsil.sh` |
| Rp extracted, tt, ss_hot, ff_cold | | 68.36, 89.05, 49.38 ohm | `rp_dc` under signoff sim |
| C_BB per node at tt | 0.868 pF, one 24 by 24 um unit | 1.355 pF, one 30 by 30 um unit | `ihp_parts.sh` |
| baseband pole at tt with the stand-in | 26.8 MHz | 26.9 MHz | `ihp_pole.sh` |

Rsw is the small-signal resistance with the gate at the corner's VDD and drain, source and bulk at 0 V. The finger width sets five units just above the 50 ohm floor at tt. Five units read 53.15, 52.01, 50.92, 50.29 and 49.87 ohm for fingers of 2.45, 2.50, 2.55, 2.58 and 2.60 um (`ihp_rsw.sh`). We take 2.55 um, which leaves 0.9 ohm above the floor where 2.58 um would leave 0.3 ohm.

The kit's model handles fingers and multipliers as follows.

- The subcircuit sg13_lv_nmos takes w as the total width and ng as the number of fingers, and passes nf = ng and mult = m to PSP103, which divides w by nf. Five units as `w=2.55u m=5` and five fingers as `w=12.75u ng=5` read the same Rsw to every printed digit (50.92 ohm at tt). One finger of 12.75 um reads 46.17 ohm, so a wide single finger is a different device.
- ng changes only the source and drain areas, which the subcircuit computes with shared diffusions (one formula for odd and one for even ng). An off switch of size 5 shows 12.9 fF at its drain as m=5 and 9.0 fF as ng=5 at 400 MHz and tt.
- The mismatch sections divide the sigmas of delvto and factuo by sqrt(m l w) with w the total width, so both m and ng give a group of fingers the sigma of its total area. Unlike SKY130, no extra mult is needed.
- Magic extracts each finger as its own sg13_lv_nmos with the finger's w and l and with as, ad, ps and pd from the layout, and writes neither ng nor m (`ihp_extract.tcl` on the kit's generator with nf 5). The netgen set-up drops ng and adds w over parallel devices, so a schematic that uses ng must give the total width.

The schematics use `w=2.55u l=0.13u ng=1 m=N`, the form of the SKY130 cores.

The PSP103 card holds the source and drain series resistance in rsw1. With that parameter set near zero, five units read 36.63 ohm at tt, so 14.3 ohm of the 50.92 ohm is the model's own series resistance (14.4 ohm at ss_hot, 15.5 ohm at ff_cold, `ihp_rsw.sh`). An rc extraction that adds the diffusion contacts will count part of it twice, as on SKY130.

The gate charge of one switch of size 5 from 0 V to VDD is 30.3 fC at ff_cold, so the eight gates take 0.13 mW at 400 MHz and 1.32 V (`ihp_rsw.sh`).

## Rp in rsil

rsil is salicided n+ poly. The kit models it as an r3_cmc device inside the subcircuit `rsil` (pins 1, 2 and bn), which needs r3_cmc.osdi. From `resistors_mod.lib`, `resistors_mod_mismatch.lib` and `cornerRES.lib`:

- the sheet is 7.0 ohm/sq at res_typ, 7.98 at res_wcs and 6.02 at res_bcs (14 % either way)
- the effective width is w + 0.02 um, 0.01 um added by the subcircuit and again as xw in the model card
- each end adds 4.5 ohm um / w (rzspec), 2.25 ohm for a 2 um segment
- tc1 is 3100 ppm/K and tc2 0.3 ppm/K^2, for the body and the ends alike
- the mismatch sections vary the sheet by smm_rsh = 1.2 % and the width and length by 0.01 um each
- the width must be at least 0.50 um (Rsil.a) and the RES length at least 0.50 um (Rsil.f), which Magic's generator also holds as wmin and lmin. There is no upper limit.

The study took two segments of w 2 um and l 37 um in parallel, 66.36 ohm at tt, and the drawn core takes 34.5 um (section Extracted core). The 2 um width keeps the ends at 3.4 % of the value and lets Rp carry 8 mA at the 2 mA per um of width that the kit's PyCell gives for rsil (rsilG2_ipspec), where two segments at the least width of 0.5 um would carry 2 mA. `ihp_rsil.sh` compares it with rppd and rhigh of the same value at tt, read as V/I at 100 uA. The sheet and heads of rsil come from two lengths at widths of 1 and 2 um and agree with the model to every printed digit. The temperature coefficient is measured on each corner's sheet, and the mismatch sigma is that of 200 segments on the typical mismatch sections with seed 1.

| Candidate, two segments | Sheet, ohm/sq | TC from 27 C to 85 C, to -40 C | Rp tt | Rp ss_hot | Rp ff_cold | Heads | Sigma of one segment |
|---|---|---|---|---|---|---|---|
| rsil, w 2 um, l 37 um | 7.00 (9.42 at ss_hot, 4.78 at ff_cold) | +3117, +3080 ppm/K | 66.36 ohm | 88.96 ohm (+34.1 %) | 45.54 ohm (-31.4 %) | 3.4 % | 0.157 % |
| rppd, w 4 um, l 1.78 um | 260 (286, 234 in the model at 27 C) | +43, -1 ppm/K | 66.43 ohm | 72.42 ohm (+9.0 %) | 60.72 ohm (-8.6 %) | 13 % | 0.598 % |
| rhigh, w 10 um, l 0.85 um | 1360 (1700, 1020 in the model at 27 C) | -2178, -2441 ppm/K | 66.27 ohm | 70.62 ohm (+6.6 %) | 60.15 ohm (-9.2 %) | 12 % | 1.51 % |

The heads are the share of the ends in one segment at tt, from the model's rzspec. Rp in rsil puts 8.5 fF on RF at 400 MHz.

The plan names rsil for SG13G2, and the run supports it on two counts.

- The value is set by the body. A segment is 18.3 squares and its ends carry 3.4 %. rppd and rhigh reach 66 ohm only with segments shorter than they are wide (0.44 and 0.09 squares), whose ends carry 12 to 13 %, and the ends of rppd have a temperature coefficient of their own (-950 ppm/K against +170 ppm/K for the body).
- It matches best, 0.157 % a segment against 0.60 % and 1.5 %. As on SKY130, every sigma is far below the corner spread, so mismatch does not set the segment count.

The cost of rsil is its temperature coefficient. With the sheet corners it moves Rp by a factor of 1.95 from ff_cold to ss_hot, against 1.19 for rppd. That spread costs nothing at ss_hot, where the noise figure is limited, because the S11 margin binds at ss_hot with either resistor and so sets Rp there. `ihp_s11.sh [run] rppd` holds two rppd segments of 4 by 2.25 um, which read 89.36 ohm at ss_hot (81.66 ohm at tt and 74.29 ohm at ff_cold, `ihp_rsil.sh`). S11 at ss_hot and 250 MHz is then -11.96 dB, the same as with rsil. rppd keeps Rp higher at tt and ff_cold, which gives 0.67 dB more gain at tt and 250 MHz (-5.16 against -5.83 dB), so rppd is the alternative if the noise figure at tt or ff_cold ever binds. With rppd the Rp-halved fault passes S11 at every corner (section Rp-halved fault). That is a consequence and not a reason for the choice.

## Input match

`benches/probes/ihp_rf_max_250.sp` and `ihp_rf_max_400.sp` set the Gm load and include the body `benches/rf_max.inc` of the SKY130 rf_max benches. The tables of this section and of the Rp-halved fault on the schematic were made while `cells/ihp/mixcore_s5.spice` held segments of 37 um. The committed schematic holds the 34.5 um of the drawn core, so `ihp_s11.sh` now prints the figures of 34.5 um. The LO pulses, the 50 ohm source with a 10 mV tone one baseband bin above f_LO, the windows of 80 and 50 ns, the 60 ns settling, the 1 ns maximum step and S11 = 2 V_in/V_s - 1 are unchanged. The benches are signoff decks, so `ihp_signoff.sh` runs them under signoff unchanged.

### Gm load

Every BB node carries 5.56 pF, 40 units of 139 fF. The plan asks for the Gm input of the NF count on every node. NF needs about four units a weight unit on SKY130 (note "Gm unit on SKY130", section Load on the BB nodes), and a node carries 10 weight units. No SG13G2 Gm unit is drawn yet, so `benches/probes/ihp_gm_load.sp` estimates one with the SKY130 unit's devices on SG13G2 (four 5.5 um fingers at L 0.5 um for both types, 24 by 24 um coupling capacitors, 20 uA). It reads 139, 135 and 145 fF at tt, ss_hot and ff_cold, and 783 uS at tt (`ihp_parts.sh`). The SKY130 bench still loads 1.12 pF, an early estimate that its own open point replaces. The SG13G2 unit gives 30 % more gm than the SKY130 unit's 603 uS at about the same current (20.4 against 19.8 uA), so three units a weight unit may be enough. `ihp_s11.sh [run] load` runs the chosen core with two and six units a weight unit for that reason.

### Wiring stand-in

For the schematic study, `wired_copy` in `ihp_corners.sh` adds to a copy of the core 20 ohm in each switch path (10 ohm on each side of the switch), 1.5 ohm in series with Rp and 100 fF from RF to VSS. These are the SKY130 core's rc extraction figures (21.7 ohm more from RF to BB0, Rp from 54.0 to 55.6 ohm, 66 fF from RF to VSS and 36 fF to the BB and LO nets), which are what signoff's rc rows see, including the part of the switch resistance that is counted twice.

### Choice of Rp

Rp is the largest that keeps 2 dB of S11 margin, S11 at most -12 dB, at every corner and at both f_LO. `ihp_s11.sh [run] sweep` varies the length of the two 2 um segments on the core with the stand-in. Rp at tt follows from the sheet and heads of `ihp_rsil.sh`.

| Segment length | Rp at tt | tt, 250 | tt, 400 | ss_hot, 250 | ss_hot, 400 | ff_cold, 250 | ff_cold, 400 |
|---|---|---|---|---|---|---|---|
| 30 um | 54.2 ohm | -19.07 | -16.63 | -14.99 | -15.75 | -15.05 | -13.24 |
| 34 um | 61.2 ohm | -17.42 | -16.24 | -13.11 | -14.24 | -17.17 | -14.62 |
| 35 um | 62.9 ohm | -16.94 | -16.03 | -12.72 | -13.90 | -17.64 | -14.91 |
| 36 um | 64.6 ohm | -16.46 | -15.80 | -12.35 | -13.57 | -18.08 | -15.19 |
| 37 um | 66.4 ohm | -15.99 | -15.55 | -12.01 | -13.26 | -18.45 | -15.43 |
| 38 um | 68.1 ohm | -15.54 | -15.29 | -11.69 | -12.96 | -18.76 | -15.64 |
| 40 um | 71.6 ohm | -14.70 | -14.75 | -11.10 | -12.42 | -19.15 | -15.96 |
| 45 um | 80.2 ohm | -12.94 | -13.46 | -9.90 | -11.26 | -18.74 | -16.16 |

S11 in dB. ss_hot at 250 MHz binds from 34 um up, where the hot, high-resistance Rp and the lower offset of the 250 MHz bench raise the input resistance most. ff_cold at 400 MHz binds below. The study chose 37 um, two segments of w 2 um and l 37 um, 66.36 ohm at tt, 88.96 ohm at ss_hot and 45.54 ohm at ff_cold. The extraction then asked for 34.5 um (section Extracted core).

### S11 and gain

From `ihp_s11.sh` on `cells/ihp/mixcore_s5.spice`, with the stand-in and without it. The margin is that of the worse row against the -10 dB limit.

| Corner | Core | s11_250 | gain_250 | s11_400 | gain_400 | Margin |
|---|---|---|---|---|---|---|
| tt | with stand-in | -15.99 dB | -5.83 dB | -15.55 dB | -7.00 dB | 5.55 dB |
| ss_hot | with stand-in | -12.01 dB | -5.30 dB | -13.26 dB | -6.95 dB | 2.01 dB |
| ff_cold | with stand-in | -18.45 dB | -7.07 dB | -15.43 dB | -7.94 dB | 5.43 dB |
| tt | schematic alone | -16.03 dB | -5.62 dB | -14.97 dB | -6.46 dB | 4.97 dB |
| ss_hot | schematic alone | -11.91 dB | -5.01 dB | -12.85 dB | -6.31 dB | 1.91 dB |
| ff_cold | schematic alone | -18.15 dB | -6.98 dB | -15.07 dB | -7.54 dB | 5.07 dB |

`ihp_signoff.sh` gives the same figures to every printed digit under `signoff sim --schematic`, for the schematic alone and with `wired` for the stand-in. Without the stand-in, the rule would choose 36 um.

The Gm load moves the margin at ss_hot. With two units a weight unit (2.78 pF a node) the worst S11 is -11.34 dB at ss_hot and 250 MHz, still inside the -10 dB row but with 1.34 dB of margin. With six units (8.34 pF) it is -12.85 dB at the same point, and ff_cold at 400 MHz reads -13.82 dB (`ihp_s11.sh [run] load`). The rule must therefore be run again once the SG13G2 Gm unit and its count exist.

Each rf_max run on the schematic took 3.3 to 5.3 s of analysis.

## Rp-halved fault on the schematic

The fault doubles the segments, four in place of two, as the SKY130 patch does. Rp is then 33.2, 44.5 and 22.8 ohm at tt, ss_hot and ff_cold.

| Corner | s11_250, stand-in | s11_400, stand-in | s11_250, schematic alone | s11_400, schematic alone |
|---|---|---|---|---|
| tt | -13.07 dB, passes | -11.83 dB, passes | -12.52 dB, passes | -11.39 dB, passes |
| ss_hot | -18.04 dB, passes | -15.68 dB, passes | -17.53 dB, passes | -15.07 dB, passes |
| ff_cold | -8.73 dB, fails | -8.27 dB, fails | -8.19 dB, fails | -7.83 dB, fails |

From `ihp_s11.sh`. The fault fails both s11 rows at ff_cold, by 1.27 and 1.73 dB with the stand-in, so two `[[fault]]` entries with `fails = "spec:s11_250"` and `fails = "spec:s11_400"` are caught there. It escapes at tt and ss_hot. With Rp in rppd of the same value at ss_hot, the halved Rp reads -16.58 and -14.34 dB at tt, -18.14 and -15.77 dB at ss_hot and -14.99 and -13.20 dB at ff_cold, so it would escape at every corner (`ihp_s11.sh [run] rppd`).

## Baseband capacitor and pole

cap_cmim is the MIM capacitor above Metal5. Its model (`capacitors_mod.lib`, `cornerCAP.lib`) is a cmim_core capacitor of cap_carea = 1.5 fF/um^2 of area and 40 aF/um of perimeter, with 55 mohm in series and tc1 3.6 ppm/K. The area term is 1.65 fF/um^2 at cap_wcs and 1.35 fF/um^2 at cap_bcs, and the perimeter term does not move with the corner. `ihp_parts.sh` reads 1.500 fF/um^2 and 40.0 aF/um at tt from units of 30 and 10 um. Magic's generator draws units of 2 to 30 um a side. The DRC deck asks for a width of at least 1.14 um (MIM.a) and an area from 1.30 (MIM.f) to 5625 um^2 (MIM.g) a device.

| Unit | tt | ss_hot | ff_cold |
|---|---|---|---|
| 30 by 30 um (mixcore_s5) | 1.355 pF | 1.490 pF | 1.220 pF |
| 24 by 24 um (mixcore_s1) | 0.868 pF | 0.954 pF | 0.781 pF |

The BB capacitors set the pole to 27 MHz at tt on the schematic with the stand-in, at both sizes. That is the pole of the extracted SKY130 core at size 5 (27.4 MHz at tt), with which the windows and the 60 ns settling of the rf_max benches were set. The smallest core carries one Gm unit a weight unit (1.39 pF a node) against four at the largest (5.56 pF), so the node holds 2.26 pF at size 1 and 6.92 pF at size 5. At size 5 the Gm input is 80 % of the node.

`benches/probes/ihp_bb_pole.sp` is the SKY130 bb_pole probe on the SG13G2 cores. Six RF tones one to eight bins of a 320 ns window above f_LO reach BB0 in one run, and one pole is fitted to the gain at 3.125 and 25 MHz. A second fit from 3.125 and 12.5 MHz agrees within 0.3 % at every corner, so the response is one pole to that accuracy.

| Pole | tt | ss_hot | ff_cold |
|---|---|---|---|
| mixcore_s5, stand-in | 26.9 MHz | 21.2 MHz | 32.5 MHz |
| mixcore_s1, stand-in | 26.8 MHz | 19.1 MHz | 34.4 MHz |
| mixcore_s5, schematic alone | 33.7 MHz | 25.2 MHz | 42.4 MHz |
| mixcore_s1, schematic alone | 28.7 MHz | 20.1 MHz | 37.4 MHz |
| mixcore_s5, extracted, Rp of 34.5 um | 30.5 MHz | 23.4 MHz | 37.5 MHz |
| mixcore_s1, extracted, Rp of 34.5 um | 28.7 MHz | 20.1 MHz | 37.5 MHz |

The schematic rows are from `ihp_pole.sh`, which took 23 to 25 s of analysis a run, with the 37 um Rp of the study. The extracted rows are from `signoff sim signoff/frontend_ihp.toml bb_pole`, the same deck as a bench without a row on the cores extracted for the sign-off (`mixcore_s5` with wire resistance), which took 1 min 32 s for the three corners. The odd node BB1 of size 5 reads the same pole as BB0 within 0.05 %. At ss_hot the pole of size 5 gives a time constant of 7.5 ns, so the 60 ns settling of rf_max is 8.0 time constants. Because the Gm input dominates the node at size 5, the BB capacitor must change with the Gm count to hold the pole.

## Layout

`pip::mixcore` draws the SG13G2 core with `pip::mixcore_ihp` in `lib/pip/blocks/mixcore.tcl`, because the MIM capacitor sits higher in this stack than on SKY130. cap_cmim has its bottom plate on Metal5 and its top plate under TopMetal1, which Magic calls m5 and m6. Each switch stands above its capacitor, and each phase is wired as follows.

- BB: via arrays from the B strap up to Metal5, one TopVia1 in their middle, and a TopMetal1 strip 1.64 um wide (TM1.a) down over the edge of the capacitor onto its top plate.
- RF: via arrays from the A strap to Metal3 and a Metal3 run up to the RF bus across the top.
- LO: the gate bar rises on Metal2 to the top edge.
- VSS: a via stack from the ring corner to Metal5 runs down onto the bottom plate, and the plate continues down to the Metal5 VSS bus under the capacitors.

Rp stands left of the first capacitor. The rsil heads are too narrow for a via array with its metal edge, so each terminal takes one row of vias along its middle, to Metal3 for RF and to Metal5 for VSS. `mixcore_s1` is 246.5 by 48.5 um and `mixcore_s5` 294.5 by 54.5 um (their LEF). pex gives 124 and 167 fF of wiring, and `make rings KIT=ihp` finds every switch in a closed p ring on VSS.

## Extracted core

The rows hold `mixcore_s5` extracted with wire resistance, with the Gm load of section Gm load in `benches/ihp/rf_max_250.sp` and `benches/ihp/rf_max_400.sp`. These decks set the window, the settling and the load, and include the same body `benches/rf_max.inc` as SKY130.

The extraction gave 0.7 dB less S11 margin at ss_hot than the stand-in. With the 37 um segments of the schematic study, `signoff sim signoff/frontend_ihp.toml rf_max_250 rf_max_400` read -11.32 dB at ss_hot and 250 MHz, 1.32 dB of margin. We shortened the segments on copies of the tree built with other lengths and ran the same benches at ss_hot:

| Segment length | s11_250 at ss_hot | s11_400 at ss_hot |
|---|---|---|
| 37 um | -11.32 dB | -12.56 dB |
| 35 um | -11.94 dB | -13.13 dB |
| 34.5 um | -12.11 dB | -13.28 dB |
| 34 um | -12.28 dB | -13.43 dB |
| 33 um | -12.65 dB | -13.76 dB |

Rp is therefore two segments of w 2 um and l 34.5 um, 62.0 ohm at tt on the schematic (`pip::mixcore_params`, `rp 62.03`). The same command on the committed core read:

| Corner | s11_250 | gain_250 | s11_400 | gain_400 |
|---|---|---|---|---|
| tt | -15.76 dB | -5.65 dB | -15.24 dB | -6.62 dB |
| ss_hot | -12.11 dB | -5.16 dB | -13.28 dB | -6.60 dB |
| ff_cold | -19.15 dB | -6.74 dB | -15.84 dB | -7.43 dB |

Both rows are met at every corner, and the least margin is 2.11 dB at ss_hot and 250 MHz. The DC benches give Rp and the switch path of the extraction (`signoff sim signoff/frontend_ihp.toml rp_dc --corner C` and `rsw_dc`):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Rp, RF to VSS with every switch off | 68.36 ohm | 89.05 ohm | 49.38 ohm |
| RF to BB0 with LO0 at VDD | 59.01 ohm | 79.07 ohm | 48.80 ohm |
| Rsw of the switch alone (schematic) | 50.92 ohm | 70.93 ohm | 40.73 ohm |

The wiring adds 6.3 ohm to Rp at tt, against 1.5 ohm on SKY130. We have not traced how much of it is the single via rows on the rsil terminals and how much is head resistance that the model already holds. The switch path adds about 8 ohm at every corner, and part of it is source and drain resistance counted twice, as on SKY130 (section Sizes). At ss_hot the path is 79.1 ohm.

Each rf_max run took 17 to 23 s of analysis in the same sign-off, so the two rows and the two faults cost about 4 CPU minutes.

### Rp-halved fault

`tests/faults/rp_halved.patch` halves Rp in both kits: four rsil segments in place of two here, in the layout and in both schematics. The two `[[fault]]` entries of `signoff/frontend_ihp.toml` rerun the s11 rows on the patched copy. In `signoff run signoff/frontend_ihp.toml` the halved Rp read:

| Corner | s11_250 | s11_400 |
|---|---|---|
| tt | -13.03 dB, passes | -11.81 dB, passes |
| ss_hot | -17.67 dB, passes | -15.33 dB, passes |
| ff_cold | -9.02 dB, fails | -8.55 dB, fails |

Both faults are caught, at ff_cold only, by 0.98 and 1.45 dB.

## Simulation set-up under signoff

A configuration with kind "analog", kit "ihp-sg13g2" and the three corners of `signoff/frontend_ihp.limits.toml` simulates PSP103 devices at every corner with no `[spice]` entries. For this kit signoff writes its own start-up file, which loads every OSDI file of the kit (mosvar, psp103, psp103_nqs and r3_cmc) and sets one ngspice thread.

```
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
setcs sourcepath = ( $sourcepath '<project root>' )
```

The header of run.sp at ss_hot reads as follows. At tt the sections are mos_tt, res_typ, cap_typ, hbt_typ and dio_tt, and at ff_cold mos_ff, res_bcs, cap_bcs, hbt_bcs and dio_ff. A run with `--samples` takes the `_mismatch` sections of the MOS, resistor, capacitor and HBT libraries.

```
* run at ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp 85
.param vdd=1.08
.include cells.spice
```

`ihp_signoff.sh` builds such a project in /tmp with a five-unit switch cell and mixcore_s5 as schematics and runs the benches with `--schematic`. The switch reads 50.922, 70.935 and 40.726 ohm, the figures of `ihp_rsw.sh`. Adding `[spice] osdi = ["$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"]` only loads the file a second time and gives the same 50.922 ohm. The kit's own `.spiceinit` is not read under signoff, and ngspice outside signoff needs the osdi lines in a start-up file of its own, which `ihp_corners.sh` writes.

## What the extraction does not replace

The extracted core replaces the stand-in for S11, gain, Rp and the switch path (section Extracted core). The following still rest on estimates.

- The Gm load is the estimated unit of `ihp_gm_load.sp`, not a drawn SG13G2 unit. The Rp rule and the BB capacitors must be run again with the drawn unit and its count.
- The baseband pole of the extraction holds the estimated Gm load (section Baseband capacitor and pole).
- Rsw against the floor, the rsil figures, the cap_cmim capacitance and the mismatch sigmas are model figures and do not depend on the layout.

## Open points

- The Rp rule and the BB capacitors with the SG13G2 Gm unit and its count.
- The 6.3 ohm that the wiring adds to Rp at tt, which is not yet traced.
