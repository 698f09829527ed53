# LO generator lo8 on SKY130

lo8 turns a differential clock at 4 f_LO into eight LO phases, each high for one eighth of the LO period. It is the hand-written schematic `cells/lo8.spice` (subcircuit `lo8`), built from nfet_01v8 and pfet_01v8 only, all at L 0.15 um. Its latches and gates are drawn as cells (sections Layout of the latches and Layout of the gates) and placed in one row (section Layout of lo8). The sections up to Supply current give schematic figures without wiring capacitance. The extracted cell's figures, which the divider rows hold, are in the section Timing of the extracted lo8.

| Port | Direction | Description |
|---|---|---|
| CKP, CKN | input | differential clock at 4 f_LO, CMOS levels, complementary, 50 % duty, 6.7 to 7.0 fF each extracted (3.3 to 3.5 fF in the schematic). The divider rows hold with exactly 50 % at both pins from ideal sources. lo8 does not correct duty, and at ss_hot and 1.76 GHz a duty error of a few percent at one pin drops phases of the extracted cell |
| RSTB | input | reset, active low, asynchronous at the pin |
| LO0 to LO7 | output | LO phases in order 0 to 7, each rated for 20 fF |
| VDD, VSS | supply | |

## Circuit

- Clock buffers. Each pin drives a chain of four inverters (0.9/1.8, 3/6.6, 10/22 and 39/57 um, nfet/pfet), tapered by about three. The chain from CKP gives the internal clock ck and the chain from CKN gives ckb. All clock charge is drawn from VDD (case T5), and the pins only see the first inverter. The last stage drives the clock wiring of the whole row, 179 fF on ck and 190 fF on ckb (section Layout of lo8). Its nfet is wide against its pfet so that ck and ckb are not high together at an edge, which would shorten the odd phases.
- Ring. Eight latches in one ring, the even ones transparent while ck is high and the odd ones while ckb is high, so a token advances one stage per half clock period and every stage output is high for one clock period. Stage 0 does not take stage 7. Its input d0 is the NOR of stages 1, 3 and 5 and of runb, as in a self-correcting one-hot counter. q5 falls in the half period before stage 0 opens, so two latch delays and the rise of d0 must fit in one clock period. The NOR is therefore split into two parts. A NOR2 and an inverter (3/6.6 um) form te, the OR of q1 and q3, which settles half a clock period or more before q5 falls. The token gate `lo8_token` then pulls d0 down through any of four 8 um nfets on q1, q3, q5 and runb, and up through three pfets in series: 28 um on te, 28 um on runb and 20 um on q5, next to d0. In steady running the pfets on te and runb are already on when q5 falls. After reset, runb is the last input to fall, and d0 follows it through this one gate. When q1 or q3 rises, its nfet pulls d0 down before te turns the pfets off, which takes two gate delays. While stage 0 is opaque the two fight, and d0 is low before stage 0 opens. A token is inserted only when the odd stages are empty, and any surplus token is pushed out of the ring within three clock periods. Only odd stages feed the NOR, since they are opaque while stage 0 is transparent.
- Latch. A clocked inverter into the storage node X, an output inverter and a weak clocked keeper (0.45/0.5 um). The ring latch of size 1 (`lo8_latch`, in the library but not used by lo8) has a 2.5/4 um input stage and a 2.5/5.5 um output inverter. Sizes 2 and 3 (`lo8_latch_x2`, `lo8_latch_x3`) repeat its nfets and output pfet two and three times, with input pfets of 8 um (size 2) and 6 um (size 3) a copy, because the falling output waits for the input pfet stack. The keeper is the same in every size. Stages 0, 1, 3 and 5 are size 3 and stages 2, 4, 6 and 7 size 2. The token gate's inputs and its output need the larger latch for the loop through stage 0 described under Ring. The other stages have one latch delay in half a period.
- Reset synchroniser. Two flip-flops, four latches with a NOR on the output that clears them while RSTB is low. They pass on the falling clock edge, so run settles while stage 0 is opaque. runb comes from run through a 3/6.6 um inverter. While run is low, runb holds stage 0 at zero and the ring empties within four clock periods. After release the token gate sees an empty ring and inserts the token, so the first phase is always LO0 (case R1).
- Phase gates. LO_k is the NAND3 of stage k, the clock phase in which stage k is opaque (ckb for even k, ck for odd k) and the previous gate's inverted output, followed by an inverter driver (3.5/7.5 um). Every LO edge is therefore set by a clock edge. The falling edge of LO_k follows its own clock phase, and the rising edge of LO_k+1 waits until the NAND3 of phase k has turned LO_k off. This leaves a dead time of one NAND3 delay between adjacent phases (cases R1 and S3).

The NAND3 stack is 8 um. Its pfet on the clock input is 8 um, because that input sets the falling edge of LO_k and with it the start of LO_k+1. The pfets on stage k and on the previous gate's output are 1 um. In the legal sequence those inputs only fall while the clock input is already low, so they keep OFF static and carry no edge, and they load q_k and the previous OFF net lightly. The first LO0 pulse after reset or after power-up has no LO7 to wait for, so it rises on the clock alone, ahead of its steady place. `benches/lo8.sh` therefore lets LO1 follow that pulse by up to seven eighths of a period.

We took 20 fF as the load on each output. That is our estimate of the input of the future rfcore LO driver, and the benches place it on every output. Once rfcore exists, the load is the extracted driver itself.

## Timing and maximum clock

