Design review table
===================

The findings of the first review of the plan (R1 to R9), the cases of the second review (S1 to S6) the cases of the third review of the revised plan (T1 to T5) and those of the fourth round, after the first blocks were measured (U1 to U4), are listed here with the failing case, severity, fix and the test or run that covers each one. A finding whose part is not built yet names the part and the pending row that will cover it. The probe figures below come from the scripts in ``benches/probes/``, run on this machine; each script is named beside its figures.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two one-hot rings on opposite clock edges fire out of order when RSTB is released in the wrong half period, and adjacent phases overlap by about 19 ps.
     - critical
     - One ring whose stages alternate clock edges, RSTB synchronised to the clock, recovery from illegal states, a designed dead time at the switch threshold.
     - The schematic ``cells/lo8.spice`` has one ring of eight latches on alternating clock phases, RSTB synchronised by two flops, stage 0 fed by the NOR of q1, q3, q5 and runb (a NOR2 with an inverter and the token gate, whose pfets on the earlier inputs are already on when q5 or, after reset, runb falls) and phase gates that wait for the previous phase. The ``divider`` bench releases RSTB 10 ps either side of a CKP rise and fall and a quarter period after a rise, and runs a power-up without reset. On the extracted lo8 at 1.76 GHz and 1.62 V, ``signoff sim ... divider --corner C --samples 0`` read phases_ok 1 in all six transients at tt, ss_hot and ff_cold, with least gaps at 0.6 V of 54.9, 64.4 and 36.4 ps; ``signoff run`` holds the rows divider_yield (40 mismatch samples at tt) and divider_corners on it. The release sweep of 28 points (earlier schematic at three corners, present schematic at tt) and the dead time at 0.4 V and VDD/2 are in ``doc/lo8_sky130.md``.
   * - R2
     - Rsw rises from tt to ss_hot, so NF at ss_hot and power at ff_cold cannot both be met as first sized.
     - critical
     - NF budgeted at ss_hot with a 290 K source, power at ff_cold. Rsw just above 50 ohm at tt, Rp between 50 and 58 ohm.
     - ``mixcore_s5`` has five 3 um fingers a switch: Rsw 51.2 ohm at tt, 74.7 ohm at ss_hot, 34.7 ohm at ff_cold (``benches/probes/rsw.sh``). Rp is 54.0 ohm at tt (same run; test ``res-9``), and 54.04, 62.96, 45.29 ohm on the extracted core under ``signoff sim`` (``benches/rp_dc.sp``). Test ``rsw-2`` holds Rsw above 50 ohm at tt at every built size, and ``rsw-3`` shows that one finger more breaks it. With wire resistance the path from RF to BB0 reads 73.0 ohm at tt (``benches/rsw_dc.sp``), about 64 ohm once the 8.8 ohm of source and drain resistance that the model already holds is taken out, so the NF budget will need the layout's share. With the gm bench's figures, ``size.tcl`` puts the Gm power at ff_cold for NF 10 dB at ss_hot at 10.5 mW with the switch alone and 18.1 mW with the layout's switch path (best estimate), against 12 mW for Gm and LO together, so the pair does not close as it stands (``doc/gm_sky130.md``). The NF and power rows stay pending until ``rfcore_s5`` and its benches exist.
   * - R3
     - Series current sources leave no headroom for the Gm inverter on SKY130.
     - critical
     - No series source on SKY130; the inverter's current is set through its gate.
     - ``cells/gm_unit.spice`` has no series source: an inverter of 4 x 5.5 um nfet and pfet at L 0.55 um whose current is set through its AC-coupled gates. The gm bench reads 19.6 to 20.1 uA in both devices at every corner (``doc/gm_sky130.md``), and ``cells/gm_bias.spice`` sets VBN and VBP with no series source either (``doc/gm_bias_sky130.md``). The drawn array ``gm_s1`` (68 units, 16 replicas and ``gm_bias``) passes drc, lvs, pex and lef in ``signoff run signoff/frontend_sky130.toml``, and its bench ``gm_array`` on the extraction reads 1.67 to 1.71 mA of supply current at the three corners with no series source anywhere (``doc/gm_array_sky130.md``). S1 below refines the fix.
   * - R4
     - The locked rows need about ten times the CPU budget of the first plan.
     - critical
     - Yield and NF rows on rfcore with bench LO pulses, stretch rows at tt, every bench prints its CPU time.
     - ``doc/budget.md``. The rf_max benches on the extracted largest core, with wire resistance and a 1 ns maximum step, cost 33 to 48 s of CPU a run against the plan's 90 s, and the two Rp-halved faults 8 to 9 CPU minutes. Capacitance-only extraction moves S11 by up to 1.74 dB, so the rows run with resistance. Every bench prints ngspice's CPU time. The rf_min, hrr_min, nf_max, divider and stretch benches are not built, so their share of the budget is not measured.
   * - R5
     - A short NF window scatters by about 1.4 dB and trnoise does not repeat.
     - critical
     - trrandom sources, a window sized for 0.5 dB one-sigma error, the tone-transfer method beside it.
     - Not built (``todo:bench:nf_max``). S5 below adds a guard band.
   * - R6
     - The residual HRR of 5:7:5 was overstated and the planted faults failed by tenths of a dB or not at all.
     - critical
     - Residual corrected to 47.8 and 52.3 dB, faults redefined, droop subtracted, Rp kept below about 58 ohm.
     - The zero-skew residual of 5:7:5 reads 47.82 and 52.26 dB in ``benches/probes/hr_skew.tcl``, and ``size.tcl`` computes it node by node for any counts or weights; tests ``hrr-1`` to ``hrr-8`` hold 47.8 and 52.3 dB and the four one-unit variants on one node (29.4, 32.5, 31.5 and 30.2 dB). The Rp-halved fault is two ``[[fault]]`` entries on the s11 rows (``tests/faults/rp_halved.patch``). On the core extracted with wire resistance it reads S11 of -10.35, -12.04 and -8.68 dB at 250 MHz and -9.68, -11.13 and -8.29 dB at 400 MHz at tt, ss_hot and ff_cold, so it is caught at ff_cold on both rows and at tt at 400 MHz. The droop run is in ``benches/probes/hrr_window.sp``. With ideal weights and capacitance-only extraction, the 80 ns window with the droop taken out reads HRR3 and HRR5 of 47.06 and 51.65 dB against 46.66 and 51.32 dB from a 640 ns window. With wire resistance the paths differ and the two windows read 51.87 and 42.40 dB against 47.19 and 40.29 dB (``doc/mixcore_sky130.md``, ``todo:rule:mixer_feed``). The same probe showed that the Gm units' unequal load on even and odd BB nodes costs 9.5 dB of HRR3 in the short window, which the droop run cannot take out (``todo:rule:bb_equal_load``).
   * - R7
     - A 2 % clock duty error alone takes HRR5 to the limit.
     - major
     - A datasheet duty-cycle tolerance backed by runs at 48 % and 52 %.
     - ``doc/lo8_sky130.md`` gives the eight phase widths at 48 % and 52 % duty at each corner (254.0 and 229.5 ps for even and odd phases of the schematic at 48 %, ss_hot, 1.76 GHz). lo8 works there but passes the duty error on to the widths, so the tolerance needs rf runs on mixer8 (``todo:case:r7_duty_tolerance``).
   * - R8
     - A transmission-gate divider stage had 3.5 ps of slack at ss_hot.
     - major
     - Faster stages and a stated maximum clock 10 % above 1.6 GHz at ss_hot and VDD minus 10 %.
     - The stated maximum clock is 1.76 GHz. The first layout of lo8 failed it after extraction: its wiring doubled the stage delays (``doc/lo8_sky130.md``, Earlier layouts). The present layout was sized for its wiring: four-stage clock chains, larger latches at stages 0, 1, 3 and 5, a token gate whose pfets on the earlier inputs are already on, 8 um phase-gate stacks. Extracted, its slowest stages (0 and 5) settle 5.2 ps before the opposite phase opens at ss_hot and 1.62 V, 46.6 ps at tt (``cell=... bash benches/lo8.sh corners 1.76e9``). The schematic alone works up to 3.31 GHz at ss_hot. The margin at ss_hot is thin, and the LO power is the price (12.9 mW at ff_cold, 1.98 V and 1.6 GHz). S2 notes that a larger switch also loads the divider's gates.
   * - R9
     - HRR read on I only, and separate yield rows for HRR3 and HRR5.
     - major
     - HRR on I and Q, the worse printed; yield from hrr_ok.
     - Not built (``todo:bench:rf_min``).
   * - S1
     - One shared gate cannot both set the inverter current and balance it. With the output held at VDD/2 the balanced current is 10.6 uA at ss_hot and 32.9 uA at ff_cold (3.1 times). A replica that forces IBIAS through the nmos leaves -12.8 uA and +22.5 uA for the load (``benches/probes/gm_bias.sh``, unit of 10 um nfet and pfet at L 0.5 um, IBIAS 4.8 uA).
     - critical
     - On SKY130 the nmos and pmos gates are AC-coupled apart. The nmos is biased from the IBIAS mirror and the pmos from a replica loop that holds the replica output at VDD/2. The same probe shows 19.5 to 19.9 uA in both devices at every corner with under 0.1 nA into the load.
     - The schematic unit and its bench: ``cells/gm_unit.spice`` with the gates AC-coupled apart, and ``benches/gm.sh``, which biases VBN from IBIAS and VBP from an ideal replica loop and prints the load current at every corner (-0.07 to -0.08 nA, ``doc/gm_sky130.md``). The bias cell's own loop, ``sh benches/gm_bias_loop.sh`` on ``cells/gm_bias.spice``, reads 5.1 to 7.6 nA into the load and a phase margin of 75.6 to 77.7 degrees at the three corners (``doc/gm_bias_sky130.md``). The drawn array ``gm_s1`` holds this bias, and its bench ``gm_array`` prints the DC current into each of the four output holders at every corner: 101, 129 and 87 nA for 17 units at tt, ss_hot and ff_cold on the extraction (``doc/gm_array_sky130.md``).
   * - S2
     - The rule that Rsw stays above 50 ohm is said to cause the NF and power conflict. On measured figures the 15 um switch (74.7 ohm at ss_hot, not 81) leaves F_Gm 1.69 and 7.2 to 10.8 mW at ff_cold, and a 30 um switch leaves F_Gm 4.09 and 5.8 to 7.3 mW (``benches/probes/rsw.sh``). Rp rises 16.5 % at ss_hot, not 11 %.
     - major
     - None to the floor. The specification describes the front end as a passive mixer with switch resistance above 50 ohm, so the floor is a requirement that binds every size; the plan holds it at tt, where the property is defined (plan, Sizes). A 30 um switch reads 25.6 ohm at tt (``benches/probes/rsw.sh``) and breaks it, so a larger switch is not a way out of the NF and power conflict. The corrected figures (74.7 ohm, 16.5 %) are in the plan's budget.
     - Tests ``rsw-2`` (every built size above 50 ohm at tt, 51.2 ohm at the largest) and ``rsw-3`` (a sixth finger falls below). The NF and power rows that show the conflict stay pending until ``rfcore_s5`` exists.
   * - S3
     - The divider rows judge switch overlap on a cell without the drivers or switches, so driver skew can overlap the switches while phases_ok reads 1.
     - major
     - The divider bench holds lo8 with the extracted LO drivers loaded by the real switch gates, with mismatch in both, and measures overlap at the switch gates for both sizes.
     - Not built. Rule carried by ``todo:case:s3_divider_load``.
   * - S4
     - The yield rows leave out LO generator mismatch. With 7 ps sigma moving whole phases the yield is 0.76 with a perfect rfcore; with independent edges it is 0.93, and a 40-sample row still fails one run in seven (``benches/probes/hr_skew.tcl``, 10,000 samples).
     - major
     - Each rf_min sample shifts the eight bench pulses by fixed-seed phase errors drawn from lo8 mismatch runs at the same supply, and skew_ps gets a limit near 3 ps.
     - Not built. Rule carried by ``todo:case:s4_lo_skew``.
   * - S5
     - nf_db is judged against 10 dB with a one-sigma error of 0.5 dB, so a part at 10.5 dB passes one time in six. The tone method misses 9.4 % of the switch noise with harmonics up to 9 (21.9 % without k = 0), so F reads 0.6 low at ss_hot (``benches/probes/tone_share.tcl``).
     - major
     - As first fixed, nf_db was to be printed as the estimate plus two sigma; the third review (T1) replaced that, so a random estimate is never the binding figure. The tone method includes k = 0 and corrects the switch part by the known share.
     - Not built. Rule carried by ``todo:case:s5_nf_margin``.
   * - S6
     - Recovery from illegal ring states is promised but only reset and one power-up state are run; two tokens four stages apart would circulate for ever.
     - major
     - The ring is started from every stored state in both clock phases, by logic enumeration or initial conditions, and must hold one token within the stated number of periods.
     - ``benches/probes/lo8_states.tcl`` evaluates the logic of ``cells/lo8.spice`` from every stored state: all 512 ring states in both clock phases and all 8192 ring and synchroniser states reach the legal cycle within 3 clock periods, none stays illegal. 36 transistor-level starts (empty, full, two tokens four stages apart, adjacent tokens, one random state, cold start) at three corners agree (``doc/lo8_sky130.md``). The divider bench's power-up run starts every node at 0 V.
   * - T1
     - At 0.5 dB sigma the estimate plus two sigma passes only a true NF of 9.0 dB (F 7.94). F before the Gm units at ss_hot is 7.91, which leaves F_Gm about 0.03 instead of 1.69, some sixty times the budgeted Gm power. The noise bench also came after rfcore, so the Gm count would have been fixed before the binding method was known.
     - critical
     - The binding nf_db is the deterministic tone-transfer figure with its systematic error printed as a bound; the trrandom estimate is the second simulation, judged within its own error. The NF method is built before rfcore, on the mixer core with a Gm unit.
     - Not built. The NF method and the nf_max benches (``todo:bench:nf_max``); rule carried by ``todo:case:t1_nf_binding``.
   * - T2
     - The pulse shift of the rf_min samples used the LO sigma read at the switch gates, which holds the driver mismatch that rf_min already varies. With 3 ps from lo8 and 4 ps from the drivers the switches see 6.4 ps instead of 5 ps, and a part near 0.97 yield reads about 0.84.
     - major
     - The shift uses the sigma at lo8's outputs with the real drivers as load, with rising and falling edges correlated as the divider bench shows.
     - Not built. The divider bench on ``lo8`` and the rf_min benches (``todo:bench:divider``, ``todo:bench:rf_min``); rule carried by ``todo:case:t2_lo_sigma``.
   * - T3
     - The replica's own nmos-pmos offset is common to every Gm unit. In weak inversion 1 mV moves a unit's current by about 2.7 %; with 10 by 0.5 um devices and about 5 mV um of Pelgrom coefficient (an estimate) that is about 8.6 % at one sigma, about 0.39 mA into the VDD/2 loads at 4.5 mA of unit current, which the bench's ideal loads absorb.
     - major
     - The replica is a common-centroid array of at least 16 unit inverters placed among the units; the largest load current over the mismatch samples is printed against a datasheet limit.
     - ``gm_s1`` places the 16 replica inverters (``gm_replica``) at both ends of the eight rows of units, so that their centroid is the array's centre. Its bench ``gm_array`` prints the largest DC into the four output holders (``load_max``). On the array extracted with wire resistance, 19 samples at tt under the kit's mismatch read at most 13.2 uA (mean 4.7, sigma 2.7 uA) against the datasheet's 20 uA (``doc/gm_array_sky130.md``). The schematic bias bench ``sh benches/gm_bias_mismatch.sh`` reads at most 379 nA for one unit over 20 samples (``doc/gm_bias_sky130.md``). The twentieth sample did not finish within 30 minutes with the default sparse solver; with KLU its operating point reads 2.29 uA at most.
   * - T4
     - Switch k's noise reaches only BB_k. On I with 5:7:5 the switch noise weighs 2 x 49 + 4 x 25 = 198 units; eight times one switch gives 392 from BB0, 200 from BB1 and 0 from BB2, so a part at 10.0 dB reads 12.0 or 6.1 dB.
     - major
     - Inject across one even and one odd switch and weight them per output, or sum the I and Q noise powers, where every switch has an almost equal share.
     - Not built. The NF method (``todo:bench:nf_max``); rule carried by ``todo:case:t4_tone_weights``.
   * - T5
     - Latches clocked straight from CKP and CKN draw their charge from the bench's clock sources, not from VDD: 1.1 to 1.6 mW for the pair at 90 to 130 fF a phase (an estimate), 1.98 V and 1.6 GHz, so power_mw could print 10.8 mW for a block that draws 12.4 mW.
     - major
     - lo8 buffers the clock from VDD at its input, and power_mw adds the mean power delivered by the CKP and CKN sources.
     - lo8 buffers CKP and CKN with four inverters from VDD, so each pin takes 3.3 to 3.5 fF of gate and 6.7 to 7.0 fF with its wiring, extracted (``doc/lo8_sky130.md``). power_mw of the rf benches on mixer8 is not built (``todo:bench:rf_max``); rule carried by ``todo:case:t5_clock_power``.
   * - U1
     - An even BB node feeds one output with b units and an odd node I and Q with a units each (7 against 10 at 5:7:5). With 6 pF of BB capacitor and an average 6 pF of Gm load the even poles sit at 19.6 MHz and the odd at 16.4 MHz, which leaves HRR3 and HRR5 of the largest size at 24.3 and 28.3 dB at the 400 MHz read bins with ideal weights and LO. The droop run scales every path alike and cannot take it out.
     - critical
     - Every even node holds 2a - b dummy unit inputs that match a unit's input capacitance and coupling over the corners, with any current they draw counted in the power. A check of the project reads the total capacitance of every BB node from the extracted netlist and requires odd and even nodes to agree within 1 %.
     - Not built. The same effect was seen here first: in ``benches/probes/hrr_window.sp`` 7 against 10 weight units of Gm load cost 9.5 dB of HRR3 in the short window (``doc/mixcore_sky130.md``), so the rf_max benches load every node with the same 1.12 pF. The dummy gates are carried by ``todo:rule:bb_equal_load`` (rfcore), and the check of the extracted node capacitance by ``todo:case:u1_bb_node_capacitance``.
   * - U2
     - The budget line for F before the Gm units at ss_hot was met by figures computed without the folding factor 1.053 = 1/sinc^2(pi/8). With it, Rp 78.8 ohm and the layout's 88 ohm switch path give 9.03 dB, F_Gm 2.01 instead of 2.41, and 14.2 mW in all against 12 mW.
     - major
     - The folding multiplies the source, Rp and switch terms in the budget and in ``size.tcl``. Rp is the largest that keeps 2 dB of S11 margin, the switch path is held to 80 ohm at ss_hot, clock nets to 40 fF, and IBIAS follows absolute temperature.
     - Not built. ``size.tcl`` forms F before Gm as 1 + (T/290)(Ra/Rp + Rsw (Ra+Rp)^2/(Ra Rp^2)) without the factor (``size::budget``), so its Gm power reads low. The factor, with a test against a hand value, is carried by ``todo:case:u2_folding``, and the Rp, switch path and Gm load by ``todo:rule:bb_gm_load``.
   * - U3
     - NF is read below the baseband pole, about 5 to 10 MHz, where an inverter Gm unit's output noise at ss_hot is still 1.55 times its white level at 6.3 MHz and 1.37 times at 10 MHz. A white density taken away from the offset lets a part at 10.4 to 10.8 dB read a pass, and the trrandom second simulation injects the same density, so it agrees.
     - major
     - The Gm density is taken from ``.noise`` at the read offset and the corner, for the tone figure, the trrandom sources and K_n,Gm, and the flicker excess is printed beside nf_db. A test shows that the two densities give figures apart by that excess.
     - Not built. The gm bench already reads the unit's input-referred noise at 12.5 and 2 MHz at every corner, 7.02 against 9.92 nV/rtHz at tt, with nmos flicker 14 to 26 % of the noise at 12.5 MHz (``doc/gm_sky130.md``). The NF method is carried by ``todo:bench:nf_max`` and the density at the offset by ``todo:case:u3_flicker_offset``.
   * - U4
     - The plan's simulation targets summed to more than CI can take. The measured ``.ci/run`` for SKY130 alone took 56 minutes of wall time and 330 CPU minutes on 8 cores, most of it the divider's 43 runs of about 470 s of analysis each, and the target table left out several named runs.
     - major
     - Every named run is in the budget table, both kits' sign-offs start together, CI stays within 110 CPU minutes for both kits, and the divider becomes a corner bench and a one-transient mismatch bench.
     - ``make check`` starts the tests, the ring checks and the sign-off of every kit's configuration at once. The divider bench runs six transients at each corner and one transient a mismatch sample, at a 15 ps maximum step, and ``mixcore_s1`` and ``gm_s1``, which no row reads, are extracted with capacitance only (``doc/divider_bench.md``). The clean-clone run, with the wall time of each part and the analysis time of each bench, is in ``doc/budget.md``. With both kits' sign-offs (SG13G2's grid, mixer cores, rf_max rows and faults) a clean-clone ``.ci/run`` of commit 34a6131 took 10 min 31 s and 45.5 CPU minutes on 8 cores, against the plan's 110 CPU minutes; the rows of rfcore, mixer8, the NF benches and SG13G2's lo8 and Gm are not built and not in that figure.
