Band Fault Hole Too Narrow
==========================

With the first varactor size, the planted band fault (MSB switch driven from BAND[0]) left a hole of only 11 MHz around 5.25 GHz at ff_hot, too close to call.

The varactors were made smaller and the band capacitors larger. The fault now leaves at least 54 MHz on each side of the hole at every corner, and vco_tuning prints 5.25 for both coverage ends with it planted.
