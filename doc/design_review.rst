=============================
Alnair Design Review Findings
=============================

1. Findings of the Plan Review
==============================

The plan was reviewed before any circuit was drawn. Each finding below names the case that failed, its severity, the fix that the circuits carry and the bench or test that now covers it. The states come from the signoff run of commit d3343ad on 2026-12-23, on the schematic, unless a scratch run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - Selector step through a Gray decoder at ss_hot, 5.6 GHz, MC = 1: six to eight gate levels against a 357 ps window, so CK is cut short and divide-by-15 miscounts.
     - high
     - The next selection is decoded a period ahead into four select flip-flops that drive the multiplexer directly, each clocked from its own phase.
     - core bench at ss_hot prints step_margin_ps and ck_high_min_ps; met: at ss_hot and 5.6 GHz with MC = 1 the step margin is 228 ps and the least CK high time 219 ps, with a miscount of 0 in all six cases
   * - R2
     - Stacked VCO tail at 1.08 V, ss_cold: the two thresholds alone take 1.02 V.
     - high
     - No tail. The NMOS pair is cross-coupled through cap_cmim and its gates are biased from VBN, a replica of IREF.
     - vco_tuning prints core_ma and core_ratio at every corner; met with one change: vco_tuning gives a DC core current of 36.0 times IREF at tt and 31.5 to 40.9 over the corners. A bypassed 75 ohm source resistor and a PD footer switch sit under the NMOS pair (see section 3)
   * - R3
     - Amplitude at ss_hot, BAND 3: 360 to 440 mV against 400 mV with 1.08 mA.
     - high
     - Core current about 1.8 mA at tt.
     - vco_tuning amp_min_mv at every corner; met: amp_min_mv is 872 mV at ss_hot and at least 990 mV at the other corners
   * - R4
     - Band-switch pull-ups to VDD draw 13 to 130 uA in standby and put 1.6 V on an off switch.
     - high
     - Drains return through rppd to a driver at VM (off) or VSS (on); PD takes gates and drivers to VSS.
     - standby at every band code, vco_tuning vmax_device_v; open: 2.80 uA at ff_hot at every band code, from selector leakage (listed in signoff/pending); vmax_device_v is at most 1.50 V
   * - R5
     - Varactors DC-coupled to the tank turn on near VCTRL = 0.06 V at ss_hot, so coverage and model agreement fail.
     - high
     - Varactors AC-coupled through cap_cmim and biased from VBV.
     - vco_tuning band spans at every corner; met: every corner covers at least 4.97 to 5.59 GHz
   * - R6
     - The div2_quad clock pair had no workable bias at ss_cold and ff_hot.
     - high
     - div2_quad is clock-as-tail, AC-coupled from DP/DN and biased from VBC2.
     - quad and core benches; met: quad at tt gives a phase error of -0.04 deg with no mismatch, and the core bench divides at ss_hot
   * - R7
     - A dead divider printed a miscount of 0, and a 0.5 % period test passes 1170 for 1171.
     - high
     - miscount is expected less correct periods; period_error_pct only with every period present; wake_ns is the whole span when none is correct.
     - tests/test_edges.py (flat trace, 19 of 20 periods, 1170 against 1171); passing
   * - R8
     - A band capacitor fault left the bands overlapping, so no row failed.
     - medium
     - The planted fault drives the MSB switch from BAND[0]; vco_tuning prints 5.25 for both ends when no band reaches 5.25 GHz.
     - two fault entries on the coverage rows; met: with the fault planted, vco_tuning prints 5.25 GHz for both ends at every corner. The fault now runs once, on the model's coverage at tt (finding E4)
   * - R9
     - The MC latency and window were misstated.
     - low
     - The latency is stated in the datasheet and the counters use it.
     - macro bench prints every FDIV period; met: the latency is one FPRE period (datasheet section 3.2), and the macro bench divides by 63 within 0.15 % at every corner in the signoff run of commit d3343ad
   * - R10
     - P = 1 left FDIV stuck high and P = 0 was undefined.
     - low
     - VALID low for P < 2 or S >= P, dividing by 16 max(P, 2).
     - counter testbench, P = 0 and 1 with several S and S >= P at P = 2, 3, 15 and 255; met: every output period is 16 max(P, 2) VCO periods with VALID low and FDIV high for one FPRE period at P < 2 (signoff sim of the counters bench, commit a5abeb1)

