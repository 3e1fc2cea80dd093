Divider Clock Bias Current Density
==================================

VBC1 and VBC2 were first set by a replica at 2.5 uA/um, right at threshold. With a 200 mV swing on each clock gate, the clock-as-tail devices then carried too little current, and neither divider divided at 400 mV and tt.

The replica was moved to about 20 uA/um at L = 0.13 um. A scratch sweep at ss_hot with a 250 mV input showed a working range of 14 to 28 uA/um. At 7 uA/um the divider fails, and at 40 uA/um it free-runs at 4.5 GHz.
