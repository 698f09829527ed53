# LO generator lo8 on SKY130

lo8 turns a differential clock at 4 f_LO into eight LO phases, each high for one eighth of the LO period. It is the hand-written schematic `cells/lo8.spice` (subcircuit `lo8`), built from nfet_01v8 and pfet_01v8 only, all at L 0.15 um. Its latches and gates are drawn as cells (sections Layout of the latches and Layout of the gates) and placed in one row (section Layout of lo8). The sections up to Supply current give schematic figures without wiring capacitance; the extracted cell's figures, which the divider rows hold, are in the section Timing of the extracted lo8.

| Port | Direction | Description |
|---|---|---|
| CKP, CKN | input | differential clock at 4 f_LO, CMOS levels, 6.7 to 7.0 fF each extracted (3.3 to 3.5 fF in the schematic) |
| RSTB | input | reset, active low, asynchronous at the pin |
| LO0 to LO7 | output | LO phases in order 0 to 7, each rated for 20 fF |
| VDD, VSS | supply | |

## Circuit

- Clock buffers. Each pin drives a chain of four inverters (0.9/1.8, 3/6.6, 10/22 and 39/57 um, nfet/pfet), tapered by about three. The chain from CKP gives the internal clock ck and the chain from CKN gives ckb. All clock charge is drawn from VDD (case T5), and the pins only see the first inverter. The last stage drives the clock wiring of the whole row, about 180 fF on each clock. In the first layout three stages ending in 8/18 um left the clock at 1.38 V (section Timing of the extracted lo8). The last stage's nfet is wide against its pfet. With 30/66 um, the extracted clocks stayed high for about 56 % of the period, ck and ckb were both high for about 30 ps at each edge, and that shortened the odd phases.
- Ring. Eight latches in one ring, the even ones transparent while ck is high and the odd ones while ckb is high, so a token advances one stage per half clock period and every stage output is high for one clock period. Stage 0 does not take stage 7. Its input is the NOR of stages 1, 3 and 5 and of runb, as in a self-correcting one-hot counter. q5 falls in the half period before stage 0 opens, so two latch delays and the rise of d0 must fit in one clock period. With four pfets in series that rise did not fit under the extracted wiring (section Timing of the extracted lo8). The NOR is therefore split into two parts. A NOR2 and an inverter (3/6.6 um) form te, the OR of q1 and q3, which settles half a clock period or more before q5 falls. The token gate `lo8_token` then pulls d0 down through any of four 8 um nfets on q1, q3, q5 and runb, and up through three pfets in series: 28 um on te, 28 um on runb and 20 um on q5, next to d0. In steady running the pfets on te and runb are already on when q5 falls. After reset, runb is the last input to fall, and d0 follows it through this one gate. A first version put runb into the NOR3 that formed te, and in one mismatch sample (13 at tt) the release 10 ps before a CKP fall let run rise just as stage 0 opened; runb, the NOR3, the inverter and the token gate then took 764 ps, d0 rose inside stage 0's next window, and a second token entered (section Timing of the extracted lo8). When q1 or q3 rises, its nfet pulls d0 down before te turns the pfets off, which takes two gate delays. While stage 0 is opaque the two fight, and d0 is low before stage 0 opens. runb comes from a 3/6.6 um inverter. A token is inserted only when the odd stages are empty, and any surplus token is pushed out of the ring within three clock periods. Only odd stages feed the NOR, since they are opaque while stage 0 is transparent.
- Latch. A clocked inverter into the storage node, an output inverter and a weak clocked keeper (0.45/0.5 um). In the ring latch of size 1 (`lo8_latch`, not used by lo8) the input stage is 2.5/4 um and the output inverter 2.5/5.5 um. Sizes 2 and 3 (`lo8_latch_x2`, `lo8_latch_x3`) have two and three times its nfets and output pfet, and 6 um input pfets a copy, because the falling output waits for the input pfet stack. The keeper is the same in every size. The ring holds size 3 at stages 0, 1, 3 and 5 and size 2 at stages 2, 4, 6 and 7. The token gate's inputs and its output need the larger latch, for the loop through stage 0 described under Ring. The other stages have one latch delay in half a period.
- Reset synchroniser. Two flip-flops, four latches with a NOR on the output that clears them while RSTB is low. They pass on the falling clock edge, so run settles while stage 0 is opaque. While run is low, the NOR holds stage 0 at zero and the ring empties within four clock periods. After release the NOR sees an empty ring and inserts the token, so the first phase is always LO0 (case R1).
- Phase gates. LO_k is the NAND3 of stage k, the clock phase in which stage k is opaque (ckb for even k, ck for odd k) and the previous gate's inverted output, followed by an inverter driver (3.5/7.5 um). Every LO edge is therefore set by a clock edge. The falling edge of LO_k follows its own clock phase, and the rising edge of LO_k+1 waits until the NAND3 of phase k has turned LO_k off. This leaves a dead time of one NAND3 delay between adjacent phases (cases R1 and S3).

