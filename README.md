# pipmixcells

pipmixcells is a Magic Tcl library of layout primitives (the package `pip`) and the receiver front end that is built from them: an 8-phase, power-scalable, mixer-first harmonic-rejection front end after "Scalable RF Receivers for Large Antenna Arrays", chapters 3 and 4. SKY130 (nfet_01v8, pfet_01v8, 1.8 V) and SG13G2 (sg13_lv_nmos, sg13_lv_pmos, 1.2 V) are drawn from one source tree. The primitive grid and the mixer core are signed off on both kits, and the other front-end blocks on SKY130 so far.

## On a fresh machine

| Command | Does |
|---|---|
| `make` | builds every layout, netlist and LEF view of both kits into `build/sky130` and `build/ihp` (`make sky130` or `make ihp` for one kit) |
| `make check` | what CI runs: builds, then starts the project's tests, the guard-ring check of each kit, the wide-metal space check of SG13G2 and `signoff run` on each kit's configuration (`signoff/frontend_sky130.toml` and `signoff/frontend_ihp.toml`) at once, waits for all, prints their output and `signoff/pending`, and fails when any of them fails |
| `make rings KIT=sky130` or `KIT=ihp` | the guard-ring check on every built cell of the kit (`doc/guard_ring_check.md`) |
| `make wide KIT=ihp` | the wide-metal space check on every built SG13G2 cell (`doc/wide_space_check.md`) |

`.ci/run` installs the Debian packages it needs (tcl, tcllib, make), stops if a tool that the project calls by name is missing (magic, signoff, ngspice, tclsh, make, bash, timeout, grep, tee, awk, sed), and then calls `make check`.

## Tools the project needs

These are on the chip machine image and are not installed by the project:

- Magic 8.3 with the sky130A and ihp-sg13g2 technologies under `$PDK_ROOT` (default `/opt/pdk`)
- ngspice 45, for the benches and the project's tests
- a Python 3.11 with KLayout's module, named by `$PYTHON_EXE` (`.ci/run` takes `/opt/eda/bin/python3` when it is unset), for the guard-ring check and the wide-metal space check
- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Layout

| Path | Holds |
|---|---|
| `lib/pip/` | the package `pip`, one file per primitive, the unit row that `cc_pair` and `mirror` share (`unit_row.tcl`), and the kit adapters `kit_sky130.tcl` and `kit_ihp.tcl` |
| `lib/pip/blocks/` | the blocks drawn from the primitives: the mixer core of both kits (`mixcore.tcl`), the Gm unit, replica and array (`gm.tcl`) and their bias (`gm_bias.tcl`), and lo8 (`lo8.tcl`) with its latches (`lo8_latch.tcl`) and gates (`lo8_gates.tcl`). rfcore and mixer8 will follow |
| `build.tcl` | builds every cell of the kit that Magic has loaded |
| `size.tcl` | the K constants of the Gm unit from the gm bench, the Gm budget at the limiting corners and the residual HRR of any counts (`tclsh size.tcl -kit sky130`); the LO half is not built |
| `cells/` | hand-written SPICE schematics of the front-end cells, the SG13G2 ones in `cells/ihp/` |
| `benches/` | ngspice decks; `benches/probes/` holds short studies behind the design notes |
| `signoff/` | the configuration per kit, the locked limits and the pending list |
| `checks/` | the guard-ring check and the wide-metal space check, in Python with KLayout's module |
| `tests/` | tcltest files (`tclsh tests/all.tcl`), `tests/cases/` and `tests/faults/` |
| `doc/` | design notes |

## Adding a primitive, kit, bench or cell

