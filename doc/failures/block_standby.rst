Standby Leakage Outside the Selector
====================================

The bias, the VCO, both CML dividers and the two TSPC stages drew 0.955 uA at ff_hot with PD high, against their 0.9 uA share (standby bench at ff_hot, BAND 0, commit bfb151b). A scratch operating point of the same deck, which agrees with the bench's transient to 0.1 %, gave each device's current and terminal voltages. The leakage sat in the places listed below.

.. list-table:: Largest leakage paths at ff_hot, PD high
   :header-rows: 1

   * - Block
     - Path
     - Current
   * - div2_full, div2_quad
     - the eight clock tails, gates at VSS through VBC1 and VBC2, about 1.1 V across each (7.6 nA/um)
     - 0.50 uA
   * - tspc_div2, each
     - XP4 and XPB2 off at full supply (13 nA/um), XN3, XNB1 and gate tunnelling of the on devices
     - 0.11 uA
   * - vco
     - the 48 um footer at 0.11 V, which the pair leaks into with its gates at VSS
     - 0.10 uA
   * - bias
     - XMPL, the 30 um ladder switch at L = 0.5 um
     - 38 nA
   * - bias
     - the mirror outputs XMP1, XMP2 and XMP4 into their PD pull-downs
     - 31 nA
   * - bias
     - XM1, pulled up by XMPU; at L = 2 um the kit's NMOS leaks 27 nA/um
     - 27 nA


Two cuts are in the design. In the bias a series switch stacks a second off device on XM1 and on each mirror output. Switches on the outputs alone lowered VBN by up to 20 mV at ss_hot, because the PMOS mirror lost drain voltage, so the diode side (XMP0 and the IREF input) carries switches of the same drop, and VBN stays within 6 mV of its old value at every corner (scratch operating points of the bias alone). The VCO footer was narrowed from 48 to 32 um, with its copy in the bias replica scaled to match. This saves 31 nA, and the least amplitude at ss_hot falls from 852 to 834 mV (vco_tuning at ss_hot, commit 90dccba). A 24 um footer saved 47 nA but took the amplitude to 816 mV.

A footer under the clock tails of each CML divider was also tried, on branch standby2. An 80 um NMOS under div2_full and a 56 um one under div2_quad, enabled by a detector on their own clock bias, cut the dividers from 0.498 to 0.196 uA with every other row held. It was left out. The dividers are clock-as-tail latches with no tail device, for headroom at 1.08 V, and a footer puts a device back under the tails. The detector first opened the footer late at ss_cold (wake 83.4 ns against 75.0 ns), and the drawn dividers would need the footer and detector drawn too.

The shares at ff_hot with PD high follow (standby bench, BAND 0, commits bfb151b and 90dccba). Every band code gives the same figures within 1 nA.

.. list-table:: Standby shares outside the selector at ff_hot
   :header-rows: 1

   * - Block
     - Before
     - After
   * - bias
     - 0.115 uA
     - 0.079 uA
   * - vco
     - 0.126 uA
     - 0.095 uA
   * - div2_full and div2_quad
     - 0.498 uA
     - 0.498 uA
   * - tspc_div2, both
     - 0.216 uA
     - 0.216 uA
   * - Total outside the selector
     - 0.955 uA
     - 0.888 uA

The TSPC stages are left as they are. They are on the selector's timing path, and a reset that puts Z high would leave the second stage's clock high in standby.