The NAND3 stack is 8 um. Its pfet on the clock input is 8 um, because that input sets the falling edge of LO_k and with it the start of LO_k+1. The pfets on stage k and on the previous gate's output are 1 um. In the legal sequence those inputs only fall while the clock input is already low, so they keep OFF static and carry no edge, and they load q_k and the previous OFF net lightly. With the 4 um stack and 4 um clock pfet drawn first, the extracted odd phases peaked at 1.30 to 1.43 V at ss_hot. The rising edge of the first LO0 pulse after reset or after power-up has no LO7 to wait for, so that pulse rises on the clock alone, about 75 ps earlier than a steady one at ss_hot.

We took 20 fF as the load on each output. That is our estimate of the input of the future rfcore LO driver, and the bench places it on every output. Once rfcore exists, the load is the extracted driver itself.

## Timing and maximum clock

A stage must settle within half a clock period before the opposite phase opens (case R8). The bench reads, for every stage and both directions, the time from the stage output crossing 90 % (10 % when falling) of VDD to the opening edge of the opposite buffered clock, and a run is taken to work only when all sixteen slacks are positive. It must also show the eight phases in order, each rise half a period after the previous one within 25 %, exactly one pulse per phase in four clock periods, a peak above 90 % of VDD and a positive gap at VDD/2 and at 0.4 V.

The stated maximum clock is 1.76 GHz, 10 % above 1.6 GHz, and the divider rows run there. The schematic column gives the highest working clock found by eight bisection steps between 1 and 5 GHz (resolution 16 MHz). The extracted cell is the one that counts, and its figures are in the section Timing of the extracted lo8: at ss_hot and 1.62 V it works at 1.76 GHz with 5.2 ps of settling slack.

| Corner | Supply | Schematic maximum clock | Schematic slack at 1.76 GHz |
|---|---|---|---|
| tt, 27 C | 1.8 V | 4.39 GHz | 181.2 ps |
| tt, 27 C | 1.62 V | 3.66 GHz | 162.7 ps |
| ss_hot, 85 C | 1.62 V | 3.31 GHz | 144.9 ps |
| ff_cold, -40 C | 1.98 V | none: the gap at 0.4 V is -1.2 ps already at 1 GHz | 209.2 ps |
| ff_cold, -40 C | 1.62 V | 4.00 GHz | 179.0 ps |

The schematic is sized for the wiring of the layout, so it runs far faster without it. At ff_cold and 1.98 V adjacent schematic phases overlap at 0.4 V by 1.2 ps, because the 8 um phase gates are fast without wiring. The extracted cell keeps 8.0 ps there.

## Start-up and recovery

The recovery was proved on a logic model, `benches/probes/lo8_states.tcl`. It reads the instance lines of `cells/lo8.spice` and evaluates latches, NORs, the token gate, inverters and phase gates half period by half period. The token gate pulls d0 down when any input is high, pulls it up when E and A are low, and otherwise keeps d0, which a settled E never leaves at a fixed point. The legal cycle found from reset is eight half periods long, with exactly one phase high in each, in order 0 to 7.

| Start states, RSTB high | Starts | Never legal | Worst recovery |
|---|---|---|---|
| every ring state in both phases, run high | 512 | 0 | 6 half periods (3 clock periods) |
| every ring and synchroniser state in both phases | 8192 | 0 | 6 half periods (3 clock periods) |

From power-up with every node at 0 V and RSTB high, the extracted cell's first LO0 came 4.18 to 4.48 clock periods after the clock's first edge at the pins, with no other LO pulse before it; that time holds the clock buffers and the latches starting from 0 V besides the recovery. The divider bench's windows therefore open five clock periods after the release or power-up.

With RSTB low from any of the 8192 states, the ring and the outputs are empty within 8 half periods, and after release the first phase high is LO0 in every case. LO0 rises in the sixth half period when RSTB is released in a half period with CKP low, and in the fifth otherwise. The stated recovery time of lo8 is three clock periods, counted from the buffered clock edge.

We spot-checked the model on the earlier schematic (commit 73ff676, with the NOR4, three-stage clock buffers and one latch size) with transistor-level initial conditions on every latch output and storage node, RSTB high, at 1.76 GHz and 1.62 V at tt, ss_hot and ff_cold. These 36 runs were not repeated for the present schematic. The extracted cell's power-up run in the divider bench, every node at 0 V and RSTB high, reached the legal order within the window at all three corners (section Timing of the extracted lo8). The starts were an empty ring with the synchroniser at zero (cold power-up) and with it set, all stages high, two tokens four stages apart (case S6), two adjacent stages and a random state (10010100 from seed 8), each with the clock starting low and high. In all 36 runs the first rises after the sixth buffered clock edge follow the legal order at half-period steps, and the steady period read later works.

## Reset release

RSTB was released at 28 points across one clock period at 1.76 GHz and 1.62 V: sixteen even steps, plus 5, 10 and 20 ps either side of the CKP rising and falling pin edges. On the earlier schematic (commit 73ff676) this ran at tt, ss_hot and ff_cold. At every point the first phase after release was LO0, every output stayed low until then, the following phases came in order 0 to 7, and the steady period read later worked. LO0 came 2.26 to 3.33 clock periods after the release. The present schematic was run at tt only, with the same result at all 28 points and at ten bisection steps onto the point where the first flop just misses its edge, and LO0 came 2.22 to 3.22 clock periods after the release. Its ss_hot and ff_cold sweeps were stopped to free the machine for the divider runs. The extracted cell's five releases in the divider bench (10 ps either side of both clock edges, and a quarter period) worked at all three corners.

