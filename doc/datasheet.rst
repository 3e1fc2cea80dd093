================
Alnair Datasheet
================

1. Description
==============

Alnair is a hard macro for a 5 GHz WLAN synthesizer on IHP SG13G2. A complementary LC VCO drives a 15/16 dual-modulus prescaler built on imbalanced phase switching, which clocks the P and S counters. The division from VCO to FDIV is 15P + S for 2 <= P <= 255 and S < P. Every transistor is an sg13_lv device, and the macro runs from one supply of 1.08 to 1.32 V over -40 to 125 C. The block diagram follows.

.. code-block:: text

                              VCTRL  BAND[1:0]
                                |      |
    IREF --> bias --VBN,VBV,VM--> vco --VCOP/VCON--> div2_full --> div2_quad --I,Q--> phase_sel --CK--> tspc_div2 --> tspc_div2 --FPRE--+
    PD ----> |  \--VBC1,VBC2----------------------------^-------------^                   ^                                             |
                                                                                          | MC                                          |
    P[7:0], S[3:0] ---------------------------------------------------------------> counters --> FDIV, VALID <------------------------- +

The prescaler (div2_full to the second tspc_div2) is drawn as one cell. The VCO's inductor is a lumped model of Q 12 outside the drawn core.

2. Pins
=======

The macro pins are listed below. FPRE and MC join the analog core to the counters inside the macro.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - one supply for the analog blocks and the counters
   * - IREF
     - input
     - about 0.6 V
     - 50 uA +/- 10 % driven into the pin by the chip bias network, which must remove it while PD is high, because PD ties the pin to VSS
   * - PD
     - input
     - CMOS
     - power-down, active high; must be high while VDD ramps; resets the selection, the TSPC stages and the counters
   * - VCTRL
     - input
     - 0.2 to 1.0 V
     - loop filter voltage; the frequency rises with VCTRL
   * - BAND[1:0]
     - input
     - CMOS
     - band code; 0 selects the highest band
   * - P[7:0], S[3:0]
     - input
     - CMOS
     - ratio 15P + S for 2 <= P <= 255 and S < P, taken once per output cycle
   * - FDIV
     - output
     - CMOS
     - divided output, high for the first ceil(P/2) FPRE periods of each output cycle
   * - VALID
     - output
     - CMOS
     - low while P < 2 or S >= P, when the counters divide by 16 max(P, 2)


3. Electrical Characteristics
=============================

Every row of the specification is listed below with its limit and the worst figure over the corners that CI simulates. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C, wcs passives), ss_cold (1.08 V, -40 C, wcs passives) and ff_hot (1.32 V, 125 C, bcs passives), with IREF at 50, 45, 45 and 55 uA. The view is schematic where the figure comes from the transistor netlists with estimated wire loads, extraction where it comes from the drawn prescaler, and model where it comes from the real-number model. Every figure comes from the CI run of commit e059ec7 (signoff run of signoff/alnair.toml and signoff/prescaler.toml in a clean clone with an empty HOME).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - View
   * - Input range, divide-by-15 and 16 correct, 4.5 to 5.6 GHz, 400 mV differential peak
     - miscount 0
     - 0 in all six cases
     - ss_hot
     - schematic with dense-floorplan wire loads; the specification asks for the extraction, where the present drawing gives no divided output at 5.6 GHz in either modulus (section 14)
   * - Function, P = 4, S = 3, period error
     - 0.5 %
     - 0.086 %
     - ss_hot
     - schematic
   * - Wake-up to the first period within 0.5 %
     - 200 ns
     - 71.7 ns
     - ss_cold
     - schematic
   * - VCO coverage, low end
     - 5.15 GHz or below
     - 4.950 GHz
     - ss_hot
     - schematic
   * - VCO coverage, high end
     - 5.35 GHz or above
     - 5.606 GHz
     - ff_hot
     - schematic
   * - VCO amplitude, differential peak
     - 400 mV or more
     - 834 mV
     - ss_hot
     - schematic
   * - Standby current, PD high, IREF removed, every band code
     - 2 uA
     - 1.281 uA
     - ff_hot
     - schematic
   * - Active power, divide-by-16 at 5.25 GHz
     - 12 mW
     - 6.86 mW
     - tt
     - schematic
   * - Model agreement at VCTRL 0.4 and 0.8 V
     - 1 %
     - 0.121 %
     - ff_hot
     - model against schematic
   * - Phase noise at 1 MHz from 5.25 GHz (stretch)
     - -102 dBc/Hz
     - -109.8 dBc/Hz, an estimate
     - tt
     - schematic, .noise and Leeson fit
   * - Quadrature phase error, 3 sigma of 20 samples (stretch)
     - 3 deg
     - -2.18 to 2.24 deg
     - tt
     - schematic
   * - Counter testbench, failed checks
     - 0
     - 0
     - none (Icarus)
     - model
   * - Counter outputs unknown after reset
     - 0
     - 0
     - none (Icarus)
     - model
   * - Counter setup slack at 375 MHz, 5 % derate
     - 0 ns or more
     - 0.206 ns
     - slow Liberty
     - routed counters
   * - Counter hold slack, 5 % derate
     - 0 ns or more
     - 0.115 ns
     - fast Liberty
     - routed counters
   * - Counter routing violations
     - 0
     - 0
     - 
     - routed counters

