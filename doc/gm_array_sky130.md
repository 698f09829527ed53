# Gm array on SKY130

The cell `gm_s1` holds the Gm units of one weight set at the smallest size, with their bias. Each BB node drives a:b:a weight units on the outputs that the architecture gives it (b = 7 on BB0 to IP, on BB2 to QP, on BB4 to IN and on BB6 to QN; a = 5 from each odd node to one I and one Q output), one unit a weight unit, 68 units in all. Sixteen replica inverters and the bias cell `gm_bias` set VBN and VBP for every unit. The layout is drawn by `pip::gm_array -a 5 -b 7 -size 1` (`lib/pip/blocks/gm.tcl`) and the hand-written schematic is `cells/gm_s1.spice`.

| Port | Direction | Description |
|---|---|---|
| BB0 .. BB7 | input | BB nodes, 0 V DC, metal 3 pins at the left edge of each row's channel |
| IP, IN, QP, QN | output | summed unit currents into loads held at VDD/2, metal 4 pins at the top of their spines |
| IBIAS | input | 4.8 uA into the bias diode, metal 3 pin in the lowest channel |
| VDD, VSS | supply | metal 4 pins at mid-height of the 40 um supply spines |

## Floorplan

- One row per BB node, BB0 at the bottom. The units of a row sit side by side with 3 um between cells, and the odd nodes interleave their two outputs (IP, QP, IP, QP and so on), so that each output spreads over the row.
- A replica inverter (`gm_replica`, the unit's two fets with their gates straight on VBN and VBP) stands at each end of every row. The rows are centred, so the 16 replicas have their centroid at the centre of the array, among the units (case T3 of the design review).
- Every cell brings its ports to its bottom edge on metal 4. Under each row runs a channel of metal 3 tracks (VSS, VDD, VBN, VBP, RO, the row's BB node and the four outputs), and each port drops onto its own track through one via stack.
- The tracks end on metal 4 spines at the left side, which join the channels. The bias cell sits under the lowest channel, and its metal 4 pins rise into that channel.
- The even rows are three unit widths shorter than the odd rows. That room is where rfcore will put the three dummy units of each even node (`todo:rule:bb_equal_load`).
- The cell is 950.2 by 777.7 um (0.739 mm2), of which the 68 units take 0.275 mm2.

## Supply drop

In weak inversion a unit's current moves by about 2.7 % for each millivolt between its source and the bias reference, which is the supply at the bias cell. The first floorplan fed VDD and VSS from pins at the top of 3 um spines over 3 um tracks, 1.7 mA in all. The supply spines are now 40 um wide with their pins at mid-height, and the supply tracks 8 um wide. Both layouts were extracted with wire resistance and run at tt with `signoff sim ... gm_array --corner tt` (the first one from a build of commit 9414c3d with the bias nets labelled, as the bench's `.nodeset` needs).

| Figure at tt, wire resistance | first floorplan | wide spines fed at mid-height | ideal 5:7:5 weights, calculated |
|---|---|---|---|
| weights' HRR3, HRR5 on I | 41.1, 41.6 dB | 45.4, 45.6 dB | 45.93 dB |
| weights' HRR3, HRR5 on Q | 48.7, 48.7 dB | 47.9, 48.4 dB | 45.93 dB |
| DC into the output holders, IP, IN, QP, QN | -957, -7, -2803, 4967 nA | -175, 287, 88, 174 nA | |
| analysis CPU | 249 s | 231 s | |

The supply drop of the first floorplan cost 4.8 dB of the weights' rejection on I and put up to 5 uA into the holders, far more than the bias loop's own offset. The rows still see some drop, so the rejection moves by up to 2.5 dB either way from the calculated value. The runs in this note therefore extract `gm_s1` with wire resistance. No row or fault reads the array yet, so the sign-off configuration extracts it with capacitance only, and the runs with resistance need `parasitics = "rc"` added to its `[[cell]]` entry in a copy of the configuration. The rows on rfcore will need the resistance again.

## The gm_array bench

`benches/gm_array.sp` holds the cell with IBIAS from an ideal 4.8 uA source, the four outputs held at VDD/2 by ideal sources and the eight BB nodes driven by AC sources at 0 V DC. It prints the DC current into each output holder and the largest of the four (load_max), the supply current and power, and the gm from the BB nodes to I and Q at 12.5 MHz. For each harmonic h of 1, 3 and 5 it sets the BB phases to step by -45 h degrees from node to node, as a tone at h f_LO does after the switches, and prints the rejection of the third and fifth harmonic on I and on Q. That rejection is the weights' part only, without the windows of the switches.

A guess at VBN, VBP and RO (`.nodeset`) lets the operating point converge without a gmin search, which cut one run on the capacitance-only extraction from about 30 s to 1.8 s of analysis at tt.

Tests `garray-1` to `garray-3` (`tests/gm_array.test`) run the bench on the schematic at tt against values calculated from the weights. For 5:7:5 the sum of w_k exp(-j h k pi/4) over the I nodes is 28.142 at the fundamental and 0.142 at the third and fifth harmonic, so both rejections are 45.93 dB. The I and Q gm is 28.142 times the unit's gm from IN (603.4 uS from the gm bench). With one unit of BB0 removed from a copy of the schematic, I reads 27.52 dB and Q stays at 45.93 dB.

## Figures at the corners

From `signoff sim signoff/frontend_sky130.toml gm_array --corner C` on the array extracted with wire resistance, without mismatch. At ff_cold that run had not finished its first operating point after 20 minutes, and the column holds a copy of its deck run with `.options klu` added (KLU in place of ngspice's default sparse solver), which took 837 s of analysis with a gmin search in each of its four operating points.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current | 1.690 mA | 1.669 mA | 1.718 mA |
| power | 3.04 mW | 2.70 mW | 3.40 mW |
| gm to I | 16.61 mS | 14.67 mS | 19.47 mS |
| DC into IP, IN, QP, QN | -175, 287, 88, 174 nA | -106, 287, 114, 188 nA | -278, 309, 51, 161 nA |
| weights' HRR3, HRR5 on I | 45.4, 45.6 dB | 45.5, 45.6 dB | 45.2, 45.5 dB |
| weights' HRR3, HRR5 on Q | 47.9, 48.4 dB | 47.5, 48.1 dB | 48.3, 48.8 dB |

With wire capacitance only, the same bench read 101, 129 and 87 nA into every holder at tt, ss_hot and ff_cold, the bias loop's systematic offset (5.9 nA a unit at tt in the note "Gm bias on SKY130") times the 17 units on each output, and 45.95 dB for every rejection. The rest of the DC into the holders and the spread of the rejection with wire resistance come from the supply drop that is left.

The power at ff_cold is the Gm power of the smallest size. The note "Gm unit on SKY130" needs about four units a weight unit for NF at ss_hot, which would draw about four times the units' share.

## Mismatch

`signoff sim signoff/frontend_sky130.toml gm_array --corner tt --samples 20` runs the bench on the array extracted with wire resistance under the kit's mismatch models, one fixed seed a sample. Nineteen samples finished (about 4 minutes of analysis each, 8 at a time).

| Figure over 19 samples at tt | least | greatest | mean | sigma |
|---|---|---|---|---|
| largest DC into one output holder (load_max) | 1.84 uA | 13.18 uA | 4.75 uA | 2.72 uA |
| DC into IP | -10.31 uA | 7.06 uA | -1.00 uA | 3.84 uA |
| DC into IN | -2.73 uA | 13.18 uA | 1.94 uA | 3.59 uA |
| weights' HRR3 on I, on Q | 39.75, 41.43 dB | 50.35, 61.32 dB | 44.31, 48.16 dB | 3.25, 4.74 dB |
| weights' HRR5 on I, on Q | 39.84, 41.99 dB | 50.85, 59.80 dB | 44.51, 48.36 dB | 3.35, 4.40 dB |
| supply current | 1.570 mA | 1.802 mA | 1.689 mA | 0.066 mA |
| gm to I | 15.69 mS | 17.46 mS | 16.59 mS | 0.53 mS |

The datasheet gives at most 20 uA of DC into any one output holder, 6 % of the 337 uA that the 17 units of an output carry. The next stage must sink or source that much at VDD/2. The worst of the 19 samples is 13.2 uA. Part of it is the replica's own offset, which every unit shares (case T3), and part the units' own mismatch. This run does not split the two.

Sample 4 did not finish within signoff's 30 minutes. With ngspice's default sparse solver its operating point was first found after a gmin search of about 45 minutes, at 1.758 mA of supply current and 6.58 uA into IP. Two runs of an operating point alone on the same netlist with the KLU solver, one by Newton from the bench's guess and one by a gmin search without the guess, both ended at 1.650 mA with VBN 0.6415 V, VBP 0.7271 V and RO 0.8992 V, and 2.29 uA into QN. We take the 1.758 mA point as a failure of the sparse solver on the 70000-resistor netlist, and the bench now asks for KLU and 1000 Newton steps. The 20 samples have not been run again with it.

The rejection here is that of the weights only. With the windows of the switches, 5:7:5 leaves 47.8 and 52.3 dB at best, and the rf_min rows judge the whole chain against 30 dB.

## Open points

- Each node's units share one row, so a gradient across the rows becomes a weight error between nodes. A common-centroid placement of each node across the rows would cancel a linear gradient, at the cost of eight BB tracks in every channel.
- The array of the largest size (about four units a weight unit) is not drawn. It comes with rfcore_s5.
- The three dummy units of each even node are not drawn (`todo:rule:bb_equal_load`).
