VCO Frequency Settling in Short Runs
====================================

At ss_cold the VCO frequency is still rising long after the tank amplitude has settled, which it does within 2 ns. A 120 ns scratch run of BAND 0 at VCTRL 1.0 V gave 5.656 GHz in its first 6 ns, 5.694 GHz at 24 to 30 ns and 5.722 GHz at 114 to 120 ns. VBN fell from 0.78 to 0.745 V over the same time, and the frequency follows it with a time constant of about 26 ns. At tt the rise after 9 ns is 0.1 %, and at ff_hot the frequency falls by 0.5 % over 60 ns (BAND 3, VCTRL 0.2 V).

Scratch runs with VBN, the replica node, the pair gates, the varactor gates, the band-switch nodes, VM, VBV and VCV started at their values at 120 ns (.ic) settled no faster. VBN was back at 0.78 V within 2 ns and fell again as before. Over a 40 ns run the drop across the replica's source resistor fell by 13 %, so the replica gives up a growing part of its current to a sink on VBN. That sink has not been found.

This is not fixed. The model bench fits and checks the model in the same 5 to 9 ns window, so its rows compare like with like, but at ss_cold the model lies 1.0 % (1.0 V) to 1.3 % (0.2 V) below the frequency at 120 ns. vco_tuning takes its frequencies at 13.6 to 22.7 ns, 0.7 to 0.8 % below it on the same runs, so its coverage ends at ss_cold are low by about that much. Runs long enough to settle would take about ten times the model bench's CPU time.
