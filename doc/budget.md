# Simulation budget

CI runs `.ci/run`, which builds every cell and then starts the project's tests, the ring check and `signoff run signoff/frontend_sky130.toml` at once (`make check`). The architecture plan gives CI 110 CPU minutes for both kits and every row, which is 60 minutes on a 2-core machine. This note holds the measured cost of that run, the cost of each bench that a row or fault runs, and the studies behind the choices of extraction, step and tolerance.

## CI run

`time bash .ci/run` on a clean clone of commit 0f1cb90, with `../shared` beside it read-only, `env -i` and the empty HOME that the script makes, took 10 min 30 s of wall time and 51.1 CPU minutes (49.9 min user, 1.2 min system) on the 8-core Intel Xeon at 2.0 GHz. A second clean-clone run of commit c555744, which differs only in this note, took 7 min 56 s and 41.3 CPU minutes, with the tests in 242 s and the sign-off in 456 s. The two runs show how much the shared machine moves the figures. The CI run of commit 25f2538, before the divider was split, took 56 min 12 s and about 330 CPU minutes. The tables below are of the first run, with the second run's range in the notes.

| Part | Wall time | Note |
|---|---|---|
| build (`make`) | about 25 s | the rest of the wall time; `time make` alone took 27.6 s |
| project's tests | 322 s | 186 tests, alongside the sign-off |
| ring check | 3 s | 36 cells |
| sign-off, whole | 606 s | its checks overlap |
| lock | 0 s | |
| lef | 22 s | |
| pex | 90 s | 516 s before, when `gm_s1` took about six minutes of wire-resistance extraction |
| lvs | 91 s | |
| drc | 291 s | |
| spec | 362 s | rf_max and divider runs |
| faults | 242 s | two patched builds rerun their s11 rows at three corners, the other two rerun the ring check and drc |

### Both kits

With SG13G2 in the sign-off (its primitive grid, both mixer cores, the rf_max rows on `mixcore_s5` and three faults), `time bash .ci/run` on a clean clone of commit 34a6131, in the same way, took 10 min 31 s of wall time and 45.5 CPU minutes (44.5 min user, 1.0 min system). A low-power lo8 study ran three ngspice processes on the machine at the same time. The tests (216) took 352 s, the SKY130 sign-off 611 s and the SG13G2 sign-off 168 s, all three at once. An earlier clean-clone run of commit 7cbfea2, with more of our own simulations sharing the machine, took 16 min 38 s and 63.6 CPU minutes.

| Check | SKY130 | SG13G2 |
|---|---|---|
| lef | 25 s | 1 s |
| pex | 108 s | 4 s |
| lvs | 118 s | 4 s |
| drc | 316 s | 22 s |
| spec | 376 s | 37 s |
| faults | 233 s | 129 s |
| whole sign-off | 611 s | 168 s |

| Bench, run of 34a6131 | Runs | Analysis time a run | Total |
|---|---|---|---|
| SKY130 rf_max_250 | 3 | 110.5 to 125.4 s | 355 s |
| SKY130 rf_max_400 | 3 | 84.4 to 146.5 s | 371 s |
| SKY130 divider, corner runs | 3 | 56.6 to 64.7 s | 183 s |
| SKY130 divider, mismatch samples | 40 | 10.4 to 43.1 s | 749 s |
| SKY130 faults rp_halved_250 and _400 | 6 | 37.3 to 59.0 s | 296 s |
| SG13G2 rf_max_250 | 3 | 21.8 to 27.5 s | 74 s |
| SG13G2 rf_max_400 | 3 | 25.6 to 29.0 s | 82 s |
| SG13G2 faults rp_halved_250 and _400 | 6 | 41.0 to 56.7 s | 300 s |

The SKY130 rf_max runs took about twice their time of the SKY130-only runs above, because every simulation of both kits and the tests share the 8 cores at once. SG13G2 adds about 4 CPU minutes of simulation and little of drawn checks, since its cells are few and small.

Only `mixcore_s5` is extracted with wire resistance, because the rf_max rows and the Rp-halved faults read it. `mixcore_s1` and `gm_s1` are read by no row or fault, so they take capacitance only, like every other cell.

The ngspice analysis time of each bench's runs in the same CI run, summed from the `Total analysis time` lines of the run logs under `build/signoff/frontend_sky130/spec` and `faults`, beside the plan's targets:

