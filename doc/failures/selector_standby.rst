Selector Leakage in Standby
===========================

The macro draws 3.83 uA at ff_hot with PD high, against 2 uA, and 2.87 uA of it is in the selector (standby bench, BAND 0, commit 0436a87). The selector's logic holds a few hundred micrometres of sg13_lv width with every node at a rail. At ff_hot the sg13_lv PMOS leaks 15 nA per micrometre and the NMOS 7 nA. A longer PMOS leaks less (5 nA per micrometre at 0.18 um), while a longer NMOS leaks more. A scratch operating point of phase_sel alone at ff_hot with PD high, on the same commit, splits its leakage roughly as follows, counting each leakage path once: converters 0.74 uA, target register 0.67 uA, pointer clocks 0.55 uA, step request 0.55 uA, pointer 0.34 uA, multiplexer 0.30 uA, select flip-flops 0.25 uA, decode 0.20 uA and the VTRIP replica 0.15 uA.

Three attempts put the selector on a supply switched by PD, and none is in the design. The fourth, an NMOS footer on the selector's ground, is in the design and is described in the section NMOS footer in the design.

1. A 60 um header with 0.6 pF of decoupling cut the old selector to 0.82 uA. The core bench at ss_hot then divided by 20 in place of 15 at 5.6 GHz with MC = 1 (miscount 10).
2. A 160 um header with 1.2 pF gave the same miscount. Its own leakage raised the selector to 1.30 uA.
3. On the selector rebuilt for floorplan wire loads, sel_switch fed the whole selector from a rail VSW: a 400 um sg13_lv PMOS header with L = 0.35 um, 2 pF of NMOS decoupling, a pull-down holding VSW at VSS in standby, a clamp holding CK low for the TSPC stages, and a reset released about 1 ns after VSW was up. The macro drew 1.70 uA at ff_hot at every band code and at every crossing, and the switch was drawn and placed in the core with DRC and LVS clean. But the selector's top frequency at ss_hot fell from about 6.3 GHz to between 5.75 and 5.9 GHz, input_margin at 6.2 GHz missed by 8 periods, and core_mismatch failed in three of four samples at 5.6 GHz (up to 4 periods, CI run of commit edbce16). A standby row met at the cost of the input range under mismatch is not a trade the core can take, so the switch was taken out again. It stays on branch standby.
4. An NMOS footer of 40 um at L = 0.13 um switches the ground of the ring selector. The selector draws 0.367 uA at ff_hot in standby, and every selector row still holds.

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

Switch characterization
-----------------------

The switch was characterized again on this kit, for a selector that draws about 0.55 mA at 6.2 GHz at ss_hot. The figures below are scratch operating points of one 10 um device in five fingers, with the kit's sg13_lv models and the corner lines that signoff writes (run at commit bfb151b). On-current is taken at ss_hot (ss, 1.08 V, 125 C) with the gate fully on, and off-current at ff_hot (ff, 1.32 V, 125 C) with the gate fully off. The PMOS off-current includes the drain-to-well junction, since both come from VDD. The last column is the off-current at the full supply over the on-current at 15 mV.

