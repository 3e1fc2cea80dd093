VCO Coverage with Fast Passives
===============================

At the crossing of ss devices with bcs resistors and capacitors (1.08 V, 125 C), vco_tuning at commit ded7058 gave a coverage low end of 5.181 GHz against 5.15 GHz. The MIM capacitors, most of the tank capacitance, are 10 % low there and lift every band by about 3 %, on top of ss_hot, which already has the highest bands of the locked corners.

A scratch run of the schematic of commit a26a5fc at the same crossing gave 5.149 GHz for BAND 3 at VCTRL = 0.2 V, so the case was at the limit before. The lower pair current of the varactor-bias change (see the note Varactor Bias at the Fast, Cold Crossing) raised the slow bands by about 30 MHz and put it over.

Shifting the bands down alone takes the margin from the fast, cold crossing, whose band top was 5.445 GHz, so the bands had to span more. Scratch runs of vco_tuning points showed that the band tops (VCTRL = 1.0 V) hardly move with VBV, because the varactors are near their least capacitance there, while each band's low end moves by about 0.4 MHz per mV of VCV, the source of the varactor replica in the bias. Hot and slow, VCV was only 0.38 V, so at VCTRL = 0.2 V the varactors were not deep in inversion.

Three changes were made at commit dbee77f:

- The varactors went from L = 0.3 um to 0.5 um at the same gate area. Their overlap capacitance is smaller, so each band spans about 1 % more and the band tops rose by about 45 MHz. The tank Q at tt stayed at 7.3 in a scratch phase_noise run.
- Two fixed 30 fF MIM capacitors, one on each tank node, move every band down by about 1 % into that room.
- The VBV ladder now rises with temperature (rhigh and rppd above VBV, rsil below VCV), which lifts VCV at 125 C. The note Varactor Bias at the Fast, Cold Crossing gives the reason on the cold side.

The figures below are vco_tuning on the schematic, before at commit 1532cc0 (Alnair Crossing Runs) and after at commit dbee77f (tools/crossings.py for vco_tuning on that commit, written to a scratch table, and signoff sim of vco_tuning at the locked corners).

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - Before
     - After
   * - ss, bcs R and C, 1.08 V, 125 C
     - coverage low end
     - 5.1808 GHz
     - 5.1157 GHz
   * - ff, 1.32 V, -40 C
     - coverage high end
     - 5.445 GHz
     - 5.4392 GHz
   * - ff, wcs R and C, 1.32 V, -40 C
     - coverage high end
     - 5.3916 GHz
     - 5.3708 GHz

The bands overlap least at ss_cold, where the lower VCV narrows them at the bottom. A stronger temperature slope, with the whole head of the ladder in rhigh, left only 12 MHz between bands 1 and 2 there in a scratch run, and was dropped for the mixed head. On commit dbee77f the least overlap at ss_cold is 21 MHz, between bands 1 and 2, and at ss_hot 72 MHz.