The project adds the rows below, which guard the design choices behind the specification's rows. The same run gave every figure.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - View
   * - Input margin, divide-by-15 at 6.2 GHz, four mismatch samples (stretch)
     - miscount 0
     - 0, 3, 4 and 0, not met
     - ss_hot
     - schematic with dense-floorplan wire loads
   * - Core under mismatch, 5.6 GHz, MC = 1, four samples
     - miscount 0
     - 0 in every sample
     - ss_hot
     - schematic with dense-floorplan wire loads
   * - Input range at the cold end, 5.6 GHz, MC = 0 and 1
     - miscount 0
     - 0 in both
     - ss_cold
     - schematic with dense-floorplan wire loads
   * - Recovery from a selection forced to 0000, 1111 or 1010, MC = 0 and 1
     - miscount 0
     - 0 in all six
     - tt
     - schematic with dense-floorplan wire loads
   * - Recovery from 1111 with every step flip-flop set, MC = 1
     - miscount 0
     - 0
     - tt
     - schematic with dense-floorplan wire loads
   * - Division by 15 at 5.25 GHz on the drawn core (signoff/prescaler.toml)
     - miscount 0
     - 10, not met (section 14)
     - tt
     - extraction of the interim drawing
   * - VCO device voltage, start with PD low
     - 1.5 V
     - 1.376 V
     - ff_hot
     - schematic
   * - VCO device voltage, ff, 1.32 V, -40 C
     - 1.5 V
     - 1.378 V
     - crossing
     - schematic
   * - VCO device voltage, ss, 1.32 V, -40 C
     - 1.5 V
     - 1.460 V
     - crossing
     - schematic
   * - VCO coverage high end, ff, 1.32 V, -40 C
     - 5.35 GHz or above
     - 5.431 GHz
     - crossing
     - schematic
   * - Model tuning gain per 0.2 V segment
     - 25 %
     - 15.0 %
     - tt
     - model against schematic
   * - Model coverage, low end
     - 5.15 GHz or below
     - 4.904 GHz
     - tt
     - model
   * - Model coverage, high end
     - 5.35 GHz or above
     - 5.661 GHz
     - tt
     - model


4. Timing
=========

4.1 Reference Current at Wake-Up
--------------------------------

IREF must be within 10 % of its final value no later than 10 ns after PD falls. The wake-up time is counted from PD release with IREF returning at that latest time, so a chip that gates its reference with PD meets the wake-up row as long as its reference settles within the 10 ns.

4.2 Modulus Control
-------------------

The counters change MC on the rising edge of FPRE, and an MC value set after FPRE rising edge n first sets the length of FPRE period n + 1, the one that starts at edge n + 1. This latency of one FPRE period is the counters' MC_LATENCY parameter, and the prescaler model carries the same latency.

The ring takes MC into its four ADV flip-flops on the converter edge that starts the second CK period of each FPRE period, and the step then shortens that period. MC must therefore be settled at the phase_sel pin before that edge, less the set-up time of the ADV flip-flop's input stage. At 6.2 GHz at ss_hot the edge comes 1.68 to 1.70 ns after FPRE rises (core bench on the schematic, commit d122220). The set-up time was not measured and is taken as about 0.1 ns, so MC has about 1.6 ns after FPRE rises. The latency stays one FPRE period, and the macro bench divides by 63 with the counters' MC_LATENCY unchanged (function rows).

The counters are budgeted at 1.2 ns from FPRE to MC on the slow Liberty with a 5 % derate, which leaves about 0.4 ns of the window. The flow's SDC holds MC to that budget, and after the stock flow MC settles 0.85 ns after FPRE rises at the counters' pin, on the slow Liberty with the extracted wiring (section 12). The macro bench models the path as a 1.2 ns delay.

4.3 Ratio Inputs
----------------