2. Cases of the Second Review
=============================

A second reading of the plan raised four more cases. Each was taken to the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by, state
   * - C1
     - Select flip-flops clocked by CK: a runt CK pulse leaves the selection at 0000 or 1111 and CK stops for good.
     - Each select flip-flop is clocked by the converter output that starts the phase two input periods later, never by CK, and reloads from the pointer through a target register on every pointer edge.
     - selection_upset row (core_upset bench at tt, selection forced to 0000 and 1111); miscount 0 in both
   * - C2
     - The core was to be drawn as four separate leaves, so the wires between them were never checked or extracted.
     - The layout script must place and route the four leaves as one prescaler cell, and the input-range row must run on that cell's extraction.
     - The core is drawn as one cell and passes DRC, LVS and its row at tt in signoff/prescaler.toml; input_range still runs on the schematic, because the drawn selector is not at speed (drawn_core_whole in signoff/pending)
   * - C3
     - An inversion-mode varactor would need VBV above the supply at ss_cold to centre its transition at 0.6 V.
     - The varactor stays an inversion-mode NMOS, because the kit's PMOS in accumulation switches near VGB = 0.85 V. Its gate bias VBV is 0.8 VDD from a resistor ladder, which the bias reaches at 1.08 V and -40 C, and the varactor and band steps were resized.
     - vco_tuning at every corner: coverage met. The slope ratio over 0.2 to 1.0 V is 2.0 to 2.2 at tt and ff_hot but 4.6 to 6.6 at the slow corners, and the quadratic fit still holds within 0.30 % at 0.4 and 0.8 V in scratch runs
   * - C4
     - No return time for IREF after PD release, so a chip could gate IREF with PD and break the 200 ns wake-up.
     - The pin table requires IREF within 10 % of its value 10 ns after PD release. The macro bench holds IREF off during PD and restores it at that time.
     - macro bench wake_ns at every corner; met: 54 ns at ff_hot to 78 ns at ss_cold in the signoff run of commit d3343ad

3. Changes to the Plan
======================

The VCO carries a 75 ohm rppd source resistor, bypassed by 1 pF, and an NMOS footer that PD opens, under its NMOS pair. Neither sets the current, which the NMOS pair still mirrors from VBN. The resistor stops the AC-coupled gate swing from raising the core current to 68 times IREF and the NMOS drain-to-gate voltage to 1.73 V. The footer removes the pair's leakage in standby. Together they drop about 0.15 V, and the NMOS drain-to-source voltage is still 0.33 V at ss_cold against the 150 mV that the plan asks.

Each CML node drives one converter, not four. The four converters are identical, so I and Q are still loaded alike.

Since the run of commit d3343ad that sections 1 and 2 quote, VBV comes from a diode-connected replica of one varactor rather than 0.8 VDD from the ladder, and the VCO pair carries 30 times IREF rather than 36 (design note on the varactor bias at the fast, cold crossing). The rows of sections 1 and 2 that quote the older figures describe that earlier circuit.

4. Review of the Schematic Macro
================================