.. list-table:: Switch devices per micrometre of width
   :header-rows: 1

   * - Device
     - L
     - On at 15 mV
     - On at 30 mV
     - Off, rail at VSS
     - Off, rail at 0.66 V
     - Leakage per uA at 15 mV
   * - PMOS header
     - 0.13 um
     - 5.18 uA
     - 10.24 uA
     - 13.65 nA
     - 8.49 nA
     - 2.63 nA
   * - PMOS header
     - 0.18 um
     - 3.73 uA
     - 7.37 uA
     - 4.54 nA
     - 3.68 nA
     - 1.22 nA
   * - PMOS header
     - 0.25 um
     - 2.76 uA
     - 5.45 uA
     - 2.63 nA
     - 2.35 nA
     - 0.95 nA
   * - PMOS header
     - 0.35 um
     - 2.03 uA
     - 4.02 uA
     - 1.86 nA
     - 1.71 nA
     - 0.91 nA
   * - PMOS header
     - 0.5 um
     - 1.46 uA
     - 2.89 uA
     - 1.39 nA
     - 1.30 nA
     - 0.95 nA
   * - NMOS footer
     - 0.13 um
     - 14.82 uA
     - 29.12 uA
     - 8.12 nA
     - 5.09 nA
     - 0.55 nA
   * - NMOS footer
     - 0.18 um
     - 11.93 uA
     - 23.51 uA
     - 18.65 nA
     - 12.10 nA
     - 1.56 nA
   * - NMOS footer
     - 0.25 um
     - 9.26 uA
     - 18.29 uA
     - 32.86 nA
     - 21.90 nA
     - 3.55 nA
   * - NMOS footer
     - 0.35 um
     - 6.96 uA
     - 13.77 uA
     - 44.04 nA
     - 30.21 nA
     - 6.33 nA
   * - NMOS footer
     - 0.5 um
     - 5.06 uA
     - 10.02 uA
     - 48.53 nA
     - 34.29 nA
     - 9.59 nA

For the NMOS footer, "rail at VSS" means the switched ground standing at VDD, with the full supply across the footer. The PMOS header at L = 0.35 um comes out within 5 % of the 4.2 uA and 1.95 nA used in the header trade above. Above 0.25 um the header's product hardly changes, and its drain-to-well junction adds 0.15 nA per micrometre at every length. The NMOS footer is best at the shortest length, because the kit's NMOS leaks more at longer L. At L = 0.13 um its drain-induced barrier lowering is strong, so a switched ground that floats to 0.66 V in standby cuts the footer's leakage by 37 %, while the long PMOS header gains little from a floating rail.

For 0.55 mA at a 15 mV drop the two choices compare as follows.

.. list-table:: Switch for a 0.55 mA selector
   :header-rows: 1

   * - Switch
     - Width
     - Off at ff_hot, full supply across
   * - PMOS header, L = 0.35 um, rail pulled to VSS
     - 272 um
     - 0.50 uA
   * - NMOS footer, L = 0.13 um
     - 38 um
     - 0.31 uA

The decoupling on the switched rail was sized in a scratch transient at ss_hot, with the 38 um footer, an ideal capacitor across the selector's supply and a triangular load current of 0.55 mA mean. The load current is either one pulse per 645 ps (fin/4 at 6.2 GHz) with a 3 mA peak, the whole cycle's charge in one burst, or one pulse per input period of 161 ps with a 1.5 mA peak. The table gives the largest drop of the selector's supply. The mean drop is 15 to 16 mV in every case, and the 272 um header gives peak drops within 6 mV of the footer's.

.. list-table:: Peak supply drop against decoupling, 0.55 mA mean at ss_hot
   :header-rows: 1

   * - Decoupling
     - One 3 mA pulse per 645 ps
     - One 1.5 mA pulse per 161 ps
   * - 0.5 pF
     - 79 mV
     - 34 mV
   * - 1 pF
     - 71 mV
     - 29 mV
   * - 2 pF
     - 58 mV
     - 23 mV
   * - 4 pF
     - 43 mV
     - 19 mV
   * - 8 pF
     - 31 mV
     - 17 mV

The selector's edges fall in every input period (four converters, each rising and falling once per fin/4 cycle), so its current is closer to the second column. 2 pF of MIM (about 1330 um2) fits over the selector's rows and holds the peak near 23 mV. Only a selector that bunches its current into one burst per cycle would need 8 pF.

A footer changes the standby state of the selector. With the footer off, nothing pulls a selector node down, so every node and the switched ground itself rise towards VDD until the selector's leakage into the switched ground matches the footer's. Three consequences follow.

