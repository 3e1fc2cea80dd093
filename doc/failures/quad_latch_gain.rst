Quadrature Divider Stopped with Fast Passives
=============================================

The crossing run of slow devices with fast resistors and capacitors (ss, 1.08 V, 125 C, bcs) left div2_quad without division. DP/DN still swung 310 mV, but I and Q swung 3 mV, so the converters never switched and the core gave no CK pulse. The bcs rppd has 18 % less sheet resistance than wcs, and the 2.1 kohm loads no longer gave the latches a loop gain above one at the low overdrive of the slow devices.

The load resistors of div2_quad are now 10 um long, 2.6 kohm at typical, in the schematic and in the layout script. The quad bench at that crossing then gives 370 mV of I/Q swing and -0.02 deg of phase error, and at ss_hot 474 mV against 403 mV before, with the same divider current (signoff sim of the quad bench with tools/crossings.toml at ss_bcs, and at ss_hot, on the tree of commit 1532cc0). The locked corners have no slow corner with fast passives, so the case stays in the crossing runs and cannot be a row of its own.
