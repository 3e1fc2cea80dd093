Macro Ratio Print
=================

The macro bench's post-processing printed ratio_measured as the mean count of VCO edges inside each output period. An output edge that lands within a picosecond of a VCO edge moves that VCO edge into the neighbouring period, and at the ends of the window it drops out of the count. In make tb at ss_hot, BAND 2 and VCTRL 0.6 V on commit 3548d53, the second output edge fell 0.7 ps after a VCO edge, so the second period counted 62 edges and the other 20 counted 63. The old average of those counts is 62.952 for P = 4 and S = 3.

The ratio is now the length of a window of output periods over the mean VCO period in the same window, taken from the first and last VCO edge inside it, so the count does not enter. The window is the later half of the periods that follow the first correct one. In the same run the delay from a VCO edge to the output edge fell by about 28 ps over the first eight periods after wake, 22 ps of it in the first three, which shortened the first correct period by 0.14 %, and a window over all 21 periods gives 62.99.

On commit cc1bb3c the same make tb run prints ratio_measured = 63.00, with wake_ns and period_error_pct unchanged at 71.752 ns and 0.1436 %.
