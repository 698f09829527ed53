# Gm unit on SKY130

The Gm unit turns the voltage on one BB node into a current on one of the four outputs IP, IN, QP and QN. It is an inverter, so the nmos and the pmos both give transconductance for the one current. Their gates are AC-coupled apart from the input and biased separately, so that IBIAS sets the current at every corner and the output can still sit at VDD/2 with no DC into the load. The schematic is `cells/gm_unit.spice`, the gm bench is `benches/gm.inc` with its driver `benches/gm.sh`, and `size.tcl` turns the bench's figures into the K constants of the Gm ("Scalable RF Receivers for Large Antenna Arrays", section 4.3.2).

| Port | Direction | Description |
|---|---|---|
| IN | input | BB node, 0 V DC |
| OUT | output | current output, held at VDD/2 by the next stage |
| VBN | input | nmos gate bias from the IBIAS mirror |
| VBP | input | pmos gate bias from the replica loop |
| VDD, VSS | supply | supply and ground, VSS also under the bias resistors |

## Unit

One unit is drawn as the cell `gm_unit` (`lib/pip/blocks/gm.tcl`), 76.5 by 52.6 um, after this schematic. It passes drc, lvs, pex and lef in `signoff run signoff/frontend_sky130.toml` and the guard-ring check. Each bias resistor is a chain of eight 42.5 um segments drawn by `pip::res_array -kind xres` beside its capacitor. The first layout had two straight 340 um resistors and stood 350.1 um tall. Every port is a metal 4 stub that ends on the bottom edge, so that the Gm array can drop each one onto its track in the channel below the row. The figures below are from the schematic, and section Extracted unit holds them against the layout.

| Part | Device | Size |
|---|---|---|
| nmos, pmos | nfet_01v8, pfet_01v8 | 4 fingers of 5.5 um at L 0.55 um each |
| AC coupling, one a gate | cap_mim_m3_1 | 24 by 24 um, 1.17 pF, bottom plate on IN |
| gate bias, one a gate | res_xhigh_po_0p35 | eight segments of l 42.5 um in series, 2.5 Mohm at tt (2.1 to 2.9 Mohm over the corners) |

- The coupling capacitors are about 20 times the gate's own capacitance (cgg of 57 and 58 fF at tt). With the resistor's poly capacitance at the gate they pass 93 to 95 % of the input to the gates.
- The bias resistors put the high-pass corner near 50 kHz, and their noise is under 1.4 % of the unit's at 12.5 MHz at every corner. An uncommitted sweep of the resistor length from 170 to 1400 um on an earlier 20 um unit read the same noise at 12.5 MHz within 2 %, because a longer resistor loads the gate with more of its own capacitance.
- W 5.5 and L 0.55 um sit inside a bin of the kit's models. At W 5 um, a bin edge, an uncommitted two-device deck at the kit's ss corner picked a different bin for `w=5` and for `w={5}`, and the two devices differed by 0.5 % in current.
- Nothing is stacked in series with the inverter, because the two thresholds leave no headroom under 1.62 V (case R3 of the design review).

## Bias

IBIAS of 4.8 uA flows into a diode of one nmos finger, which gives VBN, so the unit's four fingers carry about 4.1 times IBIAS. IBIAS is the same at every corner, so the current set at ss_hot also flows at ff_cold. VBP comes from a loop that holds a replica's output at VDD/2. In the bench the replica is one copy of the unit and the loop is an ideal VCVS of gain 10^4 behind a 0.16 Hz filter, so that the loop acts at DC only and its noise stays out of the unit. The unit's output is held at VDD/2 by an ideal source, which reads the DC difference between the nmos and pmos currents. Because the bench's replica matches the unit exactly, that difference only shows that the loop closes. The figure that matters comes with the replica array of case T3 and mismatch, in the Gm cell.

## The gm bench

`bash benches/gm.sh [run folder] [corners]` runs the bench at tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C) with the corner library of `benches/corners.sh` and one ngspice thread, and prints each figure as `name_corner = value`. It reads gm and the input capacitance from IN with an AC source, and the noise referred to IN from `.noise` at 12.5 MHz, the bin at which rf_max_250 reads the mixer gain, and at 2 MHz.

The circuit and every figure that holds on any netlist of the unit are in `benches/gm.inc`, which two decks include:

- `benches/gm_schematic.sp`, which gm.sh runs, adds the corner's models, supply and temperature and the schematic. It also reads the figures of single devices (gmn, gmp, cgg, the noise share of each device and the thermal factors), because they need the schematic's device names.
- `benches/gm.sp` is the signoff bench `gm`, with no row. signoff supplies the models, VDD, the temperature and the extracted unit.

