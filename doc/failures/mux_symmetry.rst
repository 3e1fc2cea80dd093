Multiplexer Delay Depended on the Phase
=======================================

Stacked NAND4 and AOI22 gates in the multiplexer gave each phase a different CK delay, 80 to 133 ps, so the shortened periods alternated in length.

The multiplexer works on the inverted phases with split-stack gates, so every phase reaches a rising CK through the same path. The shortened CK period now measures 2.99 to 3.01 input periods.