- CK must stay low for the TSPC stages, whose reset assumes a low clock. A clamp from CK to VSS, driven from VDD, holds it, and carries the leakage of CK's pull-up devices, which sit at full supply. CK's last stage should therefore have narrow PMOS devices, or be a gate that takes the reset itself.
- The selector's reset cannot act while the footer is off, because its NMOS pull-downs have no ground. The reset must be held for about 1 ns after PD falls, until the switched ground is down, so the ring leaves reset from a known state.
- The converters' VTRIP replica must sit on the switched ground with the converters. It then follows their trip point through the 15 to 23 mV drop, as the cause above requires.

The NMOS bulks stay on VSS (the substrate), so the selector needs a source rail apart from its bulk pin. Its inputs from the always-on blocks (MC, Q1B, Q2B) are referred to VSS. In standby those at VSS only hold the selector's gates further off.

The recommended switch is the NMOS footer at L = 0.13 um, 38 um wide, with 2 pF of MIM across the selector's supply, a slow PD drive and a delayed reset. It leaks at most 0.31 uA at ff_hot, 0.19 uA less than the header for the same drop and at a seventh of the width. That leaves about 0.19 uA of the selector's 0.5 uA share for the switch's own logic and the clamped CK stage.

The switch was tried in a scratch transient with a dummy selector (a ring of eleven 4 and 2 um inverters and a CK stage on the switched ground). At ff_hot with PD high it drew 0.27 uA in all, with the switched ground floating at 1.05 V. At wake the switched ground came within 50 mV of VSS 0.46 ns after PD fell at ff_hot and 0.85 ns at ss_hot, the delayed reset fell 1.4 and 2.6 ns after PD, and the inrush peaked at 8 and 4 mA.

Nodes in standby with a switched supply
---------------------------------------

With the header off and VSW held at VSS, every node of phase_sel sits near VSS through its own off devices. Without the pull-down VSW settled near 0.7 V at ss_hot, and at ss_cold with a 1.32 V supply the standby bench's operating point failed for two of the four band codes. The only net of phase_sel that reaches a gate outside it is CK, which the clamp held low for the TSPC stages. PDR, the header gate and the driver nodes were driven from VDD.

NMOS footer in the design
-------------------------

The selector runs between VDD and VSSW, a ground switched by an NMOS footer inside phase_sel. Every NMOS source of the selector is on VSSW, the VTRIP replica and its standby pull-down included, so the converters' slicing level follows the drop. The NMOS bulks, the resistor bodies and the wire loads stay on VSS, so each gate of phase_sel has a source pin and a bulk pin. The PD pin of phase_sel keeps its meaning. The devices of the switch are listed below. All of them are on VDD and VSS, and every MOS device is at L = 0.13 um, which is the only length the selector rows draw.

.. list-table:: Switch devices in phase_sel
   :header-rows: 1

   * - Device
     - Size
     - Use
   * - XFT
     - NMOS 40 um, L = 0.13 um, 20 fingers
     - footer from VSSW to VSS, gate FG
   * - XFIP, XFIN
     - PMOS 0.8 um, NMOS 1 um
     - FG = not PD. The weak pull-up spreads the footer's turn-on to hold the wake inrush
   * - XCD
     - MIM 36.5 by 36.5 um, 2.0 pF
     - decoupling from VDD to VSSW
   * - XRD, XCR
     - rhigh 0.5 by 4 um (about 11 kohm), MIM 10 by 10 um (150 fF)
     - PD delayed (PDD)
   * - XRP1, XRP2, XRN1, XRN2, XROP, XRON
     - PMOS 0.5 um stacked, NMOS 0.5 um, output PMOS 2 um
     - PDR = PD or PDD
   * - XCKC
     - NMOS 0.5 um
     - holds CK low while PDR is high
   * - XCKH
     - PMOS 16 um, 8 fingers
     - header of the CK stage, off while PDR is high

PDR rises with PD and falls after VSSW is down. It holds the converter outputs and every selector clock low, sets S0 and clears the other selects until the selector has its full supply. The replica switches XSWT and XPDT stay on PD, so VTRIP starts to settle as soon as VSSW comes down and the later release of PDR is hidden within the converters' settling time. In a scratch copy of the core deck at ss_hot, 5.6 GHz, MC = 1, on the netlist of commit 0e4f46e, the PD source fell at 2.0 ns, VSSW came within 50 mV of VSS at 3.37 ns and PDR fell at 5.02 ns. The wake inrush into the selector peaked at 3.6 mA. While the selector divided, VSSW stood 23.4 mV above VSS on average and 30.0 mV at most.