signoff sets the temperature without a parameter, so the body reads it back from a behavioural source of `temper` and prints that as `celsius`.

ngspice leaves the body of res_xhigh_po noiseless, because the kit models it as a voltage-dependent resistor, which ngspice turns into a behavioural source. A 2.5 Mohm resistor gave 0.009 % of its 4kTR at 1 kHz (test `figures-4`). The bench therefore measures each bias resistor at its port and adds 4kTR in series with the port, which holds for one resistor or a chain of segments. Test `figures-4` fails if a kit update starts to model that noise, which would then be counted twice.

Each corner costs about 0.1 s of analysis (table below) and about 0.9 s of model loading (ngspice's `rusage all` on the ff_cold deck of the same run).

## Figures

From `tclsh size.tcl -kit sky130 -run build/size` on the unit with segmented bias resistors, which runs the bench at the three corners and prints the K constants. The straight 340 um resistors gave the same figures to the digits shown, except 3 to 4 fF more input capacitance and up to 0.02 nV/rtHz more noise. K_n,Gm is referred to a 290 K source, with Ra 50 ohm and the mixer gain of -6.62 dB.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| nmos current | 19.83 uA | 19.61 uA | 20.10 uA |
| pmos (VDD) current | 19.83 uA | 19.61 uA | 20.10 uA |
| DC into the VDD/2 load | -0.068 nA | -0.067 nA | -0.079 nA |
| gmn + gmp of the devices | 640 uS | 560 uS | 761 uS |
| gm from IN | 603 uS | 531 uS | 709 uS |
| gm from IN over gmn + gmp | 0.941 | 0.948 | 0.932 |
| V* = 2 Id/(gmn + gmp) | 0.0619 V | 0.0700 V | 0.0529 V |
| V* from IN | 0.0658 V | 0.0739 V | 0.0567 V |
| input capacitance | 129 fF | 128 fF | 133 fF |
| noise at 12.5 MHz | 7.02 nV/rtHz | 8.09 nV/rtHz | 5.83 nV/rtHz |
| noise power at 12.5 MHz | 4.93e-17 V^2/Hz | 6.55e-17 V^2/Hz | 3.40e-17 V^2/Hz |
| noise at 2 MHz | 9.92 nV/rtHz | 10.63 nV/rtHz | 9.21 nV/rtHz |
| share of nmos thermal noise | 58 % | 62 % | 50 % |
| share of nmos flicker noise | 18 % | 14 % | 26 % |
| share of pmos noise | 23 % | 23 % | 23 % |
| share of bias resistors | 0.8 % | 0.5 % | 1.4 % |
| nmos channel noise over 4kT gmn | 1.66 | 1.75 | 1.50 |
| pmos channel noise over 4kT gmp | 0.94 | 0.94 | 0.94 |
| K_p,Gm | 0.404 mW/mS | 0.408 mW/mS | 0.383 mW/mS |
| K_n,Gm | 36.5 mS | 42.7 mS | 29.6 mS |
| analysis CPU | 0.12 s | 0.17 s | 0.01 s |

V* stays at or below 0.075 V at every corner, also from IN, and below the plan's 0.09 V at ss_hot. K_n,Gm is above the plan's range of 14 to 30 mS at tt and ss_hot. The kit's nfet model gives a channel noise of 1.5 to 1.75 times 4kT gm at this bias, against 0.94 for the pfet, and nmos flicker is still 14 to 26 % of the noise at 12.5 MHz. The same run with `-temperature corner` refers K_n,Gm to the corner's temperature and reads 35.3, 34.6 and 36.8 mS.

### Extracted unit

The same body runs under signoff on the unit that Magic extracts from the layout, with wire capacitance and without wire resistance. The table holds `signoff sim signoff/frontend_sky130.toml gm --corner C` (ext) against the figures of `tclsh size.tcl -kit sky130 -run build/size` (sch, which runs gm.sh) at each corner, both on the unit with segmented bias resistors. With `--schematic` at tt, signoff gives the figures of gm.sh to every digit that gm.sh prints (a run on the earlier unit with straight resistors).

| Figure | tt sch | tt ext | ss_hot sch | ss_hot ext | ff_cold sch | ff_cold ext |
|---|---|---|---|---|---|---|
| nmos and pmos current | 19.83 uA | 19.83 uA | 19.61 uA | 19.61 uA | 20.10 uA | 20.10 uA |
| DC into the VDD/2 load | -0.068 nA | -0.068 nA | -0.067 nA | -0.067 nA | -0.079 nA | -0.079 nA |
| gm from IN | 603.4 uS | 600.6 uS | 531.4 uS | 529.1 uS | 709.6 uS | 706.2 uS |
| V* from IN | 0.0657 V | 0.0660 V | 0.0738 V | 0.0741 V | 0.0567 V | 0.0569 V |
| noise at 12.5 MHz | 7.02 nV/rtHz | 7.05 nV/rtHz | 8.09 nV/rtHz | 8.12 nV/rtHz | 5.83 nV/rtHz | 5.85 nV/rtHz |
| noise at 2 MHz | 9.92 nV/rtHz | 9.88 nV/rtHz | 10.63 nV/rtHz | 10.62 nV/rtHz | 9.21 nV/rtHz | 9.14 nV/rtHz |
| input capacitance | 129.4 fF | 176.6 fF | 127.7 fF | 174.9 fF | 132.8 fF | 179.9 fF |
| share of bias resistors at 12.5 MHz | 0.77 % | 0.66 % | 0.46 % | 0.38 % | 1.35 % | 1.16 % |

On the earlier unit with straight 340 um resistors the differences had the same causes and sizes, and a run of `cell=NETLIST bash benches/gm.sh RUN tt` on copies of that extracted netlist showed that they come from the wire capacitors alone. Without them the body's figures were the schematic's within 0.01 %.

- The currents and the load current do not move, because the extraction adds no resistance and the capacitors carry no DC.
- gm falls and V* rises by about 0.5 %, and the noise at 12.5 MHz rises by about 0.4 %. The wiring on each gate (to VSS, VDD and OUT) divides the input a little more, and the capacitance that Magic extracts from IN to each gate beside the MIM device makes up part of it.
- The input capacitance rises by 47 fF (36 %). On the earlier unit 26.5 fF of such a rise went from IN to VSS, because the two metal3 bottom plates on IN face the substrate (14 fF from their area alone at the 12.4 aF/um^2 of Magic's technology file). The rest is the gate wiring, seen through the coupling.
- The share of the bias resistors falls by 14 %. The extra capacitance at the gate shunts the resistor's noise, and above the 50 kHz corner that noise goes as 1/C^2.

The BB load in section Load on the BB nodes is counted with the schematic's 132 fF a unit. The extracted unit puts about 36 % more on each node (177 fF a unit at tt).

## K constants

K_p,Gm is (2 + sqrt 2) VDD V* (equation 4.19), with V* read from IN so that the coupling loss is counted.

As we read section 4.3.2, equation 4.22 counts the noise of the dissertation's three differential cells against the mixer gain to its recombined output. We count the same ratio on our I output instead. The 2b + 4a units on I each add gm^2 v^2. The source adds 4kTRa (A gm |sum over k of w_k e^(-jk pi/4)|)^2 from each side of f_LO, where A is the gain from the source EMF to one BB node, the figure that rf_max prints. Gm is defined as in equation 4.18, so that the Gm power is K_p,Gm Gm. For counts a:b:a this gives

    K_n,Gm = (b + 2a)^2 / (8 (2 + sqrt 2) (b + sqrt 2 a)^2) * v^2 gm / (k T Ra A^2)

which is 0.0534 times the printed form of equation 4.22 for 5:7:5. Read literally with A from BB0 and the unit's gm, equation 4.22 would give K_n,Gm 19 times too large. Tests `k-1` and `k-2` hold both constants against this hand calculation from the bench's printed figures.

## Noise and power at the limiting corners

NF is budgeted at ss_hot and power at ff_cold with the terms of equation 4.7, as the plan does:

    F = 1 + (T/290) (Ra/Rp + Rsw (Ra + Rp)^2 / (Ra Rp^2)) + K_n,Gm / Gm

The Gm that NF 10 dB needs at ss_hot sets the unit count, and since IBIAS is fixed the same count draws the ff_cold current. The replica adds 16 units. The LO power is the estimate of 1.8 mW at 400 MHz that the plan gave when these figures were made, which we have not simulated. The plan now allows lo8 2.5 mW and the whole LO path 3.3 mW, and the extracted lo8 alone draws 12.9 mW (`doc/lo8_sky130.md`). The figures come from `tclsh size.tcl -kit sky130 -figures build/size/figures.txt -rsw_ohms R -rp_ohms P`, on the figures of the run above.

| Switch path at ss_hot | F before Gm | F_Gm left at 358 K | Gm needed | Units a weight unit | Gm power | Replica | LO (plan) | Total |
|---|---|---|---|---|---|---|---|---|
| Rsw 74.7, Rp 63.0 ohm (plan) | 8.99 dB | 1.69 | 20.5 mS | 3.88 | 10.51 mW | 0.64 mW | 1.8 mW | 12.9 mW |
| Rsw 87.8, Rp 64.5 ohm (layout, best estimate) | 9.44 dB | 0.98 | 35.4 mS | 6.69 | 18.12 mW | 0.64 mW | 1.8 mW | 20.6 mW |
| Rsw 96.6, Rp 64.5 ohm (layout, as extracted) | 9.77 dB | 0.42 | 81.6 mS | 15.4 | 41.82 mW | 0.64 mW | 1.8 mW | 44.3 mW |

The limit is 12 mW. With the plan's switch resistance the Gm alone takes 10.5 mW, and the pair misses by about 0.95 mW. A whole count of four units a weight unit, 272 units of 20.1 uA at 1.98 V, takes 10.8 mW. The mixer core's note (section Wire resistance) reads the switch path with layout resistance at 73.0 ohm at tt, about 64 ohm once the source and drain resistance that the model already holds is taken out, against 51.2 ohm for the switch alone. The same reading at ss_hot is 96.6 ohm, or about 88 ohm. With either, F before the Gm units is 9.4 to 9.8 dB, and the Gm power grows by 1.7 to 4 times.

So NF at ss_hot and power at ff_cold do not close on SKY130 with these figures. The count that NF needs also loads the BB nodes more than the mixer benches assume, which makes it worse (see below).

## Unit size

A wider unit lowers V* and the noise, at the cost of input capacitance. `bash benches/probes/gm_size.sh build/gm_size` runs the bench at ss_hot and ff_cold and `size.tcl` on copies of the unit with wider devices, with the plan's switch resistance.

| Unit | Input capacitance | V* from IN | K_n,Gm | Units a weight unit | Gm power |
|---|---|---|---|---|---|
| 4 x 5.5 um both, 24 um capacitors (drawn) | 132 fF | 0.0739 V | 42.7 mS | 3.88 | 10.51 mW |
| pmos 4 x 11 um, 30 um capacitors | 181 fF | 0.0690 V | 40.0 mS | 3.39 | 9.17 mW |
| 4 x 8.25 um both, 30 um capacitors | 187 fF | 0.0687 V | 38.3 mS | 3.20 | 8.81 mW |
| 4 x 11 um both, 34 um capacitors | 240 fF | 0.0663 V | 35.7 mS | 2.87 | 7.94 mW |

The figures at ss_hot are V*, the capacitance and K_n,Gm, and the power is at ff_cold. The widest unit would close the pair with the plan's switch resistance (10.4 mW in all), but it puts 6.9 pF of Gm input on each BB node, more than the 5.45 pF BB capacitor. It does not close with the layout's switch resistance either.

## Load on the BB nodes

The rf_max benches load every BB node with 1.12 pF, the estimate of 56 fF a unit and two units a weight unit. The drawn unit reads 132 fF, and NF needs about four units a weight unit, so a node carries about 5.3 pF. We ran rf_max_250 on the schematic cores at tt, as test `rf-1` builds it, once with the present load and once with 4 x 10 units of 132 fF a node, by editing the two load parameters in a copy of `benches/rf_max.inc`. The gain fell from -6.34 to -7.04 dB and S11 rose from -19.7 to -16.6 dB. With the gain 0.70 dB lower, K_n,Gm at ss_hot becomes 50.2 mS and the Gm power 12.3 mW with the plan's switch resistance (`size.tcl` with `-gain_db -7.32`), before the larger count loads the nodes again. Part of the BB capacitor's job can be left to the Gm input, but that changes the mixer core and its pole (`todo:rule:bb_gm_load`).

## Open points

- The rf_max benches and the mixer core must take the Gm input load that the unit count puts on the BB nodes (`todo:rule:bb_gm_load`).
- The units of one weight set at the smallest size, their replica array of case T3 and the largest load current over mismatch are in the note "Gm array on SKY130".
- Units on one BB node could share one coupling capacitor and one bias resistor a polarity, N times the capacitance and 1/N the resistance. That keeps the coupling and the noise and cuts the resistor length by N^2. This is a choice for the Gm cell and has not been simulated.
- The LO half of `size.tcl` (K_p,LO, K_n,LO, Psi and the optimum sizes) waits for the LO bench (`todo:size.tcl:lo_half`).