| New | Goes into |
|---|---|
| primitive | `lib/pip/NAME.tcl` with the drawing procedure `pip::NAME` and `pip::NAME_cell`, which writes the views and the netlist under `build/KIT/` (`pip::write_cell` does both). The file joins the list of primitives that `lib/pip/pip.tcl` sources. `lib/pip/pkgIndex.tcl` loads only `pip.tcl` and does not change. A call in `build_all` of `build.tcl` builds each cell, and the procedure gets a row in the Primitives table below. Its tests go into a `.test` file in `tests/`, which `tests/all.tcl` runs |
| block | `lib/pip/blocks/NAME.tcl`, in the list of blocks that `lib/pip/pip.tcl` sources after the blocks it uses, and otherwise as a primitive |
| kit | the adapter `lib/pip/kit_KIT.tcl`, with the kit's layers, devices and rules in `::pip::k` and the procedures `layer`, `generator`, `model` and `ring_draw`. The kit's name goes into `pip::use_kit` and its Magic technology into `pip::kit_of_tech` in `lib/pip/pip.tcl`, with tests `kit-1` to `kit-4` in `tests/kit.test`. The `Makefile` needs `MAGICRC_KIT` and a target named after the kit, which `all` must name. `signoff/frontend_KIT.toml` includes the locked `signoff/frontend_KIT.limits.toml` on its first line, and `checks/rings.py` needs the kit in `KITS`. Where the kit's deck misses its wide-metal space rules, as SG13G2's does, `checks/wide_space.py` takes the rules in its `KITS` and the kit joins `WIDE_KITS` in the `Makefile` |
| bench | `benches/NAME.sp`, to which signoff adds the models, VDD and the temperature, and a `[[bench]]` entry with `name` and `deck` (and `post` for a measurement script) in `signoff/frontend_KIT.toml`. It gets a row in the Benches table below, and its cost goes into `doc/budget.md` before a row holds it. The rows are the `[[spec]]` entries of the locked limits file, each naming its figure as `BENCH.FIGURE` |
| cell | the call that draws it in `build.tcl` and its name in `[library] cells` of `signoff/frontend_KIT.toml`, which also puts it in `make rings`. A cell with a hand-written schematic has that schematic in `cells/` and a `[[cell]]` entry with `name` and `schematic` (and `parasitics = "rc"` where wire resistance matters). Any other cell is checked against the netlist that its procedure writes under `build/KIT/spice/` |

## Primitives

Every primitive draws with the kit's own Magic device generators and writes its SPICE subcircuit beside its layout, under `build/<kit>/`.

| Procedure | Draws | Ports |
|---|---|---|
| `pip::switch_array -units -w -l -dummies` | one nfet of interdigitated fingers with shorted dummy fingers at both ends, in a p guard ring | A B G VSS |
| `pip::cc_pair -pattern ABBA\|ABAB -units -w -l -dummies` | two nfets A and B in one row, their units in the order of the pattern repeated, with shorted dummy fingers at both ends, in a p guard ring | DA DB GA GB S VSS |
| `pip::mirror -ratio 1:N -w -l -dummies` | an nfet mirror: one diode-connected input unit in the middle of N output units, with shorted dummy fingers at both ends, in a p guard ring | IN OUT VSS |
| `pip::res_array -ohms`, or `-kind hres\|xres -segments -l` | equal poly segments in a p guard ring: p+ poly (SKY130) or rsil 2 um wide (SG13G2) in parallel or in series sized by value, or a series chain of res_high_po_0p69 (hres) or res_xhigh_po_0p35 (xres) segments | P N VSS |
| `pip::guard_ring -type p\|n` | a closed tap ring (p: substrate, VSS; n: well, VDD) round a box | |
| `pip::mixcore -size N` | the mixer core: eight switches, BB capacitors and Rp | RF LO0..LO7 BB0..BB7 VSS |
| `pip::gm_unit` | one Gm unit after `cells/gm_unit.spice`: the nfet in a p ring, the pfet in an n well and n ring, two 24 x 24 um MIM capacitors from IN, two chains of eight res_xhigh_po_0p35 segments from VBN and VBP to the gates; ports on metal 4 at the bottom edge | IN OUT VBN VBP VDD VSS |
| `pip::gm_replica` | one replica inverter of the Gm bias: the unit's fets with their gates on VBN and VBP | RO VBN VBP VDD VSS |
| `pip::gm_bias` | the bias of the Gm units after `cells/gm_bias.spice`, without the replica inverters: IBIAS diode and filter segment, VDD/2 divider, error amplifier and Miller capacitor | IBIAS VBN VBP RO VDD VSS |
| `pip::gm_array -a -b -size` | the Gm units of one weight set (a:b:a times the size on each BB node) with 16 replicas and the bias cell | BB0..BB7 IP IN QP QN IBIAS VDD VSS |
| `pip::channel_row` | a row of cells whose ports end on metal 4 at their bottom edges, joined by metal 3 tracks in a channel under the row, nets sharing tracks by the left-edge rule; up to two edge nets (`pip::channel_plan`) take the top and the lowest signal track | |
| `pip::lo8` | the LO generator after `cells/lo8.spice`: its inverters, latches, token gate and phase gates in one row over a channel, the ring folded about stage 2 | CKP CKN RSTB LO0..LO7 VDD VSS |
| `pip::lo8_latch -size 1\|2\|3` | the ring latch of lo8 after its subcircuits in `cells/lo8.spice` (`lo8_latch`, `lo8_latch_x2`, `lo8_latch_x3`): the nfets in a p ring, the pfets mirrored over them in an n well and n ring, the larger sizes repeating their devices side by side; ports on metal 4 at the bottom edge | D Q CK CKB VDD VSS |
| `pip::lo8_latch -reset 1` | the synchroniser latch of lo8, the same with the NOR on RST | D Q CK CKB RST VDD VSS |
| `pip::lo8_inv -wn -wp -fingers`, `pip::lo8_nor2`, `pip::lo8_nor4`, `pip::lo8_token`, `pip::lo8_phase` | the gates of lo8 after `cells/lo8.spice`: nfets in a p ring beside pfets in an n well and n ring, drawn by `pip::fet_row`; ports on metal 4 at the bottom edge (`doc/lo8_sky130.md`) | A Y VDD VSS; A B Y VDD VSS; A B C D Y VDD VSS; A B C D E Y VDD VSS; Q C PREVOFF OFF LO VDD VSS |

