Varactor Control Noise
======================

The phase-noise bench first printed the Leeson term of the tank alone. A .noise run at tt gave 18.7 nV/sqrt(Hz) at 1 MHz on the mean varactor gate voltage less VCTRL, which at the tuning gain makes a larger term than the tank's. The bench now adds that term from its own .noise run and tuning points, and prints both.

Scratch .noise runs at tt split the 18.7 nV/sqrt(Hz). Making the ladder units rppd in place of rhigh brought it to 12.9 nV/sqrt(Hz), so the flicker of the small rhigh units was the largest part. The rest is thermal noise of the 10 kohm gate resistors, about 9 nV/sqrt(Hz) on the mean of two gates, and of the ladder's 4 kohm. A first replica fed from a 2 x IREF mirror into 4.4 kohm gave 117 nV/sqrt(Hz), since the mirror's current noise flows through the whole resistance, and was dropped.

VBV now comes from an rppd ladder of about 2 kohm, and the gate resistors are 5 kohm rppd, which take about 5 % of the tank loss. phase_noise at tt on commit b904aca gives 9.9 nV/sqrt(Hz) and the terms below.

.. list-table::
   :header-rows: 1

   * - Term at 1 MHz
     - Figure
   * - Leeson, tank .noise
     - -114.2 dBc/Hz
   * - Control path, 391.3 MHz/V
     - -111.2 dBc/Hz
   * - Sum, pn_1mhz_dbc
     - -109.4 dBc/Hz

The 5 nV/sqrt(Hz) budget is not reached. Halving the rest again needs about four times the ladder current, some 0.4 mA, or a buffered VBV, and gate resistors near 1.5 kohm, which would take about 15 % of the tank loss and cost the tank term about 1 dB. A filter capacitor on VBV does not help at these impedances: it would need well over 50 pF to act at 1 MHz.

At commit dbee77f the varactors are longer and the tuning gain at the bench's tuning point is higher (see the note Varactor Bias at the Fast, Cold Crossing). A .noise run with each device's share at tt put about 6.4 nV/sqrt(Hz) on the gate mean from the ladder, 6.4 nV/sqrt(Hz) from the two 5 kohm gate resistors and 4.1 nV/sqrt(Hz) from the 1 kohm VCTRL source resistor of the bench. The ladder now runs at half its former impedance and the gate resistors are 2.5 kohm. phase_noise at tt on that commit gives the terms below.

.. list-table::
   :header-rows: 1

   * - Term at 1 MHz
     - Figure
   * - Leeson, tank .noise
     - -114.1 dBc/Hz
   * - Control path, 461 MHz/V, 7.77 nV/sqrt(Hz)
     - -111.9 dBc/Hz
   * - Sum, pn_1mhz_dbc
     - -109.9 dBc/Hz
