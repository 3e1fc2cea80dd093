===============
Alnair Datasheet
===============

1. Description
==============

Alnair is a hard macro for a 5 GHz WLAN synthesizer on IHP SG13G2. A complementary LC VCO drives a 15/16 dual-modulus prescaler built on imbalanced phase switching, which clocks the P and S counters. The division from VCO to FDIV is 15P + S. Every transistor is an sg13_lv device, and the macro runs from one supply of 1.08 to 1.32 V over -40 to 125 C.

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
     - 50 uA +/- 10 % driven into the pin by the chip bias network, which may remove it while PD is high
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

3. Timing
=========

3.1 Reference Current at Wake-Up
--------------------------------

IREF must be within 10 % of its final value no later than 10 ns after PD falls. The wake-up time is counted from PD release with IREF returning at that latest time, so a chip that gates its reference with PD meets the wake-up row as long as its reference settles within the 10 ns.

3.2 Modulus Control
-------------------

The counters change MC on the rising edge of FPRE. The selector takes MC during the last CK period of each FPRE period, and its step shortens the CK period that follows, so an MC value set after FPRE rising edge n first sets the length of FPRE period n + 1, the one that starts at edge n + 1. This latency of one FPRE period is the counters' MC_LATENCY parameter.

MC must be settled at the phase_sel pin within the window below after FPRE rises. The figures come from the core bench at ss_hot with a 5.6 GHz input, on the schematic of the selector that preceded the present one. They have not been measured again on the present selector, which takes MC at the same point, three input periods into the last CK period of each FPRE period, through no more gates.

.. list-table::
   :header-rows: 1

   * - MC change
     - Latency of one period holds up to
     - Latency becomes two periods from
   * - 0 to 1, after a divide-by-16 period
     - 1.92 ns
     - 2.07 ns
   * - 1 to 0, after a divide-by-15 period
     - 1.65 ns
     - 1.80 ns

The counters are budgeted at 1.2 ns from FPRE to MC on the slow Liberty, which leaves 0.45 ns. The macro bench models that path as a 1.2 ns delay. After the stock flow, MC settles 0.85 ns after FPRE rises at the counters' pin, on the slow Liberty with a 5 % derate and the extracted wiring (section 4).

3.3 Ratio Inputs
----------------

The counters take P and S at the FPRE edge that starts the last FPRE period of each output cycle, so a new ratio applies from the next output cycle on. After PD falls, the counters leave reset on the second FPRE edge and start a new output cycle.

P and S may change just after an FDIV rising edge, as from a register clocked by FDIV, and must then be settled within 1.0 ns of that FPRE edge. They are not taken at that edge, so they carry no hold requirement. A ratio written this way applies exactly from the next output cycle, with no cycle of a mixed ratio in between.

4. Counters
===========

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

The self-checking testbench runs the counters unchanged inside the real-number model in Icarus, with the committed tt parameters of the VCO model. It counts VCO edges in every FPRE period and every output period, and checks each count exactly: S periods of 16 and P - S of 15, FDIV high for ceil(P/2) FPRE periods, and VALID through the cycle. Invalid requests (P < 2 or S >= P) must divide by 16 max(P, 2) with VALID low. The cases are P = 0, 1, 2, 3, 15, 16, 17, 78 and 255 with S = 0, S = P - 1 and S >= P, every S at every P up to 20, and ratio 1171 (P = 78, S = 1), each entered at a cycle end from the case before. The reset test samples MC, FDIV and VALID every 0.5 ns from PD assertion to the end, through a release and a second PD assertion in the middle of a cycle, and counts every unknown sample. On commit a5abeb1 the counters bench reports no failure and no unknown output, and `make model` counts 1171 VCO edges per output period at P = 78 and S = 1, 4.4407 MHz from a 5.2000 GHz VCO (BAND 2, VCTRL 0.6 V).