A stage must settle within half a clock period before the opposite phase opens (case R8). The schematic bench `benches/lo8_schematic.sp`, run by `benches/lo8.sh`, reads for every stage and both directions the time from the stage output crossing 90 % (10 % when falling) of VDD to the opening edge of the opposite buffered clock. A run is taken to work only when all sixteen slacks are positive. It must also show the eight phases in order, each rise half a period after the previous one within 25 %, exactly one pulse per phase in four clock periods, a peak above 90 % of VDD and a positive gap at VDD/2 and at 0.4 V.

The stated maximum clock is 1.76 GHz, 10 % above 1.6 GHz, at tt, ss_hot and ff_cold, where the divider rows run. At ss, -40 C and 1.62 V the extracted cell fails at 1.76 GHz in some mismatch samples, with LO1, LO3 and LO7 missing. The schematic column gives the highest working clock found by eight bisection steps between 1 and 5 GHz (resolution 16 MHz). The schematic tables in this note are of commit 3e886ce, whose token gate differs from the present one (section Runs). The extracted cell is the one that counts. At ss_hot and 1.62 V it works at 1.76 GHz with 5.2 ps of settling slack (section Timing of the extracted lo8).

| Corner | Supply | Schematic maximum clock | Schematic slack at 1.76 GHz |
|---|---|---|---|
| tt, 27 C | 1.8 V | 4.39 GHz | 181.2 ps |
| tt, 27 C | 1.62 V | 3.66 GHz | 162.7 ps |
| ss_hot, 85 C | 1.62 V | 3.31 GHz | 144.9 ps |
| ff_cold, -40 C | 1.98 V | none, the gap at 0.4 V is -1.2 ps already at 1 GHz | 209.2 ps |
| ff_cold, -40 C | 1.62 V | 4.00 GHz | 179.0 ps |

The schematic is sized for the wiring of the layout, so it runs far faster without it. At ff_cold and 1.98 V adjacent schematic phases overlap at 0.4 V by 1.2 ps, because the 8 um phase gates are fast without wiring. The extracted cell keeps 8.0 ps there.

## Start-up and recovery

The recovery was enumerated on a logic model, `benches/probes/lo8_states.tcl`. It reads the instance lines of `cells/lo8.spice` and evaluates the latches, NORs, token gate, inverters and phase gates half period by half period. In the model the token gate pulls d0 down while any input is high, pulls it up while every input and te are low, and otherwise keeps d0. The model has logic levels only, so a latch caught between levels is not among its states. The legal cycle found from reset is eight half periods long, with exactly one phase high in each, in order 0 to 7.

| Start states, RSTB high | Starts | Never legal | Worst recovery |
|---|---|---|---|
| every ring state in both phases, run high | 512 | 0 | 6 half periods (3 clock periods) |
| every ring and synchroniser state in both phases | 8192 | 0 | 6 half periods (3 clock periods) |

With RSTB low from any of the 8192 states, the ring and the outputs are empty within 8 half periods, and after release the first phase high is LO0 in every case. LO0 rises in the sixth half period when RSTB is released in a half period with CKP low, and in the fifth otherwise. The stated recovery time of lo8 is three clock periods, counted from the buffered clock edge.

From power-up with every node at 0 V and RSTB high, the extracted cell's first LO0 came 4.31 (tt), 4.48 (ss_hot) and 4.18 (ff_cold) clock periods after power-up, with no other LO pulse before it, in the divider bench's power-up run at commit 21f4139. That time holds the clock buffers and the latches starting from 0 V besides the recovery. The divider bench's windows allow for it (`doc/divider_bench.md`).

The transistor-level starts were run on an earlier schematic, recorded as commit 73ff676, and have not been run on the present one. That schematic had the NOR4, three-stage clock buffers and one latch size, as does the lo8 subcircuit committed from 68ac148 until 3e886ce. Commit 73ff676 itself is not in this repository's history. `bash benches/lo8.sh powerup CORNER 1.62 1.76e9` set initial conditions on every latch output and storage node, with RSTB high, at 1.76 GHz and 1.62 V at tt, ss_hot and ff_cold. The starts were an empty ring with the synchroniser at zero (cold power-up) and with it set, all stages high, two tokens four stages apart (case S6), two adjacent stages and a random state (10010100 from seed 8), each with the clock starting low and high. In all 36 runs the first rises after the sixth buffered clock edge followed the legal order at half-period steps, and the steady period read later worked.

## Reset release

`bash benches/lo8.sh release CORNER 1.62 1.76e9` releases RSTB at 28 points across one clock period at 1.76 GHz and 1.62 V: sixteen even steps, plus 5, 10 and 20 ps either side of the CKP rising and falling pin edges. It then bisects the release ten times onto the point where the first flop just misses its edge.

- On the earlier schematic of commit 73ff676 (section Start-up and recovery) the sweep ran at tt, ss_hot and ff_cold. At every point the first phase after release was LO0, every output stayed low until then, the following phases came in order 0 to 7, and the steady period read later worked. LO0 came 2.26 to 3.33 clock periods after the release. At ss_hot the point where the first flop just misses its edge lay about 390 ps after the CKP rising edge (the falling edge plus the clock buffer delay), not at a pin edge. There the last pair of bisected releases, 35 fs apart, gave LO0 at 5424.8 ps and one period later. The first flop's hesitation delayed LO0 by 0.2 ps at most, and the order was correct on both sides.
- The schematic of commit 3e886ce, with runb still in the NOR3 that formed te, ran at tt only. It gave the same result at all 28 points and at the ten bisection steps, and LO0 came 2.22 to 3.22 clock periods after the release. Its ss_hot and ff_cold sweeps were stopped to free the machine for the divider runs.
- The present schematic has not been swept. The extracted present cell worked in the divider bench's releases at three corners (section Timing of the extracted lo8).