The counters take P and S at the FPRE edge that starts the last FPRE period of each output cycle, so a new ratio applies from the next output cycle on. After PD falls, the counters leave reset on the second FPRE edge and start a new output cycle. With P below 2 or S not below P, VALID is low and every FPRE period is a divide-by-16, so the output period is 16 max(P, 2) VCO periods.

P and S may change just after an FDIV rising edge, as from a register clocked by FDIV, and must then be settled within 1.0 ns of that FPRE edge. They are not taken at that edge, so they carry no hold requirement. A ratio written this way applies exactly from the next output cycle, with no cycle of a mixed ratio in between.

5. VCO
======

The VCO is a complementary cross-coupled LC oscillator. Its NMOS pair is coupled to the tank through cap_cmim and biased from VBN, a replica of the pair at 5/12 IREF, so no tail device stacks under the pair. The tank inductor is a lumped model of Q 12 outside the drawn core. Two inversion-mode NMOS varactors are AC-coupled to the tank and biased at VBV, a diode-connected replica of the varactors above a resistor ladder, so the capacitance falls and the frequency rises as VCTRL rises. A 2-bit bank of switched cap_cmim pairs sets the band, with BAND 0 the highest.

5.1 Bands
---------

The table below gives each band's frequency at VCTRL 0.2 and 1.0 V at each corner, from the vco_tuning bench (signoff sim of vco_tuning at commit 7572fab). The bench holds VBN and VBV at their operating point for the first 25 ns, so it reads the settled VCO (design note VCO Frequency Settling in Short Runs). The band that holds 5.25 GHz and its neighbours overlap, so every frequency from 5.15 to 5.35 GHz is reached at every corner. A band chosen at one temperature does not hold every channel over the whole temperature range, so the band must be chosen again after a large change of temperature.

.. list-table::
   :header-rows: 1

   * - BAND
     - tt (GHz)
     - ss_hot (GHz)
     - ss_cold (GHz)
     - ff_hot (GHz)
   * - 0
     - 5.365 to 5.654
     - 5.512 to 5.833
     - 5.473 to 5.722
     - 5.270 to 5.593
   * - 1
     - 5.198 to 5.460
     - 5.310 to 5.598
     - 5.277 to 5.499
     - 5.129 to 5.427
   * - 2
     - 5.040 to 5.279
     - 5.119 to 5.378
     - 5.093 to 5.292
     - 4.993 to 5.270
   * - 3
     - 4.900 to 5.120
     - 4.952 to 5.189
     - 4.933 to 5.112
     - 4.872 to 5.130

5.2 Tuning Curves and Gain
--------------------------

The tuning curves below come from the model bench, whose transistor points are the markers and whose fitted model is the line (tools/plots.py, from signoff sim of the model bench at commit c8a982c). The gain is largest at the bottom of the range and falls where the varactors leave inversion, a knee that follows VBV. At the slow corners VBV sits inside the range, so the slope over 0.8 to 1.0 V is several times smaller than at 0.2 V. The phase-noise bench measures 461 MHz/V at 5.25 GHz at tt (CI run of commit 2ab5e65).

.. image:: images/tuning_curves.png
   :width: 90 %

The transistors' tuning gain of BAND 2, the band that holds 5.25 GHz at most corners, on each 0.2 V segment of VCTRL follows (MHz/V, same runs).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2 to 0.4 V
     - 0.4 to 0.6 V
     - 0.6 to 0.8 V
     - 0.8 to 1.0 V
   * - tt
     - 439
     - 392
     - 311
     - 66
   * - ss_hot
     - 505
     - 484
     - 278
     - 45
   * - ss_cold
     - 460
     - 382
     - 147
     - 12
   * - ff_hot
     - 306
     - 425
     - 408
     - 263


5.3 Amplitude and Device Voltage
--------------------------------

The least differential peak amplitude over band codes and VCTRL is 1061 mV at tt, 852 mV at ss_hot, 984 mV at ss_cold and 1066 mV at ff_hot, against 400 mV. The tank is voltage-limited at the fast corners, where more current only adds harmonics. After a start with PD low, as the vco_tuning bench starts, the largest voltage across any VCO device is 1.378 V at ff_hot and 1.462 V at ss devices, 1.32 V and -40 C, against the 1.6 V rating of the sg13_lv devices and a 1.5 V design budget. A wake-up from standby, once the tank has settled to VDD, is not covered by these figures. VBV, the varactor gates and the band drivers then come up within a few nanoseconds of PD release and lift the tank through the coupling capacitors while the pair gates are still low, so the device voltage exceeds the 1.5 V budget at tt and ff_hot and the 1.6 V rating at 1.32 V and -40 C. The pair draws 2.10 mA at tt and 1.51 to 2.78 mA over the corners (core_ma of the same run).