The schematic macro was read device by device and its benches were run again in a clean clone. Each finding names its failing case and the fix that followed. The states come from the CI run of commit 488a578 in a clean clone, on the schematic with the floorplan wire loads, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - L1
     - Divide-by-15 at ss_hot fails at 5.8 GHz, where the select flip-flops step and the pointer does not, and at 6.0 GHz a step is lost.
     - high
     - The selector was rebuilt for speed: two gate levels from a converter edge to CK, a second converter driver for the clocks, the step request sampled on CKA by a complementary pair of flip-flops, and the pointer and target register on a buffered CKT (design note on the selector and drawn wiring).
     - stretch row input_margin (core at 6.2 GHz, MC = 1, ss_hot); met on the schematic with floorplan wire loads: miscount 0 at 6.2 GHz with MC at 0 and 1, and input_range miscount 0 in all six cases
   * - L2
     - 5 of 20 quad samples stopped in the transient operating point and the bench cut runs at 3 minutes.
     - medium
     - The bench now holds the selector's PD high through the operating point, so every flip-flop starts reset and no converter sits at its trip point (design note on the quad bench start). The time cut is gone.
     - quadrature_error over 20 samples; met: 20 of 20 complete, 3 sigma from -2.97 to 2.38 deg in the CI run of commit 2ab5e65 (-1.81 to 1.70 deg at commit 488a578, before one more bias resistor moved every draw of the mismatch stream; design note Quadrature Spread After the Varactor Bias Change). A 100-sample run at commit 0a1d5f3 gives -2.63 to 2.31 deg
   * - L3
     - At ff, 1.32 V, -40 C the largest device voltage is 1.577 V and the coverage top 5.379 GHz.
     - high
     - VBV comes from a replica of the varactor, and the pair current was cut to 30 times IREF (design note on the varactor bias at the fast, cold crossing).
     - rows vco_device_voltage_fast_cold, vco_coverage_high_fast_cold and vco_device_voltage_slow_cold; met: 1.381 V, 5.439 GHz and 1.465 V. Longer varactors, two fixed band capacitors and a VBV ladder that rises with temperature closed the two VCO misses of the Alnair Crossing Runs of commit 1532cc0 (1.559 V at ss, 1.32 V, -40 C, and a coverage low end of 5.18 GHz with slow devices and fast passives, now 5.116 GHz, vco_tuning at the crossings at commit dbee77f); div2_quad stopped at that passive crossing and was mended (design notes on the quadrature divider with fast passives, VCO coverage with fast passives and the varactor bias at the fast, cold crossing). The Alnair Crossing Runs of commit 2ab5e65 meet every row at every crossing except standby (L5), with no device above 1.465 V
   * - L4
     - The phase-noise estimate left out the FM of the varactor control voltage.
     - medium
     - phase_noise adds the control-path term from its own .noise and tuning runs and prints each term; the control noise was lowered from 18.7 to 9.9 nV/sqrt(Hz), short of the 5 nV/sqrt(Hz) budget (design note on the varactor control noise).
     - phase_noise at tt; printed: tank -114.2, control -111.2, sum -109.4 dBc/Hz, an estimate. The 18.7 nV/sqrt(Hz) is the scratch .noise run of the review
   * - L5
     - Standby misses at 2.80 uA, and two switched-supply attempts broke divide-by-15.
     - high
     - Not fixed after three attempts. The third switched the whole selector through a 400 um header and met the row at 1.70 uA, but its 34 mV of drop took the selector's top frequency at ss_hot below 5.9 GHz and core_mismatch failed in three of four samples at 5.6 GHz, so it was taken out. The first two failed for the same reason, the selector standing within a few percent of its top frequency (design note on selector leakage, which also gives the header trade).
     - standby at every band code with each block's share; open: 3.83 uA at ff_hot, listed in signoff/pending with the three attempts
   * - L6
     - Faults rerun the longest rows.
     - low
     - The selector fault is aimed at selection_upset (two short runs at tt), and on the ring at selection_upset_step (one run at tt). The band faults stay on the coverage rows, because at the fast, cold crossing the faulted bands still cover 5.20 to 5.45 GHz and the one-run crossing row does not fail. Finding E4 later moved the band fault onto model_coverage_low alone.
     - fault checks in the signoff run
   * - L7
     - CI has no room left.
     - medium
     - The core bench starts its window at 15 ns, the quad samples no longer stall, and faults are aimed at short rows.
     - CI time in the README
   * - L8
     - make tb printed ratio 62.952 for P = 4, S = 3.
     - low
     - The ratio is the output period over the mean VCO period in the same window.
     - tests/test_macro_post.py; make tb prints 63.00 at ss_hot in the run of commit cc1bb3c

5. Review of the Revised Plan
=============================

