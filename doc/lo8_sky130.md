# LO generator lo8 on SKY130 (schematic)

lo8 turns a differential clock at 4 f_LO into eight LO phases, each high for one eighth of the LO period. It is the hand-written schematic `cells/lo8.spice` (subcircuit `lo8`), built from nfet_01v8 and pfet_01v8 only, all at L 0.15 um. Its latches and gates are drawn as cells (sections Layout of the latches and Layout of the gates), and every figure below is a schematic figure without wiring capacitance.

| Port | Direction | Description |
|---|---|---|
| CKP, CKN | input | differential clock at 4 f_LO, CMOS levels, 3.3 to 3.5 fF each |
| RSTB | input | reset, active low, asynchronous at the pin |
| LO0 to LO7 | output | LO phases in order 0 to 7, each rated for 20 fF |
| VDD, VSS | supply | |

## Circuit

- Clock buffers. Each pin drives a chain of three inverters (0.9/1.8, 2.5/5.5 and 8/18 um, nfet/pfet). The chain from CKN gives the internal clock ck, which follows CKP, and the chain from CKP gives ckb. All clock charge is drawn from VDD (case T5), and the pins only see the first inverter.
- Ring. Eight latches in one ring, the even ones transparent while ck is high and the odd ones while ckb is high, so a token advances one stage per half clock period and every stage output is high for one clock period. Stage 0 does not take stage 7. Its input is the NOR of stages 1, 3 and 5 and of runb, as in a self-correcting one-hot counter. A token is inserted only when the odd stages are empty, and any surplus token is pushed out of the ring within three clock periods. Only odd stages feed the NOR, since they are opaque while stage 0 is transparent.
- Latch. A clocked inverter into the storage node, an output inverter and a weak clocked keeper (0.45/0.5 um). The input stage is 2.5/4 um and the output inverter 2.5/5.5 um.
- Reset synchroniser. Two flip-flops, four latches with a NOR on the output that clears them while RSTB is low. They pass on the falling clock edge, so run settles while stage 0 is opaque. While run is low, the NOR holds stage 0 at zero and the ring empties within four clock periods. After release the NOR sees an empty ring and inserts the token, so the first phase is always LO0 (case R1).
- Phase gates. LO_k is the NAND3 of stage k, the clock phase in which stage k is opaque (ckb for even k, ck for odd k) and the previous gate's inverted output, followed by an inverter driver (3.5/7.5 um). Every LO edge is therefore set by a clock edge. The falling edge of LO_k follows its own clock phase, and the rising edge of LO_k+1 waits until the NAND3 of phase k has turned LO_k off. This leaves a dead time of one NAND3 delay between adjacent phases (cases R1 and S3).

The NAND3 stack is 4 um and its pfets 2.5 um, with 4 um on the clock input, because that input sets the falling edge. The rising edge of the first LO0 pulse after reset or after power-up has no LO7 to wait for, so that pulse rises on the clock alone, about 75 ps earlier than a steady one at ss_hot.

We took 20 fF as the load on each output. That is our estimate of the input of the future rfcore LO driver, and the bench places it on every output. Once rfcore exists, the load is the extracted driver itself.

## Timing and maximum clock

A stage must settle within half a clock period before the opposite phase opens (case R8). The bench reads, for every stage and both directions, the time from the stage output crossing 90 % (10 % when falling) of VDD to the opening edge of the opposite buffered clock, and a run is taken to work only when all sixteen slacks are positive. It must also show the eight phases in order, each rise half a period after the previous one within 25 %, exactly one pulse per phase in four clock periods, a peak above 90 % of VDD and a positive gap at VDD/2 and at 0.4 V.

The stated maximum clock is 1.76 GHz, 10 % above 1.6 GHz, and the divider rows run there. The table gives the highest working clock found by eight bisection steps between 1 and 5 GHz (resolution 16 MHz).

