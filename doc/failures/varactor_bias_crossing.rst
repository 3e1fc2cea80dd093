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