After PD release the tank's mean voltage steps as the oscillation builds up, and the pair coupling capacitors carry the step onto VBN, which returns through the replica with a time constant of about 26 ns at ss_cold. The frequency then drifts by up to 0.9 % over the first 100 ns after wake-up (5.218 to 5.264 GHz at ss_cold, signoff sim of the macro bench at commit 0a1d5f3), which the loop must track.

6. Prescaler
============

The prescaler divides the VCO by 4 in two CML stages, selects one of the four 25 %-duty phases at fin/4, and divides the selected phase by 4 in two TSPC stages. Holding the selection gives divide-by-16. In divide-by-15 mode the selector steps once in every FPRE period to the phase that leads by one input period, just after the selected phase falls. The new phase is then still low and stays low for two more input periods, so the selection changes with no glitch inside a window of two input periods.

The selection is a one-hot ring of four select flip-flops. Each drives its multiplexer NAND3 directly and is clocked by the converter output that rises two input periods before its phase starts, never by CK, so a runt or missing CK pulse cannot stop it. A step is taken by four step flip-flops, one on each converter. Step flip-flop T(j) is clocked one input period before phase j+1 starts and is set when ADV is high, S(j+1) is set and S(j+2) is clear. S(j) then takes the step two input periods later, and S(j+1) clears on its next edge. ADV is taken from the TSPC stages and MC by four small flip-flops on the converters, and is high in the second CK period of each FPRE period while MC is high, so the step shortens that period.

The ring gate is the input stage of each select flip-flop. A select holds only while no lower-numbered select is set, S0 holds always and is set while no select is, and the step into S(k) needs S(k+2) clear. Every flip-flop reloads on each of its clock edges, so the ring returns to one selected phase from any state, with the step flip-flops set or clear. PD sets S0, clears every other flip-flop and holds CK low.

CK is the OR of the selected phase through the multiplexer NAND3 and a NAND4. A phase lasts one input period, 179 ps at 5.6 GHz, which is too short for two gates with equal edges to take CK to the rail with slow devices at -40 C. The NAND3 pull-down and the NAND4 pull-up, which start CK, are therefore wide, and the narrower paths that end it stretch CK to 1.3 to 1.8 input periods. A longer CK would leave the first TSPC stage too little low time in the period that a step shortens (design note CK Pulse Too Weak at the Slow, Cold Corner).

The selector runs on a ground switched by a 40 um NMOS footer with 2 pF of MIM decoupling, so that it leaks little in standby (section 7.1). While it divides, the footer drops 26 mV on average at ss_hot and 5.6 GHz (ngspice run of the core deck at commit 80d8871). The figures below come from the core and quad benches in the CI run of commit e059ec7, on the schematic with the dense-floorplan wire loads (2 fF on every flip-flop inner net and 0.2 fF/um between tiles). The select margin is the time from S(k) settled to the start of phase k, and the step margin the time from a step flip-flop settled to the clock of the select that takes it, each the least over the window.

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - Value
   * - Input range, divide-by-15 and 16 correct
     - ss_hot, 400 mV differential peak sine, 4.5, 5.05 and 5.6 GHz
     - miscount 0 in all six cases
   * - Input range at the cold end
     - ss_cold, 400 mV differential peak sine, 5.6 GHz, MC = 0 and 1
     - miscount 0 in both cases
   * - Whole macro at the top of BAND 0, P = 4, S = 3
     - ss_cold, VCTRL 0.46 V, VCO at 5.618 GHz (signoff sim of the macro bench at commit 50d2e94)
     - 63 VCO periods in each of six FDIV periods
   * - Margins at the top of the range
     - ss_hot, 5.6 GHz, MC = 1
     - select 80.6 ps, step 127.4 ps, least CK high 322 ps
   * - Under mismatch, four fixed-seed samples
     - ss_hot, 5.6 GHz, MC = 1
     - miscount 0, select 65.5 to 76.2 ps, step 114.1 to 125.9 ps, least CK high 306 ps
   * - Input margin, four fixed-seed samples (stretch)
     - ss_hot, 6.2 GHz, MC = 1
     - miscount 0, 3, 4 and 0, not met; least CK high 281 to 303 ps
   * - Selector supply current
     - ss_hot, MC = 1, 4.5, 5.6 and 6.2 GHz
     - 0.88, 1.06 and 1.15 mA
   * - Recovery from a selection forced to 0000, 1111 or 1010
     - tt, 5.25 GHz, MC = 0 and 1
     - miscount 0 in all six
   * - Recovery from 1111 with every step flip-flop set
     - tt, 5.25 GHz, MC = 1
     - miscount 0
   * - Quadrature phase error of div2_quad, 3 sigma over 20 samples
     - tt, 5.6 GHz
     - -2.18 to 2.24 deg, 20 of 20 samples complete

