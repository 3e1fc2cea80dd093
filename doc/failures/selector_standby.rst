Selector Leakage in Standby
===========================

The selector runs from VSW, a rail switched by PD through sel_switch: a 400 um sg13_lv PMOS header with L = 0.35 um, 2 pF of NMOS decoupling on VSW, a driver for the header gate HG, a small NMOS that holds VSW at VSS while PD is high, and a release chain that holds the selector in reset (PDR high) until about 1 ns after VSW is up. At ff_hot the standby bench gives 1.70 uA for the macro at every band code, 0.74 uA of it in the selector and its switch, against 2 uA (signoff sim of the standby bench at commit 3715cd2). Before the switch the selector drew 2.87 uA and the macro 3.83 uA.

Three attempts were made, and the third meets the row.

1. A 60 um header with 0.6 pF of decoupling cut the old selector to 0.82 uA. The core bench at ss_hot then divided by 20 in place of 15 at 5.6 GHz with MC = 1 (miscount 10).
2. A 160 um header with 1.2 pF gave the same miscount. Its own leakage raised the selector to 1.30 uA.
3. The present switch, on the selector rebuilt for floorplan wire loads. Every input-range case holds at ss_hot, with a least step margin of 103 ps at 5.6 GHz against 121 ps on VDD. The stretch case at 6.2 GHz is lost (miscount 6).

Cause of the first two failures
-------------------------------

The header drop was the cause, although a wider header did not help. The scratch runs of the third attempt show how steeply the selector's top frequency falls with its supply at ss_hot. Each run was the core bench at 6.2 GHz, MC = 1, with the switch inside phase_sel.

.. list-table:: Selector supply against the 6.2 GHz case at ss_hot
   :header-rows: 1

   * - Header
     - Mean VSW drop
     - Miscount
   * - none
     - 0 mV
     - 0
   * - 1000 um, L = 0.35 um
     - 14 mV
     - 0
   * - 400 um, L = 0.35 um, 2 pF
     - 34 mV
     - 6
   * - 300 um, L = 0.35 um, 2 pF
     - 44 mV
     - 10

With 14 mV of drop the setup of S2 against its phase fell from 77 ps to 16 ps, so the selector at 6.2 GHz stood within a few percent of its top frequency. The critical transfer is from the target register to the select flip-flops, whose D changes within about 30 ps of their clock. The old selector failed at 5.8 GHz even on VDD, so 5.6 GHz was as close to its limit, and the 27 mV of the 160 um header was enough. A 1000 um header without the replica switch in series with the VTRIP replica also failed at 6.2 GHz, so the converter slicing level matters as well. The replica must run from the same rail as the converters, and keep its series switch.

The header trade
----------------

Per micrometre at L = 0.35 um, the header passes 4.2 uA at 30 mV at ss_hot and leaks 1.95 nA at ff_hot. L = 0.25 um and 0.5 um are within 10 % of that product, and L = 0.13 um is three times worse. The selector draws 1.7 mA at 6.2 GHz at ss_hot (0.84 mA in the converters and 0.40 mA in the pointer clocks), so a drop under 15 mV would need about 800 um and 1.6 uA of leakage. The 400 um header leaves the macro 0.3 uA under the row and moves the selector's top frequency at ss_hot from about 6.3 GHz to between 5.75 and 5.9 GHz (core bench, miscount 0 at 5.75 GHz for both moduli, 4 at 5.9 GHz).

Nodes in standby
----------------

With PD high the header is off and VSW is held at VSS, so every node of phase_sel sits near VSS through its own off devices. Without the pull-down VSW settled near 0.7 V at ss_hot, and at ss_cold with a 1.32 V supply the standby bench's operating point failed for two of the four band codes. The only net of phase_sel that reaches a gate outside it is CK, which the clamp in sel_switch holds low for the TSPC stages. PDR, HG and the driver nodes are driven from VDD. The selector's inputs (the phases, MC, Q1B, Q2B and PDR) are driven from outside, and VTRIP is held at VSS.