On the earlier schematic, the point where the first flop just misses its edge lay about 390 ps after the CKP rising edge at ss_hot (the falling edge plus the clock buffer delay), not at a pin edge. We bisected the release ten times onto that point at each corner. At ss_hot the last pair of releases, 35 fs apart, gave LO0 at 5424.8 ps and one period later. The first flop's hesitation delayed LO0 by 0.2 ps at most, and the order was correct on both sides.

## Dead time

| Corner | Supply | Gap at 0.4 V | Gap at VDD/2 | Width at VDD/2 |
|---|---|---|---|---|
| tt | 1.8 V | 7.5 ps | 29.6 ps | 282.6 ps |
| ss_hot | 1.62 V | 15.9 ps | 42.3 ps | 269.8 ps |
| ff_cold | 1.98 V | -1.2 ps | 17.1 ps | 295.2 ps |

The figures are schematic figures at 1.6 GHz, and 0.4 V lies a little below the switch threshold. The extracted cell has longer gaps, because its wiring delays the interlock (section Timing of the extracted lo8: 8.0 ps at 0.4 V at ff_cold and 1.98 V, 1.76 GHz). Gap and width are the smallest over the eight phases, the gap from the fall of LO_k to the rise of LO_k+1 on the lo8 outputs with 20 fF. The gap that matters is at the switch gates behind the rfcore drivers (case S3). The extracted 8.0 ps at ff_cold and 1.98 V is the smallest margin for driver skew and will be re-read there.

## Duty cycle

The phases gated by ck (odd) are as wide as the CKP high time less the dead time, and the even phases as wide as the low time, so a duty error moves the two sets apart one to one. The table gives LO2 and LO3 of the schematic at 1.76 GHz.

| Corner | CKP high | Even phase at VDD/2 | Odd phase at VDD/2 | Even at 0.4 V | Odd at 0.4 V |
|---|---|---|---|---|---|
| tt, 1.8 V | 48 % | 266.0 ps | 242.9 ps | 288.2 ps | 265.0 ps |
| tt, 1.8 V | 50 % | 254.7 ps | 254.1 ps | 276.7 ps | 276.2 ps |
| tt, 1.8 V | 52 % | 243.3 ps | 265.6 ps | 265.4 ps | 287.7 ps |
| ss_hot, 1.62 V | 48 % | 254.0 ps | 229.5 ps | 280.4 ps | 255.9 ps |
| ss_hot, 1.62 V | 50 % | 242.0 ps | 241.4 ps | 268.5 ps | 267.8 ps |
| ss_hot, 1.62 V | 52 % | 230.1 ps | 253.3 ps | 256.5 ps | 279.8 ps |
| ff_cold, 1.98 V | 48 % | 278.5 ps | 255.4 ps | 296.8 ps | 273.7 ps |
| ff_cold, 1.98 V | 50 % | 267.2 ps | 266.8 ps | 285.5 ps | 285.1 ps |
| ff_cold, 1.98 V | 52 % | 255.8 ps | 278.1 ps | 274.1 ps | 296.5 ps |

The schematic works at 48 % and 52 % at tt and ss_hot. At ff_cold and 1.98 V it fails the bench at every duty only by the overlap at 0.4 V above. It does not correct duty, so the duty-cycle tolerance of the front end is set by HRR5 (case R7) and must come from the rf runs at 48 % and 52 %.

## Supply current

Mean VDD current over one LO period, with the 20 fF loads. The clock pins add no DC current, and an ideal source gets back on the falling edge the charge it gave on the rising edge. The pin capacitance is read as the charge drawn on a rising edge over VDD.

| Corner | Supply | 1.6 GHz | 1.76 GHz | Pin capacitance |
|---|---|---|---|---|
| tt | 1.8 V | 3.410 mA | 3.752 mA | 3.41 fF |
| tt | 1.62 V | 3.016 mA | 3.318 mA | 3.33 fF |
| ss_hot | 1.62 V | 3.046 mA | 3.349 mA | 3.33 fF |
| ff_cold | 1.98 V | 3.756 mA | 4.133 mA | 3.46 fF |
| ff_cold | 1.62 V | 2.963 mA | 3.261 mA | 3.31 fF |

These are schematic figures, without wiring. At ff_cold, 1.98 V and 1.6 GHz the schematic takes 7.4 mW and the extracted cell 12.9 mW (6.52 mA), against the 1.8 mW that the architecture's budget table gives the whole LO path at ff_cold. Most of it is the clock buffers, the latch clocks and the wiring they drive at 1.6 GHz. This is open (section Timing of the extracted lo8), and it grows with the rfcore drivers.

## Layout of the gates

