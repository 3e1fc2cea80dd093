Varactor Bias at the Fast, Cold Crossing
========================================

At ff, 1.32 V and -40 C, vco_tuning gave a largest device voltage of 1.577 V, across the gate and bulk of a varactor, and a band top of 5.379 GHz. VBV came from a ladder at 0.8 VDD, 1.056 V there, and the gate swing of about 0.53 V rides on it.

Scratch runs showed that the band top hardly depends on VBV. With VBV at 0.70 V the top moved by 15 MHz only, because the varactors are already near their least capacitance at VCTRL = 1.0 V. The tank is voltage-limited at the fast corners, so the pair current above what the swing needs only adds harmonics and pulls the frequency down. With IREF at 45 uA in place of 55 uA the top rose by 63 MHz at an unchanged amplitude.

Two changes were made. VBV now comes from one varactor, diode-connected, between two rppd from the PD-switched rail, so it sits a varactor threshold above 0.55 of the rail and rises with VDD at about half the former rate. The pair mirror went from 36 to 30 times IREF. The varactors grew from 62 to 68 um to keep the bands overlapping at ss_hot, where the lower VBV narrows each band.

The runs below are vco_tuning on the schematic, before at commit a26a5fc and after at commit b904aca.

.. list-table::
   :header-rows: 1

   * - Case
     - Band top before
     - Band top after
     - Device voltage before
     - Device voltage after
   * - ff, 1.32 V, -40 C
     - 5.379 GHz
     - 5.445 GHz
     - 1.577 V
     - 1.445 V
   * - ff_hot
     - 5.588 GHz
     - 5.647 GHz
     - 1.501 V
     - 1.383 V
   * - ss_cold
     - 5.685 GHz
     - 5.718 GHz
     - 1.469 V
     - 1.390 V

The slow, cold, high-supply crossing (ss, 1.32 V, -40 C) still reaches 1.559 V on the varactor gates in vco_tuning at commit b904aca, under the 1.6 V rating but over the 1.5 V budget, because VBV still rises with VDD. A VBV fed by a current of its own would not rise, but a mirror into the 4 kohm that the line needs at wake put 117 nV/sqrt(Hz) on it (see the note Varactor Control Noise). A quiet VBV that falls as the swing grows would close it.

The slow, cold, high-supply crossing was closed at commit dbee77f. Scratch runs showed that the tension is between supplies at -40 C. At 1.08 V the bands overlap only if VCV stays near 0.3 V, because a lower VCV leaves the varactors short of inversion at VCTRL = 0.2 V, while at 1.32 V the gates, at VBV plus a swing of about 0.6 V, need VBV near 0.85 V. A ladder ratio fixed over temperature cannot meet both and still lift VCV hot, as the note VCO Coverage with Fast Passives needs.

The ladder now has rsil (+3100 ppm/K) below VCV and rhigh (-2300 ppm/K) with rppd above VBV, so its ratio rises by about 30 % from -40 to 125 C. rhigh moves by 25 % over the passive corners and rsil by 14 %, so an rhigh-only head put the bcs case 40 to 55 mV above the wcs case at 1.32 V and -40 C in scratch runs. The rppd part evens them out. The varactors went to L = 0.5 um, whose threshold is about 45 mV lower at ss and -40 C, and the replica is six varactors wide to keep their current density.

The ladder's thermal noise and the gate resistors set most of the control-path noise, and the longer varactors raised the tuning gain at the tuning point of phase_noise at tt from 391 to 461 MHz/V. The ladder therefore runs at half its former impedance (about 0.2 mA at tt) and the gate resistors are 2.5 kohm, which take about 8 % of the tank loss (see the note Varactor Control Noise).

The figures below are vco_tuning on the schematic, before at commit 1532cc0 (Alnair Crossing Runs) and after at commit dbee77f.

.. list-table::
   :header-rows: 1

   * - Case
     - Device voltage before
     - Device voltage after
   * - ss, 1.32 V, -40 C, wcs R and C
     - 1.559 V
     - 1.465 V
   * - ss, 1.32 V, -40 C, bcs R and C
     - 1.549 V
     - 1.464 V
   * - ff, 1.32 V, -40 C
     - 1.445 V
     - 1.381 V
   * - ff_hot
     - 1.383 V
     - 1.381 V