| Bench | Runs | Analysis time a run | Total | Plan's target a run |
|---|---|---|---|---|
| rf_max_250 | 3 | 59.9 to 64.6 s (second run 51.5 to 53.9 s) | 188 s | 60 s (rf_max on mixer8) |
| rf_max_400 | 3 | 73.5 to 78.9 s (62.4 to 69.0 s) | 229 s | 60 s |
| divider, corner runs | 3 | 82.9 to 93.3 s (49.0 to 57.8 s) | 260 s | 60 s |
| divider, mismatch samples | 40 | 16.9 to 25.4 s (10.9 to 20.1 s) | 815 s (633 s) | 5 s |
| faults rp_halved_250 and rp_halved_400 | 6 | 42.5 to 61.9 s | 317 s | 30 s |
| all | 55 | | 1810 s, 30.2 CPU minutes | |

The rest of the 51.1 CPU minutes is Magic's build, extraction and DRC, netgen, KLayout and the tests. The runs shared the machine with the tests and the drawn checks, so the analysis times are those of a loaded machine. The divider's figures before and after the split are in `doc/divider_bench.md`, section Time step and run length.

SKY130 alone takes about half of the 110 CPU minutes, and SG13G2 with its grid and mixer cores adds a few minutes (section Both kits). Several rows have no bench yet (rf_min, hrr_min, nf_max, stretch), and the plan's estimate for them is larger than what runs today.

## rf_max on the mixer core

The rf_max benches hold the extracted mixer core at the largest size, `mixcore_s5`, with ideal LO pulses from the bench, a 50 ohm source and the same Gm input capacitance of 1.12 pF on every BB node. They print s11_db, s11_re, s11_im and gain_db from a coherent FFT over a window of 20 LO periods that follows a settling time. Until mixer8 exists they are the only benches on an extracted cell, so they are what we can hold against the targets of the architecture plan, section "Simulation budget". The plan's target a run (90 s when these runs were made, 60 s now) is meant for rf_max on mixer8, which adds lo8, the LO drivers and the Gm units. A run on the core alone therefore gives a floor under that cost, not the cost itself.

### How the figures were made

Every figure below comes from `bash benches/cost.sh`, started from the project's root after `make`, on the benches and layout of commit 61450f8. The machine is an 8-core Intel Xeon at 2.0 GHz with ngspice 45. The script runs at most four simulations at once, each with one ngspice thread, and writes its configurations and deck copies to `build/cost`. A run named `NAME` is

    signoff sim build/cost/VARIANT.toml BENCH --corner CORNER -j 1 --out build/signoff/cost_NAME

with the variant, bench and corner given by the name as follows.

| Run name | Variant | Bench |
|---|---|---|
| rc_250_C, rc_400_C | `signoff/frontend_sky130.toml` as committed, with rc extraction of both cores | rf_max_250, rf_max_400 |
| c_250_C, c_400_C | the same without the two `parasitics = "rc"` lines (capacitance only) | rf_max_250, rf_max_400 |
| tight_250_tt, tight_400_tt | rc with `[spice] options = "reltol=1e-4"` | rf_max_250, rf_max_400 |
| tstep_250_tt, tstep_400_tt | rc | a copy of rf_max_F whose tran line has no maximum step |
| rp_c, rp_rc | c, rc | rp_dc, at tt |
| rsw_c, rsw_rc | c, rc | rsw_dc, at tt |

C is the corner (tt, ss for ss_hot, ff for ff_cold) and F the LO frequency in MHz. Every rf_max run except the tstep ones has the committed 1 ns maximum step. After these runs the script runs the faults alone, as `signoff run signoff/frontend_sky130.toml --only faults -j 4 --out build/signoff/cost_faults`.

CPU is ngspice's "Total analysis time". Accepted and rejected steps are its "Transient timepoints" and "Rejected timepoints", counted over settle and window, and iterations are its "Transient iterations". Wall time is the whole signoff sim command, which also extracts the core again for each run. The simulated time is settle plus window from the deck.

We ran the script twice. Both passes gave the same figures and the same step and iteration counts, except that tight_400_tt took one accepted step, one rejected step and three iterations fewer in the second. CPU times moved by up to 26 % on the rc runs and up to 57 % on the short c runs, and other work shared the machine during both passes. The tables give the second pass, whose output is `build/cost/cost.txt`.

### Netlist

The counts are taken from `cells.spice` of runs c_250_tt and rc_250_tt by the netlist table of the script. A device is an X line, sorted by its model. A net is any distinct name in a node position of an X, R or C line. The ngspice model of res_high_po_5p73 adds one internal node to each segment, which is not counted.

