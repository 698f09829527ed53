Design review table
===================

The findings of the first review of the plan (R1 to R9) and the cases of the second review (S1 to S6) are listed here with the failing case, severity, fix and the test or run that covers each one. A finding whose part is not built yet names the part and the pending row that will cover it. The probe figures below come from the scripts in ``benches/probes/``, run on this machine; each script is named beside its figures.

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
     - Not built. The divider bench with its release sweep and power-up run (``todo:bench:divider``, ``todo:cell:lo8``).
   * - R2
     - Rsw rises from tt to ss_hot, so NF at ss_hot and power at ff_cold cannot both be met as first sized.
     - critical
     - NF budgeted at ss_hot with a 290 K source, power at ff_cold. Rsw just above 50 ohm at tt, Rp between 50 and 58 ohm.
     - ``mixcore_s5`` has five 3 um fingers a switch: Rsw 51.2 ohm at tt, 74.7 ohm at ss_hot, 34.7 ohm at ff_cold (``benches/probes/rsw.sh``). Rp is 54.0 ohm at tt (same run; tests ``res-9`` and ``res-11``). The NF and power rows stay pending until ``rfcore_s5`` and its benches exist.
   * - R3
     - Series current sources leave no headroom for the Gm inverter on SKY130.
     - critical
     - No series source on SKY130; the inverter's current is set through its gate.
     - Not built (``todo:cell:gm``). S1 below refines the fix.
   * - R4
     - The locked rows need about ten times the CPU budget of the first plan.
     - critical
     - Yield and NF rows on rfcore with bench LO pulses, stretch rows at tt, every bench prints its CPU time.
     - Not built (``todo:doc:budget``). ``.ci/run`` on a clean clone, without benches, took 58 s of wall time on 8 cores.
   * - R5
     - A short NF window scatters by about 1.4 dB and trnoise does not repeat.
     - critical
     - trrandom sources, a window sized for 0.5 dB one-sigma error, the tone-transfer method beside it.
     - Not built (``todo:bench:nf_max``). S5 below adds a guard band.
   * - R6
     - The residual HRR of 5:7:5 was overstated and the planted faults failed by tenths of a dB or not at all.
     - critical
     - Residual corrected to 47.8 and 52.3 dB, faults redefined, droop subtracted, Rp kept below about 58 ohm.
     - The zero-skew residual of 5:7:5 reads 47.82 and 52.26 dB in ``benches/probes/hr_skew.tcl``. With Rp at 54 ohm the Rp-halved fault reads S11 of -8.4 dB at ff_cold and -10.3 dB at tt from the formula of ``benches/probes/switch_budget.tcl`` (and -8.1 dB at ff_cold from the transient of ``benches/probes/s11.sp``), so it is caught at ff_cold only. The fault entry waits for the rf_max benches (``todo:fault:rp_halved``).
   * - R7
     - A 2 % clock duty error alone takes HRR5 to the limit.
     - major
     - A datasheet duty-cycle tolerance backed by runs at 48 % and 52 %.
     - Not built (``todo:cell:lo8``).
   * - R8
     - A transmission-gate divider stage had 3.5 ps of slack at ss_hot.
     - major
     - Faster stages and a stated maximum clock 10 % above 1.6 GHz at ss_hot and VDD minus 10 %.
     - Not built (``todo:cell:lo8``). S2 notes that a larger switch also loads the divider's gates.
   * - R9
     - HRR read on I only, and separate yield rows for HRR3 and HRR5.
     - major
     - HRR on I and Q, the worse printed; yield from hrr_ok.
     - Not built (``todo:bench:rf_min``).
   * - S1
     - One shared gate cannot both set the inverter current and balance it. With the output held at VDD/2 the balanced current is 10.6 uA at ss_hot and 32.9 uA at ff_cold (3.1 times). A replica that forces IBIAS through the nmos leaves -12.8 uA and +22.5 uA for the load (``benches/probes/gm_bias.sh``, unit of 10 um nfet and pfet at L 0.5 um, IBIAS 4.8 uA).
     - critical
     - On SKY130 the nmos and pmos gates are AC-coupled apart. The nmos is biased from the IBIAS mirror and the pmos from a replica loop that holds the replica output at VDD/2. The same probe shows 19.5 to 19.9 uA in both devices at every corner with under 0.1 nA into the load.
     - Not built. Rule carried by ``todo:case:s1_gm_bias``; the gm bench prints the load current at every corner.
   * - S2
     - The rule that Rsw stays above 50 ohm is said to cause the NF and power conflict. On measured figures the 15 um switch (74.7 ohm at ss_hot, not 81) leaves F_Gm 1.69 and 7.2 to 10.8 mW at ff_cold, and a 30 um switch leaves F_Gm 4.09 and 5.8 to 7.3 mW (``benches/probes/rsw.sh``). Rp rises 16.5 % at ss_hot, not 11 %.
     - major
     - Still open. No row asks for the 50 ohm floor, and doubling the switch adds margin at about 2 dB of S11 at ss_hot and twice the driver load on lo8. The size is chosen by ``size.tcl`` from measured Gm figures, which needs the architecture change reviewed first.
     - ``todo:case:s2_switch_size``.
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
     - nf_db is printed as the estimate plus two sigma; the tone method includes k = 0 and corrects the switch part by the known share.
     - Not built. Rule carried by ``todo:case:s5_nf_margin``.
   * - S6
     - Recovery from illegal ring states is promised but only reset and one power-up state are run; two tokens four stages apart would circulate for ever.
     - major
     - The ring is started from every stored state in both clock phases, by logic enumeration or initial conditions, and must hold one token within the stated number of periods.
     - Not built. Rule carried by ``todo:case:s6_ring_states``.
