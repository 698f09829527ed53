# Gm bias on SKY130

## Schematic bias cell and its loop

The Gm unit is an inverter whose nmos and pmos gates are AC-coupled apart, so each gate needs its own bias (architecture plan, section Front end; design review, cases R3 and S1). This section covers the schematic of that bias, the subcircuit `gm_bias` in `cells/gm_bias.spice`, with ports IBIAS, VBN, VBP, RO, VDD and VSS. It is drawn as the cell `gm_bias` (section Layout). The replica follows the Gm unit of the note "Gm unit on SKY130" (nfet and pfet of 4 fingers of 5.5 um at L 0.55 um) through `.param` lines at the top of the cell. The cell was first designed with the earlier probe's unit of 2.5 um fingers at L 0.5 um, and the figures below were run again with the unit's sizes.

### Circuit

- IBIAS flows into a diode-connected nfet of one unit finger, so a unit's nmos carries four times IBIAS (1:4). VBN reaches the diode through one p+ poly segment, which carries no DC current and low-passes the diode's noise.
- The replica is 16 unit inverters in parallel, with the nmos gates on VBN, the pmos gates on VBP and the outputs on RO. There is no current source in series with any unit (case R3). The replica is not part of `gm_bias`. One inverter is the subcircuit `gm_replica`, which the array cell will place 16 times among the Gm units, and the benches hold all 16 as `gm_replica16`.
- VDD/2 comes from eight equal segments of res_high_po_0p69 (l 44 um, 21.2 kohm each at tt, 10.6 uA). We chose res_high_po over res_xhigh_po because its model is linear and its body matches better (2.06 against 4.64 %um). The note "Choice of resistor for Rp on SKY130" explains the xhigh model's caveats.
- The error amplifier is a five-transistor OTA. It has an nfet pair of 8 fingers of 2.5 um at L 1 um and a pfet mirror of 2.5 um at L 2 um, and its tail is one unit finger on VBN, which carries about IBIAS. RO is on the mirror's diode side, so a high RO raises VBP and weakens the replica pmos.
- The compensation is one MIM capacitor (cap_mim_m3_1, 24 by 24 um, about 1.2 pF) from VBP to RO, across the replica. Its bottom plate sits on RO, the low-impedance node.

We tried a capacitor from VBP to VDD first. With 3.6 pF it left 47 degrees of phase margin at tt, because the replica's gain of about ten puts the crossing close to the amplifier's mirror pole. A capacitor across the replica is multiplied by that gain. The crossing then sits near gm/Cc of the amplifier, whatever the replica's gain does over the corners.

The cell holds no ideal element. It is written as `gm_bias_open`, whose extra port AMPLIFIER is the amplifier's output, wrapped by `gm_bias`, which ties AMPLIFIER to VBP. This lets the loop bench open the loop without a second copy of the circuit.

### Figures at the corners

The bench `benches/gm_bias_loop.sp` holds the cell with IBIAS from an ideal 4.8 uA source, fixed over the corners. It also holds one Gm unit whose gates are fed from VBN and VBP through 1 Mohm, and whose output is held at VDD/2 by an ideal source with ammeters on both drains. The load is the pmos current minus the nmos current, that is, the current that the VDD/2 holder sinks. Bias power is VDD times the current that the cell and the IBIAS source draw, without the unit. Every figure below comes from `sh benches/gm_bias_loop.sh` with the unit's sizes in the cell (the commit that brought this note to main), with the corners of `benches/corners.sh`. The machine was shared with other work. We ran the bench again once the replica had left the cell (commit 7c63aca, the bench holding `gm_bias` and `gm_replica16`), beside a run of the old schematic on the same machine. Both read every figure of the two tables below to the printed digits. Only the analysis CPU differed from the table, 0.43 to 0.45 s for the new schematic and 0.46 to 0.49 s for the old one, so the difference lies in the machine.

| Figure | tt, 1.8 V, 27 C | ss_hot, 1.62 V, 85 C | ff_cold, 1.98 V, -40 C |
|---|---|---|---|
| RO - VDD/2 | 1.51 mV | 2.06 mV | 1.14 mV |
| VBN, VBP | 0.641, 0.727 V | 0.625, 0.627 V | 0.668, 0.813 V |
| unit nmos, pmos | 19.827, 19.833 uA | 19.610, 19.617 uA | 20.104, 20.109 uA |
| unit current into the load | 5.9 nA | 7.6 nA | 5.1 nA |
| unit pmos against the ideal loop | 1.00033 | 1.00042 | 1.00029 |
| bias current, power | 337.2 uA, 0.607 mW | 331.3 uA, 0.537 mW | 344.9 uA, 0.683 mW |
| VBP step after a 10 % IBIAS step | -7.29 mV | -8.25 mV | -6.10 mV |
| VBP settling to within 1 % of its step | 163 ns | 178 ns | 149 ns |
| analysis CPU (ngspice `rusage time`, without reading the netlist) | 1.89 s | 1.91 s | 2.18 s |

The unit currents equal those of the gm bench of the note "Gm unit on SKY130" (19.83, 19.61 and 20.10 uA), which biases the same unit from an ideal loop.