| Corner | Supply | Maximum clock | Slack at 1.76 GHz |
|---|---|---|---|
| tt, 27 C | 1.8 V | 3.06 GHz | 178.2 ps |
| tt, 27 C | 1.62 V | 2.48 GHz | 158.8 ps |
| ss_hot, 85 C | 1.62 V | 2.17 GHz | 128.5 ps |
| ff_cold, -40 C | 1.98 V | 4.125 GHz | 204.8 ps |
| ff_cold, -40 C | 1.62 V | 2.80 GHz | 176.5 ps |

At ss_hot and 1.62 V the schematic works up to 2.17 GHz, 23 % above the stated maximum. The smallest slack at 1.76 GHz belongs to stage 0, whose input passes through the NOR. The margin must still cover the wiring of the layout.

## Start-up and recovery

The recovery was proved on a logic model, `benches/probes/lo8_states.tcl`. It reads the instance lines of `cells/lo8.spice` and evaluates latches, NOR, inverters and phase gates half period by half period. The legal cycle found from reset is eight half periods long, with exactly one phase high in each, in order 0 to 7.

| Start states, RSTB high | Starts | Never legal | Worst recovery |
|---|---|---|---|
| every ring state in both phases, run high | 512 | 0 | 6 half periods (3 clock periods) |
| every ring and synchroniser state in both phases | 8192 | 0 | 6 half periods (3 clock periods) |

With RSTB low from any of the 8192 states, the ring and the outputs are empty within 8 half periods, and after release the first phase high is LO0 in every case. LO0 rises in the sixth half period when RSTB is released in a half period with CKP low, and in the fifth otherwise. The stated recovery time of lo8 is three clock periods, counted from the buffered clock edge.

We spot-checked the model with transistor-level initial conditions on every latch output and storage node, RSTB high, at 1.76 GHz and 1.62 V at tt, ss_hot and ff_cold. The starts were an empty ring with the synchroniser at zero (cold power-up) and with it set, all stages high, two tokens four stages apart (case S6), two adjacent stages and a random state (10010100 from seed 8), each with the clock starting low and high. In all 36 runs the first rises after the sixth buffered clock edge follow the legal order at half-period steps, and the steady period read later works.

## Reset release

RSTB was released at 28 points across one clock period at 1.76 GHz and 1.62 V at each corner. There were sixteen even steps, plus 5, 10 and 20 ps either side of the CKP rising and falling pin edges. At every point the first phase after release was LO0, every output stayed low until then, and the following phases came in order 0 to 7. The steady period read later also worked. The time from release to the first LO0 rise is 2.26 to 3.33 clock periods, depending on where the release lands.

The point where the first flop just misses its edge lies about 390 ps after the CKP rising edge at ss_hot (the falling edge plus the clock buffer delay), not at a pin edge. We bisected the release ten times onto that point at each corner. At ss_hot the last pair of releases, 35 fs apart, gave LO0 at 5424.8 ps and one period later. The first flop's hesitation delayed LO0 by 0.2 ps at most, and the order was correct on both sides.

## Dead time

| Corner | Supply | Gap at 0.4 V | Gap at VDD/2 | Width at VDD/2 |
|---|---|---|---|---|
| tt | 1.8 V | 23.3 ps | 47.4 ps | 264.1 ps |
| ss_hot | 1.62 V | 38.9 ps | 68.2 ps | 243.1 ps |
| ff_cold | 1.98 V | 11.7 ps | 31.8 ps | 280.0 ps |

The figures are at 1.6 GHz, and 0.4 V lies a little below the switch threshold. Gap and width are the smallest over the eight phases, the gap from the fall of LO_k to the rise of LO_k+1 on the lo8 outputs with 20 fF. The gap that matters is at the switch gates behind the rfcore drivers (case S3). The 11.7 ps at ff_cold and 1.98 V is the smallest margin for driver skew and will be re-read there.

## Duty cycle

The phases gated by ck (odd) are as wide as the CKP high time less the dead time, and the even phases as wide as the low time, so a duty error moves the two sets apart one to one. The table gives LO2 and LO3 at 1.76 GHz, and every even (odd) phase is within 1.5 ps of LO2 (LO3).