At 6.2 GHz three input periods last 484 ps, and CK, stretched for the cold corner, leaves as little as 98 ps of low time after a step (sample 3, signoff sim of the core bench at commit db55251). In two of the four mismatch samples the ring then misses the next step, so the stretch of CK sets that limit. Before the stretch the same samples miscounted 6, 7, 9 and 9 periods, because the CK pulse of one phase shrank until the TSPC stages missed it (design note CK Pulse Too Weak at the Slow, Cold Corner).

The drawn core passes DRC, LVS and extraction, but the ring is drawn by the interim netlist-driven script, and on its extraction the prescaler misses every period at tt and 5.25 GHz (signoff/prescaler.toml, same run). The input range is therefore stated on the schematic and stands open in section 14.

7. Standby and Wake-Up
======================

7.1 Standby
-----------

With PD high the bias mirror, the VCO footer, the varactor and band ladders and the CML tails are off, and every CMOS node of the TSPC stages and the counters is held at a rail. The selector's ground is switched by its NMOS footer, so its nodes float towards VDD and its current is the footer's off current. PDR, a copy of PD whose fall is delayed until the switched ground is down, holds the ring reset and the converters off, and a clamp with a header on the CK stage holds CK low for the TSPC stages. The standby bench feeds each block from its own supply, with IREF removed, and prints each block's share. PD ties the IREF pin to VSS, so a reference left on in standby flows into the macro whole. At ff_hot the macro draws 1.281 uA at every band code against the specification's 2 uA and the 1.5 uA budget, as the table below shows (standby bench at ff_hot, BAND 0, in the CI run of commit e059ec7; the four band codes differ by less than 1 nA).

.. list-table::
   :header-rows: 1

   * - Block
     - Standby current at ff_hot
     - Budget
   * - phase_sel
     - 0.393 uA
     - 0.5 uA
   * - div2_full and div2_quad
     - 0.498 uA
     - 
   * - tspc_div2, both
     - 0.216 uA
     - 
   * - vco
     - 0.095 uA
     - 
   * - bias
     - 0.079 uA
     - 
   * - all but phase_sel
     - 0.888 uA
     - 0.9 uA
   * - whole macro
     - 1.281 uA
     - 1.5 uA

At tt the macro draws 0.0066 uA, at ss_hot 0.046 uA and at ss_cold 0.0006 uA (same run). The four attempts to switch the selector's supply are recorded in the design note Selector Leakage in Standby, and the cuts in the other blocks in the design note Standby Leakage Outside the Selector.

7.2 Wake-Up
-----------

The wake-up time runs from PD release to the end of the first divided period within 0.5 % of the ratio times the VCO period. It is the settling time before the counters start plus one output period. At P = 4 and S = 3 (ratio 63, one output period of 12 ns) the macro bench gives 52.5 ns at ff_hot, 58.1 ns at tt, 68.4 ns at ss_hot and 71.7 ns at ss_cold, against 200 ns (CI run of commit e059ec7). At ratio 1171 one output period alone is 223 ns at 5.25 GHz, so the first correct period of that ratio ends about 60 ns plus 223 ns, or about 283 ns, after PD release at ss_cold. The specification's row is stated and measured at P = 4 and S = 3.

The plot below shows the VCO frequency, averaged over 16 periods, and the error of each divided period after PD release at ss_cold (tools/plots.py, from the macro bench run signoff sim signoff/alnair.toml macro --corner ss_cold at commit 2ab5e65). The VCO starts within about 30 ns, and the counters leave reset on the second FPRE edge.

.. image:: images/wake_up.png
   :width: 90 %

8. Power
========

Divide-by-16 at 5.25 GHz at tt (VCTRL 0.44 V, BAND 2, in the CI run of commit e059ec7), the macro draws 6.86 mW against 12 mW. The VCO pair takes about 2.1 mA of it.

9. Phase Noise
==============

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise is an estimate. The phase_noise bench takes the tank's Q and noise factor from a .noise run at the carrier and fits Leeson's formula, and adds the FM from the noise on the varactor control voltage (its .noise density at 1 MHz on the mean varactor gate voltage less VCTRL, times the tuning gain from its own tuning runs). At tt and 5.25 GHz, in the CI run of commit 2ab5e65 the terms are as follows.