The revised plan was read once more before the core was drawn. The findings and their states follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - V1
     - With 4 fF on the multiplexer nodes and 5 fF on CK the old selector gave no CK pulse at MC = 1, and its estimates sat below the 0.2 fF/um of neighbours at minimum spacing.
     - high
     - The schematic carries wire loads from the selector floorplan at 0.2 fF/um, with the multiplexer beside the converters, and the selector was rebuilt to hold 6.2 GHz with them.
     - input_margin and input_range as in L1, met on the schematic. The drawn selector misses the budget 2 to 8 times on its fast nets (1181 fF against 219 fF), and its extraction gives no CK pulse at ss_hot and 5.6 GHz. A compact redraw in tiles and a trial with the step gates in one row still miss every period at 5.6 GHz on their extractions, because the flip-flop tiles carry 8 to 16 fF on their inner nets (design note Drawn Selector Over Its Wiring Budget); open, listed as drawn_core_whole in signoff/pending
   * - V2
     - A switched selector rail alone cannot reach the standby budget.
     - high
     - As L5: a switch over the whole selector meets the row only with a selector that keeps its margin on about 30 mV less supply.
     - open, as L5
   * - V3
     - CI would run past 30 minutes.
     - medium
     - Four core mismatch samples, one stretch case at 6.2 GHz, faults on short rows, frequency sweeps outside CI.
     - CI time in the README
   * - V4
     - Once drawn, the selector fault would only repeat the layout fault.
     - medium
     - The layout script draws the selector from the instances and nets of its schematic, so the fault's patch of the schematic changes the drawn selector too.
     - with the fault's patch applied to a copy, make gds and the drawn checks of signoff/prescaler.toml still give DRC and LVS passes (scratch run on the tree of this table's commit); the fault itself runs on the schematic, because the macro's benches still do (see drawn_core_whole in signoff/pending)
   * - V5
     - A quadratic passes the model row and misstates the tuning gain.
     - low
     - The model carries the knee, and a row holds its gain per segment.
     - model bench prints gain_error_pct for the row model_gain; met: 15.0 % at tt, 14.7 % at ss_cold, 14.5 % at ss_hot and 10.6 % at ff_hot, where a quadratic through the same points is 86 to 184 % off at tt and the slow corners and 26 % off at ff_hot (signoff sim of the model bench at commit c8a982c)

6. Review of the Drawn Core and the Ring Selector
=================================================