## Dead time

| Corner | Supply | Gap at 0.4 V | Gap at VDD/2 | Width at VDD/2 |
|---|---|---|---|---|
| tt | 1.8 V | 7.5 ps | 29.6 ps | 282.6 ps |
| ss_hot | 1.62 V | 15.9 ps | 42.3 ps | 269.8 ps |
| ff_cold | 1.98 V | -1.2 ps | 17.1 ps | 295.2 ps |

The figures are schematic figures at 1.6 GHz, and 0.4 V lies a little below the switch threshold. Gap and width are the smallest over the eight phases, the gap from the fall of LO_k to the rise of LO_k+1 on the lo8 outputs with 20 fF. The extracted cell has longer gaps, because its wiring delays the interlock, and its smallest is 8.0 ps at 0.4 V at ff_cold and 1.98 V (section Timing of the extracted lo8). That is the smallest margin for driver skew. The gap that matters is at the switch gates behind the rfcore drivers (case S3), and it will be read there.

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

The schematic works at 48 % and 52 % at tt and ss_hot. At ff_cold and 1.98 V it fails the bench at every duty only by the overlap at 0.4 V above. lo8 does not correct duty, so the duty-cycle tolerance of the front end is set by HRR5 (case R7) and must come from the rf runs at 48 % and 52 %.

## Supply current

Mean VDD current over one LO period, with the 20 fF loads. The clock pins add no DC current, and an ideal source gets back on the falling edge the charge it gave on the rising edge. The pin capacitance is read as the charge drawn on a rising edge over VDD.

| Corner | Supply | 1.6 GHz | 1.76 GHz | Pin capacitance |
|---|---|---|---|---|
| tt | 1.8 V | 3.410 mA | 3.752 mA | 3.41 fF |
| tt | 1.62 V | 3.016 mA | 3.318 mA | 3.33 fF |
| ss_hot | 1.62 V | 3.046 mA | 3.349 mA | 3.33 fF |
| ff_cold | 1.98 V | 3.756 mA | 4.133 mA | 3.46 fF |
| ff_cold | 1.62 V | 2.963 mA | 3.261 mA | 3.31 fF |

These are schematic figures, without wiring. At ff_cold, 1.98 V and 1.6 GHz the schematic takes 7.4 mW and the extracted cell 12.9 mW (section Timing of the extracted lo8). The bench `lo8_power` (`benches/lo8_power.sp`, no row) holds the extracted cell at each corner's own VDD, 1.6 GHz and 20 fF loads. `signoff sim signoff/frontend_sky130.toml lo8_power` read 10.81, 8.67 and 13.03 mW from VDD at tt, ss_hot and ff_cold, with 15, 10 and 17 uW more from the clock sources. The architecture plan (section Budgets at the limiting corners) allows lo8 at most 2.5 mW there with 20 fF loads. Most of the current goes into the clock buffers, the latch clocks and the wiring they drive, and it grows with the rfcore drivers.

## Layout of the latches

`lo8_latch`, `lo8_latch_x2`, `lo8_latch_x3` and `lo8_latch_reset` are drawn by `pip::lo8_latch_cell` (with `-size 2` and `-size 3` for the larger ring latches) and `pip::lo8_latch_reset_cell` in `lib/pip/blocks/lo8_latch.tcl`, from the subcircuits of the same names. LVS compares them against `cells/lo8.spice`. Sizes 2 and 3 repeat the input pair and the output fet of the size 1 latch, at 2.5 um nfets and 8 or 6 um input pfets a copy, side by side in the same rows. They grow in width rather than height, and signoff's LVS merges the copies into the schematic's single devices.

The floorplan is the same for every latch:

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

Both cells passed drc, lvs, pex and lef in `signoff run signoff/frontend_sky130.toml --only drc,lvs,pex,lef`, with 10 devices and 6 ports matched in `lo8_latch` and 12 devices and 7 ports in `lo8_latch_reset`. `make rings KIT=sky130` passed both with a least enclosure of 0.760 um. Test `ports-1` in `tests/geometry.test` checks that every port label of `lo8_latch`, `lo8_latch_x3` and `lo8_latch_reset` lies on metal 4 at the bottom edge.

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

lo8 uses the 0.9/1.8, 3/6.6, 10/22, 39/57 and 1.5/3.3 um inverters, `lo8_nor2`, `lo8_token` and `lo8_phase`. The 2.5/5.5, 8/18 and 1.1/2.5 um inverters and `lo8_nor4` stay in the library from earlier layouts (section Earlier layouts). `pip::lo8_nor2` and `pip::lo8_nor4` are drawn by one procedure, `pip::lo8_nor_gate`. In `lo8_token`, A and D join their nfet gates to their pfet gates over metal 3 as the NORs' inputs do, B and C leave from their nfet gates, and E from its pfet gate.

Each inverter size has a wrapper subcircuit of the cell's name at the end of `cells/lo8.spice` (for example `lo8_inv_2p5`, which holds one `lo8_inv` with wn=2.5 and wp=5.5), and signoff compares every cell with the subcircuit of its name there. The series devices are separate fets joined in metal, so the stacks match the schematic device for device. The fingers of the inverters from 2.5/5.5 um up are parallel devices, which signoff's LVS merges with their widths summed, as the kits' netgen set-ups do, so it holds for example W 39 and 57 um against the schematic's single devices.

