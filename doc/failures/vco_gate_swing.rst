VCO Current Set by the Gate Swing
=================================

With the NMOS gates AC-coupled and biased from VBN, the gate swing raised the mean pair current until the tank swing reached the rails. The core drew about 3.4 mA (68 times IREF), and the NMOS drain-to-gate voltage reached 1.73 V, above the 1.6 V rating.

A 75 ohm rppd source resistor, bypassed by 1 pF, was added under the pair, and the bias replica got a scaled copy of it. vco_tuning at tt now reports a DC ratio of 36.0, and the largest device voltage over all corners is 1.50 V at ff_hot.
