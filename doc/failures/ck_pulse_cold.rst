CK Pulse Too Weak at the Slow, Cold Corner
==========================================

At ss_cold and 5.6 GHz the first TSPC stage missed CK pulses, and the core divided by 17.6 to 27.9 input periods where it should have divided by 15 or 16 (signoff sim of the core bench at ss_cold, commit 02a2763: miscount 9 at MC = 0 and 10 at MC = 1). CK peaked at 0.75 to 0.80 V of 1.08 V and was 204 to 216 ps wide at VDD/2. A phase lasts 179 ps at 5.6 GHz. With slow devices at -40 C and 1.08 V the NAND3 of the multiplexer took about 80 ps to fall and 190 ps to rise, and the NAND4 behind its header took 150 ps to lift CK, so CK turned back before it reached the rail. The input range had run at ss_hot only, where CK peaked at 0.94 V, and the macro had run at ss_cold only in BAND 2, near 5.24 GHz. The core row input_range_cold now runs at ss_cold, 5.6 GHz, MC = 0 and 1.

1. Trials
---------

The trials below are ngspice runs of the core deck of commit 02a2763 at ss_cold and ss_hot, 5.6 GHz, with the multiplexer sizes changed and nothing else. Each gives the CK width at VDD/2 and the CK low time in the period that a step shortens to three input periods.

.. list-table::
   :header-rows: 1

   * - Multiplexer
     - ss_cold
     - ss_hot, MC = 1
   * - NAND3 pull-down 3 um, NAND4 pull-up 4 um
     - peak 1.09 V, 360 to 410 ps, low time 100 ps, fails at MC = 1
     - 410 to 460 ps, low time 80 ps, fails
   * - NAND3 3 and 1.6 um, NAND4 3.6 and 3 um
     - peak 0.75 to 0.87 V, 150 to 185 ps, fails
     - 210 to 230 ps, divides
   * - NAND4 followed by two inverters
     - peak 1.14 V, 340 to 370 ps, divides
     - 390 to 430 ps, low time 104 ps, fails
   * - NAND3 pull-down 3 um and pull-up 1.2 um, NAND4 pull-up 3 um
     - peak 1.0 V, 265 to 290 ps, low time 240 ps, divides
     - 315 to 345 ps, low time 192 ps, divides

Equal edges give a CK of one input period that never reaches the rail at ss_cold, and with two inverters after the NAND4, faster ends left its output at 0.39 V. Stretching CK through slow ends lets it reach the rail, but the first TSPC stage then needs low time to refill Y and X through its 0.5 um PMOS, and a CK of 370 ps or more leaves it too little after a step. The last row was kept: the NAND3 pull-down and the NAND4 pull-up, which start CK, are wide, and the NAND3 pull-up only a little wider, so CK is stretched to 1.3 to 1.8 input periods over the corners.

2. Mismatch
-----------

With that multiplexer, four mismatch samples at 5.6 GHz and MC = 1 (signoff sim of the core bench on the schematic of commit 02a2763 with the sizes of each step changed, not committed) gave one sample at ss_hot with a miscount of 3 and two at ss_cold with 1 and 6. At ss_hot the CK low time after a step fell to 167 ps, and the ring missed the next step. The first TSPC stage's precharge and input PMOS were widened from 0.5 to 1 um, which cleared ss_hot. At ss_cold one sample still missed, because its converter outputs overlapped by only 125 ps for one phase. Each converter slices a 1.4 GHz wave at VTRIP, so the offset of its slicing inverter against the replica moves the phase edges by tens of picoseconds, and at ss_cold the converters' high times spread from 309 to 363 ps. The slicing inverter was doubled to 2 and 4 um, with the replica doubled to match, which halves the variance of that offset. Doubling its input capacitor as well gave the same result and slowed the converters' start, so the capacitor stayed at 38 fF.

3. Result
---------

The figures below come from signoff sim of the core bench on the schematic of commit 50d2e94.

==========================================  ===============================================================
Case                                        Result
==========================================  ===============================================================
4.5, 5.05 and 5.6 GHz, MC = 0 and 1         miscount 0 in all 24 cases at tt, ss_hot, ss_cold and ff_hot
ss_cold, 5.6 GHz, MC = 1                    select margin 91.6 ps, step margin 137.1 ps, least CK high 308 ps
ss_hot, 5.6 GHz, MC = 1                     select margin 80.6 ps, step margin 127.4 ps, least CK high 322 ps
four mismatch samples, ss_cold, 5.6 GHz     miscount 0, least CK high 248 to 301 ps
four mismatch samples, ss_hot, 5.6 GHz      miscount 0, select margin 65.5 to 76.2 ps, step margin 114.1 to 125.9 ps
==========================================  ===============================================================

The whole macro at ss_cold with BAND 0 and VCTRL 0.46 V, where the VCO runs at 5.618 GHz, divides by 63 in each of six FDIV periods at P = 4 and S = 3, with a wake-up of 70.8 ns (signoff sim of the macro bench at commit 50d2e94).

The wider multiplexer and converters load the converter outputs more, so the select margin at ss_hot fell from 90.3 ps (CI run of commit ea54764) to 80.6 ps. The selector draws 1.06 mA at ss_hot and 5.6 GHz, against 0.96 mA in that CI run.