`signoff run signoff/frontend_sky130.toml --only drc,lvs,pex,lef -v` passed drc, lvs, pex and lef for the gate cells and for every other cell of the configuration, and `make rings KIT=sky130` passed them with a least enclosure of 0.760 um. Test `ports-1` shows that every port of `lo8_nor4` and `lo8_phase` is a metal 4 label on the cell's bottom edge.

## Layout of lo8

`pip::lo8` places the cells of the schematic in one row and joins them by `pip::channel_row` (`lib/pip/channel.tcl`). Every port stub drops onto a metal 3 track in a channel under the row. VDD and VSS run the whole width on 3 um tracks at the channel's foot. ck takes the top track and ckb the lowest signal track, next to VSS (`pip::channel_plan`, tests `track-7` to `track-12`), so that the two clocks do not run side by side. Every other net takes its track by the left-edge rule (tests `track-1` to `track-6`).

The clock buffers and the synchroniser stand at the left. The ring follows, folded about stage 2 (stages 2, 1, 3, 0, 4, 7, 5, 6), each latch beside its phase gate, so that every stage is at most two stages from the next. The token gate stands between stage 0, which it drives, and stage 4, with its NOR2 and inverter after it, so that stages 0, 1, 3 and 5 lie within three slots of it. The cells stand 1.3 um apart, the n well spacing (nwell.2a asks 1.27 um).

The cell is 416.2 by 50.9 um. It passes drc, lvs (238 devices after parallel copies are merged, 13 ports), pex (1848 fF of wiring) and lef in `signoff run signoff/frontend_sky130.toml --only drc,lvs,pex,lef` at commit 21f4139. The wiring on the nets that set the timing:

| Net | Wiring |
|---|---|
| ck, ckb | 179.2, 189.9 fF |
| d0 | 42.0 fF |
| q1, q3, q5 | 73.3, 63.2, 67.5 fF |
| off0, off1 | 36.1, 28.4 fF |
| all nets | 1848 fF |

## Timing of the extracted lo8

Drawn and extracted by signoff at commit 21f4139, the cell works at 1.76 GHz at every corner and supply of the schematic table. `cell=lo8.spice bash benches/lo8.sh corners 1.76e9`, on the netlist that signoff's pex wrote, read:

| Corner | Supply | Least settling slack | Least LO peak | Width at VDD/2 | Gap at VDD/2 | Gap at 0.4 V | Supply current | Pin capacitance |
|---|---|---|---|---|---|---|---|---|
| tt | 1.8 V | 83.2 ps | 1.87 V | 197.7 to 236.1 ps | 58.9 ps | 25.6 ps | 6.58 mA | 6.91 fF |
| tt | 1.62 V | 46.6 ps | 1.68 V | 174.2 to 228.1 ps | 72.8 ps | 37.7 ps | 5.81 mA | 6.77 fF |
| ss_hot | 1.62 V | 5.2 ps | 1.60 V | 159.9 to 215.2 ps | 84.9 ps | 44.5 ps | 5.81 mA | 6.73 fF |
| ff_cold | 1.98 V | 136.1 ps | 2.05 V | 231.0 to 256.3 ps | 34.9 ps | 8.0 ps | 7.21 mA | 7.00 fF |
| ff_cold | 1.62 V | 75.2 ps | 1.70 V | 203.1 to 247.2 ps | 51.7 ps | 21.9 ps | 5.74 mA | 6.79 fF |

The pin capacitance holds the wiring of the CKP track, twice the 3.3 to 3.5 fF of the schematic. The margin is thin at ss_hot, where stages 0 and 5 settle 5.2 ps before the opposite phase opens.

The rows divider_yield and divider_corners hold the extracted cell through the divider bench (`doc/divider_bench.md`). At commit 21f4139, `signoff sim signoff/frontend_sky130.toml divider --corner C --samples 0` read phases_ok 1 and order_ok 1 in the bench's five releases at each corner, with these least gaps and skews at 0.6 V:

| Corner, 1.62 V | min_gap_ps | skew_ps |
|---|---|---|
| tt | 54.8 to 55.0 | 34.2 to 35.7 |
| ss_hot | 64.4 to 64.6 | 33.7 |
| ff_cold | 36.4 | 31.4 to 32.4 |

The bench has changed since then, and `doc/divider_bench.md` gives its later runs. The skew of 31 to 36 ps comes from the odd and even phases, which start from different clock edges through gates of different wiring. It is a systematic error that HRR has to take (case S4).

The price is power. At tt, 1.62 V and 1.76 GHz the extracted cell draws 5.81 mA. At ff_cold, 1.98 V and 1.6 GHz (f_LO 400 MHz) the layout of commit 3e886ce, which differs only in the token gate, drew 6.52 mA, 12.9 mW. That is more than the 12 mW that the row power_400 allows for LO and Gm together. At 1 GHz (f_LO 250 MHz) it would take about 8 mW of the 12 mW of power_250, scaled with the clock and not run. So lo8 meets the divider rows and blocks the row power_400.

## Earlier layouts

- The first layout (commits 0d703be and 78e87e9) had three-stage clock buffers ending in 8/18 um, one latch size and the NOR4 on d0. Its ring stood in the order 0, 7, 1, 6, 2, 5, 3, 4 with the NOR4 in the middle and 3 um between cells, and ck and ckb ran on neighbouring tracks with 47.7 fF between them. It was clean in drc, lvs, pex and lef but failed the divider bench at tt and ss_hot at 1.62 V and 1.76 GHz.
- Copies of its extracted netlist, written by `benches/probes/lo8_copy.tcl` and judged by `cell=COPY bash benches/lo8.sh edges CORNER 1.62 1.76e9`, showed that wider devices alone did not close the timing. With four-stage clock chains, stages 0, 1, 3 and 5 three times as wide, the other latches twice and the NOR and NAND3 devices wider (copy a3), the least settling slack was still -8.5 ps at tt and -102.8 ps at ss_hot. With one-finger devices each wider device also made its cell taller and its wiring longer, so the latches of sizes 2 and 3 repeat their devices side by side.
- The layout of commit 3e886ce is the present floorplan with runb in a NOR3 that formed te. In divider mismatch sample 13 at tt a release 10 ps before a CKP fall let run rise as stage 0 opened, and a second token entered the ring. Commit 21f4139 moved runb into the token gate's pull-up stack.

