Converter Threshold Settling at ss_cold
=======================================

At ss_cold VTRIP took 20 ns to settle after PD release, which would have cost a tenth of the wake-up budget.

The replica became four inverters wide, with 24 fF on VTRIP and 12 kohm bias resistors. The converters are ready about 8 ns after release.