In `cc_pair` and `mirror` a unit is two fingers about one drain strip, with a source strip at each side, so neighbouring units share their sources in one diffusion. The `-units` of `cc_pair` counts the units of each device and must be even, since each pattern holds two units of each: ABBA with 2 units draws A, B, B, A, four fingers to each device. A mirror of 1:N has one input unit and N output units. With one finger a letter, A and B could not alternate on a shared diffusion, and the mirror's input could not sit between outputs.

The signed-off grid is `pip_switch_array_u1`, `_u4` and `_u12` (w 3, l 0.15, two dummies); `pip_cc_pair_abba_u2`, `_abba_u4`, `_abab_u2`, `_abab_u4`, `pip_mirror_1to1` and `_1to4` (w 2.5, l 0.5, two dummies); `pip_res_array_r50` and `_r1000`; `pip_guard_ring_p` and `_n` (a one-finger switch in its ring, with an outer n ring for `_n`); the mixer core at the smallest and largest sizes, `mixcore_s1` and `mixcore_s5`; `gm_unit`, `gm_replica` and `gm_bias`, checked against `cells/gm_unit.spice` and `cells/gm_bias.spice`; and the Gm array of one weight set at the smallest size, `gm_s1`, checked against `cells/gm_s1.spice`; and the cells of lo8: the latches `lo8_latch`, `lo8_latch_x2`, `lo8_latch_x3` and `lo8_latch_reset`, the inverters `lo8_inv_0p9`, `_2p5`, `_3`, `_8`, `_10`, `_39`, `_1p5` and `_1p1`, `lo8_nor2`, `lo8_nor4`, `lo8_token` and `lo8_phase`, each checked against the subcircuit of its name in `cells/lo8.spice`; and `lo8` itself, which the divider rows hold after extraction (`doc/lo8_sky130.md`).

On SG13G2 the signed-off cells are the same thirteen primitive cells and the mixer cores `mixcore_s1` and `mixcore_s5` (`doc/mixcore_ihp.md`) under `build/ihp`, with the switches at w 2, l 0.13 and the pairs and mirrors at w 2, l 0.5. `lib/pip/kit_ihp.tcl` maps SKY130's local interconnect onto metal 1, because SG13G2 contacts land on metal 1, and asks the kit's generators for fets without gate-pad contacts or source and drain vias, since the primitives draw their own gate bars and straps. The SG13G2 cells pass the kit's KLayout DRC deck (`signoff run signoff/frontend_ihp.toml`) and the project's wide-metal space check (`make wide KIT=ihp`), which stands in for the rules M1.e, M1.f, Mn.e and Mn.f that the deck does not report between two wide lines (Known issues below).

`make signoff KIT=sky130 SIZE=min|max` passes the cell that the largest-size rows hold to the sign-off (`mixcore_s1` or `mixcore_s5`). The benches still name `mixcore_s5` in their decks, so no bench reads it yet; CI runs the default, `SIZE=max`.

## SG13G2 simulation