| Extraction | nfet_01v8 | cap_mim_m3_1 | res_high_po_5p73 | Wire R | Wire C | Nets |
|---|---|---|---|---|---|---|
| c | 72 | 24 | 6 | 0 | 41 | 18 |
| rc | 72 | 24 | 6 | 2439 | 156 | 460 |

Of the 72 nfets, 40 are switch fingers and 32 are shorted dummies. With capacitance only, every net is a port.

### Cost per run

These are the committed benches as `signoff run` judges them, with rc extraction and the 1 ns maximum step.

| Run | Bench | Corner | Simulated | CPU | Accepted steps | Rejected | Iterations | Wall |
|---|---|---|---|---|---|---|---|---|
| rc_250_tt | rf_max_250 | tt | 128 ns | 38.8 s | 5872 | 0 | 17496 | 48.7 s |
| rc_250_ss | rf_max_250 | ss_hot | 128 ns | 42.0 s | 5887 | 0 | 17839 | 52.1 s |
| rc_250_ff | rf_max_250 | ff_cold | 128 ns | 42.2 s | 5890 | 0 | 17338 | 52.3 s |
| rc_400_tt | rf_max_400 | tt | 98 ns | 46.8 s | 6906 | 0 | 20787 | 57.6 s |
| rc_400_ss | rf_max_400 | ss_hot | 98 ns | 48.1 s | 6905 | 0 | 21114 | 58.8 s |
| rc_400_ff | rf_max_400 | ff_cold | 98 ns | 44.9 s | 6906 | 0 | 20428 | 54.1 s |

The first pass gave 33.2 to 39.0 s for the same runs. The settling time was 48 ns in both benches, 38 % of the 250 MHz run and 49 % of the 400 MHz run. It has since been raised to 60 ns, seven time constants of the baseband pole at ss_hot with rc extraction (note "Mixer core on SKY130", section Windows, settling and droop), which lengthens the simulated time by 9 % at 250 MHz and 12 % at 400 MHz. The tables were not measured again for it. In a `make check` with 60 ns of settling and eight simulations sharing the machine, the six rf_max runs took 44.3 to 59.7 s of CPU. A step costs 6.5 to 7.2 ms on the rc netlist. The c runs took 4.5 to 7.2 s for 6144 accepted and 255 rejected steps at 250 MHz and about 7219 and 314 at 400 MHz, so 0.6 to 1.0 ms a step. We do not know why the c netlist has rejected steps and the rc netlist none. Each signoff sim spends about 10 s (rc) or 5 s (c) outside ngspice.

### Capacitance-only extraction

| Bench | Corner | s11_db, c | s11_db, rc | Change | gain_db, c | gain_db, rc | Change |
|---|---|---|---|---|---|---|---|
| rf_max_250 | tt | -18.7627 | -19.4304 | -0.67 | -6.3864 | -6.6218 | -0.24 |
| rf_max_250 | ss_hot | -17.1699 | -17.8484 | -0.68 | -6.3004 | -6.6666 | -0.37 |
| rf_max_250 | ff_cold | -18.3528 | -19.0969 | -0.74 | -6.8863 | -6.9867 | -0.10 |
| rf_max_400 | tt | -15.6677 | -17.0217 | -1.35 | -7.1513 | -7.7411 | -0.59 |
| rf_max_400 | ss_hot | -16.1030 | -17.8390 | -1.74 | -7.6780 | -8.4238 | -0.75 |
| rf_max_400 | ff_cold | -15.2294 | -15.9965 | -0.77 | -7.2794 | -7.6663 | -0.39 |

The figures come from runs c_F_C and rc_F_C, both with the 1 ns maximum step. Wire resistance lowers S11 by 0.67 to 1.74 dB and the gain by 0.10 to 0.75 dB, so by the plan's own rule capacitance-only extraction still cannot stand in for rc on the rf_max rows. Every S11 meets the -10 dB row with either extraction.

Two DC runs show where the difference comes from.

| Figure at tt | c | rc | Runs |
|---|---|---|---|
| Rp, RF to VSS with every switch off | 54.04 ohm | 55.57 ohm | rp_c, rp_rc |
| RF to BB0 with LO0 at VDD | 51.26 ohm | 72.98 ohm | rsw_c, rsw_rc |

With the via arrays and the wider buses, resistance adds little to Rp. A separate study traced most of the rise in the switch path to the switch itself and found that about 8.8 ohm of it is counted twice.

