CML Latch Gain at ss_hot
========================

The first div2_full latch had 620 ohm loads, 3 um pairs and 6 um clock tails. Its hold-pair gain was about 1.3, so it never regenerated at ss_hot at any input frequency in a scratch run with a 400 mV input.

The loads were raised to 1.6 kohm (rppd 1 x 6 um), the pairs to 4 um and the tails to 10 um. The quad bench at tt then gave 542 mV differential peak on DP/DN, and a scratch run at ss_hot gave 375 mV at 5.6 GHz.