## Open points

- The settling margin of the extracted cell at ss_hot and 1.62 V is 5.2 ps (stages 0 and 5).
- The extracted cell takes 12.9 mW at ff_cold, 1.98 V and 1.6 GHz, against the 2.5 mW that the architecture plan allows lo8. The plan asks for a compact placement about a short clock spine, with at most 40 fF of wiring on each clock net, and fewer and smaller clocked devices.
- The skew of 31 to 36 ps between odd and even phases, against the plan's limit of 4 ps of systematic error on every edge.
- The edge sigma goal of about 3 ps (case S4) needs the mismatch samples' edges, which the divider bench does not print.
- The datasheet duty-cycle tolerance needs rf runs at 48 % and 52 % (case R7, `todo:case:r7_duty_tolerance`).
- The schematic tables are of commit 3e886ce, and the start states without reset and the three-corner release sweep of commit 73ff676. None of them has been run on the present schematic.

## Runs

Every schematic run used `benches/lo8.sh` with `benches/lo8_schematic.sp`, one ngspice thread a run, corners from `benches/corners.sh`, 35 ps clock edges and 20 fF loads. In steady runs RSTB is released after 6.5 clock periods and one LO period is read after 20. The runs from commit 3e886ce on end at 34 clock periods, the earlier ones at 30. `cell=FILE` runs the same bench on another netlist of lo8, and `conditions="CORNER:SUPPLY ..."` narrows the corners of the corners and maximum modes.

| Figures | Command | Netlist at |
|---|---|---|
| schematic maximum clock | `bash benches/lo8.sh maximum` | 3e886ce |
| schematic slack, current and pin capacitance at 1.76 GHz | `bash benches/lo8.sh corners 1.76e9` | 3e886ce |
| schematic gap, width, current and pin capacitance at 1.6 GHz | `bash benches/lo8.sh corners 1.6e9` | 3e886ce |
| schematic duty cycle | `bash benches/lo8.sh duty tt 1.8 1.76e9`, and ss_hot 1.62, ff_cold 1.98 | 3e886ce |
| schematic reset release at tt | `bash benches/lo8.sh release tt 1.62 1.76e9` | 3e886ce |
| schematic reset release at three corners, start states without reset | `bash benches/lo8.sh release CORNER 1.62 1.76e9` and `powerup CORNER 1.62 1.76e9` | 73ff676 (not in this repository) |
| recovery enumeration | `tclsh benches/probes/lo8_states.tcl` | 21f4139, again at 450b152 with the same figures |
| extracted slack, peaks, widths, gaps, current and pin capacitance at 1.76 GHz | `cell=lo8.spice bash benches/lo8.sh corners 1.76e9`, on the netlist of `signoff run signoff/frontend_sky130.toml --only drc,lvs,pex,lef` | 21f4139 |
| extracted current at 1.6 GHz | `cell=lo8.spice conditions="ff_cold:1.98 tt:1.62" bash benches/lo8.sh corners 1.6e9` (6.52 and 5.29 mA) | 3e886ce |
| divider bench on the extracted cell | `signoff sim signoff/frontend_sky130.toml divider --corner C --samples 0` | 21f4139 |
| the first layout's copies | `benches/probes/lo8_copy.tcl` and `cell=COPY bash benches/lo8.sh edges CORNER 1.62 1.76e9` | 78e87e9 |

The schematic of commit 21f4139 differs from that of 3e886ce only in the token gate (three pfets in series with runb among them, and a NOR2 for te in place of a NOR3 with runb) and in the 3/6.6 um inverters for runb and te. `cells/lo8.spice` has not changed since 21f4139.

A steady run of the schematic takes 10 to 25 s of analysis time, and of the extracted cell 60 to 90 s. The recovery enumeration took about 93 s at 450b152.

## Low-power schematic

`benches/probes/lo8lp.spice` is a low-power schematic of lo8, held as a probe while `cells/lo8.spice` stays the LVS reference of today's layout. Its subcircuit `lo8` has the same ports and uses nfet_01v8 and pfet_01v8 only, all at L 0.15 um. It keeps the ring, the token gate and the reset synchroniser of lo8 at smaller sizes, and it changes the phase gates and the clock buffers. Each clock net now carries about 39 um of gate width, against about 167 um on ck in `cells/lo8.spice`, and every LO edge follows a buffered clock edge through two gates of its own phase.

### Circuit