The CK stage (the NAND4 XMXO) has its NMOS sources on VSS and its PMOS sources behind the header XCKH. With the NAND4 on VSSW and the clamp on CK, the selector drew 1.397 uA at ff_hot, as much as with no footer, and VSSW stood at 3.75 mV (scratch standby run, BAND 0, on commit 99407cb with XMXO moved to VSSW). In standby every XB floats high, so the NAND4's NMOS stack conducts from VSSW to CK, and the clamp took the footer's place. With the NAND4 on VSS its PMOS leak 0.114 uA into CK at the full supply, which the header cuts to a stacked leakage.

Where the standby current went, with the 48 um footer of commit 99407cb and the CK stage on VSS without a header, was read in a scratch copy of the standby deck at ff_hot, BAND 0, with a zero-volt source in series with the footer and another with the CK stage. VSSW floated at 1.12 V.

.. list-table:: Selector standby current at ff_hot, 48 um footer, no CK header
   :header-rows: 1

   * - Path
     - Current
   * - Footer, 7.25 nA per micrometre at 1.12 V across
     - 0.348 uA
   * - CK stage PMOS into the clamp
     - 0.114 uA
   * - Footer drive, PDR gates and the rest
     - 0.014 uA
   * - Selector in all
     - 0.476 uA

The footer width was traded against the drop, and the CK header against the CK high time. Each variant below was run with signoff sim on the standby bench (ff_hot, BAND 0) and the core bench (ss_hot, 5.6 GHz, MC = 1, vin_pk = 0.4, nominal). The other variants were scratch edits of the footer width and the CK header on the netlist of commit 763b4fe.

.. list-table:: Footer and CK header variants
   :header-rows: 1

   * - Variant
     - i_selector_ua
     - Select margin
     - Step margin
     - Least CK high time
   * - No footer (commit d122220, from the note on selector margins)
     - 1.40
     - 108.9 ps
     - 131.0 ps
     - 271.3 ps
   * - 48 um, no CK header (commit 99407cb)
     - 0.476
     - 93.2 ps
     - 123.7 ps
     - 264.7 ps
   * - 48 um, 8 um CK header
     - 0.395
     - 93.6 ps
     - 123.5 ps
     - 224.6 ps
   * - 40 um, 8 um CK header
     - 0.339
     - 90.4 ps
     - 121.7 ps
     - 222.7 ps
   * - 40 um, 8 um CK header, 150 fF MIM on VCK
     - not run
     - 90.4 ps
     - 121.7 ps
     - 234.8 ps
   * - 40 um, 16 um CK header (commit 763b4fe)
     - 0.357
     - 90.3 ps
     - 121.7 ps
     - 242.5 ps

The header slows the rising edge of CK, and the least CK high time is what limits the selector at 6.2 GHz (note on selector margins), so the header was made 16 um wide rather than narrowed. At 48 um the 8 um header cut the selector's standby current by 0.081 uA, and at 40 um the 16 um header leaks 0.018 uA more than the 8 um one. Against no header, the 16 um header costs 22 ps of CK high time at 5.6 GHz. At 6.2 GHz, where the CK pulses under mismatch already set the limit, the stretch row input_margin lost ground (table below).

Commit 0e4f46e then put every MOS device of the switch at L = 0.13 um, so that the selector rows can draw it, moved the PDR delay to a 4 um rhigh with 150 fF, and returned the replica capacitor XCT to VSS as drawn. The rows of the design are given below, each from signoff sim on the schematic.

