=================
Alnair VCO Model
=================

1. Tuning Curve
===============

The VCO model (module vco_model in model/vco.sv) is real-number SystemVerilog for Icarus. The frequency of each band follows VCTRL (V below) as

.. code-block:: text

   f(V) = f_top + K * ( r (V - V_k)
                        - w ln(1 + exp((V_k - V) / w))
                        + w ln(1 + exp((V_k - S - V) / w)) )

   w = n k T / q

Between two edges S apart the curve rises at K, and outside them at r K. The upper edge V_k is the knee, where the varactors no longer reach inversion on the peaks of their gate swing. VBV sets it, and at the slow corners it lies inside the VCTRL range. Both edges are thermal, so their width w follows the temperature of the corner.

Three parameters are fitted for each band at each corner, through the transistor frequencies at VCTRL 0.2, 0.6 and 1.0 V. The step ratio (f(1.0) - f(0.6)) / (f(0.6) - f(0.2)) fixes V_k, and K and f_top then follow from two of the points. Of the knees that give the ratio, the one nearest VBV on a rising branch is taken.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range over bands and corners
   * - f_top
     - frequency at the knee on the line above it
     - 5.106 to 5.835 GHz
   * - K
     - tuning gain between the edges
     - 366 to 599 MHz/V
   * - V_k
     - knee
     - 0.656 to 0.970 V, within 0.08 V of VBV

The shape constants below are shared by every band and corner. They were chosen by a search over n, S and r on the transistor frequencies of the runs in section 4, for close to the least worst segment gain error over the four corners. As a check, BAND 0 and BAND 3 were run on the bench's deck at 0.3, 0.5, 0.7 and 0.9 V at the four corners (scratch runs of commit c8a982c's deck). The model is within 0.093 % of these points, and its gain on the 0.2 V segments between them within 11.4 %.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Origin
   * - n
     - 2.05
     - slope factor of the varactor edges
   * - S
     - 0.8 V
     - distance from the lower edge, below which the varactors stay in inversion, to the knee
   * - r
     - 0.018
     - residual slope from the depletion and junction capacitance, as a share of K

The clock FVCO toggles every half period at the frequency of the present VCTRL and BAND. Its edges are placed on an absolute time line, so the 1 fs rounding of Icarus does not add up. PD high holds FVCO low at once, and an unknown PD or BAND gives an unknown FVCO. The model has no start-up time, amplitude, noise or supply dependence.

2. Interface
============

The top of the model is module alnair_model in model/alnair.sv. It holds vco_model, prescaler_model (model/prescaler.sv) and rtl/counters.sv unchanged. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
   * - vctrl
     - input
     - real, in volts
   * - pd
     - input
     - logic
   * - band[1:0]
     - input
     - logic
   * - p[7:0], s[3:0]
     - input
     - logic
   * - fvco, fpre, mc, fdiv, valid
     - output
     - logic

The parameters come from a file that vco.sv includes through the macro VCO_PARAMS, by default tt.svh from model/params (compile with ``-I model/params``). model/params/tt.svh was written by ``signoff sim signoff/alnair.toml model --corner tt --samples 0 -j 3`` at commit c8a982c, so the model runs on a fresh clone with no simulation. Every run of the model bench writes CORNER.svh into its own run folder.

3. Model Bench
==============

The model bench (benches/model.py, command bench model in signoff/alnair.toml) simulates the bias, VCO, lumped inductor and full-speed divider as in vco_tuning, at VCTRL 0.2, 0.4, 0.6, 0.8 and 1.0 V in each band. Each run holds VBN and VBV at their operating point for the first 25 ns with the switches of vco_tuning, and the frequency is taken from the differential zero crossings between 27.3 and 36.4 ns, the window of vco_tuning. At 0.2, 0.6 and 1.0 V the bench therefore reads the frequencies that vco_tuning reads. The bench fits the model at 0.2, 0.6 and 1.0 V, writes the parameter file and runs the model in Icarus (benches/model_tb.sv), which counts 2000 periods of FVCO at each of the 20 points. It prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - model_error_pct
     - largest difference between model and transistors at 0.4 and 0.8 V, over the bands
     - model_agreement, at most 1 % at every corner
   * - gain_error_pct
     - largest difference between the model's and the transistors' frequency step on each 0.2 V segment, over the bands
     - model_gain, at most 25 % at every corner
   * - model_cover_low_ghz, model_cover_high_ghz
     - ends of the model's continuous range that holds 5.25 GHz, VCTRL 0.2 to 1.0 V
     - model_coverage_low and model_coverage_high, the specification's coverage limits at tt

The planted band fault (MSB switch driven from BAND[0]) leaves the model with a gap at 5.25 GHz, so both coverage ends read 5.25 GHz and the fault entry band_msb_from_lsb_model fails model_coverage_low.

4. Results
==========

The figures below come from ``signoff sim signoff/alnair.toml model --corner CORNER --samples 0 -j 3`` at commit c8a982c, on the schematic. The wall time is that of one run with two ngspice processes in parallel.

.. list-table::
   :header-rows: 1

   * - Corner
     - model_error_pct
     - gain_error_pct
     - Model coverage
     - Wall time
   * - tt
     - 0.088
     - 15.0
     - 4.904 to 5.661 GHz
     - 268 s
   * - ss_hot
     - 0.020
     - 14.5
     - 4.950 to 5.837 GHz
     - 237 s
   * - ss_cold
     - 0.119
     - 14.7
     - 4.927 to 5.715 GHz
     - 294 s
   * - ff_hot
     - 0.121
     - 10.6
     - 4.879 to 5.606 GHz
     - 233 s

The worst segment is 0.8 to 1.0 V at tt, ss_hot and ss_cold, where the transistors' step is smallest, and 0.2 to 0.4 V at ff_hot.

A quadratic through the same three points of each band, on the transistor frequencies of the same runs, is within 0.30 % at 0.4 and 0.8 V, but its worst segment gain is off by 99 % at tt, 86 % at ss_hot, 184 % at ss_cold and 26 % at ff_hot.

5. Limits
=========

The model gives the settled frequency as soon as PD falls. After PD release the transistors' frequency moves towards it with a time constant of about 26 ns at ss_cold, while VBN returns to its operating point, and the model leaves this drift out (design note VCO Frequency Settling in Short Runs).