- The nfet_01v8 model already holds a series resistance at source and drain, through nrd = nrs = 0.14/w and a sheet resistance of 89.1 nf/w + 443.5 ohm a square. For five fingers of 3 um that is worth 8.83 ohm. A single finger reads 256.30 ohm with the default nrd and nrs and 212.16 ohm with both at zero.
- Magic's rc extraction adds 18.4 ohm of diffusion contacts and sheet on top of that.
- For Rp under 0.9 ohm is counted twice. The 58.77 ohm head of res_high_po already holds its contacts, and the extraction charges only about 0.03 ohm for them.

The best estimate of the real switch path at tt is therefore about 64 ohm, between the two readings above. The rc rows see about 9 ohm too much switch resistance, and we have not measured what that does to s11_db and gain_db.

### Tolerance

| Run | s11_db | gain_db | CPU | Accepted steps | Rejected | Iterations |
|---|---|---|---|---|---|---|
| tight_250_tt | -19.4324 | -6.6140 | 68.1 s | 9443 | 1167 | 29059 |
| tight_400_tt | -17.0223 | -7.7453 | 81.5 s | 11235 | 1337 | 34608 |

Against rc_250_tt and rc_400_tt, the tight runs move S11 by at most 0.002 dB and the gain by at most 0.008 dB. They take 66 % more iterations and 1.6 to 1.8 times the CPU over the two passes. So ngspice's default reltol of 1e-3 is enough for these figures on the rc netlist as well.

### Maximum step

The committed tran line has a maximum step of 1 ns. Without it ngspice limits the step to the tran step, window/8192, which is 9.8 ps at 250 MHz and 6.1 ps at 400 MHz.

| Run | Maximum step | s11_db | gain_db | CPU | Accepted steps | Rejected | Iterations |
|---|---|---|---|---|---|---|---|
| tstep_250_tt | 9.8 ps | -19.4329 | -6.6095 | 94.3 s | 16129 | 0 | 38676 |
| tstep_400_tt | 6.1 ps | -17.0238 | -7.7363 | 111.8 s | 19447 | 0 | 47949 |

Against rc_250_tt and rc_400_tt, the 1 ns limit cuts the accepted steps by 2.7 and 2.8 times and the CPU by 2.2 to 2.6 times over the two passes. It moves S11 by at most 0.003 dB and the gain by at most 0.012 dB. Without it both runs broke the 90 s target in the second pass, and rf_max_400 also in the first (100.0 s, against 82.0 s at 250 MHz).

The longest interval between the breakpoints of the eight LO sources is the flat top of a pulse, 440 ps at 250 MHz and 252.5 ps at 400 MHz. A limit of 1 ns is longer than any of them, so the LO edges and the error control set the step, as the plan's second lever asks.

### Faults

`signoff run --only faults` builds a patched copy for each of rp_halved_250 and rp_halved_400 and reruns its s11 row at all three corners. It also runs both rows once on the clean copy. That is 12 rf_max runs on rc with the 1 ns step.

| Part | Runs | CPU |
|---|---|---|
| rp_halved_250 | 3 | 123.6 s |
| rp_halved_400 | 3 | 148.1 s |
| clean copy, s11_250 and s11_400 | 6 | 261.2 s |
| All | 12 | 532.9 s |

signoff reported 240 s for the check on four cores (220 s and 475.9 s of CPU in the first pass). With the guard-ring and spacing faults added (a rebuild with the ring check, and a rebuild with DRC of every cell), `signoff run signoff/frontend_sky130.toml --only faults` took 294 s for the four faults, with other runs sharing the machine. Each patched build took about 2 s. In the CI run of commit 0f1cb90 the check ran only the six patched runs, and no clean copy of the rows. The plan counts one run at tt a fault, but rp_halved_250 reads -10.35 dB at tt and is caught only at ff_cold, so its row cannot drop to tt.

## Gm unit

The gm bench holds the extracted `gm_unit` (capacitance only) and runs one operating point, three AC points and two noise points. We ran `signoff sim signoff/frontend_sky130.toml gm --corner C --out DIR` three times at each corner, one run at a time, with the layout of commit 2128e3b on 8 logical CPUs of an AMD EPYC with ngspice 45.

| Corner | CPU a run | Wall a run |
|---|---|---|
| tt | 0.030 to 0.042 s | 1.11 to 1.38 s |
| ss_hot | 0.0053 to 0.0075 s | 1.04 to 1.19 s |
| ff_cold | 0.0056 to 0.0060 s | 1.07 to 1.18 s |

CPU is ngspice's "Total analysis time" and wall is the whole command, which extracts the unit again and loads the models for each run. The bench costs nothing that matters next to rf_max.