- Phase gates. LO_k is the NAND2 of stage k and the clock phase in which stage k is opaque (ckb for even k, ck for odd k), followed by an inverter driver of 4/4 um. There is no interlock with the previous phase. Stage k changes only while its own clock is high, when its gating clock is low, so the rise of LO_k follows the rise of the gating clock and the fall follows its fall. The clock nfet (2.25 um) sits next to OFF above the 2.25 um nfet on stage k. The clock pfet is 3 um. The pfet on stage k is 0.42 um, because stage k only falls while the clock pfet already holds OFF high.
- Dead time. A CKP rise and a CKN fall are one event, so adjacent phases are kept apart by a rising path that is slower than the falling one. The last clock stage has a weak pfet, so ck and ckb fall faster than they rise, and the phase gate pulls OFF down through two nfets in series but up through one pfet. LO_k therefore falls before LO_k+1 rises, at every phase by the same amount. The dead time is a difference of delays and scales with the corner, from 8.3 ps at 0.4 V at ff_cold and 1.98 V to 46.5 ps at ss_hot and 1.62 V.
- Clock buffers. Each pin drives two inverters (1.2/2.4 and 5/6.5 um), so ck follows CKP and ckb follows CKN. The two chains are equal, and so are their loads within 0.3 um of gate width. The even ring latches take ck on their nfet and the odd ones on their pfet, and each clock net drives four phase gates.
- Ring. Eight latches of one size, with 0.84/1.26 um in the clocked inverter, 1/2.5 um in the output inverter and a 0.42 um clocked keeper. d0 comes from the token gate of `cells/lo8.spice` (te from a NOR2 and an inverter, three pfets in series on te, runb and q5), with 1.26 um nfets and 4 um pfets. The nfets must win against the pfet stack while te has not yet turned off. With 0.84 um nfets and 6 um pfets a second token entered the ring at ss_hot.
- Reset synchroniser. The four reset latches of lo8, the first three at 0.84/1.26 um and the last at 1.26/2 um, and inverters of 1/2 um for rst and 1.5/3 um for runb. After release, run rises as ckb opens, and runb, d0 and stage 0 must settle within one clock period. At 0.42 um every synchroniser latch took close to a half period at ss_hot, and the first token reached stage 0 one clock period late after some releases.

| Gate width on each clock net | lo8lp.spice | cells/lo8.spice (ck) |
|---|---|---|
| phase gates | 21.0 um | 64 um |
| ring latches | 11.8 um | 96.3 um |
| synchroniser | 6.3 to 6.6 um | 6.7 um |
| total | 39.1 to 39.4 um | 167 um |

### Wiring estimate

The probe holds our wiring estimate as capacitors to VSS in its section WIRING ESTIMATE, for a compact placement about a short clock spine. Every figure below includes them, and removing the section gives the bare schematic.

| Net | Capacitance |
|---|---|
| ck, ckb | 40 fF each |
| cp1, cn1 (first clock stage outputs) | 3 fF each |
| q1, q3, q5 (also to the token logic) | 8 fF each |
| q0, q2, q4, q6, q7 | 5 fF each |
| runb | 5 fF |
| d0, tb, te, rst, s1, s2, s3, run | 3 fF each |
| off0 to off7 (NAND2 to driver) | 2 fF each |
| LO0 to LO7 inside the cell | 3 fF each, besides the 20 fF bench load |

### Power

At ff_cold, 1.98 V and 1.6 GHz with 20 fF on each output the probe draws 2.227 mW from VDD, against 12.98 mW for the extracted lo8 and the 2.5 mW line of the architecture plan. `benches/probes/lo8lp.sh power` writes a copy of the netlist in which each group of instances takes VDD through its own 0 V source inside lo8, and reads the mean currents over one LO period after 20 clock periods.

| Group | Instances | Power | Share |
|---|---|---|---|
| clock buffers | XCP1, XCP2, XCN1, XCN2 | 1.320 mW | 59.2 % |
| ring latches | XL0 to XL7 | 0.288 mW | 12.9 % |
| phase gates and drivers, with the 20 fF loads | XP0 to XP7 | 0.554 mW | 24.9 % |
| the rest (token logic, synchroniser, rst and runb inverters) | XT1 to XT3, XS1 to XS4, XRI, XRN | 0.065 mW | 2.9 % |
| total | | 2.227 mW | |

The clock sources deliver a further 0.007 mW into the pins. The 0.55 mW of the phase gates includes about 0.25 mW that charges the eight 20 fF loads.

### Timing and edges at 1.76 GHz

`benches/probes/lo8lp.sh corners 1.76e9` runs `benches/lo8.sh corners` on the probe, with its criteria, and reads the edges of the judged LO period. The rise of LO_k is compared with the rise of LO0 plus k T/8 (T the LO period, four clock periods). The mean over the eight rises is then taken out, and the falls are treated the same way with their own mean, so the common delay and the dead time drop out.

| Corner | Supply | Works | Least settling slack | Gap at VDD/2 | Gap at 0.4 V | Width at VDD/2 | Worst rise error | Worst fall error | Width spread | Supply current | Pin capacitance |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 V | yes | 99.5 ps | 49.8 ps | 17.9 ps | 234.1 to 234.2 ps | 0.07 ps | 0.07 ps | 0.1 ps | 1.118 mA | 4.52 fF |
| tt | 1.62 V | yes | 60.7 ps | 66.0 ps | 31.8 ps | 217.7 to 218.2 ps | 0.23 ps | 0.10 ps | 0.5 ps | 0.987 mA | 4.41 fF |
| ss_hot | 1.62 V | yes | 29.7 ps | 84.8 ps | 46.5 ps | 198.1 to 199.2 ps | 0.68 ps | 0.16 ps | 1.1 ps | 0.977 mA | 4.40 fF |
| ff_cold | 1.98 V | yes | 143.0 ps | 35.1 ps | 8.3 ps | 248.8 to 249.0 ps | 0.08 ps | 0.08 ps | 0.2 ps | 1.236 mA | 4.60 fF |
| ff_cold | 1.62 V | yes | 85.2 ps | 55.5 ps | 25.1 ps | 228.4 to 228.6 ps | 0.09 ps | 0.06 ps | 0.2 ps | 0.986 mA | 4.38 fF |