signoff simulates SG13G2 from the kit's own ngspice models with no `[spice]` entry in `signoff/frontend_ihp.toml`. It writes its own start-up file for the run, which loads the kit's OSDI models (psp103, psp103_nqs, r3_cmc and mosvar) and sets one ngspice thread, and its header takes the corner sections of `cornerMOSlv.lib`, `cornerRES.lib`, `cornerCAP.lib`, `cornerHBT.lib` and `cornerDIO.lib` (mos_tt, res_typ and so on at tt, mos_ss and wcs at ss_hot, mos_ff and bcs at ff_cold). The kit's `.spiceinit` is not read. The probes in `benches/probes/ihp_*` run ngspice directly with the same header and start-up file, which `benches/probes/ihp_corners.sh` writes (`doc/mixcore_ihp.md`, Simulation set-up under signoff).

## Benches

Benches are plain ngspice decks that signoff runs on the extracted cells at every corner. `signoff sim signoff/frontend_sky130.toml BENCH --corner tt` runs one while designing. Every bench prints its CPU time as ngspice's `Total analysis time (seconds)`. `mixcore_s5` is extracted with wire resistance, because the rf_max rows and the Rp-halved faults read it, and every other cell with capacitance only. `bash benches/cost.sh` measures the cost that `doc/budget.md` gives.

| Bench | Holds | Prints |
|---|---|---|
| `rf_max_250`, `rf_max_400` | `mixcore_s5` with bench LO pulses until mixer8 exists, on SKY130 with 1.12 pF and on SG13G2 (`benches/ihp/`) with 5.56 pF of Gm load a BB node | s11_db, s11_re, s11_im, gain_db |
| `rp_dc` (no row) | `mixcore_s5` with every switch off | rp_ohm |
| `rsw_dc` (no row) | `mixcore_s5` with LO0 on | rsw_ohm, RF to BB0 |
| `bb_pole` (no row, in `benches/probes/`) | both mixer cores | the baseband pole of each |
| `gm` (no row) | `gm_unit` with ideal bias, on the schematic through `benches/gm.sh` and `size.tcl`, or extracted under `signoff sim` | unit currents, load current, gm, V*, input capacitance, noise at 12.5 and 2 MHz |
| `hrr_window` (no row, in `benches/probes/`) | `mixcore_s5` with ideal weights after the FFT | HRR in an 80 ns and a 640 ns window, with the droop taken out |
| `gm_array` (no row) | `gm_s1` with ideal IBIAS, BB sources and output holders | DC into each output holder and the largest, supply current and power, gm to I and Q, HRR3 and HRR5 of the weights on I and Q |
| `gm_bias_loop` (no row, `sh benches/gm_bias_loop.sh` at three corners) | the schematic `gm_bias` and `gm_replica16` with one Gm unit at VDD/2 | RO offset, unit currents and load current, loop gain and phase margin, settling, bias power |
| `gm_bias_mismatch` (no row, `sh benches/gm_bias_mismatch.sh`) | the schematic `gm_bias` and `gm_replica16` under tt_mm, one seed a run | the largest load current of a unit over the samples |
| `divider` (rows divider_corners, divider_yield) | the extracted `lo8`, 20 fF on every output, at 1.76 GHz: five reset releases and a power-up run at each corner, and the release with the least start-up margin alone in each mismatch sample | phases_ok, order_ok, min_gap_ps, skew_ps, rise_error_ps, fall_error_ps, width_spread_ps and hrr_lo_db for each, from `benches/divider_measure.tcl` (`doc/divider_bench.md`) |
| `lo8_power` (no row) | the extracted `lo8` at each corner's own VDD, 1.6 GHz, 20 fF on every output | power_mw from VDD, clock_mw from the clock sources, total_mw |
| `lo8_schematic` (no row, `bash benches/lo8.sh` with a mode) | the schematic `lo8` with ideal differential clock sources and 20 fF on every output | LO edges at VDD/2 and 0.4 V, stage settling slack, supply current, clock pin capacitance; the driver finds the maximum clock and runs the reset release sweep, the starts without reset and the 48 % and 52 % duty runs (`doc/lo8_sky130.md`) |


## Known issues

| Name | What | Stands in |
|---|---|---|
| frontend_ihp:drc M1.e, M1.f, M2.e to M5.e, M2.f to M5.f | The kit's KLayout deck, which `signoff run` runs for SG13G2 DRC, reports no violation of these wide-metal space rules between two lines that are both wide, because each wide line shields itself in the deck's separation check (`doc/wide_space_check.md`, Why the project checks this itself). | `make wide KIT=ihp`, which CI runs; it passed all 15 SG13G2 cells in the CI run of commit ec01d0b |