The inverters, the NORs, the token gate and the phase gate are drawn as layout cells in `lib/pip/blocks/lo8_gates.tcl`, and `make` builds them. Each cell holds its nfets in one p ring on VSS and its pfets in one n well inside an n ring on VDD, the p ring on the left and the n ring to its right with the tops of the two rings level. The fets come from the kit's generator, all at L 0.15 um, and `pip::fet_row` places the fets of one ring side by side, each with the gate bar and metal 2 straps of `switch_array`. The wiring is the same in every cell:

- Sources run out to a ring side on metal 2, and a pfet's drain crosses on metal 2 to the source of the next pfet of a series stack.
- Drains drop on metal 2 to a bar under both rings. The phase gate has two bars, LO inside and OFF outside.
- An input joins its nfet gate to its pfet gate over a metal 3 bar above the rings, a level each (0.9 um apart).
- Every port is a 0.6 um metal 4 stub that ends on the bottom edge of the cell, as on the Gm units, so that the lo8 row can drop each one onto its track in the channel below. VSS leaves from the lower left corner of the p ring and VDD from the lower right corner of the n ring.

The fets of one ring are 0.3 um apart (rule `row_space`) and the p ring is 0.4 um from the n well (`ring_space`).

| Cell | Schematic | nfets | pfets | Size (um) | Wiring |
|---|---|---|---|---|---|
| `lo8_inv_0p9` | lo8_inv 0.9/1.8 | 0.9 | 1.8 | 6.855 x 7.17 | 8.4 fF |
| `lo8_inv_2p5` | lo8_inv 2.5/5.5 | 2 fingers of 1.25 | 2 fingers of 2.75 | 7.895 x 8.12 | 10.7 fF |
| `lo8_inv_3` | lo8_inv 3/6.6 | 2 fingers of 1.5 | 2 fingers of 3.3 | 7.895 x 8.67 | 11.5 fF |
| `lo8_inv_8` | lo8_inv 8/18 | 4 fingers of 2 | 4 fingers of 4.5 | 9.815 x 9.87 | 19.1 fF |
| `lo8_inv_10` | lo8_inv 10/22 | 4 fingers of 2.5 | 4 fingers of 5.5 | 9.815 x 10.87 | 21.4 fF |
| `lo8_inv_39` | lo8_inv 39/57 | 6 fingers of 6.5 | 6 fingers of 9.5 | 11.735 x 14.87 | 42.5 fF |
| `lo8_inv_1p5` | lo8_inv 1.5/3.3 | 1.5 | 3.3 | 6.855 x 8.67 | 10.2 fF |
| `lo8_inv_1p1` | lo8_inv 1.1/2.5 | 1.1 | 2.5 | 6.855 x 7.87 | 9.2 fF |
| `lo8_nor4` | lo8_nor4 | 4 of 1.1 (A, B, C, D) | 4 of 4 in series (D, C, B, A from the left) | 14.115 x 11.85 | 33.7 fF |
| `lo8_nor2` | lo8_nor2 | 2 of 2.5 (A, B) | 2 of 4 in series (B, A from the left) | 9.275 x 10.05 | 19.1 fF |
| `lo8_token` | lo8_token | 4 of 8 (A, B, C, D) | 28, 28 and 20 in series (E, D, A from the left) | 12.725 x 34.05 | 99.3 fF |
| `lo8_phase` | lo8_phase | 3 of 8 in series (Q, C, PREVOFF), driver 3.5 | driver 2 fingers of 3.75, then 1, 8 and 1 (Q, C, PREVOFF) | 14.635 x 15.85 | 48.1 fF |

Widths are in um. Wiring is the capacitance of the extracted wiring without resistance, as signoff's pex gives it.

The 2.5/5.5 and 8/18 um inverters and `lo8_nor4` are cells of the library that lo8 no longer uses (section Timing of the extracted lo8). `pip::lo8_nor2` and `pip::lo8_nor4` are drawn by one procedure, `pip::lo8_nor_gate`. In `lo8_token`, A and D join their nfet gates to their pfet gates over metal 3 as the NORs' inputs do, B and C leave from their nfet gates, and E from its pfet gate.

Each inverter size has a wrapper subcircuit of the cell's name at the end of `cells/lo8.spice` (for example `lo8_inv_2p5`, which holds one `lo8_inv` with wn=2.5 and wp=5.5), and signoff compares every cell with the subcircuit of its name there. The series devices are separate fets joined in metal, so the stacks match the schematic device for device. The fingers of the inverters from 2.5/5.5 um up are parallel devices, which signoff's LVS merges with their widths summed, as the kits' netgen set-ups do, so it holds for example W 39 and 57 um against the schematic's single devices.

`signoff run signoff/frontend_sky130.toml --only drc,lvs,pex,lef -v` passed drc, lvs, pex and lef for all eleven cells and for every other cell of the configuration, and `make rings KIT=sky130` passed them with a least enclosure of 0.760 um. Test `gates-1` shows that every port of `lo8_nor4` and `lo8_phase` is a metal 4 label on the cell's bottom edge.

## Open points