.. list-table:: Rows with the footer
   :header-rows: 1

   * - Row
     - Run
     - Commit
     - Result
   * - standby
     - standby bench, ff_hot, BAND 0 to 3
     - 0e4f46e
     - selector 0.367 uA at every band code, macro 1.2549 to 1.2553 uA
   * - standby
     - standby bench, ss_cold, BAND 0
     - 0e4f46e
     - selector 0.36 nA, macro 0.59 nA, with VSSW at 0.31 V in the operating point, found through gmin stepping
   * - input_range
     - core bench, ss_hot, 4.5, 5.05 and 5.6 GHz, MC = 0 and 1
     - 58f58d2
     - miscount 0 in all six, select margin 90.3 ps and least CK high time 241.5 ps at 5.6 GHz
   * - core_mismatch
     - core bench, ss_hot, 5.6 GHz, MC = 1, four samples
     - 0e4f46e
     - miscount 0 in every sample, select margin 76.7 to 84.9 ps, step margin 107.2 to 122.8 ps, least CK high time 209.1 to 230.3 ps
   * - input_margin
     - core bench, ss_hot, 6.2 GHz, MC = 1, four samples
     - 0e4f46e
     - miscount 6, 7, 9 and 9 (3, 0, 6 and 6 without the footer), nominal miscount 0, least CK high time 72.1 to 164 ps
   * - selection_upset
     - core_upset bench, tt, 5.25 GHz, MC = 0 and 1, selection 0000, 1111 and 1010
     - 0e4f46e
     - miscount 0 in all six
   * - selection_upset_step
     - core_upset bench, tt, 5.25 GHz, MC = 1, selection 1111, step flip-flops set
     - 0e4f46e
     - miscount 0
   * - wake
     - macro bench, ss_cold
     - 0e4f46e
     - wake_ns 78.654, period_error_pct 0.0656

With the ring_backward fault patch applied to commit 7494399, the core_upset bench at tt (5.25 GHz, MC = 1, selection 1111, step flip-flops set) gives miscount 10, so the fault still fails selection_upset_step.

In standby at ff_hot VSSW floats at 1.13 V and the header's node VCK at 1.29 V (standby bench, BAND 0, commit 0e4f46e).

Layout
------

layout/selector.py places the switch devices in the top row of phase_sel, the rhigh of the PDR delay at the end of the converter row (a row can only hold an rhigh as long as its NMOS height, so the delay uses 4 um of rhigh and a larger MIM), the 2 pF MIM over the select tiles with its top plate strapped to the top VDD rail, and the PDR delay MIM beside the replica capacitor. Each NMOS source on VSSW is wired by the router like a signal net, while the ptap strips of the rows stay on the VSS rails. The cell grew from 87.06 by 85.64 um to 103.38 by 87.14 um. DRC, LVS and extraction of the prescaler pass (signoff run signoff/prescaler.toml, commit 7494399), but the extracted core fails drawn_division_by_15 at tt with miscount 10. On the extracted core the selector draws 1.920 mA, its least select margin is 0.3 ps and its least step margin is -15.1 ps.

The drawn selector had little margin before the footer. The same run on a scratch copy of branch main (signoff run signoff/prescaler.toml --only pex,spec) gives miscount 0, a selector current of 1.928 mA, a least select margin of 7.0 ps and a least step margin of -8.9 ps. The extracted selector draws twice its schematic current, so the 40 um footer, sized for about 1 mA, is likely to drop about twice as much on the drawn core, which takes the last 7 ps. The drop on the drawn core was not measured. A footer sized for the drawn current would leak about twice as much in standby, over the selector's share. The drawn selector's wiring has to get faster, or its current lower, before the footer fits both rows. Each NMOS source on VSSW is also wired by the router like a signal net in place of the row rail, which a row with a VSSW rail and a separate VSS tap rail in the shared gate library would avoid.

A 56 um footer was then tried on the same drawing (signoff run signoff/prescaler.toml on a scratch edit of commit b33cf96). It left the selector's standby share at 0.476 uA at ff_hot, but on the extraction at tt the ring took no step at all in the window. The cause was not traced in the time available, so the 40 um footer stays, drawn_division_by_15 stands open in signoff/pending, and the drawing in dense rows is the fix.