The drawn core of commit bfb151b was extracted and run at ss_hot, and the plan was then revised around a one-hot select ring. Findings E1 to E5 come from that run and from reading the netlists and the layout script, F1 to F5 from a reading of the revised plan, and G1 and G2 from a second reading of its selector. E6 and E7 were found later, on the slow, cold corner and in the datasheet. The states below are on the schematic with the dense-floorplan wire loads (2 fF on every flip-flop inner net and 0.2 fF/um between tiles), from the CI run of commit e059ec7 in a clean clone unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - E1
     - The drawn selector of 8333 um2 misses periods on its extraction at ss_hot from 4.5 GHz on (miscount 1 at MC = 0 and 9 at MC = 1) and gives no CK at 5.6 GHz.
     - high
     - The Gray pointer, decode, target register and step-request pair were replaced by the one-hot ring, to be drawn in dense standard-cell rows.
     - input_range, core_mismatch and selection_upset met on the schematic (miscount 0 in the six input-range cases and in four mismatch samples at 5.6 GHz). The interim drawing of the ring by the present script, 110.5 by 87.6 um with the footer, misses every period at tt on its extraction, so the rows stay on the schematic until the dense drawing; open, drawn_core_whole and drawn_division_by_15 in signoff/pending
   * - E2
     - The wire-load estimate left the flip-flops' inner nets out, where the drawn tiles carry 8 to 16 fF.
     - high
     - The schematic carries 2 fF on every flip-flop inner net and the loads of a five-row floorplan of about 1390 um2, listed beside them in the selector's netlist.
     - core bench at ss_hot, 5.6 GHz, MC = 1: select margin 80.6 ps and step margin 127.4 ps, and under four mismatch samples 65.5 to 76.2 ps and 114.1 to 125.9 ps
   * - E3
     - Standby 3.83 uA at ff_hot, 2.87 uA of it in the selector, and a header cost the input range because the selector drew 1.7 mA.
     - high
     - The ring has fewer devices and runs on a ground switched by a 40 um NMOS footer with 2 pF of MIM, a delayed reset and a headed CK stage. In the bias the mirror's leakage paths are stacked with PD switches, and the VCO footer was narrowed to 32 um (design notes Selector Leakage in Standby and Standby Leakage Outside the Selector).
     - standby at every band code with each block's share; met: 1.281 uA at ff_hot, 0.393 uA of it in phase_sel. The selector draws 1.06 mA at 5.6 GHz and 1.15 mA at 6.2 GHz at ss_hot (CI run of commit e059ec7). On the interim drawing the footer costs drawn_division_by_15 at tt, open in signoff/pending
   * - E4
     - CI took 209 CPU-minutes against a ceiling of 200, with the band fault rerunning vco_tuning at every corner twice.
     - medium
     - One band fault on model_coverage_low at tt, the quad run ended at its last measured edge, the macro's PD released at 2 ns, and the core window started at 13 ns, 1 ns after the last wrong period at 6.2 GHz.
     - CI in a clean clone with an empty HOME, after the model bench moved to the settled VCO: 149.4 CPU-minutes on commit e059ec7 and 156.1 on commit 6ddc3c3, over the ceiling of 150; open (README)
   * - E5
     - The layout script is a generator, with a netlist flattener and a track router, and draws rows about 20 um tall with routing channels.
     - medium
     - Tiles at fixed coordinates with each net's points written out, no netlist reader and no route search.
     - open: the ring is drawn by the present script until the dense drawing replaces it
   * - E6
     - ss_cold, 5.6 GHz: CK peaks at 0.8 V and the first TSPC stage miscounts.
     - high
     - Wider CK-starting gates, TSPC precharge and slicing inverter (design note CK Pulse Too Weak at the Slow, Cold Corner).
     - input_range_cold; met, miscount 0
   * - E7
     - The datasheet gave device voltages as covering wake-up, let IREF stay on in standby, and was silent on band choice over temperature and the drawn input range.
     - medium
     - Statements narrowed and added (datasheet sections 2, 5.1, 5.3, 7.1 and 14).
     - documents only, no run
   * - F1
     - A plain hold term keeps 1010 or 0101 and divides by 8 at MC = 0.
     - high
     - A select holds only while no lower-numbered select is set, and S0 holds always and is set while no select is.
     - selection_upset at tt, 5.25 GHz, the selection forced to 0000, 1111 and 1010 at MC = 0 and 1; met, miscount 0 in all six
   * - F2
     - 1111 with the step set keeps every select and stops CK and the step clock.
     - high
     - The step into S(k) needs S(k+2) clear. The step flip-flops are clocked by the converters, not by CK, and reload on every edge, so no step state outlives one edge.
     - selection_upset_step at tt, 1111 with every step flip-flop set, MC = 1; met, miscount 0
   * - F3
     - With S(k) one input period before its phase and STEP on CK the step path had no room at ss_hot.
     - high
     - S(k) is clocked two input periods before its phase. The CKS gates and STEP flip-flops of the revised plan were built first and still left STEP 40 ps before its clock at 5.6 GHz, so the step is taken by four step flip-flops T(j), each clocked by converter j with no gate in between, from ADV, S(j+1) and not S(j+2) (design note Ring Step Path Through CKS).
     - step_margin_ps and select_margin_ps printed by the core bench; see E2. input_margin at 6.2 GHz over four samples: miscount 0, 3, 4 and 0 (stretch, printed), where CK, stretched for ss_cold (E6), leaves too little low time after a step; 6, 7, 9 and 9 before the stretch and 3, 0, 6 and 6 before the footer (signoff sim at commit d122220)
   * - F4
     - The standby shares did not add up to the 1.5 uA budget.
     - medium
     - Shares of 0.5 uA for the selector and 0.9 uA for the other blocks.
     - standby shares at ff_hot; met: phase_sel 0.393 uA and the other blocks 0.888 uA, 1.281 uA in all (CI run of commit e059ec7)
   * - F5
     - The plan quoted a device voltage of 1.577 V that no longer held.
     - low
     - The plan was corrected.
     - vco_device_voltage_fast_cold and vco_device_voltage_slow_cold; met, 1.46 V at ss, 1.32 V, -40 C (vco_tuning at ss_hot, commit 90dccba)
   * - G1
     - CKS as two gate levels and one STEP flip-flop into four ring tiles took 320 to 340 ps against 323 ps at 6.2 GHz.
     - high
     - As F3: no CKS, and each step flip-flop drives the input stages of two select flip-flops.
     - as F3
   * - G2
     - A loaded select output delayed the end of the step, and a second step was taken.
     - high
     - Each select flip-flop has a light output for its NAND3 and a second stage for the ring wiring. ADV is taken by four small flip-flops on the converters rather than one on CK, whose load had cut the shortened CK pulse to 169 ps.
     - as E2; the step shortens the second CK period of the FPRE period, so MC is read in the same FPRE period as before (datasheet section 4.2)