- The settling margin of the extracted cell at ss_hot and 1.62 V is 5.2 ps (stages 0 and 5).
- The LO power is far above the budget line (section Supply current).
- The skew of 25 to 40 ps between odd and even phases (section Timing of the extracted lo8).
- The edge sigma goal of about 3 ps (case S4) needs the mismatch samples' edges, which the divider bench does not print.
- The datasheet duty-cycle tolerance needs rf runs at 48 % and 52 % (case R7, `todo:case:r7_duty_tolerance`).

## Runs

Every run used `benches/lo8.sh` with `benches/lo8_schematic.sp`, one ngspice thread a run, corners from `benches/corners.sh`, 35 ps clock edges and 20 fF loads. In steady runs RSTB is released after 6.5 clock periods and one LO period is read after 20; the runs from commit 3e886ce on end at 34 clock periods, the earlier ones at 30. `cell=FILE` runs the same bench on another netlist of lo8, and `conditions="CORNER:SUPPLY ..."` narrows the corners of the corners and maximum modes.

| Figures | Command | Netlist at |
|---|---|---|
| schematic maximum clock | `bash benches/lo8.sh maximum` | 3e886ce |
| schematic slack, current and pin capacitance at 1.76 GHz | `bash benches/lo8.sh corners 1.76e9` | 3e886ce |
| schematic gap, width, current and pin capacitance at 1.6 GHz | `bash benches/lo8.sh corners 1.6e9` | 3e886ce |
| schematic duty cycle | `bash benches/lo8.sh duty tt 1.8 1.76e9`, and ss_hot 1.62, ff_cold 1.98 | 3e886ce |
| schematic reset release at tt | `bash benches/lo8.sh release tt 1.62 1.76e9` | 3e886ce |
| schematic reset release at three corners, start states without reset | `bash benches/lo8.sh release` and `powerup CORNER 1.62 1.76e9` | 73ff676 |
| recovery enumeration | `tclsh benches/probes/lo8_states.tcl` (15 s) | 21f4139 |
| extracted slack, peaks, widths, gaps, current and pin capacitance at 1.76 GHz | `cell=lo8.spice bash benches/lo8.sh corners 1.76e9`, on the netlist of `signoff run signoff/frontend_sky130.toml --only drc,lvs,pex,lef` | 21f4139 |
| extracted current at 1.6 GHz | `cell=lo8.spice conditions="ff_cold:1.98 tt:1.62" bash benches/lo8.sh corners 1.6e9` (6.52 and 5.29 mA) | 3e886ce |
| divider bench on the extracted cell | `signoff sim signoff/frontend_sky130.toml divider --corner C --samples 0` | 21f4139 |
| the first layout's study | `benches/probes/lo8_copy.tcl` and `cell=COPY bash benches/lo8.sh edges CORNER 1.62 1.76e9` (section Timing of the extracted lo8) | 78e87e9 |

The schematic of commit 21f4139 differs from that of 3e886ce only in the token gate (three pfets in series with runb among them, and a NOR2 for te in place of a NOR3 with runb) and in the 3/6.6 um inverters for runb and te. Its schematic tables were not run again, and the extracted current at 1.6 GHz was read on the layout of 3e886ce.

A steady run of the schematic takes 10 to 25 s of analysis time, and of the extracted cell 60 to 90 s.

## Sign-off

The divider bench (`doc/divider_bench.md`) holds lo8 at 1.76 GHz with 20 fF on each output, five reset releases and a power-up run. Before lo8 had a layout, `signoff run signoff/frontend_sky130.toml --only spec` read phases_ok 1 in every transient of the 40 mismatch samples at tt and of the three corners on the schematic, all at 1.62 V (items divider_yield/schematic and divider_corners/schematic). The rows now hold the extracted cell (section Timing of the extracted lo8).

## Layout of the latches

`lo8_latch`, `lo8_latch_x2`, `lo8_latch_x3` and `lo8_latch_reset` are drawn by `pip::lo8_latch_cell` (with `-size 2` and `-size 3` for the larger ring latches) and `pip::lo8_latch_reset_cell` in `lib/pip/blocks/lo8_latch.tcl`, from the subcircuits of the same names. LVS compares them against `cells/lo8.spice`. Sizes 2 and 3 repeat the input pair and the output fet of the size 1 latch, at 2.5 um nfets and 8 or 6 um input pfets a copy, side by side in the same rows. They grow in width rather than height, and signoff's LVS merges the copies into the schematic's single devices. A first drawing of them with one-finger devices of the full width made the cells taller and their nets longer (section Timing of the extracted lo8).

The floorplan is the same for both cells:

- Every fet is a one-finger device from the kit generator. The nfets stand in one row in a p ring on VSS, and the pfets in one row in an n well and n ring on VDD above it.
- The pfet row is mirrored, so the gate tracks of both rows face each other across the two rings. Drains and sources go the other way, down (nfets) or up (pfets) on metal 1 to metal 2 tracks, and the supply strips run straight onto their ring.
- Series fets sit side by side in stack order, so n1, n4, p1, p3 and p4 are short metal 2 tracks.
- Every net that leaves a row has a metal 3 column, placed over the nfet that it gates. The columns are 1.1 um apart.
- Every port is a 0.6 um metal 4 stub that ends on the bottom edge, as in the Gm cells. VSS leaves from the lower left corner of the p ring and VDD from the lower right corner of the n ring.