.. list-table::
   :header-rows: 1

   * - Term
     - Value
   * - tank Q, noise factor
     - 7.17, 5.27
   * - tank term at 1 MHz
     - -114.1 dBc/Hz
   * - control noise, tuning gain
     - 7.77 nV/sqrt(Hz), 461 MHz/V
   * - control-path term at 1 MHz
     - -111.9 dBc/Hz
   * - sum, the estimate
     - -109.9 dBc/Hz

The stretch row is -102 dBc/Hz. The bench's IREF source and the loop filter are noiseless, so their noise is not in the estimate.


10. Layout
==========

The core (div2_full, div2_quad, phase_sel and both tspc_div2 stages) is drawn as one cell, prescaler, by layout/prescaler.py, which places the kit's PCells for each block and wires the blocks. The ring selector is drawn by the interim script layout/selector.py, which reads the selector's netlist and routes it in rows with routing channels, at 110.5 by 87.6 um with its footer and decoupling MIM. The cell passes DRC and LVS in signoff/prescaler.toml and is 18370 um2 (prescaler.area_um2 of the CI run of commit e059ec7), but its extraction misses every period at tt (section 6). The selector's drawing in dense standard-cell rows, within 1500 um2, is still to come. The VCO, its inductor, the bias block and the counters are not drawn. The plot below is written by make gds (layout/prescaler.py) at the same commit.

.. image:: images/prescaler_layout.png
   :width: 90 %


11. Model
=========

The real-number model (model/) runs in Icarus. vco_model gives each band's frequency as a function of VCTRL with the knee of the tuning curve, prescaler_model divides FVCO by 15 or 16 with the MC latency of one FPRE period, and rtl/counters.sv runs unchanged around them in alnair_model. The frequency of band b is

.. code-block:: text

   f(V) = f_top + K * ( r (V - V_k) - w ln(1 + exp((V_k - V) / w)) + w ln(1 + exp((V_k - S - V) / w)) )

   w = n k T / q,   n = 2.05,   S = 0.8 V,   r = 0.018

with f_top, K and V_k fitted for each band through the transistor frequencies at VCTRL 0.2, 0.6 and 1.0 V at the corner being run. The Alnair VCO Model document gives the fit and the bench. The fitted parameters at the four corners follow (signoff sim of the model bench at commit c8a982c, the parameter file that each run wrote).

.. list-table::
   :header-rows: 1

   * - Corner
     - Parameter
     - BAND 0
     - BAND 1
     - BAND 2
     - BAND 3
   * - tt
     - f_top (GHz)
     - 5.6595
     - 5.4663
     - 5.2844
     - 5.1246
   * - tt
     - K (MHz/V)
     - 481.9
     - 445.2
     - 411.2
     - 383.0
   * - tt
     - V_k (V)
     - 0.792
     - 0.784
     - 0.775
     - 0.768
   * - ss_hot
     - f_top (GHz)
     - 5.8347
     - 5.5981
     - 5.3774
     - 5.1875
   * - ss_hot
     - K (MHz/V)
     - 598.6
     - 547.3
     - 504.0
     - 469.4
   * - ss_hot
     - V_k (V)
     - 0.733
     - 0.722
     - 0.708
     - 0.697
   * - ss_cold
     - f_top (GHz)
     - 5.7120
     - 5.4906
     - 5.2847
     - 5.1059
   * - ss_cold
     - K (MHz/V)
     - 516.3
     - 466.2
     - 423.0
     - 384.8
   * - ss_cold
     - V_k (V)
     - 0.670
     - 0.665
     - 0.659
     - 0.656
   * - ff_hot
     - f_top (GHz)
     - 5.6215
     - 5.4541
     - 5.2949
     - 5.1531
   * - ff_hot
     - K (MHz/V)
     - 457.1
     - 423.7
     - 392.8
     - 366.2
   * - ff_hot
     - V_k (V)
     - 0.970
     - 0.967
     - 0.969
     - 0.969

The model bench holds VBN and VBV for the first 25 ns and reads the frequency over the window of vco_tuning, so the model is fitted and checked on the settled VCO (design note VCO Frequency Settling in Short Runs). The model agrees with the transistors within 0.088 % at tt, 0.020 % at ss_hot, 0.119 % at ss_cold and 0.121 % at ff_hot at VCTRL 0.4 and 0.8 V, and its gain on each 0.2 V segment within 15.0, 14.5, 14.7 and 10.6 % (same runs). A quadratic through the same points of the same runs would miss the gain by up to 184 % at ss_cold.