The RO offset is systematic. The amplifier's mirror node sits at 0.46 to 0.69 V while its output sits at VBP, so the two load drains differ by about 0.1 V. The offset costs 5 to 8 nA into the load, about 0.04 % of the unit current. About 94 % of the bias current is the replica (16 units of about 19.8 uA). The rest is IBIAS, the amplifier's tail and the divider.

We checked the DC result against the earlier ideal-loop probe in two ways:

- The bench holds a copy of case c of `benches/probes/gm_bias.sp`: the same diode, one single-finger replica inverter and a controlled source for the loop. The driver stops if the unit current differs from that copy by more than 10 %, so an error of a factor of 2 cannot pass. The copy's loop gain is 1e3 instead of the probe's 1e4, because 1e4 sent ngspice into source stepping at ff_cold.
- We also ran `sh benches/probes/gm_bias.sh` itself beside the bench. With the earlier 2.5 um unit its case c read 19.68, 19.47 and 19.92 uA at tt, ss_hot and ff_cold, the cell's unit currents of that design to the printed digits, and its pmos gate lay within 0.1 mV of the cell's VBP at every corner. That probe keeps the earlier unit and was not run again.

### Loop stability

We measure the loop gain by double injection at the amplifier's output (Middlebrook). The bench holds a second copy of the cell, `gm_bias_open` with its own `gm_replica16` and the loop cut between AMPLIFIER and VBP. A 0 V source lies across the cut and a 0 A current source feeds VBP, so this copy sits at the same operating point. One AC run drives the voltage source and one drives the current source. The bench combines them as T = (Tv Ti - 1)/(Tv + Ti + 2), which holds with loading on both sides of the cut. At the amplifier's output loading matters, because a high-impedance node drives a capacitive one.

`benches/probes/double_injection.sp` checks the combination on a loop of controlled sources whose gain is known. The combined result matches the direct loop gain to a relative error of 1.2e-12, while the voltage ratio alone is off by a factor of more than 1e6 at some frequency.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop gain at 1 Hz | 77.3 dB | 75.7 dB | 78.2 dB |
| unity-gain frequency | 5.78 MHz | 4.55 MHz | 7.35 MHz |
| phase margin | 76.6 deg | 77.7 deg | 75.6 deg |
| gain margin | 34.1 dB | 35.0 dB | 32.6 dB |

These come from the same run. With the earlier 2.5 um unit we also ramped the supply from 0 to VDD in 1 us once at each corner in an uncommitted deck, and did not repeat it for the present unit. RO and VBP then ended at that design's DC operating point at all three corners. No bench holds start-up.

### Mismatch, case T3

`sh benches/gm_bias_mismatch.sh` runs `benches/gm_bias_mismatch.sp` at tt with the kit's tt_mm section, once for each of seeds 1 to 20, with one ngspice thread. tt_mm sets MC_MM_SWITCH to 1, which turns on the kit's local mismatch: AGAUSS draws on every device's Vth and on the resistor bodies and heads. It leaves MC_PR_SWITCH at 0, so there is no global process variation. The kit divides each Vth draw by sqrt(l w mult) and ignores ngspice's m, so every multi-finger device in the cell and benches passes mult equal to its finger count.

The deck holds two units on the same VBN, VBP and VDD/2:

- The common unit has mult 1e12, so it draws no mismatch of its own. It reads only the error that the bias cell gives every unit alike, the part that adds up over all units on an output.
- The second unit, named own in the deck and in the table below, draws its own mismatch, as a unit of the array does.

Figures are from the run on commit 7c63aca, where the bench holds `gm_bias` and `gm_replica16`. The 20 runs took about 3 minutes of wall time, almost all of it parsing the kit's library.

The kit draws its mismatch in the order in which ngspice expands the devices. The replica now follows the rest of the cell instead of sitting between the filter and the divider, so each seed draws a different sample than before and the figures moved within their spread. We checked this on seed 10 by moving the replica's lines to the end of the old `gm_bias_core`. The old schematic then read -379.0 nA for the common unit, the new run's value at that seed, against -214.2 nA in its original order. The run before the split read a largest common load current of 292.1 nA (seed 14) and a sigma of 157.0 nA.

| Over 20 samples | mean | sigma | largest magnitude (seed) |
|---|---|---|---|
| common unit, current into the load | 2.0 nA | 159.6 nA | 379.0 nA (10) |
| own unit, current into the load | 170.1 nA | 606.2 nA | 1631.2 nA (12) |
| RO - VDD/2 | 1.58 mV | 3.18 mV | 9.62 mV (3) |
| common unit, pmos current | 19.59 uA | 1.13 uA | 22.71 uA (15) |

The printed T3 figure is the common unit's 379 nA, 1.9 % of its 19.8 uA. With the earlier 2.5 um unit the same bench read 366 nA (sigma 202 nA), which a hand estimate from the kit's mismatch coefficients matched at 201 nA. That estimate was not redone for the larger unit, whose devices have 2.4 times the area.