## Gm array

The gm_array bench holds the extracted `gm_s1` (1408 devices) and runs one operating point and three AC points. With capacitance-only extraction one run took 1.4 to 1.7 s of analysis at tt and ss_hot and 46 s at ff_cold, where the operating point still needed a gmin search. With wire resistance the extracted netlist holds 70243 resistors and 19062 capacitors, and one run at tt took 231 s of analysis. Before the bench guessed the bias nets with `.nodeset`, that run had not finished its operating point after 20 minutes. No row holds the bench, so `signoff run` does not run it.

## Divider

Before the split, one run of the divider bench held six transients of about 24 clock periods at a 2 ps maximum step (five reset releases and a power-up), and the two divider rows made 43 runs. On the extracted lo8 a transient took 64 to 94 s of analysis in CI and a run about 470 s, and the 43 runs filled most of the 48-minute spec check of the CI run of commit 25f2538.

A corner run now holds the same six transients at a 15 ps maximum step, and a mismatch sample one transient. The comparison at three corners and five samples, and the choice of step, are in `doc/divider_bench.md`.

| Divider run | Before | After, alone with 7 others | After, in CI |
|---|---|---|---|
| corner run | 416 to 428 s | 70 to 83 s | 83 to 93 s, and 49 to 58 s in the second run |
| mismatch sample | 414 to 461 s | 15.5 to 19.9 s | 16.9 to 25.4 s, and 10.9 to 20.1 s |

The "before" and middle columns come from `signoff sim` of the earlier and present decks at three corners and five samples, eight runs at a time (`doc/divider_bench.md`). A mismatch sample meets the 60 s that the plan gives a run. A corner run met it in the second CI run and not in the first, so it has no margin on a loaded machine. It keeps the four-period window, and 15 ps is the largest step that held the figures within 1 ps.

## Against the plan

The plan's table of costs for one kit, with every lever applied, against the CI run of commit 0f1cb90:

| Plan item, one kit | Target | Measured on SKY130 | Verdict |
|---|---|---|---|
| rf_max and hrr_min on mixer8, 12 runs at 60 s | 12 CPU minutes | 6 rf_max runs on `mixcore_s5` alone, 60 to 79 s each, 7.0 CPU minutes | over 60 s a run on the core alone; mixer8 and hrr_min not built |
| divider corner bench, 6 runs at 60 s | 6 CPU minutes | 3 runs at one size, 83 to 93 s each, 4.3 CPU minutes | over 60 s a run |
| divider mismatch bench, 80 runs at 5 s | 7 CPU minutes | 40 runs at one size, 17 to 25 s each, 13.6 CPU minutes | over 5 s a run |
| faults, 20 runs at 30 s | 10 CPU minutes | 6 runs at 42 to 62 s, 5.3 CPU minutes | over 30 s a run |
| drawn checks, extraction, build and tests | 15 CPU minutes | about 21 CPU minutes (51.1 less 30.2 of ngspice) | over |
| rf_min, droop runs, nf_max, stretch rows | 60 CPU minutes | not built | |
| all | 100 CPU minutes | 51.1 CPU minutes without the rows not built | |

Every run that is built costs more than its target, so the total would pass 100 CPU minutes a kit once the missing rows run at today's costs. The levers that were checked on rf_max hold:

| Lever | Rule | Measured | Verdict |
|---|---|---|---|
| capacitance-only extraction | only where resistance moves no figure by more than 0.1 dB | up to 1.74 dB on S11 and 0.75 dB on gain on `mixcore_s5` | not allowed for rf_max, which uses rc |
| no global maximum step | the sources' breakpoints and the error control set the step | rf_max: 1 ns, longer than any interval between LO breakpoints; divider: 15 ps, because the error control alone moved min_gap_ps by 2.1 ps | met on rf_max, not on the divider |
| relaxed tolerances checked once against a tight run | | rf_max: at most 0.008 dB against reltol 1e-4 | met |

## Proposals

- Keep rc extraction, the 1 ns maximum step and ngspice's default reltol for rf_max.
- Measure what the 9 ohm counted twice in the switch path does to s11_db and gain_db before the rc figures are taken as the real ones.
- Count every fault at three corners when the plan's fault budget is revisited. The two Rp-halved faults cost 5.3 CPU minutes, so eight faults that each hold a row of the same cost need about 20.
- Measure again on mixer8 when it exists, since rf_max holds only the core today.
- Measure each SG13G2 bench before it joins the sign-off, as the rf_max benches were (section Both kits).
