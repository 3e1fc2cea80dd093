Selector Leakage in Standby
===========================

The macro draws 3.83 uA at ff_hot with PD high, against 2 uA, and 2.87 uA of it is in the selector (standby bench, BAND 0, commit 0436a87). The selector's logic holds a few hundred micrometres of sg13_lv width with every node at a rail. At ff_hot the sg13_lv PMOS leaks 15 nA per micrometre and the NMOS 7 nA. A longer PMOS leaks less (5 nA per micrometre at 0.18 um), while a longer NMOS leaks more. A scratch operating point of phase_sel alone at ff_hot with PD high, on the same commit, splits its leakage roughly as follows, counting each leakage path once: converters 0.74 uA, target register 0.67 uA, pointer clocks 0.55 uA, step request 0.55 uA, pointer 0.34 uA, multiplexer 0.30 uA, select flip-flops 0.25 uA, decode 0.20 uA and the VTRIP replica 0.15 uA.

Three attempts put the selector on a supply switched by PD, and none is in the design.

1. A 60 um header with 0.6 pF of decoupling cut the old selector to 0.82 uA. The core bench at ss_hot then divided by 20 in place of 15 at 5.6 GHz with MC = 1 (miscount 10).
2. A 160 um header with 1.2 pF gave the same miscount. Its own leakage raised the selector to 1.30 uA.
3. On the selector rebuilt for floorplan wire loads, sel_switch fed the whole selector from a rail VSW: a 400 um sg13_lv PMOS header with L = 0.35 um, 2 pF of NMOS decoupling, a pull-down holding VSW at VSS in standby, a clamp holding CK low for the TSPC stages, and a reset released about 1 ns after VSW was up. The macro drew 1.70 uA at ff_hot at every band code and at every crossing, and the switch was drawn and placed in the core with DRC and LVS clean. But the selector's top frequency at ss_hot fell from about 6.3 GHz to between 5.75 and 5.9 GHz, input_margin at 6.2 GHz missed by 8 periods, and core_mismatch failed in three of four samples at 5.6 GHz (up to 4 periods, CI run of commit edbce16). A standby row met at the cost of the input range under mismatch is not a trade the core can take, so the switch was taken out again. It stays on branch standby.

Cause of the failures
---------------------

The header drop is the cause, although a wider header did not help. The selector's top frequency falls steeply with its supply at ss_hot. Each run below was the core bench at 6.2 GHz, MC = 1, with the header inside phase_sel (scratch runs on branch standby).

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

With 14 mV of drop the setup of S2 against its phase fell from 77 ps to 16 ps, so the selector at 6.2 GHz stood within a few percent of its top frequency. The critical transfer is from the target register to the select flip-flops, whose D changes within about 30 ps of their clock. The old selector failed at 5.8 GHz even on VDD, so 5.6 GHz was as close to its limit, and the 27 mV of the 160 um header was enough. A 1000 um header without the switch in series with the VTRIP replica also failed at 6.2 GHz, so the converters' slicing level matters as well: the replica must run from the converters' own rail and keep its series switch.

The header trade
----------------

Per micrometre at L = 0.35 um, the header passes 4.2 uA at 30 mV at ss_hot and leaks 1.95 nA at ff_hot. L = 0.25 um and 0.5 um are within 10 % of that product, L = 0.13 um is three times worse, and two stacked 0.13 um devices are 1.8 times worse. The selector draws 1.7 mA at 6.2 GHz at ss_hot, 0.84 mA of it in the converters and 0.40 mA in the pointer clocks (scratch core run with each part on its own supply). A drop under 15 mV would need about 800 um of header and 1.6 uA of leakage, which with the 0.96 uA of the other blocks is over the row. A switched supply can therefore meet standby only on a selector that has margin at 5.6 GHz under mismatch with about 30 mV less supply, or one that draws much less current. The next attempt must come from there, or from cutting the leakage of the always-on logic itself (stacked off devices, longer PMOS where the timing allows).

Nodes in standby with a switched supply
---------------------------------------

With the header off and VSW held at VSS, every node of phase_sel sits near VSS through its own off devices. Without the pull-down VSW settled near 0.7 V at ss_hot, and at ss_cold with a 1.32 V supply the standby bench's operating point failed for two of the four band codes. The only net of phase_sel that reaches a gate outside it is CK, which the clamp held low for the TSPC stages. PDR, the header gate and the driver nodes were driven from VDD.