make model runs the counter testbench around the model with the committed tt parameters and prints the ratio from exact VCO edge counts. At BAND 2 and VCTRL 0.6 V it counts 1171 VCO edges per output period at P = 78 and S = 1, 4.4493 MHz from 5.2102 GHz (make model at commit 5c9c73b).


12. Counters
============

The counters are synthesised, placed and routed by the kit's stock OpenROAD flow at 375 MHz, timed on the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5 % early and late derate. The results below come from `signoff sim` of the flow bench on commit 61ed67b. Timing is taken on the extracted wiring with the clock tree propagated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - worst setup slack (slow)
     - 0.206 ns
   * - worst hold slack (fast)
     - 0.115 ns
   * - MC after FPRE (slow)
     - 0.849 ns
   * - routing and antenna violations
     - 0
   * - leakage, slow and fast Liberty
     - 252 nW and 148 nW
   * - cells, of which flip-flops
     - 373, 31
   * - cell area
     - 4768 um2

The kit has no fast Liberty at 125 C, so the counters' leakage at the standby corner (ff, 1.32 V, 125 C) is not known. The standby row covers the analog blocks only, and the counters are not in its figure. At the slow corner, which is also at 125 C, they leak 252 nW.

The self-checking testbench runs the counters unchanged inside the real-number model in Icarus, with the committed tt parameters of the VCO model. It counts VCO edges in every FPRE period and every output period, and checks each count exactly: S periods of 16 and P - S of 15, FDIV high for ceil(P/2) FPRE periods, and VALID through the cycle. Invalid requests (P < 2 or S >= P) must divide by 16 max(P, 2) with VALID low. The cases are P = 0, 1, 2, 3, 15, 16, 17, 78 and 255 with S = 0, S = P - 1 and S >= P, every S at every P up to 20, and ratio 1171 (P = 78, S = 1), each entered at a cycle end from the case before. The reset test samples MC, FDIV and VALID every 0.5 ns from PD assertion to the end, through a release and a second PD assertion in the middle of a cycle, and counts every unknown sample. On commit a5abeb1 the counters bench reports no failure and no unknown output, and `make model` counts 1171 VCO edges per output period at P = 78 and S = 1, 4.4407 MHz from a 5.2000 GHz VCO (BAND 2, VCTRL 0.6 V).

13. Verification
================

13.1 Benches
------------

Every figure of this datasheet comes from the benches below, which `signoff run signoff/alnair.toml` runs at the four corners unless the row names fewer. signoff/prescaler.toml holds the drawn core's DRC, LVS, extraction and one row at tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Runs in CI
   * - core
     - prescaler at fin with a static MC, fed through 50 ohm from a sine
     - input range, six cases at ss_hot and two at 5.6 GHz at ss_cold; four mismatch samples at 5.6 GHz and the same four at 6.2 GHz (stretch) at ss_hot
   * - core_upset
     - prescaler with the selection forced to 0000, 1111 and 1010, and to 1111 with every step flip-flop set
     - seven cases at tt
   * - quad
     - div2_full and div2_quad at 5.6 GHz
     - 20 mismatch samples at tt
   * - macro
     - bias, VCO, prescaler, and the counters through d_cosim and Verilator, P = 4, S = 3, PD released at 2 ns
     - one run per corner
   * - vco_tuning
     - bias and VCO loaded by div2_full, every band at VCTRL 0.2, 0.6 and 1.0 V
     - 12 transients per corner
   * - standby
     - bias, VCO and prescaler with PD high, each block on its own supply
     - four band codes per corner
   * - power
     - the macro dividing by 16 at 5.25 GHz
     - one run at tt
   * - phase_noise
     - VCO .noise at the carrier and on the varactor control voltage, Leeson fit and FM term
     - one run at tt
   * - model
     - VCO transistors at five VCTRL values in every band, the fit, and the model in Icarus
     - 20 transients per corner
   * - counters
     - self-checking counter testbench and reset test around the model in Icarus
     - once
   * - flow
     - stock OpenROAD flow on the counters
     - once

13.2 Crossings
--------------

The Alnair Crossing Runs, written by `make crossings` at commit 50d2e94, run each block's shortest bench at slow and cold devices at 1.32 V, fast and hot devices at 1.08 V, fast and cold devices at 1.32 V, and the two crossings of transistors against passives (ss devices with bcs resistors and capacitors, ff devices with wcs). Every row holds at every crossing. Standby is at most 1.281 uA, with fast devices and wcs passives, and 1.118 uA with fast devices at 1.08 V. After a start with PD low no device exceeds 1.6 V at any crossing, and the largest VCO device voltage is 1.46 V, with slow devices at 1.32 V and -40 C. The longest wake-up is 82.2 ns. Three crossing cases are kept as rows in CI: the device voltage at both cold, high-supply crossings and the coverage top with fast devices at 1.32 V and -40 C.