| Corner | CKP high | Even phase at VDD/2 | Odd phase at VDD/2 | Even at 0.4 V | Odd at 0.4 V |
|---|---|---|---|---|---|
| tt, 1.8 V | 48 % | 247.1 ps | 224.5 ps | 271.9 ps | 249.4 ps |
| tt, 1.8 V | 50 % | 235.6 ps | 235.9 ps | 260.5 ps | 260.8 ps |
| tt, 1.8 V | 52 % | 224.2 ps | 247.2 ps | 249.1 ps | 272.3 ps |
| ss_hot, 1.62 V | 48 % | 227.5 ps | 201.9 ps | 257.5 ps | 232.0 ps |
| ss_hot, 1.62 V | 50 % | 214.5 ps | 214.7 ps | 244.6 ps | 244.8 ps |
| ss_hot, 1.62 V | 52 % | 201.6 ps | 227.6 ps | 231.8 ps | 257.7 ps |
| ff_cold, 1.98 V | 48 % | 262.9 ps | 240.3 ps | 283.6 ps | 261.2 ps |
| ff_cold, 1.98 V | 50 % | 251.5 ps | 251.6 ps | 272.3 ps | 272.5 ps |
| ff_cold, 1.98 V | 52 % | 240.2 ps | 263.0 ps | 260.9 ps | 283.9 ps |

lo8 works at 48 % and 52 % at every corner, with the gaps unchanged. It does not correct duty, so the duty-cycle tolerance of the front end is set by HRR5 (case R7) and must come from the rf runs at 48 % and 52 %.

## Supply current

Mean VDD current over one LO period, with the 20 fF loads. The clock pins add no DC current, and an ideal source gets back on the falling edge the charge it gave on the rising edge. The pin capacitance is read as the charge drawn on a rising edge over VDD.

| Corner | Supply | 1.6 GHz | 1.76 GHz | Pin capacitance |
|---|---|---|---|---|
| tt | 1.8 V | 1.288 mA | 1.416 mA | 3.41 fF |
| tt | 1.62 V | 1.142 mA | 1.255 mA | 3.33 fF |
| ss_hot | 1.62 V | 1.149 mA | 1.261 mA | 3.33 fF |
| ff_cold | 1.98 V | 1.419 mA | 1.561 mA | 3.46 fF |
| ff_cold | 1.62 V | 1.126 mA | 1.239 mA | 3.31 fF |

At ff_cold, 1.98 V and 1.6 GHz lo8 takes 2.81 mW, against the 1.8 mW that the architecture's budget table gives the whole LO path at ff_cold. Most of it is the clock buffers and the latch clocks at 1.6 GHz. This is open, and it grows with the rfcore drivers.

## Layout of the gates

The inverters, the NOR4 and the phase gate are drawn as layout cells in `lib/pip/blocks/lo8_gates.tcl`, and `make` builds them. Each cell holds its nfets in one p ring on VSS and its pfets in one n well inside an n ring on VDD, the p ring on the left and the n ring to its right with the tops of the two rings level. The fets come from the kit's generator, all at L 0.15 um, and `pip::fet_row` places the fets of one ring side by side, each with the gate bar and metal 2 straps of `switch_array`. The wiring is the same in every cell:

- Sources run out to a ring side on metal 2, and a pfet's drain crosses on metal 2 to the source of the next pfet of a series stack.
- Drains drop on metal 2 to a bar under both rings. The phase gate has two bars, LO inside and OFF outside.
- An input joins its nfet gate to its pfet gate over a metal 3 bar above the rings, a level each (0.9 um apart).
- Every port is a 0.6 um metal 4 stub that ends on the bottom edge of the cell, as on the Gm units, so that the lo8 row can drop each one onto its track in the channel below. VSS leaves from the lower left corner of the p ring and VDD from the lower right corner of the n ring.