The least settling slack at ss_hot is at stage 1 (29.7 ps), and stages 3 and 5 follow within 6 ps. The odd stages carry the token logic and the longer q wiring. At ss_hot the dead time takes 85 ps of each 284 ps eighth, so the pulses are 30 % shorter than an eighth. With rectangular windows of width w the harmonic content is c_h = sin(h pi w/T)/h, so 198 ps windows lower c_1/c_3 by 1.0 dB and c_1/c_5 by 3.5 dB against windows of a full eighth, which the HRR budget has to take at ss_hot. The extracted lo8 has windows of 160 to 215 ps there.

### In the divider bench

The divider bench's own measurement reads the probe as well. `bash benches/probes/lo8lp_divider.sh` runs `benches/divider.sp` on the probe netlist in place of the extracted lo8, with the corners of `benches/corners.sh` at 1.62 V, each corner in one ngspice run of its five releases and the power-up, and `benches/divider_measure.tcl` reads every transient:

| Corner, 1.62 V | phases_ok | rise_error_ps | fall_error_ps | width_spread_ps | hrr_lo_db |
|---|---|---|---|---|---|
| tt | 1 in all six | 0.254 | 0.057 | 0.528 | 47.76 |
| ss_hot | 1 in all six | 0.643 | 0.157 to 0.158 | 1.086 | 46.68 |
| ff_cold | 1 in all six | 0.071 | 0.031 | 0.161 | 47.49 |

hrr_lo_db stays within 1.2 dB of the 47.8 dB residual of the 5:7:5 counts, against the 36 dB that the plan asks. The edge errors agree with those of `lo8lp.sh corners` at 1.62 V within 0.05 ps, though the bench reads at 0.6 V and averages four periods. The three corners took 1 min 39 s.

### Recovery

`tclsh benches/probes/lo8_states.tcl benches/probes/lo8lp.spice` runs the same logic model on the probe, whose phase gate without PREVOFF is the AND of its stage and its clock. It finds the same figures as the model of `cells/lo8.spice`.

| Start states, RSTB high | Starts | Never legal | Worst recovery |
|---|---|---|---|
| every ring state in both phases, run high | 512 | 0 | 6 half periods (3 clock periods) |
| every ring and synchroniser state in both phases | 8192 | 0 | 6 half periods (3 clock periods) |

The legal cycle is eight half periods long with exactly one phase high in each, in order 0 to 7. With RSTB low from any of the 8192 states the ring and the outputs are empty within 8 half periods, and after release the first phase high is LO0 in every case, in the sixth half period when RSTB is released with CKP low and in the fifth otherwise.

### Edge sigma under mismatch

`benches/probes/lo8lp.sh mismatch 40 1.62 1.76e9` runs the schematic bench's deck once a seed, seeds 1 to 40, with the kit's tt_mm section at 1.62 V and 1.76 GHz, and reads the edge errors of each sample as above. Every sample kept the eight phases with peaks above 90 % of VDD.

| Edges | Sigma over 40 samples | Largest error in a sample |
|---|---|---|
| rises | 1.73 to 2.53 ps (LO0 the largest) | 6.53 ps |
| falls | 0.89 to 1.21 ps | 3.57 ps |

The worst edge sigma is 2.53 ps against the goal of 3 ps. With 40 samples a sigma is known to about 11 %, and the same seeds gave 2.27 ps on the netlist before the synchroniser and token gate were resized, because the draws move with the device count. The eight widths of one sample differ by up to 10.8 ps. The rises vary twice as much as the falls, because they follow the slow clock rise and the two-nfet stack that make the dead time. The phase gates are sized for this figure. With the NAND2 nfets at 1.5 um, the clock pfet at 2 um, the driver at 3/3 um and a 4/5 um last clock stage, the same 40 seeds gave 3.34 ps at 1.95 mW.

### Reset release

`bash benches/probes/lo8lp.sh release CORNER 1.62 1.76e9` runs the release sweep of `benches/lo8.sh` on the probe (28 points across one clock period and ten bisection steps onto the point where the first flop just misses its edge).

- At tt every point and every bisection step gave LO0 first, all outputs low until then, the order 0 to 7 after it and a working steady period. LO0 came 2.43 to 3.43 clock periods after the release. The step lies about 330 ps after the CKP rising pin edge, and on both sides of it LO0 rose at its own clock edge (5421.5 or 5989.7 ps). The last pair of bisected releases lay 35 fs apart, and the first flop's hesitation delayed LO0 by 0.35 ps at most.
- At ss_hot every point and every bisection step gave the same result, with LO0 2.52 to 3.52 clock periods after the release. The step lies about 322 ps after the CKP rising pin edge. Near it the first flop's hesitation reaches the ring, and in the bisection step 9 (release at 4032.569 ps) the first LO0 rose 10.1 ps after its clock edge. Stage 0 was then still settling when ckb opened, so that first pulse was set by q0 and not by the clock. The following pulses were on time. The release path (run, runb, d0 and stage 0 within one clock period) has the least margin of the probe at ss_hot, and its latches are the ones to widen first.
- At ff_cold every point and every bisection step gave the same result, with LO0 2.37 to 3.37 clock periods after the release. The step lies about 328 ps after the CKP rising pin edge, and near it the first flop's hesitation delayed LO0 by 0.02 ps at most.

### Runs

Every run used one ngspice thread (`benches/corners.sh`), the corners of `benches/corners.sh`, 35 ps clock edges and 20 fF on each output, on `benches/probes/lo8lp.spice` with its wiring estimate.