13.3 Mismatch
-------------

The core runs four fixed-seed mismatch samples at ss_hot with MC = 1, at 5.6 GHz for core_mismatch and at 6.2 GHz for the stretch row input_margin, and the quad bench runs 20 at tt. ngspice draws every mismatch value of a sample from one stream in netlist order, and the bias block comes first in both benches, so a device added to the bias re-draws the samples of the dividers (design note Quadrature Spread After the Varactor Bias Change). Outside CI, the same four samples at ss_cold, 5.6 GHz and MC = 1 give a miscount of 0 and a least CK high time of 248 to 301 ps (signoff sim of the core bench at commit 50d2e94). The quad spread over 100 samples is -2.63 to 2.31 deg, with the threshold difference of the div2_quad clock tails behind about 64 % of the variance. The model's agreement and the crossings are judged without mismatch.

13.4 Start-Up and Feedback
--------------------------

No block of the macro contains a feedback amplifier, so there is no loop whose phase margin would need a stability run. The blocks that are self-biased or hold a regenerative loop are listed below with the run that shows their start-up.

.. list-table::
   :header-rows: 1

   * - Block
     - Loop or bias
     - Start-up shown by
   * - VCO
     - cross-coupled pairs, a positive-feedback oscillator biased from VBN
     - wake at every corner (macro bench), the VCO running within about 30 ns of PD release at ss_cold (signoff sim of the macro bench at commit 2ab5e65), and amp_min_mv of vco_tuning at every corner; vco_tuning holds VBN and VBV for its first 25 ns, and the wake-up runs hold nothing
   * - converter threshold replica in phase_sel
     - a self-biased inverter with input and output joined, setting VTRIP
     - wake at every corner; the converters are ready about 8 ns after release (design note Converter Threshold Settling at ss_cold)
   * - div2_full and div2_quad
     - CML latches in a divide-by-2 loop
     - wake at every corner, and the quad bench, whose 20 samples start from PD at tt
   * - bias
     - a mirror from IREF with a diode-connected varactor replica for VBV, not self-biased
     - wake at every corner, with IREF returning 10 ns after PD release

13.5 Planted Faults
-------------------

Each planted fault is a patch that `signoff run` applies to a copy of the project, and each must fail the row named below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Fails
   * - select ring steps towards the lagging phase (divide-by-20)
     - tests/faults/ring_backward.patch
     - selection_upset_step
   * - MSB band switch driven from BAND[0]
     - tests/faults/band_msb_from_lsb.patch
     - model_coverage_low, the model's coverage low end at tt
   * - one via missing on the Q1 net of the drawn core
     - tests/faults/q1_via_missing.patch
     - LVS of the prescaler
   * - S - 1 loaded into the swallow counter
     - tests/faults/counter_swallow.patch
     - counter_bench

In the CI run of commit e059ec7 every fault was caught: the backward ring gave 10 miscounted periods from 1111 with the step flip-flops set, the band fault gave 5.25 GHz for the model's low end at tt, the counter fault gave 4694 failed checks, and the via fault failed LVS of the prescaler.

14. Open Items
==============

The items below are not met or not built. The first two stand in signoff/pending with their figures.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - Input range on the extracted core
     - the ring selector is drawn by the interim netlist-driven script, not in dense rows, so input_range, core_mismatch, selection_upset and the macro's benches run on the schematic with the dense-floorplan wire loads. The present drawing fails the input range: on its extraction at ss_hot and 5.6 GHz the core gives no divided output in either modulus (signoff sim of the core bench on signoff/prescaler.toml, commit 50d2e94)
   * - Division by 15 on the drawn core at tt
     - the interim drawing with the selector's footer misses 10 of 10 periods at 5.25 GHz on its extraction, with a select margin of 5.3 ps and a step margin of -27.1 ps (signoff sim of the core bench on signoff/prescaler.toml at commit 50d2e94), where it passed without the footer by 7 ps; the dense drawing is the fix (design note Selector Leakage in Standby)
   * - Input margin at 6.2 GHz under mismatch (stretch)
     - 0, 3, 4 and 0 miscounted periods in the four samples, because CK, stretched for the cold corner, leaves too little low time after a step; it gates nothing