The fets of one ring are 0.3 um apart (rule `row_space`) and the p ring is 0.4 um from the n well (`ring_space`).

| Cell | Schematic | nfets | pfets | Size (um) | Wiring |
|---|---|---|---|---|---|
| `lo8_inv_0p9` | lo8_inv 0.9/1.8 | 0.9 | 1.8 | 6.855 x 7.17 | 8.4 fF |
| `lo8_inv_2p5` | lo8_inv 2.5/5.5 | 2 fingers of 1.25 | 2 fingers of 2.75 | 7.895 x 8.12 | 10.7 fF |
| `lo8_inv_8` | lo8_inv 8/18 | 4 fingers of 2 | 4 fingers of 4.5 | 9.815 x 9.87 | 19.1 fF |
| `lo8_inv_1p5` | lo8_inv 1.5/3.3 | 1.5 | 3.3 | 6.855 x 8.67 | 10.2 fF |
| `lo8_inv_1p1` | lo8_inv 1.1/2.5 | 1.1 | 2.5 | 6.855 x 7.87 | 9.2 fF |
| `lo8_nor4` | lo8_nor4 | 4 of 1.1 (A, B, C, D) | 4 of 4 in series (D, C, B, A from the left) | 14.115 x 11.85 | 33.7 fF |
| `lo8_phase` | lo8_phase | 3 of 4 in series (Q, C, PREVOFF), driver 3.5 | driver 2 fingers of 3.75, then 2.5, 4 and 2.5 (Q, C, PREVOFF) | 14.635 x 11.85 | 37.1 fF |

Widths are in um. Wiring is the capacitance of the extracted wiring without resistance, as signoff's pex gives it.

Each inverter size has a wrapper subcircuit of the cell's name at the end of `cells/lo8.spice` (for example `lo8_inv_2p5`, which holds one `lo8_inv` with wn=2.5 and wp=5.5), and signoff compares every cell with the subcircuit of its name there. The series devices are separate fets joined in metal, so the stacks match the schematic device for device. The fingers of the 2.5/5.5 and 8/18 inverters are parallel devices, which signoff's LVS merges with their widths summed, as the kits' netgen set-ups do, so it holds W 8 and 18 um against the schematic's single devices.

`signoff run signoff/frontend_sky130.toml --only drc,lvs,pex,lef -v` passed drc, lvs, pex and lef for all seven cells and for every other cell of the configuration, and `make rings KIT=sky130` passed them with a least enclosure of 0.760 um. Test `gates-1` shows that every port of `lo8_nor4` and `lo8_phase` is a metal 4 label on the cell's bottom edge.

## Open points

- The extracted lo8 does not work at the stated maximum clock (section Layout of lo8). Every figure above is a schematic figure.
- No mismatch run. The edge sigma goal of about 3 ps (case S4) and the gap under mismatch are for the divider bench with its own measurement.
- The LO power above the budget line.

## Runs

The cell is unchanged since commit 0b8e3ef. Every run used `benches/lo8.sh` with `benches/lo8_schematic.sp`, one ngspice thread a run, corners from `benches/corners.sh`, 35 ps clock edges and 20 fF loads. In steady runs RSTB is released after 6.5 clock periods and one LO period is read after 20.

| Figures | Command | Driver at |
|---|---|---|
| maximum clock | `bash benches/lo8.sh maximum` | 0b8e3ef |
| slack, gap, width, current, pin capacitance at 1.76 GHz | `bash benches/lo8.sh corners 1.76e9` | 0b8e3ef |
| gap, width, current, pin capacitance at 1.6 GHz | `bash benches/lo8.sh corners 1.6e9` | 6636bee |
| duty cycle | `bash benches/lo8.sh duty tt 1.8 1.76e9`, and ss_hot 1.62, ff_cold 1.98 | 6636bee |
| reset release | `bash benches/lo8.sh release CORNER 1.62 1.76e9` at tt, ss_hot and ff_cold | 73ff676 |
| start states without reset | `bash benches/lo8.sh powerup CORNER 1.62 1.76e9` at tt, ss_hot and ff_cold | 73ff676 |
| recovery enumeration | `tclsh benches/probes/lo8_states.tcl` (15 s) | 6636bee |