| Figures | Command |
|---|---|
| power by group at ff_cold, 1.98 V, 1.6 GHz | `bash benches/probes/lo8lp.sh power ff_cold 1.98 1.6e9` |
| slack, gaps, widths, edge errors, current and pin capacitance at 1.76 GHz | `bash benches/probes/lo8lp.sh corners 1.76e9` |
| edge sigma over 40 samples | `bash benches/probes/lo8lp.sh mismatch 40 1.62 1.76e9` |
| recovery enumeration | `tclsh benches/probes/lo8_states.tcl benches/probes/lo8lp.spice` |
| reset release | `bash benches/probes/lo8lp.sh release CORNER 1.62 1.76e9` |
| phases_ok, edge errors and hrr_lo_db in the divider bench | `bash benches/probes/lo8lp_divider.sh` |

`run=FOLDER` keeps a run's decks and logs, and `cell=FILE` runs the driver on another netlist of lo8. A steady run of the probe takes about 20 s of analysis time, a mismatch sample about 70 s and the enumeration about 150 s.

### Not yet run

- The transistor-level starts without reset. `cell=benches/probes/lo8lp.spice bash benches/lo8.sh powerup CORNER 1.62 1.76e9` applies to the probe, whose latch storage nodes have the names that mode sets.
- The maximum clock and the duty-cycle runs (`benches/lo8.sh maximum` and `duty` with `cell=`).
- The dead time under mismatch. The smallest gap at 0.4 V is 8.3 ps at ff_cold and 1.98 V, where no samples have been run. The rise and fall sigmas at tt and 1.62 V together give about 2.8 ps on a gap, which at three sigma is the whole of that gap, although the gates are faster and should vary less at ff_cold.
- A layout. The 40 fF on each clock net and the other capacitances are an estimate, and the figures hold only as far as the extracted wiring stays within it. Each extra fF on ck and ckb costs about 0.035 mW at ff_cold.

## Floorplan of the compact lo8

The layout step draws the low-power schematic in two rows of cells that face a short clock channel between them. This section gives the placement and the wiring it implies on each net, against the wiring estimate that `benches/probes/lo8lp.spice` carries. The figures are estimates from two measured inputs, not from a drawn cell:

- Magic's extraction of parallel metal 3 tracks, 0.6 um wide and 0.4 um apart, gives 0.144 fF/um for a track with one neighbour and 0.198 fF/um for a track between two (`benches/probes/m3_track_cap.tcl`).
- The drawn cells of today's lo8 carry their own clock wiring inside them, from signoff's pex at 21f4139: 4.15 and 3.78 fF on CK and CKB of `lo8_latch`, 3.42 and 3.21 fF of `lo8_latch_reset`, and 6.74 fF on C of `lo8_phase`. These cells are 15 to 23 um tall and take every pin down to metal 4 stubs at their bottom edge.

### Placement

- The top row holds the four synchroniser latches and stages 0 to 3 with their phase gates. The bottom row holds stages 7 to 4 with their phase gates and the token gate under stage 0. Each stage's latch stands beside its phase gate, and stage k of one row faces stage 7 - k of the other, so every q net runs to a neighbour or across the channel.
- ck and ckb run side by side along the channel, with VSS tracks on their outer sides as shields. Both are the same length on the same layer with the same neighbours, and the two rows put mirror-image loads on them, so ck and ckb form a matched pair as the schematic's equal loads assume.
- Each clocked cell takes its clock inputs at its channel-side edge, so that a clock drop is about 2 um long.
- With cells about 4 um wide and 0.4 um apart, a row of eight clocked cells and their phase gates is about 40 um long, and so is the channel.

### Wiring on the clock nets

Each clock reaches 12 latches (every latch of the ring and the synchroniser takes both clocks) and 4 phase gates, 16 drops in all.

| Part, on ck and on ckb | Estimate |
|---|---|
| channel track, 40 um beside the other clock and a VSS shield | 8 fF at 0.198 fF/um |
| 16 drops of about 2 um | 5 fF at 0.144 fF/um |
| inside the 16 cells | at most 27 fF, 1.7 fF a cell |
| total | at most 40 fF, the probe's assumption |

Cells drawn like today's, with about 3.5 fF a latch and 6.7 fF a phase gate inside, would put about 69 fF on each clock before the channel. The compact cells must therefore keep their clock wiring to about 1.7 fF each. Today's cells run each clock as a metal 3 column over the full cell height down to a metal 4 stub, which is where their 3 to 4 fF goes. A cell whose clocked devices sit at its channel-side edge, with their gates joined on poly or metal 1, avoids that.

### Other nets

| Net | Probe's estimate | Implied by the placement |
|---|---|---|
| q0, q2, q4, q6, q7 | 5 fF | about 10 um to the next latch, the phase gate and across the channel, 1.5 to 2 fF of track and 2 to 3 fF inside the cells |
| q1, q3, q5 | 8 fF | the same and the token gate's inputs under stage 0, up to 20 um more |
| d0, tb, te, runb and the synchroniser nets | 3 to 5 fF | within the token gate's and the synchroniser's corner of the rows |
| off0 to off7 | 2 fF | inside each phase gate, between the NAND2 and its driver |
| LO0 to LO7 | 3 fF | from the driver to the cell's outer edge, where rfcore's drivers take them |
| cp1, cn1 | 3 fF | the first buffer stage beside the second at the channel's end |

The token-gate inputs on q1, q3 and q5 are the longest of the ring's nets. The layout step must measure them and every clock net in pex, run the probe's figures again on the extraction, and widen the stages whose slack it takes.
