Quadrature Divider Inputs Off the DP/DN Centre
==============================================

div2_quad took its clock inputs at the middle of its two coupling capacitors, 5.00 and 14.80 um above its bottom edge, while div2_full drives DP and DN at 10.43 and 11.83 um. The pair has to cross between the two blocks, and with those pin heights DN would have run 2.46 um further than DP, about half a femtofarad more at the wiring's 0.2 fF/um.

The layout script now slides both input islands of div2_quad along the capacitor plates until their centre sits on the centre of DP and DN, at 11.13 um. In the drawn core both wires are 8.10 um long and cross once on different metals. The extraction of the core with the selector left empty (signoff extract of the prescaler against a selector subcircuit with no devices) adds 0.74 and 0.72 fF to the two nets over what the blocks alone carry.