A steady run takes 2 to 6 s of analysis time.

## Sign-off on the schematic

The divider bench (`doc/divider_bench.md`) holds this schematic at 1.76 GHz with 20 fF on each output, five reset releases and a power-up run. `signoff run signoff/frontend_sky130.toml --only spec` read phases_ok 1 in every transient of the 40 mismatch samples at tt and of the three corners, all at 1.62 V (items divider_yield/schematic and divider_corners/schematic). These runs held the schematic before lo8 had a layout. With the layout in the library the rows hold the extracted cell, which fails them (section Layout of lo8).

## Layout of the latches

`lo8_latch` and `lo8_latch_reset` are drawn by `pip::lo8_latch_cell` and `pip::lo8_latch_reset_cell` in `lib/pip/blocks/lo8_latch.tcl`, from the subcircuits of the same names with their sizes unchanged. LVS compares them against `cells/lo8.spice`.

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
| lo8_latch_reset | 9.12 x 15.74 um | 33.6 fF | 3.4 fF | 3.2 fF |

The wiring is the extracted capacitance (no wire resistance) that pex writes, summed over the coupling capacitors that touch the net.

The stub ends lie on the bottom edge at y = -3.455 um. Their centres in x, in the cell's own coordinates, are:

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

`pip::lo8` places the cells of the schematic in one row and joins them by `pip::channel_row` (`lib/pip/channel.tcl`). Every port stub drops onto a metal 3 track in a channel under the row. Nets that do not overlap share a track (the left-edge rule, tests `track-1` to `track-6`), and VDD and VSS run the whole width on 3 um tracks at the channel's foot. The clock buffers and the synchroniser stand at the left. The ring follows in the folded order 0, 7, 1, 6, (NOR), 2, 5, 3, 4, each latch beside its phase gate, so that every stage is at most two stages from the next. The cell is 378.7 by 37.1 um and passes drc, lvs (216 devices, 13 ports), pex (1275 fF of wiring) and lef in `signoff run signoff/frontend_sky130.toml --only drc,lvs,pex,lef`, and the ring check. The first row order, with the NOR at the start of the ring, had 1222 fF.

The extracted cell fails the divider bench. `signoff sim signoff/frontend_sky130.toml divider --corner C --samples 0` at tt and at ss_hot, both at 1.62 V and 1.76 GHz, found no LO1 crossing in the window at tt and no LO0 pulse after the settling time at ss_hot. A first row order, with the NOR at the start of the ring, failed the same way. We ran copies of the tt deck with parts of the extracted wiring capacitance removed:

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

The same extracted deck at lower clocks (tt, 1.62 V, `fclock` edited in copies) shows a speed limit rather than a wrong circuit:

| Clock | Transients with phases_ok 1 | min_gap_ps | skew_ps |
|---|---|---|---|
| 0.8 GHz | 6 of 6 | 101.8 | 58.3 |
| 1.2 GHz | 5 of 6, one measurement failed (LO7 still high at an LO0 rise) | 102.6 to 103.1 | |
| 1.5 GHz | measurement failed (LO1 still high at an LO2 rise) | | |

The schematic reaches 2.48 GHz at tt and 1.62 V, so the wiring of this floorplan costs about half the speed. The clock nets carry about 155 fF of wiring each (ck and ckb span the row), the q nets 19 to 47 fF and the off nets 21 to 50 fF, and ck is high for 198 ps of its 569 ps period at tt and 1.76 GHz. Final clock buffers three times wider, and a pair of cross-coupled inverters between ck and ckb, both tried on copies of the extracted netlist, did not make the cell work. The cause is not settled, so the divider rows stay pending and the layout needs another round (shorter clock and q nets, or a ring laid out around its clock spine).
