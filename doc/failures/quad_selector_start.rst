Quad Bench Operating Point
==========================

In the quad bench at tt, 5 of 20 mismatch samples found no operating point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point that ngspice falls back to then stopped with 'timestep too small'. The bench cut such runs at three minutes, so the quadrature figure came from 15 samples.

Without the phase selector every sample solved at once. The bench held the selector's PD low from the start, and with PD low and no clock the selector has no defined state. Its four converter inputs sit at VTRIP, the trip point of their own inverters, so each converter chain sits in its high-gain region and mismatch places its output anywhere between the rails. The storage node of every TSPC flip-flop floats while its clock is steady, and is set only by leakage and the simulator's shunt resistance. In sample 1, which did solve, those nodes came out between 0.67 V and 0.98 V.

The bench now holds the selector in power-down through the operating point, where the reset and set devices drive every flip-flop and the converter outputs are held low, and releases it at 0.1 ns. The bias and the dividers start as before. In samples 1 and 3, VTRIP is within 3 mV of its value at 14 ns by 4 ns, ahead of the window from 6 to 14 ns. The 15 samples that completed before moved by at most 0.002 deg.

All 20 samples now find an operating point, 5 by gmin stepping and 15 by source stepping, and none falls back to a transient one. The quad bench at tt on commit 00720c2 gives a phase error with a mean of -0.14 deg and a sigma of 0.65 deg, so 3 sigma about the mean spans -2.08 to 1.79 deg. The 20 runs took 8.9 CPU-minutes, so the time cut was taken out.