Because the gate bands meet in the middle, the CK and CKB columns only span the gap between the rings, and most of their wiring is the metal 4 stub down to the bottom edge.

| Cell | Size | Wiring, all nets | Wiring on CK | Wiring on CKB |
|---|---|---|---|---|
| lo8_latch | 8.02 x 20.34 um | 37.7 fF | 4.1 fF | 3.8 fF |
| lo8_latch_x2 | 11.32 x 23.44 um | 63.5 fF | 5.5 fF | 4.8 fF |
| lo8_latch_x3 | 14.62 x 21.44 um | 75.9 fF | 6.1 fF | 5.7 fF |
| lo8_latch_reset | 9.12 x 15.74 um | 33.6 fF | 3.4 fF | 3.2 fF |

The wiring is the extracted capacitance (no wire resistance) that pex writes, summed over the coupling capacitors that touch the net.

The stub ends of the two cells below lie on the bottom edge at y = -3.455 um. Their centres in x, in the cell's own coordinates, are:

| Port | lo8_latch | lo8_latch_reset |
|---|---|---|
| VSS | -1.21 um | -1.21 um |
| D | 0 | 0 |
| CK | 1.1 um | 1.1 um |
| CKB | 2.2 um | 2.2 um |
| Q | 3.3 um | 3.3 um |
| RST | | 5.5 um |
| VDD | 5.79 um | 6.89 um |

Both cells passed drc, lvs, pex and lef in `signoff run signoff/frontend_sky130.toml --only drc,lvs,pex,lef`, with 10 devices and 6 ports matched in `lo8_latch` and 12 devices and 7 ports in `lo8_latch_reset`. `make rings KIT=sky130` passed both with a least enclosure of 0.760 um. Test `latch-1` in `tests/geometry.test` checks that every port label lies on metal 4 at the bottom edge.

## Layout of lo8

`pip::lo8` places the cells of the schematic in one row and joins them by `pip::channel_row` (`lib/pip/channel.tcl`). Every port stub drops onto a metal 3 track in a channel under the row. VDD and VSS run the whole width on 3 um tracks at the channel's foot. ck takes the top track and ckb the lowest signal track, next to VSS (`pip::channel_plan`, tests `track-7` to `track-11`), so that the two clocks do not run side by side. Every other net takes its track by the left-edge rule (tests `track-1` to `track-6`). The clock buffers and the synchroniser stand at the left. The ring follows, folded about stage 2 (stages 2, 1, 3, 0, 4, 7, 5, 6), each latch beside its phase gate, so that every stage is at most two stages from the next. The token gate stands between stage 0, which it drives, and stage 4, with its NOR2 and inverter after it, so that stages 0, 1, 3 and 5 lie within three slots of it. The cells stand 1.3 um apart, the n well spacing (nwell.2a asks 1.27 um), in place of the 3 um of the first layout.

The cell is 416.2 by 50.9 um. It passes drc, lvs (238 devices after parallel copies are merged, 13 ports), pex (1848 fF of wiring) and lef in `signoff run signoff/frontend_sky130.toml --only drc,lvs,pex,lef`. The wiring on the nets that set the timing:

| Net | First layout | This layout |
|---|---|---|
| ck, ckb | 157.8, 156.5 fF (47.7 fF between them) | 179.2, 189.9 fF |
| d0 | 33.4 fF | 42.0 fF |
| q1, q3, q5 | 41.7, 46.6, 46.1 fF | 73.3, 63.2, 67.5 fF |
| off0, off1 | 29.2, 33.3 fF | 36.1, 28.4 fF |
| all nets | 1275 fF | 1848 fF |

The larger latches and gates carry more wiring of their own, so the total grew by 45 %. The next section shows why the cell now works.

## Timing of the extracted lo8

The figures under The first layout, Where the time goes and Attempts come from the extracted netlist of the first layout (commit 78e87e9, `signoff run signoff/frontend_sky130.toml --only lvs,pex`), run on this machine on 2026-12-20. The copies were written by `benches/probes/lo8_copy.tcl`, and `cell=COPY bash benches/lo8.sh edges CORNER 1.62 1.76e9` judged them with the schematic bench's own criteria (section Timing and maximum clock). The waveform readings come from one-transient copies of the divider deck that write ck, ckb, the q, off and LO nets. Those decks were kept outside the repository and are not committed.

### The first layout

The first layout placed the ring in the order 0, 7, 1, 6, (NOR4), 2, 5, 3, 4 with 3 um between cells, ck and ckb on neighbouring tracks, three-stage clock buffers, one size of latch and the NOR4. It was 378.7 by 37.1 um and passed drc, lvs, pex and lef, but it failed the divider bench. `signoff sim signoff/frontend_sky130.toml divider --corner C --samples 0` at tt and at ss_hot, both at 1.62 V and 1.76 GHz, found no LO1 crossing in the window at tt and no LO0 pulse after the settling time at ss_hot. Copies of the tt deck with parts of the extracted wiring capacitance removed:

| Extracted netlist at tt, 1.62 V, 1.76 GHz | phases_ok | min_gap_ps | skew_ps |
|---|---|---|---|
| devices only, no wiring capacitance | 1 | 53.8 | 1.1 |
| with the capacitance on ck, ckb, cn1, cn2, cp1 and cp2 only | 1 | 68.6 | 23.9 |
| with the capacitance on the off nets only | 1 | 104.2 | 54.0 |
| with the capacitance on the LO outputs only | 1 | 56.4 | 3.2 |
| with the q nets' capacitance to VDD and VSS only | 1 | 54.8 | 0.6 |
| with the q nets' coupling to other nets only | 1 | 57.8 | 56.7 |
| with all of the q nets' capacitance | fails | | |
| with all of it | fails | | |

The same deck at lower clocks (`fclock` edited in copies) worked at 0.8 GHz in 6 of 6 transients, at 1.2 GHz in 5 of 6, and failed at 1.5 GHz, where the schematic reaches 2.48 GHz.

### Where the time goes

- Clock. ck and ckb each carry about 157 fF of wiring, 47.7 fF of it between the two, since their tracks lie side by side along the whole channel. With the 8/18 um final inverter, ck reaches only 1.38 V and ckb 1.36 V at tt. ck is above VDD/2 for about 203 ps of its 568 ps period, and its rising edge follows CKP by 311 ps. With the last two buffer stages doubled (copy a1 below), the clock reaches the rail, but at ss_hot its 10 to 90 % edges still take 116 ps.
- Latches. In the same copy at ss_hot, q3 crosses VDD/2 223 ps after the ckb edge that opens stage 3, and 90 % of VDD after 339 ps. Half a clock period is 284 ps. q3 carries 46.6 fF of wiring, about 22 fF of it inside the cells (the latch's own Q is 8.6 fF and its X node 7.5 fF). The 2.5/5.5 um output inverter drives the wiring plus three gate loads.
- Token insertion. d0 rises 493 ps after q5 falls, through the NOR's four 4 um pfets in series with 33 fF on d0. q5 falls in the half period before stage 0 opens, so two latch delays and the NOR's rise must fit in one clock period. This loop is the tightest in the ring.
- Phase gates. off3 falls 162 ps after off2 rises, through three 4 um nfets in series with 20.6 fF on off3. 15.5 fF of that is inside the phase cells.

Most of the wiring is inside the cells, so a shorter channel alone does not remove it. Each port leaves on a metal 4 stub to the cell's bottom edge, and the devices are single fingers.

### Attempts

| Copy | Change to the extracted netlist | tt | ss_hot | ff_cold | Supply current, tt |
|---|---|---|---|---|---|
| base | none | fails, slack -47.6 ps | fails, no LO0 pulse | fails, slack -176.9 ps | 2.61 mA |
| a1 | last two clock buffer stages doubled | fails, slack -5.3 ps | fails, slack -382.7 ps | fails, slack -50.8 ps | 3.37 mA |
| a2 | a1, every ring latch twice as wide, NOR pfets three times and nfets twice, NAND3 twice | phases in order, slack 7.1 ps; the run ends before LO5 repeats | fails, slack -1551 ps | phases in order, slack 72.7 ps; the run ends before LO7 repeats | 4.07 mA |
| a3 | four-stage clock chains (0.9/1.8, 3/6.6, 10/22, 32/72 um) without wiring, stages 0, 1, 3 and 5 three times as wide, the other latches twice, NOR pfets four times and nfets three times, NAND3 twice | fails, slack -8.5 ps | fails, slack -102.8 ps | phases in order and settled (slack 55.5 ps); the run ends before LO7 repeats | 5.09 mA |

Slack is the least settling slack of the sixteen stage edges (section Timing and maximum clock), all at 1.62 V and 1.76 GHz. The run length of `benches/lo8.sh` was set for the schematic. On the slower copies it can end before the last phases rise a second time, and the bench then counts the run as not working. Where the table says so, that was the only failed criterion. The multipliers were applied to the extracted devices, whose wiring stayed as drawn. The copies were made with, for example, `tclsh benches/probes/lo8_copy.tcl lo8.spice a3.spice -chain 1 -multiply "latch_out 2 latch_in 2 nor_p 4 nor_n 3 nand 2 latch_out_c 3 latch_c 3"`.

Copy a3 shows the phases in order at every corner in the divider's own terms (one transient each, read at 0.6 V), but it does not meet the settling rule of case R8 at tt or ss_hot. We then drew it as the third attempt: the same sizes in the schematic and in the cells, the NOR stack with q5 next to d0, and the four-stage clock chain ending in 24/54 um. The cells grew taller, because their devices are single fingers, and lo8 became 412 by 53 um. Its wiring grew with them: ck 176 fF, ckb 185 fF, q3 59 fF, d0 50 fF, and the latch X nodes 13.7 fF. It was clean in drc, lvs, pex and lef. `signoff sim signoff/frontend_sky130.toml divider --corner C --samples 0` then read:

- ff_cold: phases_ok 1 in all five releases, least gap 44.6 ps, skew up to 48.7 ps.
- tt: release 1 ran in order from the first LO0 pulse after the release. That pulse came after the settling time and 124 ps early, because it does not wait for LO7, so the window missed the last LO7 rise and read order_ok 0.
- ss_hot: order_ok 0 in all five releases, with a skew of 271 to 380 ps. The token loop did not close in one clock period.
- power-up: the measurement failed at every corner. Four clock periods after power-up, LO0 rose before any LO7 pulse had ended.

Its schematic drew 3.52 mA at ff_cold, 1.98 V and 1.76 GHz, against the 1.56 mA of the committed schematic. The change was not committed.

### What followed from it

Wider devices alone did not close the timing. With single-finger devices each wider device made its cell taller and its stubs longer. The fourth attempt, the committed layout (section Layout of lo8), changed the following:

- The latches of size 2 and 3 repeat their devices side by side, so they grow in width and keep the height of size 1.
- ck takes the channel's top track and ckb the lowest signal track, next to VSS, with the other nets between them. The coupling between the two fell from 47.7 to about 20 fF.
- The clock chains have four stages ending in 39/57 um.
- The NOR4 became a NOR2 with an inverter and the token gate, so d0 rises through one gate with its other pfets already on. The gate stands beside stage 0, and the ring is folded about stage 2 so that stages 0, 1, 3 and 5 lie near it.
- The phase gates have 8 um stacks, an 8 um clock pfet and 1 um pfets on stage k and on the previous gate's output.
- The cells stand 1.3 um apart instead of 3 um.

Each step was tried first on copies of the extracted netlist of the step before, with the same bench. Drawn and extracted by signoff, the cell works at 1.76 GHz at every corner and supply of the schematic table. `cell=lo8.spice bash benches/lo8.sh corners 1.76e9`, on the netlist that signoff's pex wrote, read:

| Corner | Supply | Least settling slack | Least LO peak | Width at VDD/2 | Gap at VDD/2 | Gap at 0.4 V | Supply current | Pin capacitance |
|---|---|---|---|---|---|---|---|---|
| tt | 1.8 V | 83.2 ps | 1.87 V | 197.7 to 236.1 ps | 58.9 ps | 25.6 ps | 6.58 mA | 6.91 fF |
| tt | 1.62 V | 46.6 ps | 1.68 V | 174.2 to 228.1 ps | 72.8 ps | 37.7 ps | 5.81 mA | 6.77 fF |
| ss_hot | 1.62 V | 5.2 ps | 1.60 V | 159.9 to 215.2 ps | 84.9 ps | 44.5 ps | 5.81 mA | 6.73 fF |
| ff_cold | 1.98 V | 136.1 ps | 2.05 V | 231.0 to 256.3 ps | 34.9 ps | 8.0 ps | 7.21 mA | 7.00 fF |
| ff_cold | 1.62 V | 75.2 ps | 1.70 V | 203.1 to 247.2 ps | 51.7 ps | 21.9 ps | 5.74 mA | 6.79 fF |

The pin capacitance holds the wiring of the CKP track, twice the 3.3 to 3.5 fF of the schematic.
`signoff sim signoff/frontend_sky130.toml divider --corner C --samples 0` then read phases_ok 1 and order_ok 1 in the five releases at each corner, with the window four clock periods after the release. The power-up run failed the measurement at every corner with the window four clock periods after power-up: the first LO0 came 4.31 (tt), 4.48 (ss_hot) and 4.18 (ff_cold) clock periods after power-up, with no other LO pulse before it, and the measurement had anchored on it and found no LO7 before it. Run again alone with its window five clock periods after power-up (the deck's own lines, the same netlist and corners), it read phases_ok 1. In the 40 mismatch samples at tt, sample 17 failed in the same way after three of its releases (doc/divider_bench.md), so every window of the divider bench now opens five clock periods after the release or power-up. The release runs were not repeated at the three corners with the later window before the `.ci/run` that closed this work.

| Corner, 1.62 V | min_gap_ps | skew_ps |
|---|---|---|
| tt | 54.8 to 55.0 | 34.2 to 35.7 |
| ss_hot | 64.4 to 64.6 | 33.7 |
| ff_cold | 36.4 | 31.4 to 32.4 |

The margin is thin at ss_hot: stages 0 and 5 settle 5.2 ps before the opposite phase opens. The skew of 25 to 40 ps comes from the odd and even phases, which start from different clock edges through gates of different wiring. It is a systematic error that HRR has to take (case S4), and it is printed for that.

The price is power. At tt, 1.62 V and 1.76 GHz the extracted cell draws 5.81 mA. The first layout drew 2.6 mA there but did not work, and the first schematic, without wiring, drew 1.26 mA. At ff_cold, 1.98 V and 1.6 GHz (f_LO 400 MHz) the layout of commit 3e886ce, which differs only in the token gate, drew 6.52 mA, 12.9 mW, more than the 12 mW that the row power_400 allows for LO and Gm together. At 1 GHz (f_LO 250 MHz) it would take about 8 mW of the 12 mW of power_250, scaled with the clock and not run. The LO line of the architecture's budget table is 1.8 mW. So lo8 now meets the divider rows and blocks the row power_400. The next round has to cut the switched capacitance: denser cells, a shorter clock (two rows about a clock spine) and smaller latches where the slack allows.