The RO offset reaches the units only through their output conductance, so its 3.2 mV sigma adds little. Scaled by arithmetic, not simulated, to the 4.5 mA of unit current in case T3, the common part is about 36 uA at one sigma and 86 uA at the largest of these samples. The case's single-replica estimate was 0.39 mA. The datasheet limit is not set yet.

### Open points

- The bench holds one unit on VBP and VBN. In rfcore each net carries the gate resistor and AC-coupling capacitor of every unit, about 136 at the largest size by the Gm load estimate of the rf_max benches. Above the corner of each resistor and capacitor, those resistors load VBP: about 7 kohm for 136 units of 1 Mohm. That load lowers the loop gain in mid-band and slows settling. The loop must be run again with the real network once the unit's resistors and capacitors are chosen. We have not run it.
- The bias cell with its replica draws 0.60 mW at tt and 0.68 mW at ff_cold, almost all of it in the replica. That is 7.5 to 12.5 % of the plan's Gm power at ff_cold (5.4 to 9.0 mW), which is the units' own current, so the bias adds to it.
- The diode is a single unit finger, and its mismatch moves every unit's current together. Over the 20 samples the common unit's current spread by 5.8 % (one sigma). The replica follows VBN, so this does not reach the load, but it moves the gm and power of the whole front end. A larger diode with the same IBIAS would change the 1:4 ratio, which is a choice for the Gm sizing.
- The 1 Mohm gate resistors in the bench stand in for the unit's resistors, whose value is not chosen. With the kit's gate models (igcmod 0) they carry no DC current, so the DC figures do not depend on them.
- The compensation was set for the earlier 2.5 um unit and kept for the present one, where the margins above hold. When the unit changes, the `.param` lines change and both benches run again.
- The common-centroid placement of the replica among the units belongs to the layout. The mismatch run holds random mismatch only, not gradients.
- The settling figure is for a step up. We did not run a step down.

## Layout

`pip::gm_bias` in `lib/pip/blocks/gm_bias.tcl` draws the cell `gm_bias` after the subcircuit `gm_bias` of `cells/gm_bias.spice`, with no device changed in type or size. It is 50.385 by 50.565 um (2557 um^2). The height is set by the 44 um resistor segments. From left to right the cell holds:

- The filter, one segment of res_high_po_0p69 from `pip::res_array -kind hres` in its own p ring, with IBIAS at its top and VBN at its bottom.
- The diode and the tail, one `switch_array` cell of one 5.5 um finger at L 0.55 um placed twice, each in its p ring. The diode is level with the filter's top and the tail with the input pair's source strap.
- The amplifier column, with the Miller capacitor at the top, the input pair below it and the two pfet loads at the bottom. The pair is a `cc_pair` ABBA of 4 units a device (8 fingers of 2.5 um at L 1 um, xinput_ro as A and xinput_reference as B). The loads are one `gm_pfet` cell of one 2.5 um finger at L 2 um placed twice, in n rings whose wells abut.
- The divider, the eight segments in series in one p ring. Its two terminals, VDD on the first segment and VSS on the last, both lie at the top, and the reference is taken from the metal 1 link between segments 4 and 5, which `res_array` returns among its links.

The primitives keep their own metal 1 and 2. We route above them on metal 3 and 4, and each port rises straight from its net on metal 4. VBP rises from the output load's drain through the pair's DB strap into the capacitor's top plate. RO runs from the GA bar into the bottom plate on metal 3 and reaches its port over the capacitor's metal 4 strip. The nfet rings are bridged on metal 1 to the filter's ring, and a metal 3 bar along the bottoms of both resistor rings carries VSS to its riser. A metal 3 bar along the bottoms of the load rings carries VDD, and the transistors' sources are tied to their own rings as in `gm_unit`.

The ports are metal 4 squares of 2 by 2 um whose top edges lie on the cell's top edge, at y 49.520 um in the cell's own coordinates. The cell spans x -0.860 to 49.525 um and y -1.045 to 49.520 um.

| Port | x of the square, um | Drawn net |
|---|---|---|
| IBIAS | -0.655 to 1.345 | filter top, diode gate and drain |
| VBN | 4.545 to 6.545 | filter bottom, tail gate |
| VBP | 23.500 to 25.500 | capacitor top plate, DB strap, output load drain |
| RO | 33.930 to 35.930 | capacitor bottom plate, GA bar |
| VDD | 39.130 to 41.130 | divider's first segment, load sources, n rings |
| VSS | 47.320 to 49.320 | divider's last segment, nfet sources, p rings |

On the layout of commit b9420ce, `signoff run signoff/frontend_sky130.toml --only drc,lvs,pex,lef` passed drc, lvs, pex (143.6 fF of wiring) and lef for `gm_bias`, and every other cell of the library still passed. `make rings KIT=sky130` found its 20 transistors in closed rings on their supply, with a least enclosure of 0.760 um.

- The input pair has no dummy fingers, so the schematic stays the one that was simulated. In ABBAABBA the A units sit at both ends, so an edge effect falls on xinput_ro alone.
- The benches still run the schematic, and the extracted netlist has not been simulated.
- The replica's 16 inverters belong to the array cell `gm_s1`, which places one at each end of every row of units (note "Gm array on SKY130").
