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
     - 5.063 to 5.814 GHz
   * - K
     - tuning gain between the edges
     - 370 to 585 MHz/V
   * - V_k
     - knee
     - 0.686 to 0.943 V, within 0.06 V of VBV

The shape constants below are shared by every band and corner. They were chosen from scratch sweeps of BAND 0 and BAND 3 in 0.1 V steps of VCTRL at the four corners.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Origin
   * - n
     - 2.1
     - slope factor of the varactor edges
   * - S
     - 0.85 V
     - distance from the lower edge, below which the varactors stay in inversion, to the knee
   * - r
     - 0.022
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

The parameters come from a file that vco.sv includes through the macro VCO_PARAMS, by default tt.svh from model/params (compile with ``-I model/params``). model/params/tt.svh was written by ``signoff sim signoff/alnair.toml model --corner tt --samples 0 -j 2`` at commit 2f4a2b5, so the model runs on a fresh clone with no simulation. Every run of the model bench writes CORNER.svh into its own run folder.

3. Model Bench
==============

The model bench (benches/model.py, command bench model in signoff/alnair.toml) simulates the bias, VCO, lumped inductor and full-speed divider as in vco_tuning, at VCTRL 0.2, 0.4, 0.6, 0.8 and 1.0 V in each band. Each run lasts 9 ns and the frequency is taken from the differential zero crossings between 5 and 9 ns. The bench fits the model at 0.2, 0.6 and 1.0 V, writes the parameter file and runs the model in Icarus (benches/model_tb.sv), which counts 2000 periods of FVCO at each of the 20 points. It prints the figures below.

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

The figures below come from ``signoff sim signoff/alnair.toml model --corner CORNER --samples 0 -j 2`` at commit 59b60d8, on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - model_error_pct
     - gain_error_pct
     - Model coverage
     - CPU time
   * - tt
     - 0.112
     - 13.6
     - 4.894 to 5.654 GHz
     - 102 s
   * - ss_cold
     - 0.073
     - 4.6
     - 4.874 to 5.662 GHz
     - 99 s
   * - ss_hot
     - 0.014
     - 2.4
     - 4.928 to 5.816 GHz
     - 81 s
   * - ff_hot
     - 0.150
     - 11.7
     - 4.898 to 5.644 GHz
     - 88 s

A quadratic through the same three points of each band, on the transistor frequencies of the same runs, is within 0.29 % at 0.4 and 0.8 V, but its worst segment gain is off by 91 % at tt, 150 % at ss_cold, 70 % at ss_hot and 27 % at ff_hot.

5. Limits
=========

The transistor frequencies are those of the first 9 ns after start. At ss_cold the VCO is still rising after that with a time constant of about 26 ns, and a 120 ns scratch run of BAND 0 ended 1.0 % (1.0 V) to 1.3 % (0.2 V) above the frequencies taken at 5 to 9 ns. The model follows the short runs, so at ss_cold it lies about 1 % below the settled VCO. The note VCO Frequency Settling gives the runs.
