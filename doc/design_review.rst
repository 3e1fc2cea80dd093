=============================
Alnair Design Review Findings
=============================

1. Findings of the Plan Review
==============================

The plan was reviewed before any circuit was drawn. Each finding below names the case that failed, its severity, the fix that the circuits carry and the bench or test that now covers it. The state column gives what the last signoff run showed.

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
     - core bench at ss_hot prints step_margin_ps and ck_high_min_ps; STATE_R1
   * - R2
     - Stacked VCO tail at 1.08 V, ss_cold: the two thresholds alone take 1.02 V.
     - high
     - No tail. The NMOS pair is cross-coupled through cap_cmim and its gates are biased from VBN, a replica of IREF.
     - vco_tuning prints core_ma and core_ratio at every corner; STATE_R2
   * - R3
     - Amplitude at ss_hot, BAND 3: 360 to 440 mV against 400 mV with 1.08 mA.
     - high
     - Core current about 1.8 mA at tt.
     - vco_tuning amp_min_mv at every corner; STATE_R3
   * - R4
     - Band-switch pull-ups to VDD draw 13 to 130 uA in standby and put 1.6 V on an off switch.
     - high
     - Drains return through rppd to a driver at VM (off) or VSS (on); PD takes gates and drivers to VSS.
     - standby at every band code, vco_tuning vmax_device_v; STATE_R4
   * - R5
     - Varactors DC-coupled to the tank turn on near VCTRL = 0.06 V at ss_hot, so coverage and model agreement fail.
     - high
     - Varactors AC-coupled through cap_cmim and biased from VBV.
     - vco_tuning band spans at every corner; STATE_R5
   * - R6
     - The div2_quad clock pair had no workable bias at ss_cold and ff_hot.
     - high
     - div2_quad is clock-as-tail, AC-coupled from DP/DN and biased from VBC2.
     - quad and core benches; STATE_R6
   * - R7
     - A dead divider printed a miscount of 0, and a 0.5 % period test passes 1170 for 1171.
     - high
     - miscount is expected less correct periods; period_error_pct only with every period present; wake_ns is the whole span when none is correct.
     - tests/test_edges.py (flat trace, 19 of 20 periods, 1170 against 1171); passing
   * - R8
     - A band capacitor fault left the bands overlapping, so no row failed.
     - medium
     - The planted fault drives the MSB switch from BAND[0]; vco_tuning prints 5.25 for both ends when no band reaches 5.25 GHz.
     - two fault entries on the coverage rows; STATE_R8
   * - R9
     - The MC latency and window were misstated.
     - low
     - The latency is stated in the datasheet and the counters use it.
     - macro bench prints every FDIV period; STATE_R9
   * - R10
     - P = 1 left FDIV stuck high and P = 0 was undefined.
     - low
     - VALID low for P < 2 or S >= P, dividing by 16 max(P, 2).
     - counter testbench (not built yet, listed in signoff/pending)

2. Cases of the Second Review
============================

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
     - STATE_C1_FIX
     - STATE_C1
   * - C2
     - The core was to be drawn as four separate leaves, so the wires between them were never checked or extracted.
     - The layout script must place and route the four leaves as one prescaler cell, and the input-range row must run on that cell's extraction.
     - Not built yet; listed in signoff/pending
   * - C3
     - An inversion-mode varactor would need VBV above the supply at ss_cold to centre its transition at 0.6 V.
     - STATE_C3_FIX
     - STATE_C3
   * - C4
     - No return time for IREF after PD release, so a chip could gate IREF with PD and break the 200 ns wake-up.
     - The pin table requires IREF within 10 % of its value 10 ns after PD release. The macro bench holds IREF off during PD and restores it at that time.
     - macro bench wake_ns at every corner; STATE_C4
