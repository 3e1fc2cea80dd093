Band Fault Hole Too Narrow
==========================

With the first varactor size, the planted band fault (MSB switch driven from BAND[0]) left a hole of only 11 MHz around 5.25 GHz at ff_hot, too close to call.

The varactors were made smaller and the band capacitors larger. The fault now leaves at least 54 MHz on each side of the hole at every corner, and vco_tuning prints 5.25 for both coverage ends with it planted.

The wider bands of commit dbee77f narrow the hole. In vco_tuning at the four locked corners on that commit, BAND 3 ends at least 72 MHz below 5.25 GHz and BAND 0 starts at least 41 MHz above it (ff_hot), so the planted fault still leaves 5.25 GHz uncovered. Both band fault entries still fail their coverage rows in the CI run of commit 1749767.

vco_tuning holds VBN and VBV until 25 ns since commit 5687aa6 and so reads the settled VCO. At ff_hot on that commit BAND 0 starts 20 MHz above 5.25 GHz (5.2696 GHz). With the fault planted in a copy of commit 3dd25e3, vco_tuning at ff_hot still reads 5.25 GHz for both coverage ends and misses both rows.
