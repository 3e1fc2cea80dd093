VCO Coverage with Fast Passives
===============================

At the crossing of ss devices with bcs resistors and capacitors (1.08 V, 125 C), vco_tuning at commit ded7058 gives a coverage low end of 5.181 GHz against 5.15 GHz. The MIM capacitors, most of the tank capacitance, are 10 % low there and lift every band by about 3 %, on top of ss_hot, which already has the highest bands of the locked corners.

A scratch run of the schematic of commit a26a5fc at the same crossing gave 5.149 GHz for BAND 3 at VCTRL = 0.2 V, so the case was at the limit before. The lower pair current of the varactor-bias change (see the note Varactor Bias at the Fast, Cold Crossing) raised the slow bands by about 30 MHz and put it over.

No fix is made yet. Shifting the bands down takes the margin from the fast, cold crossing, whose band top is 5.445 GHz, so the four bands must span more: a larger band step with enough varactor range to keep the bands overlapping at ss_hot.
